import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices  # noqa: E402
from devices import Cell  # noqa: E402

PORTS = ("VDD", "VSS", "IDET", "IWIN", "ISPARE1", "ISPARE2", "VSW", "VOFF")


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
    mos("spare_sink_1", "ISPARE1", "sink_gate", "VSS", "VSS")
    mos("spare_sink_2", "ISPARE2", "sink_gate", "VSS", "VSS")

    # SWITCH RAIL
    mos("rail_source", "VSW", "pbias", "VDD", "VDD")
    mos("rail_top", "VSW", "VSW", "VOFF", "VSS")
    mos("rail_bottom", "VOFF", "VOFF", "VSS", "VSS")
    cell.place("rail_cap", p="VSW", n="VSS")
    return cell.module


def main(argv=None):
    return devices.main("bias", bias, argv)


if __name__ == "__main__":
    sys.exit(main())
