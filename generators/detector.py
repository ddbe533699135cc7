import argparse
import sys
from pathlib import Path

import hdl21 as h
from hdl21.prefix import µ
from hdl21.primitives import MosFamily, MosType, MosVth
from ihp_hdl21.pdk_data import IhpCapParams, IhpMosHvParams, IhpResParams
from ihp_hdl21.primitives.prim_dicts import caps, ress, xtors

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from azuvane.sizing.sizes import DETECTOR, read  # noqa: E402

NMOS = xtors[("HV_NMOS", MosType.NMOS, MosVth.STD, MosFamily.IO)]
PMOS = xtors[("HV_PMOS", MosType.PMOS, MosVth.STD, MosFamily.IO)]
RHIGH = ress["rhigh"]
CMIM = caps["cap_cmim"]
PORTS = ("VDD", "VSS", "IBIAS", "PWM", "LX", "VDETEC")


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
    if kind == "rhigh":
        return RHIGH(IhpResParams(w=micro(size["width_um"]), l=micro(size["length_um"])))
    if kind == "cmim":
        return CMIM(IhpCapParams(w=micro(size["width_um"]), l=micro(size["length_um"])))
    raise ValueError(f"unknown device kind {kind!r}")


def detector(sizes):
    module = h.Module(name="detector")
    for port in PORTS:
        module.add(h.Port(name=port))
    nets = {port: getattr(module, port) for port in PORTS}

    def net(name):
        if name not in nets:
            nets[name] = module.add(h.Signal(name=name))
        return nets[name]

    def place(name, **terminals):
        count = sizes[name]["units"]
        for index in range(count):
            label = name if count == 1 else f"{name}_{index + 1}"
            connections = {pin: net(node) for pin, node in terminals.items()}
            module.add(device(sizes[name])(**connections), name=label)

    def mos(name, d, g, s, b):
        place(name, d=d, g=g, s=s, b=b)

    # MIRROR
    mos("m3", "IBIAS", "IBIAS", "VSS", "VSS")
    mos("m4", "pgate", "IBIAS", "VSS", "VSS")
    mos("m5", "mid_in", "pgate", "VDD", "VDD")
    mos("m6", "pgate", "pgate", "mid_in", "VDD")
    mos("m9", "mid_out", "pgate", "VDD", "VDD")
    mos("m8", "VDETEC", "pgate", "mid_out", "VDD")
    mos("m7", "vb", "pgate", "VDD", "VDD")

    # GATE BIAS
    segments = sizes["rb"]["units"]
    ends = ["vb"] + [f"rb_tap_{index}" for index in range(1, segments)] + ["replica"]
    for index in range(segments):
        module.add(
            device(sizes["rb"])(p=net(ends[index]), n=net(ends[index + 1]), b=net("VSS")),
            name=f"rb_{index + 1}" if segments > 1 else "rb",
        )
    mos("m10r", "replica", "replica", "VSS", "VSS")

    # The Lx fall pulls V_B through M10's gate-source capacitance, and R_B keeps the replica from
    # restoring it within the undershoot, so C_B holds V_B against VSS.
    place("cb", p="vb", n="VSS")

    # DETECTOR
    mos("m10", "VDETEC", "vb", "s", "VSS")
    place("cdetec", p="VDETEC", n="VDD")

    # ON-OFF SWITCH
    mos("m11", "LX", "window", "switch_mid", "VSS")
    mos("m12", "switch_mid", "window", "s", "VSS")
    mos("m13", "s", "window_b", "VSS", "VSS")

    # WINDOW ONE-SHOT
    mos("pwm_inverter_p", "pwm_b", "PWM", "VDD", "VDD")
    mos("pwm_inverter_n", "pwm_b", "PWM", "VSS", "VSS")
    mos("delay_p", "delay", "pwm_b", "VDD", "VDD")
    mos("delay_n", "delay", "pwm_b", "delay_tail", "VSS")
    mos("delay_source", "delay_tail", "IBIAS", "VSS", "VSS")
    place("delay_cap", p="delay", n="VSS")
    mos("expiry_p", "expired", "delay", "VDD", "VDD")
    mos("expiry_n", "expired", "delay", "VSS", "VSS")
    mos("nor_p_pwm", "nor_mid", "PWM", "VDD", "VDD")
    mos("nor_p_expired", "window", "expired", "nor_mid", "VDD")
    mos("nor_n_pwm", "window", "PWM", "VSS", "VSS")
    mos("nor_n_expired", "window", "expired", "VSS", "VSS")
    mos("window_inverter_p", "window_b", "window", "VDD", "VDD")
    mos("window_inverter_n", "window_b", "window", "VSS", "VSS")
    return module


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default="build/sizing/sizes.json")
    parser.add_argument("--out", default="build/netlist/detector.spice")
    args = parser.parse_args(argv)

    sizes = read(args.sizes, DETECTOR)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w") as stream:
        h.netlist(detector(sizes), stream, fmt="spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
