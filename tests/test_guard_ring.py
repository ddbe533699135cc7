import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rules"))

import guard_ring  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)


def frame(outer, width):
    inner = outer.enlarged(-width, -width)
    return db.Region(outer) - db.Region(inner)


def build(path, width=1.0, gap=False, subcell=True, label="VSS", notch=None, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("detector")
    layers = {layer: layout.layer(*layer) for layer in (ACTIV, PSD, CONT, METAL1, METAL1_TEXT)}

    if subcell:
        inner = layout.create_cell("detector_input")
        inner.shapes(layers[ACTIV]).insert(db.DBox(4.0, 4.0, 8.0, 6.0))
        top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans()))

    outer = db.DBox(0.0, 0.0, 12.0, 10.0)
    ring = frame(outer.to_itype(dbu), round(width / dbu))
    if gap:
        ring -= db.Region(db.DBox(5.0, -1.0, 5.5, 3.0).to_itype(dbu))
    if notch is not None:
        ring -= db.Region(notch.to_itype(dbu))
    for layer in (ACTIV, PSD, METAL1):
        top.shapes(layers[layer]).insert(ring)
    top.shapes(layers[CONT]).insert(db.DBox(0.4, 4.0, 0.56, 4.16))
    top.shapes(layers[METAL1_TEXT]).insert(db.DText(label, db.DTrans(db.DVector(0.5, 5.0))))
    layout.write(str(path))
    return path


def problems(path):
    return guard_ring.check(path)


def test_closed_ring_passes(tmp_path):
    assert problems(build(tmp_path / "ring.gds", width=1.2)) == []


def test_ring_one_micron_wide_passes(tmp_path):
    assert problems(build(tmp_path / "ring.gds", width=1.0)) == []


def test_ring_just_under_one_micron_fails(tmp_path):
    found = problems(build(tmp_path / "ring.gds", width=0.99))
    assert found and all("ring 0.990 um wide" in problem and "under 1.0 um" in problem for problem in found)


def test_wide_ring_with_one_narrow_side_fails(tmp_path):
    found = problems(build(tmp_path / "ring.gds", width=1.5, notch=db.DBox(10.5, 3.0, 11.5, 7.0)))
    assert found and all("ring 0.500 um wide" in problem for problem in found)


def test_ring_with_gap_fails(tmp_path):
    found = problems(build(tmp_path / "ring.gds", gap=True))
    assert found == [found[0]] and "no closed ptap ring" in found[0]


def test_missing_subcell_fails(tmp_path):
    assert problems(build(tmp_path / "ring.gds", subcell=False)) == ["no detector_input subcell in detector"]


def test_ring_on_other_net_fails(tmp_path):
    found = problems(build(tmp_path / "ring.gds", label="VDD"))
    assert found and "on net VDD, not VSS" in found[0]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(guard_ring.RuleError):
        problems(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    with pytest.raises(guard_ring.RuleError):
        problems(path)


def test_command_exits_one_on_failure(tmp_path, capsys):
    assert guard_ring.main([str(build(tmp_path / "ring.gds", gap=True))]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_command_exits_zero_on_pass(tmp_path, capsys):
    assert guard_ring.main([str(build(tmp_path / "ring.gds"))]) == 0
    assert "PASS" in capsys.readouterr().out
