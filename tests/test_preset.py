import json
import math
from pathlib import Path

import numpy as np
import pytest

from azuvane import lookup, specs
from azuvane.sizing import preset, sizes
from azuvane.sizing.detector import SizingError, capacitance, threshold
from azuvane.spice import corners

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
SIZES = ROOT / "build" / "sizing" / "sizes.json"
PREDICTED = ROOT / "build" / "sizing" / "predicted.json"
CORNERS = corners(ROOT / "signoff" / "deadtime.limits.toml")


@pytest.fixture(scope="module")
def committed():
    return specs.load(ROOT / "specs")


@pytest.fixture(scope="module")
def built():
    return sizes.read(SIZES, "bias")


@pytest.fixture(scope="module")
def tt_tables():
    return lookup.load_corner(TABLES, "tt")


def straight_curve(low=1.5, high=3.0, shortest=1e-9, longest=1e-6):
    """A delay that rises by the same factor for every volt, for hand calculations."""
    curve = preset.Curve.__new__(preset.Curve)
    curve.levels = np.linspace(low, high, 16)
    curve.logs = np.linspace(math.log(shortest), math.log(longest), 16)
    return curve


# DELAY CURVE

def test_curve_reads_back_its_own_level():
    curve = straight_curve()
    assert curve.level(curve.delay(2.2)) == pytest.approx(2.2, abs=1e-9)


def test_curve_holds_its_ends():
    curve = straight_curve()
    assert curve.delay(0.5) == pytest.approx(1e-9)
    assert curve.delay(3.3) == pytest.approx(1e-6)


def test_curve_against_the_delay_equation(tt_tables, committed):
    from azuvane.sizing import delay
    delay_sizes = sizes.read(SIZES, "delay_generator")
    curve = preset.Curve(tt_tables, delay_sizes, CORNERS["tt"], committed)
    level = CORNERS["tt"].vdd - 1.0
    trip, _, lags = delay.timing(tt_tables, delay_sizes, CORNERS["tt"], committed)
    direct = delay.delay_at(tt_tables, delay_sizes, CORNERS["tt"].vdd, level, trip, lags,
                            committed.delay["pwm_edge_ns"] * 1e-9)
    assert curve.delay(level) == pytest.approx(direct, rel=0.02)


# CLAMP IN THE BALANCE

def test_constant_leak_shortens_the_balance_by_hand(monkeypatch):
    # A 5 nA leak over a 1 us period against 5 uA of M10 shortens the balance by 1 ns.
    monkeypatch.setattr(preset, "clamp_current", lambda tables, sizes, vdd, gate, vdetec: 5e-9)
    case = {"m10_rate_ua": 5.0, "balance_ns": 6.0}
    balance, _, leak = preset.regulated(case, {}, None, 3.3, 1.0, straight_curve(), 1e-6)
    assert balance == pytest.approx(5e-9, rel=1e-6)
    assert leak == pytest.approx(5e-9)


def test_no_leak_keeps_the_balance(monkeypatch):
    monkeypatch.setattr(preset, "clamp_current", lambda tables, sizes, vdd, gate, vdetec: 0.0)
    balance, _, _ = preset.regulated({"m10_rate_ua": 5.0, "balance_ns": 6.0}, {}, None, 3.3, 1.0,
                                     straight_curve(), 1e-6)
    assert balance == pytest.approx(6e-9)


def test_clamp_is_off_below_its_gate(built, tt_tables):
    assert preset.clamp_current(tt_tables, built, 3.3, 1.5, 1.4) == 0.0


def test_clamp_at_the_level_carries_a_tenth_of_the_reference(built, tt_tables):
    # Its unit against clamp_replica's five, and level_sink at half the reference: twice I_M9.
    found = json.loads(PREDICTED.read_text())
    figures, bias_figures = found["preset"]["tt"], found["bias"]["tt"]
    knee = preset.clamp_current(tt_tables, built, CORNERS["tt"].vdd, figures["clamp_gate_v"], figures["level_v"])
    assert knee == pytest.approx(figures["level_na"] * 1e-9 / 5, rel=0.1)
    assert knee == pytest.approx(2 * bias_figures["m9_na"] * 1e-9, rel=0.15)


# TIMING

def test_ramp_time_by_hand(built, tt_tables):
    vdd = CORNERS["tt"].vdd
    vsg = json.loads(PREDICTED.read_text())["bias"]["tt"]["pbias_vsg_v"]
    time_s, current, trip = preset.ramp_time(tt_tables, built, "idle_source", "idle_cap", "idle_sense", vdd, vsg)
    assert trip == pytest.approx(threshold(tt_tables, built["idle_sense_n"], built["idle_sense_p"], vdd))
    bare = capacitance(tt_tables.passives, built["idle_cap"]) * trip / current
    assert bare < time_s < 1.1 * bare


def test_reset_pulse_drains_the_idle_capacitor():
    figures = json.loads(PREDICTED.read_text())["preset"]
    assert all(found["reset_share"] > 1 for found in figures.values())


# START-UP MODEL

def filter_figures(gm=2e-6, tail=1e-6, cap=2.4e-12):
    return {f"{name}_{figure}": number for name in ("first", "second")
            for figure, number in (("gm_eff_us", gm * 1e6), ("tail_na", tail * 1e9), ("cap_pf", cap * 1e12))}


def toy_case(balance_ns=5.0, rate_ua=10.0):
    return {"m10_rate_ua": rate_ua, "balance_ns": balance_ns, "cdetec_pf": 1.5}


def test_model_settles_at_the_balance(monkeypatch, committed):
    monkeypatch.setattr(preset, "clamp_current", lambda tables, sizes, vdd, gate, vdetec: 0.0)
    curve = straight_curve()
    start = {"clamp_gate_v": 1.0, "level_v": curve.level(12e-9), "release_us": 2.5}
    found = preset.startup(toy_case(), start, filter_figures(), {}, None, 3.3, curve, committed, 55e-9)
    assert found["settled_dead_ns"] == pytest.approx(5.0, rel=0.01)
    assert found["first_dead_ns"] == pytest.approx(12.0, rel=1e-6)
    assert found["startup_us"] == pytest.approx(2.5 + found["settle_us"])
    assert found["least_dead_ns"] <= found["settled_dead_ns"]


def test_model_loop_gain_by_hand(monkeypatch, committed):
    # The delay grows by e for every 1.5 V / ln(1000) = 0.217 V, so its slope is delay / 0.217 V.
    monkeypatch.setattr(preset, "clamp_current", lambda tables, sizes, vdd, gate, vdetec: 0.0)
    curve = straight_curve()
    start = {"clamp_gate_v": 1.0, "level_v": curve.level(12e-9), "release_us": 2.5}
    found = preset.startup(toy_case(), start, filter_figures(), {}, None, 3.3, curve, committed, 55e-9)
    slope = found["settled_dead_ns"] * 1e-9 / (1.5 / math.log(1000))
    assert found["loop_gain"] == pytest.approx(10e-6 * slope / 1.5e-12, rel=0.01)


def test_model_that_never_settles_fails(monkeypatch, committed):
    monkeypatch.setattr(preset, "clamp_current", lambda tables, sizes, vdd, gate, vdetec: 0.0)
    curve = straight_curve()
    start = {"clamp_gate_v": 1.0, "level_v": curve.level(12e-9), "release_us": 2.5}
    # A loop gain near 3 a period overshoots by twice its error each period and never settles.
    with pytest.raises(SizingError, match="has not settled"):
        preset.startup(toy_case(rate_ua=200.0), start, filter_figures(gm=1e-3, tail=1e-3), {}, None, 3.3, curve,
                       committed, 55e-9)


def test_filter_step_slews_at_its_tail():
    assert preset.section_step(2.0, 3.0, 1e-3, 1e-6, 1e-12, 1e-7) == pytest.approx(2.1)
    assert preset.section_step(3.0, 2.0, 1e-3, 1e-6, 1e-12, 1e-7) == pytest.approx(2.9)


def test_filter_step_is_first_order_in_its_linear_range():
    # gm dt / C = 0.1, so the step covers 1 - e^-0.1 of the difference.
    assert preset.section_step(2.0, 2.001, 1e-6, 1e-6, 1e-12, 1e-7) == pytest.approx(2.0 + 0.001 * (1 - math.exp(-0.1)))


# LIMITS

PRESET = {"preset_delay_ns": 12.0, "reset_share": 1.5}
LOOP = {"startup_us": 12.0, "least_dead_ns": 3.0, "phase_margin_deg": 65.0}


def limits(figure=None, number=None, name="ss_hot", loop_case="ss_hot@0.6A"):
    found = {corner: dict(PRESET) for corner in ("tt", "ss_hot", "ff_hot")}
    loop = {f"{corner}@{load}A": dict(LOOP) for corner in found for load in (0.1, 0.6)}
    balances = {case: 8.0 for case in loop}
    if figure in PRESET:
        found[name][figure] = number
    elif figure in LOOP:
        loop[loop_case][figure] = number
    return found, loop, balances


def test_passing_preset_gives_no_problem(committed):
    assert preset.limit_problems(*limits(), committed.preset) == []


@pytest.mark.parametrize("figure, number, key", [
    ("preset_delay_ns", 18.01, "preset_delay_ns@ss_hot"),
    ("reset_share", 0.99, "reset_share@ss_hot"),
    ("startup_us", 20.01, "startup_us@ss_hot@0.6A"),
    ("least_dead_ns", 0.99, "least_dead_ns@ss_hot@0.6A"),
    ("phase_margin_deg", 54.9, "phase_margin_deg@ss_hot@0.6A"),
])
def test_just_past_each_limit(committed, figure, number, key):
    problems = preset.limit_problems(*limits(figure, number), committed.preset)
    assert [problem.key for problem in problems] == [key]


def test_floor_just_past(committed):
    # 8 ns with the 10 % margin asks for 8.8 ns.
    found, loop, balances = limits("preset_delay_ns", 8.79, "tt")
    problems = preset.limit_problems(found, loop, balances, committed.preset)
    assert [problem.key for problem in problems] == ["preset_floor_ratio@tt"]
    found, loop, balances = limits("preset_delay_ns", 8.81, "tt")
    assert preset.limit_problems(found, loop, balances, committed.preset) == []


@pytest.mark.parametrize("first, second, named", [(21.0, 25.0, "ss_hot@0.6A"), (25.0, 21.0, "tt@0.1A")])
def test_slowest_start_named_in_either_order(committed, first, second, named):
    found, loop, balances = limits()
    loop["tt@0.1A"]["startup_us"] = first
    loop["ss_hot@0.6A"]["startup_us"] = second
    problems = preset.limit_problems(found, loop, balances, committed.preset)
    assert [problem.key for problem in problems] == [f"startup_us@{named}"]


def test_missing_figure_fails(committed):
    found, loop, balances = limits()
    del loop["tt@0.1A"]["startup_us"]
    with pytest.raises(SizingError, match="no startup_us predicted"):
        preset.limit_problems(found, loop, balances, committed.preset)


# SPECS

def test_preset_target_above_its_ceiling_fails(tmp_path):
    for path in (ROOT / "specs").glob("*.toml"):
        (tmp_path / path.name).write_text(path.read_text())
    text = (tmp_path / "preset.toml").read_text().replace("preset_target_ns = 14.0", "preset_target_ns = 18.5")
    (tmp_path / "preset.toml").write_text(text)
    with pytest.raises(specs.SpecError, match="preset's target must lie below its ceiling"):
        specs.load(tmp_path)


def test_missing_filter_specs_fail(tmp_path):
    for path in (ROOT / "specs").glob("*.toml"):
        if path.name != "filter.toml":
            (tmp_path / path.name).write_text(path.read_text())
    with pytest.raises(specs.SpecError, match="filter.toml: no such file"):
        specs.load(tmp_path)


def test_garbled_preset_key_fails(tmp_path):
    for path in (ROOT / "specs").glob("*.toml"):
        (tmp_path / path.name).write_text(path.read_text())
    (tmp_path / "preset.toml").write_text((tmp_path / "preset.toml").read_text() + "por_ns = 3\n")
    with pytest.raises(specs.SpecError, match="unknown key por_ns"):
        specs.load(tmp_path)
