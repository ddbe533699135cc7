import argparse
import sys
from pathlib import Path

import hdl21 as h
from hdl21.prefix import µ
from hdl21.primitives import MosFamily, MosType, MosVth
from ihp_hdl21.pdk_data import IhpCapParams, IhpMosHvParams, IhpResParams
from ihp_hdl21.primitives.prim_dicts import caps, ress, xtors

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from azuvane.sizing.sizes import read  # noqa: E402

NMOS = xtors[("HV_NMOS", MosType.NMOS, MosVth.STD, MosFamily.IO)]
PMOS = xtors[("HV_PMOS", MosType.PMOS, MosVth.STD, MosFamily.IO)]
CMIM = caps["cap_cmim"]


def micro(value):
    # ihp-hdl21 writes a bare number as metres, so every size carries its prefix.
    return float(value) * µ


def device(size):
    kind = size["kind"]
    if kind in ("nmos", "pmos"):
        params = IhpMosHvParams(
            w=micro(size["width_um"]),
            l=micro(size["length_um"]),
            ng=size["fingers"],
        )
        return (NMOS if kind == "nmos" else PMOS)(params)
    if kind in ("rhigh", "rppd"):
        return ress[kind](IhpResParams(w=micro(size["width_um"]), l=micro(size["length_um"])))
    if kind == "cmim":
        return CMIM(IhpCapParams(w=micro(size["width_um"]), l=micro(size["length_um"])))
    raise ValueError(f"unknown device kind {kind!r}")


class Cell:
    """One Hdl21 module with its ports, whose devices are placed by name from the sizes."""

    def __init__(self, name, ports, sizes):
        self.module = h.Module(name=name)
        self.sizes = sizes
        self.nets = {}
        for port in ports:
            self.nets[port] = self.module.add(h.Port(name=port))

    def net(self, name):
        if name not in self.nets:
            self.nets[name] = self.module.add(h.Signal(name=name))
        return self.nets[name]

    def place(self, name, **terminals):
        # Our own cells carry no m=, so a device of several units is placed once for each.
        count = self.sizes[name]["units"]
        for index in range(count):
            label = name if count == 1 else f"{name}_{index + 1}"
            connections = {pin: self.net(node) for pin, node in terminals.items()}
            self.module.add(device(self.sizes[name])(**connections), name=label)

    def mos(self, name, d, g, s, b):
        self.place(name, d=d, g=g, s=s, b=b)

    def string(self, name, top, bottom, body):
        """A resistor of several units as segments in series, top to bottom."""
        count = self.sizes[name]["units"]
        ends = [top] + [f"{name}_tap_{index}" for index in range(1, count)] + [bottom]
        for index in range(count):
            module_device = device(self.sizes[name])(p=self.net(ends[index]), n=self.net(ends[index + 1]),
                                                     b=self.net(body))
            self.module.add(module_device, name=name if count == 1 else f"{name}_{index + 1}")


def main(cell, build, argv=None):
    """Writes one cell's netlist from the sizes file, as make calls each generator."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default="build/sizing/sizes.json")
    parser.add_argument("--out", default=f"build/netlist/{cell}.spice")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w") as stream:
        h.netlist(build(read(args.sizes, cell)), stream, fmt="spice")
    return 0
