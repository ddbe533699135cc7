import shutil
from pathlib import Path

import pytest

from azuvane.specs import SpecError, load

ROOT = Path(__file__).resolve().parents[1]
SPECS = ROOT / "specs"


def broken_copy(tmp_path, name, old, new):
    folder = tmp_path / "specs"
    shutil.copytree(SPECS, folder)
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return folder


def test_committed_specs_load():
    found = load(SPECS)
    assert found.point["iloads_a"] == [0.1, 0.6]
    assert found.point["q2"]["units"] == 1000
    assert found.detector["balance_floor_ns"] == 2.0
    assert found.detector["off_state_limit_pct"] == 1.0


# BROKEN FILES

BROKEN = [
    ("detector.toml", "window_ns = 60.0", "window_ns = 60.0\nwindow_us = 0.06", "unknown key window_us"),
    ("detector.toml", "window_ns = 60.0", "", "missing key window_ns"),
    ("detector.toml", "bias_na = 1000.0", 'bias_na = "1000"', "is not a number"),
    ("detector.toml", "m9_na = 50.0", "m9_na = -50.0", "must be positive"),
    ("operating_point.toml", "iloads_a = [0.1, 0.6]", "iloads_a = []", "iloads_a"),
    ("operating_point.toml", "fingers = 1\n", "fingers = 1.5\n", "is not a count"),
    ("detector.toml", "cdetec_pf = 2.0", "cdetec_pf = = 2.0", "detector.toml"),
]


@pytest.mark.parametrize("name, old, new, message", BROKEN)
def test_broken_spec_fails(tmp_path, name, old, new, message):
    folder = broken_copy(tmp_path, name, old, new)
    with pytest.raises(SpecError, match=message):
        load(folder)


@pytest.mark.parametrize("name", ["detector.toml", "operating_point.toml"])
def test_missing_file_fails(tmp_path, name):
    folder = tmp_path / "specs"
    shutil.copytree(SPECS, folder)
    (folder / name).unlink()
    with pytest.raises(SpecError, match="no such file"):
        load(folder)


# NON-FINITE LIMITS
# TOML reads nan and inf as floats. A NaN limit compares false against every figure and an
# infinite one is never reached, so limit_problems would find no case past either.

@pytest.mark.parametrize("old, new", [
    ("off_state_limit_pct = 1.0", "off_state_limit_pct = nan"),
    ("balance_ceiling_ns = 15.0", "balance_ceiling_ns = inf"),
])
def test_limit_not_finite_fails(tmp_path, old, new):
    folder = broken_copy(tmp_path, "detector.toml", old, new)
    with pytest.raises(SpecError):
        load(folder)
