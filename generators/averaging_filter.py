import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices  # noqa: E402
from devices import Cell  # noqa: E402

PORTS = ("VDD", "VSS", "VDETEC", "VMID", "VPD", "ITAIL1", "ITAIL2")
SECTIONS = (("first", "VDETEC", "VMID", "ITAIL1"), ("second", "VMID", "VPD", "ITAIL2"))


def averaging_filter(sizes):
    cell = Cell("averaging_filter", PORTS, sizes)
    mos = cell.mos

    for section, into, out, tail in SECTIONS:
        # INPUT PAIR
        # The feedback device is diode-connected on the output, so each OTA is a unity-gain
        # follower. Each source meets the bias cell's tail sink through its own resistor, which
        # widens the linear range so that the section slews at its tail current over C.
        mos(f"{section}_input", f"{section}_mirror", into, f"{section}_input_source", "VSS")
        mos(f"{section}_feedback", out, out, f"{section}_feedback_source", "VSS")
        cell.string(f"{section}_input_resistor", f"{section}_input_source", tail, "VSS")
        cell.string(f"{section}_feedback_resistor", f"{section}_feedback_source", tail, "VSS")

        # MIRROR
        mos(f"{section}_mirror_diode", f"{section}_mirror", f"{section}_mirror", "VDD", "VDD")
        mos(f"{section}_mirror_out", out, f"{section}_mirror", "VDD", "VDD")

        # CAPACITOR
        # Returned to VDD like C_detec, so a supply step moves every node of the filter together.
        cell.place(f"{section}_cap", p=out, n="VDD")
    return cell.module


def main(argv=None):
    return devices.main("averaging_filter", averaging_filter, argv)


if __name__ == "__main__":
    sys.exit(main())
