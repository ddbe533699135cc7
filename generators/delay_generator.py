import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices  # noqa: E402
from devices import Cell  # noqa: E402

PORTS = ("VDD", "VSS", "PWM", "VPD", "VCTRL")


def delay_generator(sizes):
    cell = Cell("delay_generator", PORTS, sizes)
    mos = cell.mos

    # INV1
    # charge_p switches the starved pull-up on at the PWM falling edge. The starving PMOS sits on
    # C_cap, so the feed node between them charges no share into C_cap when PWM falls.
    mos("charge_p", "feed", "PWM", "VDD", "VDD")
    mos("starve", "ccap", "VPD", "feed", "VDD")
    mos("discharge_n", "ccap", "PWM", "VSS", "VSS")
    cell.place("ccap", p="ccap", n="VSS")

    # INV2 AND INV3
    mos("inverter2_p", "set_bar", "ccap", "VDD", "VDD")
    mos("inverter2_n", "set_bar", "ccap", "VSS", "VSS")
    mos("inverter3_p", "set", "set_bar", "VDD", "VDD")
    mos("inverter3_n", "set", "set_bar", "VSS", "VSS")

    # NOR LATCH
    mos("q_p_reset", "q_mid", "PWM", "VDD", "VDD")
    mos("q_p_hold", "q", "q_bar", "q_mid", "VDD")
    mos("q_n_reset", "q", "PWM", "VSS", "VSS")
    mos("q_n_hold", "q", "q_bar", "VSS", "VSS")
    mos("q_bar_p_set", "q_bar_mid", "set", "VDD", "VDD")
    mos("q_bar_p_hold", "q_bar", "q", "q_bar_mid", "VDD")
    mos("q_bar_n_set", "q_bar", "set", "VSS", "VSS")
    mos("q_bar_n_hold", "q_bar", "q", "VSS", "VSS")

    # INV4
    # Inv4 reads q_bar, so v_ctrl follows Q while q itself carries only the latch's own gates.
    mos("inverter4_p", "VCTRL", "q_bar", "VDD", "VDD")
    mos("inverter4_n", "VCTRL", "q_bar", "VSS", "VSS")
    return cell.module


def main(argv=None):
    return devices.main("delay_generator", delay_generator, argv)


if __name__ == "__main__":
    sys.exit(main())
