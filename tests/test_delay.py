import json
import math
import re
from pathlib import Path

import pytest

from azuvane import lookup, specs
from azuvane.netlist import bare_sizes, instances
from azuvane.sizing import delay, sizes
from azuvane.sizing.detector import SizingError, mos, threshold, value
from azuvane.spice import corners


ROOT = Path(__file__).resolve().parents[1]
SPECS = ROOT / "specs"
TABLES = ROOT / "build" / "tables"
SIZES = ROOT / "build" / "sizing" / "sizes.json"
PREDICTED = ROOT / "build" / "sizing" / "predicted.json"
NETLIST = ROOT / "build" / "netlist" / "delay_generator.spice"
BENCH = ROOT / "benches" / "delay.sp"
CORNERS = corners(ROOT / "signoff" / "deadtime.limits.toml")
TT = CORNERS["tt"]
NAMES = ("tt", "ss_hot", "ff_cold")


@pytest.fixture(scope="module")
def committed():
    return specs.load(SPECS)


@pytest.fixture(scope="module")
def tt_tables():
    return lookup.load_corner(TABLES, "tt")


@pytest.fixture(scope="module")
def built():
    return sizes.read(SIZES, "delay_generator")


# HARD LIMITS

PASSING = {
    "delay_1_ns": 1.2,
    "range_top_ratio": 5.0,
    "least_step_ns": 1.0,
    "idd_ua": 0.6,
    "window_low_ns": 3.0,
    "window_high_ns": 6.0,
    "window_low_v": 2.1,
    "window_high_v": 2.3,
}


def predicted_with(figure=None, number=None, corner=None):
    found = {name: dict(PASSING) for name in NAMES}
    if figure is not None:
        found[corner][figure] = number
    return found


# Each figure with its limit, and the side on which it fails.
LIMITS = [
    ("range_top_ratio", lambda delay_specs: 1.0, "below"),
    ("least_step_ns", lambda delay_specs: delay_specs["least_step_ns"], "below"),
    ("idd_ua", lambda delay_specs: delay_specs["current_budget_ua"], "above"),
]


def test_passing_predictions_pass(committed):
    assert delay.limit_problems(predicted_with(), committed.delay) == []


@pytest.mark.parametrize("figure, limit, side", LIMITS)
def test_limit_just_inside_passes(committed, figure, limit, side):
    inside = limit(committed.delay) * (0.999 if side == "above" else 1.001)
    for corner in (NAMES[0], NAMES[-1]):
        assert delay.limit_problems(predicted_with(figure, inside, corner), committed.delay) == []


@pytest.mark.parametrize("corner", [NAMES[0], NAMES[-1]])
@pytest.mark.parametrize("figure, limit, side", LIMITS)
def test_limit_just_past_names_the_corner(committed, figure, limit, side, corner):
    past = limit(committed.delay) * (1.001 if side == "above" else 0.999)
    problems = delay.limit_problems(predicted_with(figure, past, corner), committed.delay)
    assert len(problems) == 1
    assert f"{past:.4g} at {corner}, {side}" in problems[0]


def test_shortest_delay_just_inside_passes(committed):
    inside = committed.delay["chain_difference_ns"] * 0.999
    assert delay.limit_problems(predicted_with("delay_1_ns", inside, "ff_cold"), committed.delay) == []


def test_shortest_delay_just_past_fails(committed):
    past = committed.delay["chain_difference_ns"] * 1.001
    problems = delay.limit_problems(predicted_with("delay_1_ns", past, "ff_cold"), committed.delay)
    assert len(problems) == 1
    assert f"{past:.4g} at ff_cold, above" in problems[0]


def test_shortest_delay_held_at_ff_cold_only(committed):
    found = predicted_with("delay_1_ns", 10 * committed.delay["chain_difference_ns"], "ss_hot")
    assert delay.limit_problems(found, committed.delay) == []


@pytest.mark.parametrize("corner", [NAMES[0], NAMES[-1]])
@pytest.mark.parametrize("edge", ["window_low", "window_high"])
def test_window_outside_the_range_fails(committed, edge, corner):
    problems = delay.limit_problems(predicted_with(f"{edge}_v", math.nan, corner), committed.delay)
    assert len(problems) == 1
    assert "outside the v_pd range" in problems[0] and problems[0].endswith(f"at {corner}")


def test_no_ff_cold_prediction_fails(committed):
    found = predicted_with()
    del found["ff_cold"]
    with pytest.raises(SizingError, match="no prediction at ff_cold"):
        delay.limit_problems(found, committed.delay)


# Each figure that over_limits judges, at a corner where it is judged.
JUDGED = [
    ("delay_1_ns", "ff_cold"),
    ("range_top_ratio", "ss_hot"),
    ("least_step_ns", "ss_hot"),
    ("idd_ua", "ss_hot"),
]


@pytest.mark.parametrize("figure, corner", JUDGED + [("window_low_v", "ss_hot"), ("window_high_v", "ss_hot")])
def test_missing_figure_fails(committed, figure, corner):
    found = predicted_with()
    del found[corner][figure]
    with pytest.raises(SizingError, match=figure):
        delay.limit_problems(found, committed.delay)


@pytest.mark.parametrize("figure, corner", JUDGED)
def test_nan_figure_fails(committed, figure, corner):
    with pytest.raises(SizingError, match="not a number"):
        delay.limit_problems(predicted_with(figure, math.nan, corner), committed.delay)


# BENCH AGAINST SPECS

def test_bench_steps_the_spec_drops(committed):
    found = re.findall(r"^\s*foreach drop (.+)$", BENCH.read_text(), re.MULTILINE)
    assert len(found) == 1
    assert [float(drop) for drop in found[0].split()] == committed.delay["vpd_drops_v"]


def test_bench_slope_spans_the_second_and_fourth_drops(committed):
    found = re.findall(r"^\s*let slope = \(d4 - d2\)/\(([0-9.]+) - ([0-9.]+)\)\s*$", BENCH.read_text(), re.MULTILINE)
    assert len(found) == 1
    drops = committed.delay["vpd_drops_v"]
    assert [float(drop) for drop in found[0]] == [drops[1], drops[3]]


# C_CAP RAMP BY HAND

def test_ramp_time_by_hand(tt_tables, built):
    vdd = TT.vdd
    vpd = vdd - 1.0
    trip = threshold(tt_tables, built["inverter2_n"], built["inverter2_p"], vdd)
    found = delay.ramp_time(tt_tables, built, vdd, vpd, trip)

    # C * dV / I at the middle of the ramp
    capacitance = delay.node_capacitance(tt_tables, built, vdd, trip / 2)
    current = delay.charging_current(tt_tables, built, vdd, vpd, trip / 2)
    assert found == pytest.approx(capacitance * trip / current, rel=0.05)


def test_charging_current_falls_as_vpd_rises(tt_tables, built, committed):
    vdd = TT.vdd
    levels = delay.vpd_levels(committed.delay, vdd)
    assert levels == sorted(levels)
    found = [delay.charging_current(tt_tables, built, vdd, level, 0.7) for level in levels]
    assert all(later < earlier for earlier, later in zip(found, found[1:])), found
    assert found[-1] > 0


def test_no_charging_current_with_cap_at_vdd(tt_tables, built):
    assert delay.charging_current(tt_tables, built, TT.vdd, TT.vdd - 1.0, TT.vdd) == 0.0


def test_only_leakage_with_vpd_above_vdd(tt_tables, built):
    # The starving PMOS is off, so only its leakage charges C_cap, far slower than a period.
    vdd = TT.vdd
    assert 0.0 <= delay.charging_current(tt_tables, built, vdd, vdd + 0.5, 0.7) < 1e-9
    assert delay.ramp_rate(tt_tables, built, vdd, vdd + 0.5, 0.7) > 1e-4


# ASSEMBLY

@pytest.mark.parametrize("width", [4.01, 9.0, 12.5, 25.44, 33.33])
def test_assembled_fingers(width):
    found = delay.assemble(width, 8.11)
    starve, switch = found["starve"], found["charge_p"]
    finger = starve["width_um"] / starve["fingers"]
    assert starve["fingers"] % 2 == 0
    assert finger <= delay.FINGER_UM
    assert finger * 100 == pytest.approx(round(finger * 100), abs=1e-6)
    assert starve["width_um"] == pytest.approx(width, abs=0.01 * starve["fingers"])
    assert (switch["width_um"], switch["fingers"]) == (starve["width_um"], starve["fingers"])
    assert (starve["length_um"], switch["length_um"]) == (delay.STARVE_LENGTH_UM, delay.SWITCH_LENGTH_UM)


# NETLIST

def test_netlist_sizes_carry_prefixes():
    text = NETLIST.read_text()
    assert bare_sizes(text) == []
    found = re.findall(r"\b([wl])\s*=\s*(\S+)", text)
    assert len(found) == 2 * len(sizes.DELAY_GENERATOR)
    assert all(re.fullmatch(r"'[0-9]*\.?[0-9]+u'", size) for _, size in found), found


def test_netlist_holds_each_device_once():
    names = [device.name for device in instances(NETLIST.read_text())]
    assert len(sizes.DELAY_GENERATOR) == 18
    assert sorted(names) == sorted(f"x{name}" for name in sizes.DELAY_GENERATOR)


def test_netlist_multipliers_are_one():
    found = re.findall(r"\bm\s*=\s*(\S+)", NETLIST.read_text())
    assert found and set(found) == {"'1'"}


# LOGIC TRANSIENT

INVERTER = {"out": ((("pull_down", "in"),), (("pull_up", "in"),))}
LOGIC = {"pull_down": mos("nmos", 0.5, 0.5), "pull_up": mos("pmos", 1.0, 0.5)}
LOAD_F = 20e-15
STEP_AT_S = 0.1e-9


def test_pull_down_crosses_after_the_step(tt_tables):
    vdd = TT.vdd
    drives = {"in": lambda time: vdd if time >= STEP_AT_S else 0.0}
    crossings, _ = delay.transient(tt_tables, LOGIC, vdd, INVERTER, {"out": LOAD_F}, drives, {"out": vdd}, 2e-9)

    # Half a swing at the NMOS's current with VDD and with VDD/2 on its drain
    fastest, slowest = (LOAD_F * vdd / 2 / value(tt_tables.nmos, LOGIC["pull_down"], "id", vdd, drain, 0.0)
                        for drain in (vdd, vdd / 2))
    assert fastest < crossings["out"] - STEP_AT_S < slowest + 2 * delay.STEP_S


def test_pull_up_crosses_and_draws_the_swing(tt_tables):
    vdd = TT.vdd
    drives = {"in": lambda time: 0.0 if time >= STEP_AT_S else vdd}
    crossings, charge = delay.transient(tt_tables, LOGIC, vdd, INVERTER, {"out": LOAD_F}, drives, {"out": 0.0},
                                        2e-9)
    assert crossings["out"] > STEP_AT_S
    assert charge == pytest.approx(LOAD_F * vdd, rel=0.01)


def test_pull_down_holds_a_low_node(tt_tables):
    vdd = TT.vdd
    drives = {"in": lambda time: vdd}
    crossings, _ = delay.transient(tt_tables, LOGIC, vdd, INVERTER, {"out": LOAD_F}, drives, {"out": 0.0}, 2e-9)
    assert crossings == {}


def test_still_node_has_no_crossing(tt_tables):
    vdd = TT.vdd
    crossings, charge = delay.transient(tt_tables, LOGIC, vdd, {"out": ((), ())}, {"out": LOAD_F}, {},
                                        {"out": vdd / 2}, 1e-9)
    assert (crossings, charge) == ({}, 0.0)


# COMMITTED PREDICTIONS

@pytest.fixture(scope="module")
def predicted():
    return json.loads(PREDICTED.read_text())["delay"]


@pytest.mark.parametrize("name", sorted(CORNERS))
def test_predicted_delays_rise_with_each_step(predicted, name):
    found = [predicted[name][f"delay_{index}_ns"] for index in range(1, 6)]
    assert all(math.isfinite(number) for number in found), found
    assert all(later > earlier for earlier, later in zip(found, found[1:])), found


@pytest.mark.parametrize("name", sorted(CORNERS))
def test_predicted_window_in_order(predicted, name):
    assert predicted[name]["window_low_v"] < predicted[name]["window_high_v"]
