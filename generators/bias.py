import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices  # noqa: E402
from devices import Cell  # noqa: E402

PORTS = ("VDD", "VSS", "IDET", "IWIN", "ITAIL1", "ITAIL2", "VSW", "VOFF", "PWM", "VDETEC", "VMID", "VPD")


def bias(sizes):
    cell = Cell("bias", PORTS, sizes)
    mos = cell.mos

    # REFERENCE CORE
    # core_n_wide follows nbias onto the resistor's top, which is core_n's gate, so the loop
    # settles where core_n's V_GS over the resistor is the current that core_p copies to it.
    mos("core_p", "nbias", "pbias", "VDD", "VDD")
    mos("core_p_diode", "pbias", "pbias", "VDD", "VDD")
    mos("core_n", "nbias", "degeneration", "VSS", "VSS")
    mos("core_n_wide", "pbias", "nbias", "degeneration", "VSS")
    cell.string("core_resistor", "degeneration", "VSS", "VSS")

    # START-UP
    # In the zero-current state only leakage moves kick, and the wide leaker outweighs the narrow
    # sense device, so kick rises with the supply and startup_pull draws pbias down. Once the core
    # runs, the resistor's top holds the sense device on, kick stays at ground and the start-up
    # draws no current. nbias floats in the zero-current state, so it cannot be the sense.
    mos("startup_leak", "kick", "VDD", "VDD", "VDD")
    mos("startup_sense", "kick", "degeneration", "VSS", "VSS")
    mos("startup_pull", "pbias", "kick", "VSS", "VSS")
    cell.place("startup_cap", p="VDD", n="kick")

    # OUTPUT MIRROR
    mos("sink_source", "sink_gate", "pbias", "VDD", "VDD")
    mos("sink_diode", "sink_gate", "sink_gate", "VSS", "VSS")
    mos("detector_sink", "IDET", "sink_gate", "VSS", "VSS")
    mos("window_sink", "IWIN", "sink_gate", "VSS", "VSS")
    mos("tail_sink_1", "ITAIL1", "sink_gate", "VSS", "VSS")
    mos("tail_sink_2", "ITAIL2", "sink_gate", "VSS", "VSS")

    # SWITCH RAIL
    mos("rail_source", "VSW", "pbias", "VDD", "VDD")
    mos("rail_top", "VSW", "VSW", "VOFF", "VSS")
    mos("rail_bottom", "VOFF", "VOFF", "VSS", "VSS")
    cell.place("rail_cap", p="VSW", n="VSS")

    # PRESET LEVEL
    # level_replica copies the starving PMOS at its current density for the preset delay, and
    # clamp_replica below it sets clamp_gate. The preset node repeats the pair with preset_pull on
    # clamp_gate, so it pulls down as hard as the replica pulls up without moving clamp_gate.
    mos("level_sink", "clamp_gate", "sink_gate", "VSS", "VSS")
    mos("level_replica", "level", "level", "VDD", "VDD")
    mos("clamp_replica", "clamp_gate", "clamp_gate", "level", "VDD")
    mos("preset_replica", "preset", "preset", "VDD", "VDD")
    mos("preset_pull", "VSS", "clamp_gate", "preset", "VDD")

    # WIND-UP CLAMP
    # One unit against clamp_replica's five carries twice I_M9 with v_detec at the level.
    mos("clamp", "VSS", "clamp_gate", "VDETEC", "VDD")

    # PRESET SWITCHES
    mos("detec_switch", "VDETEC", "release", "preset", "VDD")
    mos("middle_switch", "VMID", "release", "preset", "VDD")
    mos("pd_switch", "VPD", "release", "preset", "VDD")

    # POWER-ON PULSE
    # por_ramp starts at ground with the supply and climbs once the reference runs. The start-up's
    # kick drives pbias far down, which would fill por_cap at once, so kick holds the ramp at
    # ground until the core runs.
    mos("por_source", "por_ramp", "pbias", "VDD", "VDD")
    mos("por_reset", "por_ramp", "kick", "VSS", "VSS")
    cell.place("por_cap", p="por_ramp", n="VSS")
    mos("por_inverter_p", "por", "por_ramp", "VDD", "VDD")
    mos("por_inverter_n", "por", "por_ramp", "VSS", "VSS")

    # The slow ramp would hold the inverter in its crowbar region for a few hundred nanoseconds, so
    # por_latch pulls the ramp to VDD as soon as por starts to fall.
    mos("por_latch", "por_ramp", "por", "VDD", "VDD")

    # PWM ACTIVITY
    # Each PWM falling edge drains idle_ramp for as long as pwm_late takes to fall. idle_ramp
    # returns to VDD, so it starts the supply ramp idle, and idle_source brings it back there
    # within a few periods once PWM stops.
    mos("edge_inverter_p", "pwm_low", "PWM", "VDD", "VDD")
    mos("edge_inverter_n", "pwm_low", "PWM", "VSS", "VSS")
    mos("edge_delay_p", "pwm_late", "pwm_low", "VDD", "VDD")
    mos("edge_delay_n", "pwm_late", "pwm_low", "VSS", "VSS")
    cell.place("edge_cap", p="pwm_late", n="VSS")
    mos("idle_reset", "idle_ramp", "pwm_low", "idle_tap", "VSS")
    mos("idle_reset_late", "idle_tap", "pwm_late", "VSS", "VSS")
    mos("idle_source", "idle_ramp", "pbias", "VDD", "VDD")
    cell.place("idle_cap", p="idle_ramp", n="VDD")
    mos("idle_sense_p", "active", "idle_ramp", "VDD", "VDD")
    mos("idle_sense_n", "active", "idle_ramp", "VSS", "VSS")
    mos("idle_buffer_p", "idle", "active", "VDD", "VDD")
    mos("idle_buffer_n", "idle", "active", "VSS", "VSS")

    # RELEASE
    # The switches open once the power-on pulse has ended and PWM is active.
    mos("release_p_idle", "release_mid", "idle", "VDD", "VDD")
    mos("release_p_por", "release", "por", "release_mid", "VDD")
    mos("release_n_idle", "release", "idle", "VSS", "VSS")
    mos("release_n_por", "release", "por", "VSS", "VSS")
    return cell.module


def main(argv=None):
    return devices.main("bias", bias, argv)


if __name__ == "__main__":
    sys.exit(main())
