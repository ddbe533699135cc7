import json
import math
from pathlib import Path

import pytest

from azuvane import lookup, specs
from azuvane.netlist import bare_sizes, instances
from azuvane.sizing import bias, sizes
from azuvane.sizing import filter as averaging
from azuvane.sizing.detector import SizingError
from azuvane.spice import corners

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
SIZES = ROOT / "build" / "sizing" / "sizes.json"
PREDICTED = ROOT / "build" / "sizing" / "predicted.json"
NETLIST = ROOT / "build" / "netlist" / "averaging_filter.spice"
CORNERS = corners(ROOT / "signoff" / "deadtime.limits.toml")


@pytest.fixture(scope="module")
def committed():
    return specs.load(ROOT / "specs")


@pytest.fixture(scope="module")
def tt_figures(committed):
    tables = lookup.load_corner(TABLES, "tt")
    filter_sizes, bias_sizes = sizes.read(SIZES, "averaging_filter"), sizes.read(SIZES, "bias")
    bias_figures = json.loads(PREDICTED.read_text())["bias"]["tt"]
    models = bias.Kit({"tt": CORNERS["tt"]})
    return averaging.evaluate(filter_sizes, tables, CORNERS["tt"], committed, bias_sizes, bias_figures,
                              models.resistors["tt"], models.mismatch)


def section(fc_hz, gm=2e-6, g_out=0.0):
    return {"gm_eff": gm, "g_out": g_out, "c_f": gm / (2 * math.pi * fc_hz)}


# RESPONSE AGAINST HAND CALCULATION

def test_two_equal_poles_attenuate_as_written():
    # Two first-order sections at 151 kHz: 2 x 10 log10(1 + (1 MHz / 151 kHz)^2) = 33.04 dB.
    pair = [section(151e3), section(151e3)]
    assert -20 * math.log10(abs(averaging.response(pair, 1e6))) == pytest.approx(33.04, abs=0.01)


def test_each_section_is_3_db_down_at_its_own_corner():
    assert abs(averaging.response([section(100e3)], 100e3)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_corner_of_two_equal_sections():
    # |H|^2 = 1/2 at (1 + x^2)^2 = 2, so x = sqrt(sqrt(2) - 1) = 0.6436.
    pair = [section(120e3), section(120e3)]
    assert averaging.corner_frequency(pair) == pytest.approx(120e3 * 0.64359, rel=1e-4)


def test_output_conductance_lowers_the_passband():
    pair = [section(100e3, g_out=2e-8), section(100e3, g_out=2e-8)]
    assert 20 * math.log10(abs(averaging.response(pair, 0.0))) == pytest.approx(2 * 20 * math.log10(1 / 1.01))


# LIMITS

PASSING = {"section_fc_khz": 140.0, "atten_db": 34.0, "slew_v_per_us": 0.4, "idd_ua": 2.0}


def predicted_with(figure=None, number=None, corner="ss_hot"):
    found = {name: dict(PASSING) for name in ("tt", "ss_hot", "ff_cold")}
    if figure is not None:
        found[corner][figure] = number
    return found


def test_passing_figures_give_no_problem(committed):
    assert averaging.limit_problems(predicted_with(), committed.filter) == []


@pytest.mark.parametrize("figure, number", [
    ("section_fc_khz", 151.01),
    ("atten_db", 32.99),
    ("slew_v_per_us", 0.299),
    ("idd_ua", 4.01),
])
def test_just_past_each_limit(committed, figure, number):
    problems = averaging.limit_problems(predicted_with(figure, number, "ff_cold"), committed.filter)
    assert [problem.key for problem in problems] == [f"{figure}@ff_cold"]


@pytest.mark.parametrize("figure, number", [
    ("section_fc_khz", 150.99),
    ("atten_db", 33.01),
    ("slew_v_per_us", 0.301),
    ("idd_ua", 3.99),
])
def test_just_inside_each_limit(committed, figure, number):
    assert averaging.limit_problems(predicted_with(figure, number, "ff_cold"), committed.filter) == []


@pytest.mark.parametrize("first, second, named", [(155.0, 160.0, "ff_cold"), (160.0, 155.0, "tt")])
def test_fastest_corner_named_in_either_order(committed, first, second, named):
    found = predicted_with("section_fc_khz", first, "tt")
    found["ff_cold"]["section_fc_khz"] = second
    problems = averaging.limit_problems(found, committed.filter)
    assert [problem.key for problem in problems] == [f"section_fc_khz@{named}"]


@pytest.mark.parametrize("first, second, named", [(0.25, 0.28, "tt"), (0.28, 0.25, "ss_hot")])
def test_slowest_slew_named_in_either_order(committed, first, second, named):
    found = predicted_with("slew_v_per_us", first, "tt")
    found["ss_hot"]["slew_v_per_us"] = second
    problems = averaging.limit_problems(found, committed.filter)
    assert [problem.key for problem in problems] == [f"slew_v_per_us@{named}"]


def test_missing_figure_fails(committed):
    found = predicted_with()
    del found["tt"]["atten_db"]
    with pytest.raises(SizingError, match="no atten_db predicted at tt"):
        averaging.limit_problems(found, committed.filter)


# INPUT RANGE

def ranges(low=1.2, high=3.0):
    return {"tt": {"range_low_v": low, "range_high_v": high}}


def test_window_and_preset_inside_the_range():
    problems = averaging.range_problems(ranges(), {"tt": {"window_low_v": 2.1, "window_high_v": 2.3}},
                                       {"tt": {"level_v": 2.45}})
    assert problems == []


@pytest.mark.parametrize("low, high, key", [
    (2.101, 3.0, "range_margin_low_v@tt"),
    (1.2, 2.449, "range_margin_high_v@tt"),
])
def test_just_past_the_range(low, high, key):
    problems = averaging.range_problems(ranges(low, high), {"tt": {"window_low_v": 2.1, "window_high_v": 2.3}},
                                        {"tt": {"level_v": 2.45}})
    assert [problem.key for problem in problems] == [key]


def test_window_above_preset_sets_the_top():
    problems = averaging.range_problems(ranges(1.2, 2.4), {"tt": {"window_low_v": 2.1, "window_high_v": 2.41}},
                                        {"tt": {"level_v": 2.3}})
    assert [problem.key for problem in problems] == ["range_margin_high_v@tt"]


def test_missing_window_fails():
    with pytest.raises(SizingError, match="no regulated window at tt"):
        averaging.range_problems(ranges(), {"tt": {"window_low_v": math.nan, "window_high_v": 2.3}},
                                 {"tt": {"level_v": 2.45}})


# PREDICTION AT TT

def test_slew_is_tail_over_capacitance(tt_figures):
    for name in averaging.SECTIONS:
        hand = tt_figures[f"{name}_tail_na"] * 1e-9 / (tt_figures[f"{name}_cap_pf"] * 1e-12) * 1e-6
        assert tt_figures[f"{name}_slew_v_per_us"] == pytest.approx(hand, rel=1e-9)


def test_section_corner_is_degenerated_gm_over_capacitance(tt_figures):
    hand = tt_figures["first_gm_eff_us"] * 1e-6 / (2 * math.pi * tt_figures["first_cap_pf"] * 1e-12) * 1e-3
    assert tt_figures["first_fc_khz"] == pytest.approx(hand, rel=1e-9)
    assert tt_figures["first_gm_eff_us"] < tt_figures["first_gm_us"] / 3


def test_whole_filter_corner_below_each_section(tt_figures):
    ratio = tt_figures["fc_khz"] / tt_figures["section_fc_khz"]
    assert 0.6 < ratio < 0.7


def test_offset_terms_add_in_quadrature(tt_figures):
    terms = [tt_figures[f"first_sigma_{name}_mv"] for name in ("pair_vt", "pair_mobility", "mirror", "resistors")]
    assert tt_figures["first_offset_sigma_mv"] == pytest.approx(math.sqrt(sum(term**2 for term in terms)))


def test_degenerated_pair_takes_its_gm_from_the_table(committed):
    # At equal tail currents a longer resistor only lowers the degenerated gm.
    tables = lookup.load_corner(TABLES, "tt")
    bias_sizes = sizes.read(SIZES, "bias")
    bias_figures = json.loads(PREDICTED.read_text())["bias"]["tt"]
    models = bias.Kit({"tt": CORNERS["tt"]})
    short = averaging.section_frequency(averaging.assemble(30.0, 36.0), tables, CORNERS["tt"], committed,
                                        bias_sizes, bias_figures, models.resistors["tt"])
    long = averaging.section_frequency(averaging.assemble(60.0, 36.0), tables, CORNERS["tt"], committed,
                                       bias_sizes, bias_figures, models.resistors["tt"])
    assert long < short


# NETLIST

def test_netlist_sizes_carry_their_prefix():
    text = NETLIST.read_text()
    assert bare_sizes(text) == []
    assert len(instances(text)) > 0
