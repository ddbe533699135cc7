import argparse
import json
import shutil
from pathlib import Path

import pytest

from azuvane import size
from azuvane.sizing.detector import Problem
from azuvane.sizing.sizes import BIAS, DETECTOR, SizesError, read

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "build" / "sizing" / "sizes.json"


def built():
    return json.loads(SIZES.read_text())


def written(tmp_path, data):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data, indent=2))
    return path


def test_built_sizes_read():
    found = read(SIZES, "detector")
    assert sorted(found) == sorted(DETECTOR)
    assert found["m10"]["kind"] == "nmos"
    assert found["cdetec"]["kind"] == "cmim"

    found = read(SIZES, "bias")
    assert sorted(found) == sorted(BIAS)
    assert found["core_resistor"]["kind"] == "rppd"
    assert found["rail_cap"]["kind"] == "cmim"


# BROKEN SIZES

def unknown_key(data):
    data["detector"]["m10"]["spacing_um"] = 1.0


def unknown_kind(data):
    data["detector"]["m10"]["kind"] = "npn"


def zero_width(data):
    data["detector"]["m10"]["width_um"] = 0


def boolean_count(data):
    data["detector"]["m5"]["units"] = True


def capacitor_fingers(data):
    data["detector"]["cdetec"]["fingers"] = 2


def missing_device(data):
    del data["detector"]["m13"]


def extra_device(data):
    data["detector"]["m14"] = dict(data["detector"]["m13"])


def removed_device(data):
    data["detector"]["m3"] = dict(data["detector"]["m5"])


def bias_device_in_detector(data):
    data["detector"]["core_n"] = data["bias"].pop("core_n")


def missing_cell(data):
    del data["bias"]


def unknown_cell(data):
    data["driver"] = dict(data["detector"])


def flat_layout(data):
    detector = data.pop("detector")
    data.pop("bias")
    data.update(detector)


BROKEN = [
    (unknown_key, "detector: m10: unknown key spacing_um"),
    (unknown_kind, "unknown kind"),
    (zero_width, "width_um = 0 is not a positive size"),
    (boolean_count, "units = True is not a count"),
    (capacitor_fingers, "only a transistor has fingers"),
    (missing_device, "no size for m13"),
    (extra_device, "unknown devices m14"),
    (removed_device, "unknown devices m3"),
    (bias_device_in_detector, "bias: no size for core_n"),
    (missing_cell, "no sizes for the cell bias"),
    (unknown_cell, "unknown cells driver"),
    (flat_layout, "unknown cells"),
]


# Each break makes the whole file unreadable, whichever cell is asked for.
@pytest.mark.parametrize("cell", ["detector", "bias"])
@pytest.mark.parametrize("change, message", BROKEN)
def test_broken_sizes_fail(tmp_path, change, message, cell):
    data = built()
    change(data)
    with pytest.raises(SizesError, match=message):
        read(written(tmp_path, data), cell)


def test_unknown_cell_fails():
    with pytest.raises(SizesError, match="no cell 'driver'"):
        read(SIZES, "driver")


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text(SIZES.read_text()[:200])
    with pytest.raises(SizesError):
        read(path, "detector")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SizesError, match="no such sizes file"):
        read(tmp_path / "sizes.json", "detector")


# SIZE COMMAND

def arguments(tmp_path, specs=ROOT / "specs", tables=ROOT / "build" / "tables"):
    return argparse.Namespace(
        specs=str(specs),
        tables=str(tables),
        limits=str(ROOT / "signoff" / "deadtime.limits.toml"),
        out=str(tmp_path / "sizing"),
    )


def test_size_without_tables_exits_one(tmp_path, capsys):
    assert size.command(arguments(tmp_path, tables=tmp_path / "tables")) == 1
    assert capsys.readouterr().out.startswith("size: error:")
    assert not (tmp_path / "sizing").exists()


def test_size_with_target_above_limit_exits_one(tmp_path, capsys):
    folder = tmp_path / "specs"
    shutil.copytree(ROOT / "specs", folder)
    path = folder / "detector.toml"
    text = path.read_text()
    assert "off_state_target_pct = 0.5" in text
    path.write_text(text.replace("off_state_target_pct = 0.5", "off_state_target_pct = 1.5"))

    assert size.command(arguments(tmp_path, specs=folder)) == 1
    out = capsys.readouterr().out
    assert out.startswith("size: error:")
    assert "off-state target" in out
    assert not (tmp_path / "sizing").exists()


# LISTED LIMITS

def problem(key):
    return Problem(f"a figure is past its limit at {key}", key)


def test_listed_limits_read_from_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("deadtime:spec:area  not laid out\nazuvane:miss:limit.range_top_ratio@ff_hot  too short\n")
    assert size.listed_limits(pending) == {"range_top_ratio@ff_hot"}


def test_listed_limits_without_pending_fail(tmp_path):
    with pytest.raises(OSError, match="no pending list"):
        size.listed_limits(tmp_path / "pending")


def test_every_miss_listed_stands():
    lines, standing = size.judged([problem("range_top_ratio@ff_hot")], {"range_top_ratio@ff_hot"}, "pending")
    assert standing
    assert lines == ["size: MISS a figure is past its limit at range_top_ratio@ff_hot "
                     "(listed as azuvane:miss:limit.range_top_ratio@ff_hot in pending)"]


@pytest.mark.parametrize("missed, listed", [
    (["range_top_ratio@ff_hot", "idd_ua@tt"], {"range_top_ratio@ff_hot"}),
    (["idd_ua@tt", "range_top_ratio@ff_hot"], {"range_top_ratio@ff_hot"}),
    ([], {"range_top_ratio@ff_hot"}),
])
def test_unlisted_miss_or_stale_row_fails(missed, listed):
    lines, standing = size.judged([problem(key) for key in missed], listed, "pending")
    assert not standing
    assert any("not listed" in line or "is met, so remove it" in line for line in lines)


def test_problem_without_key_never_stands():
    lines, standing = size.judged(["a limit with no key"], set(), "pending")
    assert not standing
