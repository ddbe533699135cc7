import sys
from pathlib import Path

import pya
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from geometry import LAYERS, Sheet, centroid, fill_out, reach, stack, stretch, turned  # noqa: E402


def blank():
    layout = pya.Layout()
    layout.dbu = 0.001
    return layout, Sheet(layout, layout.create_cell("top"))


def mos(layout, name, width, height):
    """A stand-in for a one-finger PCell: channel, gate across it, a Metal1 strip at each end."""
    cell = layout.create_cell(name)

    def draw(layer, box):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(box)

    draw("Activ", pya.DBox(0, 0, width, height))
    draw("GatPoly", pya.DBox(0.34, -0.18, width - 0.34, height + 0.18))
    draw("Metal1", pya.DBox(0.07, 0, 0.23, height))
    draw("Metal1", pya.DBox(width - 0.23, 0, width - 0.07, height))
    return cell


def close(box, left, bottom, right, top):
    found = (box.left, box.bottom, box.right, box.top)
    return all(abs(a - b) < 1e-6 for a, b in zip(found, (left, bottom, right, top)))


# CENTROID

def test_centroid_is_symmetric():
    order = centroid({"a": 4, "b": 2, "c": 2})
    assert order == order[::-1]
    assert sorted(order) == ["a"] * 4 + ["b"] * 2 + ["c"] * 2


def test_centroid_puts_odd_units_in_the_middle():
    assert centroid({"a": 4, "b": 1, "c": 2}) == ["a", "c", "a", "b", "a", "c", "a"]


def test_centroid_keeps_several_odd_units_together_in_the_middle():
    assert centroid({"a": 3, "b": 1}) == ["a", "a", "b", "a"]
    assert centroid({"b": 1, "a": 3}) == ["a", "b", "a", "a"]


def test_centroid_unequal_counts_in_both_orders():
    assert centroid({"a": 2, "b": 6}) == ["a", "b", "b", "b", "b", "b", "b", "a"]
    assert centroid({"b": 6, "a": 2}) == ["b", "a", "b", "b", "b", "b", "a", "b"]
    assert centroid({"a": 1, "b": 8}) == ["b"] * 4 + ["a"] + ["b"] * 4
    assert centroid({"b": 8, "a": 1}) == ["b"] * 4 + ["a"] + ["b"] * 4


def test_centroid_of_nothing_is_empty():
    assert centroid({}) == []


# STACK

def test_turned_just_past_square():
    layout, _ = blank()
    assert not turned(mos(layout, "square", 2.0, 2.0))
    assert turned(mos(layout, "tall", 2.0, 2.001))
    assert not turned(mos(layout, "wide", 2.001, 2.0))


def test_stack_places_flat_and_turned_units_bottom_to_top():
    layout, sheet = blank()
    flat = mos(layout, "flat", 8.68, 2.0)
    tall = mos(layout, "tall", 4.68, 10.0)
    low, high = stack(sheet, [flat, tall], 1.0, 2.0, 0.6)
    assert not low.turned and high.turned
    assert close(low.channel, 1.0, 2.0, 9.68, 4.0)
    assert close(high.channel, 1.0, 4.6, 11.0, 9.28)


def test_turned_unit_has_source_below_drain_above_and_gate_bar_left():
    layout, sheet = blank()
    device = stack(sheet, [mos(layout, "tall", 4.68, 10.0)], 0.0, 0.0, 0.6)[0]
    assert device.sources[0].top < device.drains[0].bottom
    assert device.sources[0].width() > device.sources[0].height()
    bar = device.gate_bar()
    assert bar.right < device.channel.left


def test_stack_of_nothing_is_empty():
    _, sheet = blank()
    assert stack(sheet, [], 0.0, 0.0, 1.0) == []


def test_stack_refuses_a_cell_without_channel():
    layout, sheet = blank()
    with pytest.raises(ValueError):
        stack(sheet, [layout.create_cell("empty")], 0.0, 0.0, 1.0)


# REACH AND STRAP

def metal1(sheet):
    region = pya.Region(sheet.cell.begin_shapes_rec(sheet.layout.layer(*LAYERS["Metal1"])))
    return region.merged()


def test_reach_left_and_right_of_a_flat_unit():
    layout, sheet = blank()
    device = stack(sheet, [mos(layout, "flat", 8.68, 2.0)], 2.0, 0.0, 1.0)[0]
    left = reach(sheet, device.sources[0], 0.5)
    right = reach(sheet, device.drains[0], 12.0)
    assert close(left, 0.5, 0.85, 2.23, 1.15)
    assert close(right, 10.45, 0.85, 12.0, 1.15)


def test_reach_keeps_a_turned_strip_height():
    layout, sheet = blank()
    device = stack(sheet, [mos(layout, "tall", 4.68, 10.0)], 2.0, 0.0, 0.6)[0]
    left = reach(sheet, device.sources[0], 0.5)
    assert abs(left.height() - device.sources[0].height()) < 1e-6
    assert left.left == pytest.approx(0.5)


def test_strap_joins_gate_and_both_strips_of_a_flat_dummy():
    layout, sheet = blank()
    device = stack(sheet, [mos(layout, "flat", 8.68, 2.0)], 0.0, 0.0, 1.0)[0]
    bar = device.gate_bar()
    device.strap(bar, [device.sources[0], device.drains[0]])
    joined = metal1(sheet).interacting(pya.Region(bar.to_itype(0.001)))
    assert joined.count() == 1
    for strip in (device.sources[0], device.drains[0]):
        assert not joined.interacting(pya.Region(strip.to_itype(0.001))).is_empty()


def test_strap_of_a_turned_diode_leaves_the_source_apart():
    layout, sheet = blank()
    device = stack(sheet, [mos(layout, "tall", 4.68, 10.0)], 0.0, 0.0, 0.6)[0]
    bar = device.gate_bar()
    device.strap(bar, [device.drains[0]])
    merged = metal1(sheet)
    source = pya.Region(device.sources[0].to_itype(0.001))
    drain = pya.Region(device.drains[0].to_itype(0.001))
    gate = pya.Region(bar.to_itype(0.001))
    assert merged.interacting(gate).interacting(drain).count() == 1
    assert merged.interacting(gate).interacting(source).is_empty()


# ABUTTING TIES

def test_stretch_moves_only_the_named_sides():
    box = pya.DBox(1.0, 2.0, 3.0, 4.0)
    assert close(stretch(box, ("bottom",), 0.05), 1.0, 1.95, 3.0, 4.0)
    assert close(stretch(box, ("left", "top"), 0.05), 0.95, 2.0, 3.0, 4.05)
    assert close(stretch(box, ("right",), -0.05), 1.0, 2.0, 2.95, 4.0)
    assert close(stretch(box, (), 0.05), 1.0, 2.0, 3.0, 4.0)


def test_fill_out_reaches_the_full_box_on_the_named_side_only():
    layout, sheet = blank()
    device = sheet.place(mos(layout, "flat", 8.68, 2.0), 0.0, 0.05)
    fill_out(sheet, device, ("bottom",), 0.05)
    region = pya.Region(sheet.cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).merged()
    assert region.count() == 1
    assert close(region.bbox().to_dtype(0.001), 0.0, 0.0, 8.68, 2.05)
    metal = pya.Region(sheet.cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"])))
    assert metal.bbox().to_dtype(0.001).bottom == pytest.approx(0.05)
