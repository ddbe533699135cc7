import math

import numpy as np
from scipy.optimize import brentq

from azuvane import kit
from azuvane.lookup import TableError
from azuvane.sizing.bias import device_sigma, gm_over_id, string_resistance
from azuvane.sizing.detector import SizingError, capacitance, diode_vgs, mos, over_limits, value, worst

SECTIONS = ("first", "second")
TAILS = {"first": "tail_sink_1", "second": "tail_sink_2"}
COMPARED = ("fc_khz", "atten_db", "slew_v_per_us", "offset_sigma_mv")

# HAND-CHOSEN DEVICES
# The pairs and mirrors are two units each, drawn common-centroid. The mirror runs long, since its
# current mismatch reaches the input over the degenerated transconductance, not over gm.
PAIR = mos("nmos", 4.0, 4.0, units=2)
MIRROR = mos("pmos", 4.0, 8.0, units=2)
RESISTOR_KIND = "rppd"
RESISTOR_WIDTH_UM = 0.5
RESISTOR_SEGMENTS = 16
START = {"resistor_um": 30.0, "cap_um": 39.0}

# SOLVER
BODY_STEP_V = 0.01
BODY_LIMIT_V = 2.45
FC_LOW_HZ = 1e3
FC_HIGH_HZ = 1e8
RANGE_POINTS = 9


def assemble(resistor_um, cap_um):
    sizes = {}
    for section in SECTIONS:
        sizes[f"{section}_input"] = dict(PAIR)
        sizes[f"{section}_feedback"] = dict(PAIR)
        sizes[f"{section}_mirror_diode"] = dict(MIRROR)
        sizes[f"{section}_mirror_out"] = dict(MIRROR)
        for side in ("input", "feedback"):
            sizes[f"{section}_{side}_resistor"] = mos(RESISTOR_KIND, RESISTOR_WIDTH_UM, resistor_um,
                                                      units=RESISTOR_SEGMENTS)
        sizes[f"{section}_cap"] = mos("cmim", cap_um, cap_um)
    return sizes


# OPERATING POINT

def half_point(tables, sizes, section, vdd, level, tail_a):
    """One half of the balanced follower with input and output at this level: the pair's source,
    its drain on the mirror's diode, and its gm and source conductance."""
    nmos, pmos = tables.nmos, tables.pmos
    half = tail_a / 2
    pair = sizes[f"{section}_input"]
    drain = vdd - diode_vgs(pmos, sizes[f"{section}_mirror_diode"], half)

    def residual(source):
        return value(nmos, pair, "id", level - source, max(drain - source, 0.0), source) - half

    if residual(0.0) <= 0:
        raise SizingError(f"the {section} pair cannot carry {half:.3g} A with its gate at {level:.3f} V")
    # The tables hold the body up to BODY_LIMIT_V below the source.
    source = brentq(residual, 0.0, min(level - 0.01, BODY_LIMIT_V), xtol=1e-7)
    vgs, vds = level - source, max(drain - source, 0.0)
    gm = value(nmos, pair, "gm", vgs, vds, source)

    # Moving the source moves V_GS, V_DS and V_SB together, which gives gm + gmb + gds at once.
    step = BODY_STEP_V
    conductance = (value(nmos, pair, "id", vgs + step, vds + step, source - step)
                   - value(nmos, pair, "id", vgs - step, vds - step, source + step)) / (2 * step)
    return {"source": source, "drain": drain, "vgs": vgs, "vds": vds, "gm": gm, "conductance": conductance}


def section_point(tables, sizes, bias_sizes, section, vdd, level, sink_gate, resistance_ohm):
    """The tail current at the tail node's own level, which the pair's source and the resistor set."""
    tail_a = value(tables.nmos, bias_sizes[TAILS[section]], "id", sink_gate, 1.0, 0.0)
    for _ in range(3):
        half = half_point(tables, sizes, section, vdd, level, tail_a)
        tail_v = half["source"] - tail_a / 2 * resistance_ohm
        if tail_v <= 0:
            raise SizingError(f"the {section} tail node falls to {tail_v:.3f} V with the input at {level:.3f} V")
        tail_a = value(tables.nmos, bias_sizes[TAILS[section]], "id", sink_gate, tail_v, 0.0)
    half = half_point(tables, sizes, section, vdd, level, tail_a)
    half.update(tail_a=tail_a, tail_v=half["source"] - tail_a / 2 * resistance_ohm)
    return half


def node_capacitance(tables, sizes, section, vdd, level, half):
    """The output node: the MIM, the feedback device's gate, the mirror output's drain and, after
    the first section, the second section's input gate."""
    nmos, pmos = tables.nmos, tables.pmos
    gates = value(nmos, sizes[f"{section}_feedback"], "cgg", half["vgs"], half["vgs"], half["source"])
    if section == "first":
        gates += value(nmos, sizes["second_input"], "cgg", half["vgs"], half["vds"], half["source"])
    drain = value(pmos, sizes[f"{section}_mirror_out"], "cjd", 0.0, vdd - level, 0.0)
    return capacitance(tables.passives, sizes[f"{section}_cap"]) + gates + drain


# RESPONSE

def response(sections, frequency_hz):
    """The two sections in series, each Gm over Gm + g_o + j w C."""
    total = 1.0
    for section in sections:
        total *= section["gm_eff"] / (section["gm_eff"] + section["g_out"]
                                      + 2j * math.pi * frequency_hz * section["c_f"])
    return total


def corner_frequency(sections):
    """Where the two sections together fall 3 dB below their gain at DC."""
    flat = abs(response(sections, 0.0))

    def excess(log_frequency):
        return abs(response(sections, 10**log_frequency)) / flat - 1 / math.sqrt(2)

    return 10 ** brentq(excess, math.log10(FC_LOW_HZ), math.log10(FC_HIGH_HZ), xtol=1e-6)


# MISMATCH

def offset_sigma(tables, sizes, section, vdd, level, half, resistance_ohm, coefficients, resistor_model):
    """Input-referred sigma of one section in V. The pair's thresholds reach the input as they are,
    its mobility and the mirror's current mismatch over the degenerated Gm or the pair's gm, and
    each resistor over its own drop."""
    pmos = tables.pmos
    current = half["tail_a"] / 2
    pair = device_sigma(coefficients["nmos"], sizes[f"{section}_input"])
    mirror = device_sigma(coefficients["pmos"], sizes[f"{section}_mirror_diode"])
    vsg = vdd - half["drain"]
    gm_p = gm_over_id(pmos, sizes[f"{section}_mirror_diode"], vsg, vsg)
    mirror_share = math.hypot(gm_p * mirror[0], mirror[1]) * math.sqrt(2)
    segment = kit.resistance_sigma(resistor_model, sizes[f"{section}_input_resistor"]["width_um"],
                                   sizes[f"{section}_input_resistor"]["length_um"])
    resistor_share = segment / math.sqrt(sizes[f"{section}_input_resistor"]["units"]) * math.sqrt(2)
    terms = {
        "pair_vt": pair[0] * math.sqrt(2),
        "pair_mobility": pair[1] * math.sqrt(2) * current / half["gm"],
        "mirror": mirror_share * current / half["gm_eff"],
        "resistors": resistor_share * current * resistance_ohm,
    }
    return math.sqrt(sum(term**2 for term in terms.values())), terms


# INPUT RANGE

def input_range(tables, sizes, bias_sizes, vdd, sink_gate, resistance_ohm, filter_specs):
    """The lowest level at which both tail sinks keep their headroom, and the highest at which the
    pair and the mirror's output stay saturated."""
    headroom, saturation = filter_specs["sink_headroom_v"], filter_specs["saturation_v"]
    lows, highs = [], [vdd - saturation]
    for section in SECTIONS:
        def tail(level, section=section):
            return section_point(tables, sizes, bias_sizes, section, vdd, level, sink_gate,
                                 resistance_ohm)["tail_v"] - headroom

        def room(level, section=section):
            half = section_point(tables, sizes, bias_sizes, section, vdd, level, sink_gate, resistance_ohm)
            return half["drain"] - half["source"] - saturation

        lows.append(solve_level(tail, vdd, rising=True))
        highs.append(solve_level(room, vdd, rising=False))
    return max(lows), min(highs)


def solve_level(function, vdd, rising):
    """The level where function crosses zero, rising with the level if rising, else falling. A level
    that cannot be solved counts as out of range. The pair's body leaves the tables near the top
    of the fast cold corner's range, so the high end errs low there."""
    def signed(level):
        try:
            found = function(level)
        except (SizingError, TableError, ValueError):
            return -1.0 if rising else 1.0
        return found

    grid = np.linspace(0.8, vdd - 0.05, RANGE_POINTS)
    values = [signed(level) for level in grid]
    for low, high, below, above in zip(grid, grid[1:], values, values[1:]):
        if (below < 0 <= above) if rising else (below > 0 >= above):
            return brentq(signed, low, high, xtol=1e-3)
    return grid[0] if (values[0] >= 0) == rising else grid[-1]


# PREDICTION

def section_frequency(sizes, tables, corner, specs, bias_sizes, bias_figures, resistor_model):
    """The faster section's corner frequency in kHz, as evaluate gives it, for the search."""
    vdd = corner.vdd
    level = vdd - specs.point["vdetec_below_vdd_v"]
    resistance_ohm = string_resistance(resistor_model, sizes["first_input_resistor"], corner.temp)
    found = []
    for section in SECTIONS:
        half = section_point(tables, sizes, bias_sizes, section, vdd, level, bias_figures["sink_gate_v"],
                             resistance_ohm)
        gm_eff = half["gm"] / (1 + half["conductance"] * resistance_ohm)
        found.append(gm_eff / (2 * math.pi * node_capacitance(tables, sizes, section, vdd, level, half)) * 1e-3)
    return max(found)


def evaluate(sizes, tables, corner, specs, bias_sizes, bias_figures, resistor_model, coefficients):
    """Every figure of the filter at one corner, with input and output at the detector's level."""
    vdd = corner.vdd
    level = vdd - specs.point["vdetec_below_vdd_v"]
    sink_gate = bias_figures["sink_gate_v"]
    resistance_ohm = string_resistance(resistor_model, sizes["first_input_resistor"], corner.temp)
    pmos = tables.pmos
    sections = []
    figures = {}
    for section in SECTIONS:
        half = section_point(tables, sizes, bias_sizes, section, vdd, level, sink_gate, resistance_ohm)
        half["gm_eff"] = half["gm"] / (1 + half["conductance"] * resistance_ohm)
        vsg = vdd - half["drain"]
        half["g_out"] = value(pmos, sizes[f"{section}_mirror_out"], "gds", vsg, vdd - level, 0.0)
        half["c_f"] = node_capacitance(tables, sizes, section, vdd, level, half)
        sigma, terms = offset_sigma(tables, sizes, section, vdd, level, half, resistance_ohm, coefficients,
                                    resistor_model)
        half["sigma"] = sigma
        sections.append(half)
        figures.update({
            f"{section}_fc_khz": half["gm_eff"] / (2 * math.pi * half["c_f"]) * 1e-3,
            f"{section}_gm_eff_us": half["gm_eff"] * 1e6,
            f"{section}_gm_us": half["gm"] * 1e6,
            f"{section}_tail_na": half["tail_a"] * 1e9,
            f"{section}_tail_v": half["tail_v"],
            f"{section}_cap_pf": half["c_f"] * 1e12,
            f"{section}_slew_v_per_us": half["tail_a"] / half["c_f"] * 1e-6,
            f"{section}_offset_sigma_mv": sigma * 1e3,
        })
        figures.update({f"{section}_sigma_{name}_mv": term * 1e3 for name, term in terms.items()})

    switching = specs.point["switching_mhz"] * 1e6
    low, high = input_range(tables, sizes, bias_sizes, vdd, sink_gate, resistance_ohm, specs.filter)
    figures.update({
        "resistance_kohm": resistance_ohm * 1e-3,
        "section_fc_khz": max(figures[f"{section}_fc_khz"] for section in SECTIONS),
        "fc_khz": corner_frequency(sections) * 1e-3,
        "atten_db": -20 * math.log10(abs(response(sections, switching))),
        "gain_10k_db": 20 * math.log10(abs(response(sections, specs.filter["passband_khz"] * 1e3))),
        "slew_v_per_us": min(figures[f"{section}_slew_v_per_us"] for section in SECTIONS),
        "offset_sigma_mv": math.sqrt(sum(section["sigma"] ** 2 for section in sections)) * 1e3,
        "range_low_v": low,
        "range_high_v": high,
        "idd_ua": sum(section["tail_a"] for section in sections) * 1e6,
    })
    return figures


# LIMITS

def limit_problems(predicted, filter_specs):
    """fc and the attenuation at the corner of highest gm, the slew rate and the current at every
    corner."""
    return over_limits(predicted, (
        ("section_fc_khz", "max", filter_specs["fc_limit_khz"], "a filter section's corner frequency"),
        ("atten_db", "min", filter_specs["attenuation_limit_db"], "the filter's attenuation at f_sw"),
        ("slew_v_per_us", "min", filter_specs["slew_limit_v_per_us"], "the filter's slew rate"),
        ("idd_ua", "max", filter_specs["current_budget_ua"], "the filter's supply current"),
    ))


def range_problems(predicted, delay_predicted, preset_predicted):
    """The regulated v_pd window and the preset level inside the filter's input range."""
    margins = {}
    for name, figures in predicted.items():
        top = max(delay_predicted[name]["window_high_v"], preset_predicted[name]["level_v"])
        bottom = delay_predicted[name]["window_low_v"]
        if not (math.isfinite(top) and math.isfinite(bottom)):
            raise SizingError(f"no regulated window at {name} to hold against the filter's range")
        figures["range_margin_low_v"] = bottom - figures["range_low_v"]
        figures["range_margin_high_v"] = figures["range_high_v"] - top
        margins[name] = figures
    return over_limits(margins, (
        ("range_margin_low_v", "min", 0.0, "the filter's room below the regulated window"),
        ("range_margin_high_v", "min", 0.0, "the filter's room above the window and the preset level"),
    ))


# SIZING

def size(tables_by_corner, corners, specs, bias_sizes, bias_predicted, models):
    """C from the slew rate at the corner of least tail current, then the resistors' length that
    puts the fastest corner's section at the target corner frequency."""
    filter_specs = specs.filter
    target_slew = filter_specs["slew_target_v_per_us"] * 1e6
    sides = {}
    for name, corner in corners.items():
        tables = tables_by_corner[name]
        sizes = assemble(START["resistor_um"], START["cap_um"])
        level = corner.vdd - specs.point["vdetec_below_vdd_v"]
        resistance_ohm = string_resistance(models.resistors[name], sizes["first_input_resistor"], corner.temp)
        half = section_point(tables, sizes, bias_sizes, "first", corner.vdd, level,
                             bias_predicted[name]["sink_gate_v"], resistance_ohm)
        parasitic = node_capacitance(tables, sizes, "first", corner.vdd, level, half) - capacitance(
            tables.passives, sizes["first_cap"])
        sides[name] = tables.passives.cmim_side_for(half["tail_a"] / target_slew - parasitic)
    cap_um = math.floor(sides[worst(sides, "min")] * 100) / 100

    def excess(resistor_um):
        sizes = assemble(resistor_um, cap_um)
        fc = {name: section_frequency(sizes, tables_by_corner[name], corner, specs, bias_sizes, bias_predicted[name],
                                      models.resistors[name])
              for name, corner in corners.items()}
        return fc[worst(fc, "max")] - filter_specs["fc_target_khz"]

    resistor_um = brentq(excess, 5.0, 150.0, xtol=1e-3)
    resistor_um = math.ceil(resistor_um * 100) / 100
    sizes = assemble(resistor_um, cap_um)
    predicted = {name: evaluate(sizes, tables_by_corner[name], corner, specs, bias_sizes, bias_predicted[name],
                                models.resistors[name], models.mismatch)
                 for name, corner in corners.items()}
    return sizes, predicted
