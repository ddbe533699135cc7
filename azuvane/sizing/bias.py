import math

from scipy.optimize import brentq

from azuvane import kit
from azuvane.lookup import TableError
from azuvane.sizing.detector import (
    SizingError,
    capacitance,
    clamp_voltage,
    diode_vgs,
    input_stack,
    mos,
    output_current,
    over_limits,
    rounded,
    value,
    worst,
)

COMPARED = (
    "reference_na",
    "vsw_v",
    "m11_vgs_deep_v",
    "mismatch_pct",
)

# HAND-CHOSEN DEVICES
# core_n runs near weak inversion with its gate-source voltage across the core resistor, so the
# current follows V_GS / R and falls when hot, as M10's current at the clamp does. The mirrors
# run long and moderately inverted, since the chain into M9 is sized for matching.
FIXED = {
    "core_p": mos("pmos", 2.0, 8.0, units=2),
    "core_p_diode": mos("pmos", 2.0, 8.0, units=2),
    "core_n": mos("nmos", 10.0, 4.0),
    "core_n_wide": mos("nmos", 10.0, 4.0, units=8),
    "startup_leak": mos("pmos", 10.0, 0.5),
    "startup_sense": mos("nmos", 0.3, 4.0),
    "startup_pull": mos("nmos", 0.3, 4.0),
    "startup_cap": mos("cmim", 5.0, 5.0),
    "sink_source": mos("pmos", 2.0, 8.0, units=2),
    "sink_diode": mos("nmos", 2.0, 8.0, units=4),
    "detector_sink": mos("nmos", 2.0, 8.0),
    "window_sink": mos("nmos", 2.0, 8.0, units=4),
    "tail_sink_1": mos("nmos", 2.0, 8.0, units=4),
    "tail_sink_2": mos("nmos", 2.0, 8.0, units=4),
    "rail_source": mos("pmos", 2.0, 8.0, units=2),
    "rail_bottom": mos("nmos", 0.5, 8.0),
}
RESISTOR_KIND = "rppd"
RESISTOR_WIDTH_UM = 0.5
RESISTOR_SEGMENTS = 20
RAIL_LENGTH_UM = 1.0
RAIL_STEPS = 20
RAIL_STEP = 0.01
START = {"resistor_um": 60.0, "rail_um": 3.0, "rail_cap_um": 15.0}
# Transistors of the chain from the reference to M9 whose mismatch sigma(I_M9) counts. The
# cascodes M6 and M8 move I_M9 by far less and are left out, and so is core_n_wide, a follower
# inside the core's loop whose threshold does not reach the current.
CHAIN = ("core_n", "core_p", "core_p_diode", "sink_source", "sink_diode", "detector_sink", "m5", "m9")


def resistor(kind, width_um, length_um, segments):
    return {"kind": kind, "width_um": width_um, "length_um": length_um, "fingers": 1, "units": segments}


def string_resistance(model, size, temp_c):
    return size["units"] * kit.resistance(model, size["width_um"], size["length_um"], temp_c)


# REFERENCE CORE

def core(tables, sizes, vdd, resistance_ohm):
    """Threshold-referenced core: core_n's gate sits on the resistor's top, which core_n_wide
    follows from nbias, so the current is core_n's V_GS over R. Returns the current of the
    core_n_wide branch, which sets pbias."""
    nmos, pmos = tables.nmos, tables.pmos
    wide = sizes["core_n_wide"]

    def state(current):
        top = current * resistance_ohm
        source_gate = diode_vgs(pmos, sizes["core_p_diode"], current)
        gate = top + nmos.vgs_for(current, vdd - source_gate - top, top, wide["width_um"] * wide["units"],
                                  wide["length_um"], wide["fingers"] * wide["units"])
        return top, source_gate, gate

    def residual(current):
        top = current * resistance_ohm
        # With the resistor's top near pbias the follower has no room and core_n is far on.
        if top > 1.4 or top > vdd - diode_vgs(pmos, sizes["core_p_diode"], current) - 0.1:
            return current
        top, source_gate, gate = state(current)
        return (value(nmos, sizes["core_n"], "id", top, gate, 0.0)
                - value(pmos, sizes["core_p"], "id", source_gate, vdd - gate, 0.0))

    low, high = 2e-8, 4e-5
    if residual(low) >= 0 or residual(high) <= 0:
        raise SizingError(f"the reference core has no working point between {low:g} A and {high:g} A")
    current = brentq(residual, low, high, xtol=1e-13)
    top, source_gate, gate = state(current)
    # A root with core_n_wide squeezed against pbias is the stuck state that the start-up must avoid.
    if vdd - source_gate - top < 0.2:
        raise SizingError(f"the reference core has no working point with core_n_wide in saturation at {current:g} A")
    narrow = value(pmos, sizes["core_p"], "id", source_gate, vdd - gate, 0.0)
    return {"reference": current, "narrow": narrow, "pbias_vsg": source_gate, "nbias": gate,
            "degeneration": top, "resistance": resistance_ohm}


def mirror_out(tables, sizes, name, source_gate, vdd, load):
    """A PMOS output on pbias into a load that gives its drain voltage for a current."""
    pmos = tables.pmos

    def residual(current):
        try:
            drain = load(current)
        except TableError:
            return -current
        return value(pmos, sizes[name], "id", source_gate, max(vdd - drain, 0.0), 0.0) - current

    high = 1.5 * value(pmos, sizes[name], "id", source_gate, vdd, 0.0)
    current = brentq(residual, 1e-10, high, xtol=1e-13)
    return current, load(current)


def rail_stack(tables, sizes, current):
    """V_OFF and V_SW on two diode-connected NMOS with their bodies on VSS."""
    nmos = tables.nmos
    off = diode_vgs(nmos, sizes["rail_bottom"], current)
    return off, off + diode_vgs(nmos, sizes["rail_top"], current, vsb=off)


def sink(tables, sizes, name, gate, drain):
    return value(tables.nmos, sizes[name], "id", gate, drain, 0.0)


def reference_output(tables, sizes, vdd, resistance_ohm):
    """tail_sink_1's current with its drain on VDD, through the core and the output mirror."""
    source_gate = core(tables, sizes, vdd, resistance_ohm)["pbias_vsg"]
    _, gate = mirror_out(tables, sizes, "sink_source", source_gate, vdd,
                         lambda current: diode_vgs(tables.nmos, sizes["sink_diode"], current))
    return sink(tables, sizes, "tail_sink_1", gate, vdd)


# DETECTOR INPUT

def detector_input(tables, sizes, detector_sizes, gate, vdd):
    """detector_sink's current at the drain voltage that M5 and M6 set for it."""
    current = sink(tables, sizes, "detector_sink", gate, 1.0)
    for _ in range(6):
        stack, _ = input_stack(tables.pmos, detector_sizes, current)
        current = sink(tables, sizes, "detector_sink", gate, vdd - stack)
    stack, _ = input_stack(tables.pmos, detector_sizes, current)
    return current, vdd - stack


# Q2 CLAMP AT THE LOAD STEP

def deepest_lx(tables, point, specs):
    """Lx against VSS with the load step's peak current in Q2's drain junction and the bond."""
    q2 = point["q2"]
    width = q2["finger_um"] * q2["fingers"] * q2["units"]
    fingers = q2["fingers"] * q2["units"]
    peak = specs["load_step_peak_a"]
    clamp = tables.nmos.vds_for_junction(-peak, width, q2["length_um"], fingers)
    return clamp - peak * specs["bond_mohm"] * 1e-3


# SWITCH STRESS

def follower_level(tables, size, gate, drain):
    """The level a switch's far end reaches through it with no load, a threshold below its gate."""
    nmos = tables.nmos

    def residual(level):
        return level - (gate - nmos.value("vt", gate - level, drain - level, level, size["width_um"],
                                          size["length_um"], size["fingers"]))

    return brentq(residual, 0.0, gate, xtol=1e-5)


def stress(tables, detector_sizes, vsw, voff, lx_deep, source_deep, lx_high):
    """Largest gate-source and gate-drain voltages of M11 to M13 in the two hard cases.

    Open at the deepest clamp, M11's and M12's gates sit at V_SW over channels near Lx and M13's
    at 0 V over S. Closed with Lx above the supply, M11 rests at V_OFF over Lx and lifts the middle
    node a threshold below V_OFF, M12's gate is at 0 V and M13's at V_SW over ground.
    """
    middle_high = follower_level(tables, detector_sizes["m11"], voff, lx_high)
    cases = {
        "open": {
            "m11": (vsw - lx_deep, vsw - lx_deep),
            "m12": (vsw - source_deep, vsw - lx_deep),
            "m13": (abs(source_deep), 0.0),
        },
        "closed": {
            "m11": (abs(voff - lx_high), abs(voff - middle_high)),
            "m12": (middle_high, 0.0),
            "m13": (vsw, vsw),
        },
    }
    largest = {}
    for case in cases.values():
        for name, pair in case.items():
            largest[name] = max(largest.get(name, 0.0), *pair)
    return largest, middle_high


def series_drop(tables, detector_sizes, gate, lx, current):
    """S above Lx with a current through M11 and M12 in series, both gates at the same level."""
    nmos = tables.nmos
    m11, m12 = detector_sizes["m11"], detector_sizes["m12"]

    def through(size, low, high):
        return value(nmos, size, "ich", gate - low, high - low, low)

    middle = brentq(lambda level: through(m11, lx, level) - current, lx, lx + 1.0, xtol=1e-7)
    source = brentq(lambda level: through(m12, middle, level) - current, middle, middle + 1.0, xtol=1e-7)
    return source - lx


# RAIL DIP

def rail_charge(tables, detector_sizes, vsw, voff, lx_open):
    """Charge that the opening edge and the Lx fall take from V_SW: M11's and M12's gates charged to
    V_SW over channels at Lx, and the drivers' drains."""
    nmos, pmos = tables.nmos, tables.pmos

    def gate(name):
        return value(nmos, detector_sizes[name], "cgg", vsw - lx_open, 0.0, lx_open) * (vsw - lx_open)

    def drains(pull_up, pull_down, swing):
        return (value(pmos, detector_sizes[pull_up], "cjd", 0.0, swing, 0.0)
                + value(nmos, detector_sizes[pull_down], "cjd", 0.0, swing, 0.0)) * swing

    return (gate("m12") + gate("m11") + drains("window_driver_p", "window_driver_n", vsw)
            + drains("shield_driver_p", "shield_driver_n", vsw - voff))


# MISMATCH

def pair_sigma(gm_out, sigma_in, sigma_out, gm_in):
    """Relative sigma of a mirror's output from V_T and mobility mismatch of both devices.

    Each sigma is a pair (V_T in V, mobility factor). gm_in and gm_out are gm/I in 1/V.
    """
    return math.sqrt(gm_out**2 * (sigma_in[0] ** 2 + sigma_out[0] ** 2)
                     + (gm_out / gm_in) ** 2 * sigma_in[1] ** 2 + sigma_out[1] ** 2)


def device_sigma(coefficients, size):
    area = size["width_um"] * size["length_um"] * size["units"]
    return coefficients["vt_v_um"] / math.sqrt(area), coefficients["mobility_um"] / math.sqrt(area)


def gm_over_id(table, size, vgs, vds, vsb=0.0):
    return value(table, size, "gm", vgs, vds, vsb) / value(table, size, "id", vgs, vds, vsb)


def mismatch(tables, sizes, detector_sizes, state, vdd, resistor_model, coefficients):
    """sigma(I_M9) / I_M9 from the reference core through the output mirror and M5 to M9."""
    nmos, pmos = tables.nmos, tables.pmos
    devices = {**sizes, **detector_sizes}
    sigma = {name: device_sigma(coefficients[devices[name]["kind"]], devices[name]) for name in CHAIN}
    core_state = state["core"]
    gate = core_state["nbias"]
    drop = core_state["degeneration"]
    current = core_state["reference"]
    resistance_ohm = core_state["resistance"]
    vsg = core_state["pbias_vsg"]

    # Core: I R = V_GS,n(I') with I' the current that core_p copies into core_n. A shift of
    # core_n's threshold, its mobility or the copy moves I by that shift over I R - 1 / (gm/I),
    # and the resistor by its own share of I R over the same.
    gm_n = gm_over_id(nmos, sizes["core_n"], drop, gate)
    gm_p = gm_over_id(pmos, sizes["core_p_diode"], vsg, vsg)
    scale = 1 / (current * resistance_ohm - 1 / gm_n)
    ratio = pair_sigma(gm_p, sigma["core_p_diode"], sigma["core_p"], gm_p)
    segment = kit.resistance_sigma(resistor_model, sizes["core_resistor"]["width_um"],
                                   sizes["core_resistor"]["length_um"]) / math.sqrt(sizes["core_resistor"]["units"])
    terms = {
        "core_n": math.hypot(sigma["core_n"][0], sigma["core_n"][1] / gm_n) * scale,
        "core_p": ratio / gm_n * scale,
        "core_resistor": current * resistance_ohm * segment * scale,
    }

    # Mirrors: pbias to sink_source, sink_gate to detector_sink, IDET to M9.
    gm_source = gm_over_id(pmos, sizes["sink_source"], vsg, vdd - state["sink_gate"])
    terms["sink_source"] = pair_sigma(gm_source, sigma["core_p_diode"], sigma["sink_source"], gm_p)
    sink_gate = state["sink_gate"]
    gm_diode = gm_over_id(nmos, sizes["sink_diode"], sink_gate, sink_gate)
    gm_detector = gm_over_id(nmos, sizes["detector_sink"], sink_gate, state["idet_v"])
    terms["detector_sink"] = pair_sigma(gm_detector, sigma["sink_diode"], sigma["detector_sink"], gm_diode)
    mirror_gate = vdd - state["idet_v"]
    gm_m5 = gm_over_id(pmos, detector_sizes["m5"], mirror_gate, state["m5_vsd"])
    gm_m9 = gm_over_id(pmos, detector_sizes["m9"], mirror_gate, state["m5_vsd"])
    terms["m9"] = pair_sigma(gm_m9, sigma["m5"], sigma["m9"], gm_m5)
    total = math.sqrt(sum(term**2 for term in terms.values()))
    return total, terms


# PREDICTION

def evaluate(sizes, tables, corner, specs, detector_sizes, resistor_model, coefficients, lx_deep):
    point = specs.point
    bias = specs.bias
    vdd = corner.vdd
    resistance_ohm = string_resistance(resistor_model, sizes["core_resistor"], corner.temp)
    state = {"core": core(tables, sizes, vdd, resistance_ohm)}
    vsg = state["core"]["pbias_vsg"]

    sink_current, sink_gate = mirror_out(tables, sizes, "sink_source", vsg, vdd,
                                         lambda current: diode_vgs(tables.nmos, sizes["sink_diode"], current))
    rail_current, vsw = mirror_out(tables, sizes, "rail_source", vsg, vdd,
                                   lambda current: rail_stack(tables, sizes, current)[1])
    voff, _ = rail_stack(tables, sizes, rail_current)
    detector_current, idet_v = detector_input(tables, sizes, detector_sizes, sink_gate, vdd)
    _, m5_vsd = input_stack(tables.pmos, detector_sizes, detector_current)
    vdetec = vdd - point["vdetec_below_vdd_v"]
    i_m9 = output_current(tables.pmos, detector_sizes, vdd - idet_v, vdd, vdetec)
    state.update(sink_gate=sink_gate, idet_v=idet_v, m5_vsd=m5_vsd)

    window_current = sink(tables, sizes, "window_sink", sink_gate, vdd / 2)
    tail_current = sink(tables, sizes, "tail_sink_1", sink_gate, vdd)
    total, terms = mismatch(tables, sizes, detector_sizes, state, vdd, resistor_model, coefficients)

    # Line sensitivity at the corner's process and temperature, read where the bench reads it.
    low = reference_output(tables, sizes, specs.bias["supply_low_v"], resistance_ohm)
    high = reference_output(tables, sizes, specs.bias["supply_high_v"], resistance_ohm)

    lx_high = bias["supply_max_v"] + bias["lx_above_supply_v"]
    figures = {
        # The bench reads the reference through tail_sink_1, a 1:1 copy with its drain on VDD.
        "reference_na": tail_current * 1e9,
        "core_na": state["core"]["reference"] * 1e9,
        "core_narrow_na": state["core"]["narrow"] * 1e9,
        "resistance_kohm": resistance_ohm * 1e-3,
        "degeneration_mv": state["core"]["degeneration"] * 1e3,
        "nbias_v": state["core"]["nbias"],
        "pbias_vsg_v": vsg,
        "sink_na": sink_current * 1e9,
        "sink_gate_v": sink_gate,
        "detector_input_na": detector_current * 1e9,
        "idet_v": idet_v,
        "m9_na": i_m9 * 1e9,
        "window_sink_na": window_current * 1e9,
        "tail_na": tail_current * 1e9,
        "rail_na": rail_current * 1e9,
        "vsw_v": vsw,
        "voff_v": voff,
        "lx_deep_v": lx_deep,
        "vsw_bound_v": bias["oxide_limit_v"] + lx_deep,
        "lx_high_v": lx_high,
        "reference_change_pct": 100 * (high - low) / tail_current,
        "mismatch_pct": 100 * total,
        "bias_idd_ua": (state["core"]["reference"] + state["core"]["narrow"] + sink_current + rail_current) * 1e6,
        "budget_ua": (state["core"]["reference"] + state["core"]["narrow"] + sink_current + rail_current
                      + detector_current + i_m9 + 2 * tail_current) * 1e6,
    }
    figures.update({f"mismatch_{name}_pct": 100 * term for name, term in terms.items()})
    return figures


def switch_figures(tables, detector_sizes, figures, source_deep, lx_open):
    """Stress and the rail's charge, which need the detector's S at the deep clamp."""
    largest, middle_high = stress(tables, detector_sizes, figures["vsw_v"], figures["voff_v"], figures["lx_deep_v"],
                                  source_deep, figures["lx_high_v"])
    return {
        "m11_vgs_deep_v": figures["vsw_v"] - figures["lx_deep_v"],
        "m11_stress_v": largest["m11"],
        "m12_stress_v": largest["m12"],
        "m13_stress_v": largest["m13"],
        "switch_stress_v": max(largest.values()),
        "middle_closed_v": middle_high,
        "rail_charge_fc": rail_charge(tables, detector_sizes, figures["vsw_v"], figures["voff_v"], lx_open) * 1e15,
    }


def rail_dip_pct(figures, rail_cap_f):
    return 100 * figures["rail_charge_fc"] * 1e-15 / rail_cap_f / figures["vsw_v"]


# LIMITS

def limit_problems(predicted, bias):
    checks = (
        ("switch_stress_v", "max", bias["oxide_limit_v"], "the switch's largest gate voltage"),
        ("switch_drop_pct", "max", bias["switch_drop_limit_pct"], "the drop across M11 and M12"),
        ("mismatch_pct", "max", bias["mismatch_limit_pct"], "sigma(I_M9) / I_M9"),
        ("rail_dip_pct", "max", bias["rail_dip_limit_pct"], "the rail's dip at the opening edge"),
    )
    return over_limits(predicted, checks)


# SIZING

def rail_device(width_um):
    fingers = max(1, math.ceil(width_um / 10.0 - 1e-9))
    return mos("nmos", rounded(width_um, 0.01 * fingers), RAIL_LENGTH_UM, fingers=fingers)


def assemble(resistor_um, rail_um, rail_cap_um):
    sizes = dict(FIXED)
    sizes["core_resistor"] = resistor(RESISTOR_KIND, RESISTOR_WIDTH_UM, resistor_um, RESISTOR_SEGMENTS)
    sizes["rail_top"] = rail_device(rail_um)
    sizes["rail_cap"] = mos("cmim", rail_cap_um, rail_cap_um)
    return sizes


def feed(sizes, figures):
    """What the bias cell gives the detector at one corner."""
    return {"sizes": sizes, "sink_gate": figures["sink_gate_v"], "vsw": figures["vsw_v"], "voff": figures["voff_v"]}


class Kit:
    """The kit's resistor model at each corner's res section and the transistors' mismatch."""

    def __init__(self, corners):
        self.resistors = {name: kit.resistor(RESISTOR_KIND, corner.res) for name, corner in corners.items()}
        self.mismatch = {kind: kit.mos_mismatch(kind) for kind in ("nmos", "pmos")}


def size(tables_by_corner, corners, specs, detector_sizes, models):
    """Bias sizes and the predicted figures at every locked corner.

    The core resistor puts I_M9 at its target at the typical corner, the rail's diodes put V_SW the
    margin below the oxide's bound at the corner that binds, and C_SW holds the opening edge's dip
    at its target.
    """
    bias = specs.bias
    lx_deep = {name: deepest_lx(tables_by_corner[name], specs.point, bias) for name in corners}
    target = specs.detector["m9_na"]

    def figures(sizes, name):
        return evaluate(sizes, tables_by_corner[name], corners[name], specs, detector_sizes, models.resistors[name],
                        models.mismatch, lx_deep[name])

    def m9_error(length):
        sizes = assemble(length, START["rail_um"], START["rail_cap_um"])
        return figures(sizes, "tt")["m9_na"] - target

    resistor_um = rounded(brentq(m9_error, 20.0, 200.0, xtol=1e-3), 0.01)

    # The core does not see the rail's width, so each corner's pbias is solved once for the search.
    sizes = assemble(resistor_um, START["rail_um"], START["rail_cap_um"])
    pbias = {name: core(tables_by_corner[name], sizes, corners[name].vdd,
                        string_resistance(models.resistors[name], sizes["core_resistor"], corners[name].temp))["pbias_vsg"]
             for name in corners}

    def headroom(width):
        sizes = assemble(resistor_um, width, START["rail_cap_um"])
        room = {}
        for name in corners:
            tables = tables_by_corner[name]
            _, vsw = mirror_out(tables, sizes, "rail_source", pbias[name], corners[name].vdd,
                                lambda current: rail_stack(tables, sizes, current)[1])
            room[name] = bias["oxide_limit_v"] + lx_deep[name] - vsw
        return room[worst(room, "min")] - bias["rail_margin_mv"] * 1e-3

    rail_um = brentq(headroom, 0.5, 100.0, xtol=1e-3)
    rail_um = rail_device(rail_um)["width_um"]
    if headroom(rail_um) < 0:
        rail_um = rail_device(rail_um + 0.01 * rail_device(rail_um)["fingers"])["width_um"]

    # The search reads pbias from the start's sizes, so the full prediction may still sit a fraction
    # of a millivolt inside the margin. The rail then widens by a percent at a time.
    for _ in range(RAIL_STEPS):
        sizes = assemble(resistor_um, rail_um, START["rail_cap_um"])
        predicted = {name: figures(sizes, name) for name in corners}
        room = {name: found["vsw_bound_v"] - found["vsw_v"] for name, found in predicted.items()}
        if room[worst(room, "min")] >= bias["rail_margin_mv"] * 1e-3:
            break
        rail_um = rail_device(rail_um * (1 + RAIL_STEP))["width_um"]
    else:
        raise SizingError(f"the rail's margin is not met within {RAIL_STEPS} steps of its width")
    # The opening edge at the heaviest load of the detector bench, where Lx falls furthest.
    heavy = max(specs.point["iloads_a"])
    charge = {name: rail_charge(tables_by_corner[name], detector_sizes, predicted[name]["vsw_v"],
                                predicted[name]["voff_v"],
                                clamp_voltage(tables_by_corner[name], specs.point, corners[name].vdd, heavy))
              for name in corners}
    # Each corner's MIM section gives the side that holds the dip there, and the largest is drawn.
    sides = {name: tables_by_corner[name].passives.cmim_side_for(
        charge[name] / (bias["rail_dip_target_pct"] / 100 * predicted[name]["vsw_v"])) for name in corners}
    rail_cap_um = rounded(sides[worst(sides, "max")], 0.01)
    sizes = assemble(resistor_um, rail_um, rail_cap_um)
    return sizes, {name: figures(sizes, name) for name in corners}


def finish(sizes, predicted, tables_by_corner, detector_sizes, detector_predicted, specs):
    """The switch's stress, drop and the rail's dip, once the detector is sized; then the limits."""
    for name, figures in predicted.items():
        tables = tables_by_corner[name]
        cases = {case: found for case, found in detector_predicted.items() if case.startswith(f"{name}@")}
        heavy = worst({case: found["vclamp_v"] for case, found in cases.items()}, "min")
        figures.update(switch_figures(tables, detector_sizes, figures, heavy_source(cases[heavy], figures),
                                      cases[heavy]["vclamp_v"]))
        drops = {case: series_drop(tables, detector_sizes, figures["vsw_v"], found["vclamp_v"],
                                   found["m10_clamp_ua"] * 1e-6) / abs(found["vclamp_v"])
                 for case, found in cases.items()}
        figures["switch_drop_pct"] = 100 * drops[worst(drops, "max")]
        figures["rail_dip_pct"] = rail_dip_pct(figures, capacitance(tables.passives, sizes["rail_cap"]))
    return limit_problems(predicted, specs.bias)


def heavy_source(case, figures):
    """S at the deepest clamp, a drop above Lx as the detector's heaviest load shows it."""
    return figures["lx_deep_v"] + (case["m10_source_v"] - case["vclamp_v"])
