import argparse
import json
import shutil
from pathlib import Path

import pytest

from azuvane import size
from azuvane.sizing.sizes import DETECTOR, SizesError, read

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "build" / "sizing" / "sizes.json"


def built():
    return json.loads(SIZES.read_text())


def written(tmp_path, data):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data, indent=2))
    return path


def test_built_sizes_read():
    found = read(SIZES, DETECTOR)
    assert sorted(found) == sorted(DETECTOR)
    assert found["m10"]["kind"] == "nmos"
    assert found["cdetec"]["kind"] == "cmim"


# BROKEN SIZES

def unknown_key(data):
    data["m10"]["spacing_um"] = 1.0


def unknown_kind(data):
    data["m10"]["kind"] = "npn"


def zero_width(data):
    data["m10"]["width_um"] = 0


def boolean_count(data):
    data["m3"]["fingers"] = True


def capacitor_fingers(data):
    data["cdetec"]["fingers"] = 2


def missing_device(data):
    del data["m13"]


def extra_device(data):
    data["m14"] = dict(data["m13"])


BROKEN = [
    (unknown_key, "unknown key spacing_um"),
    (unknown_kind, "unknown kind"),
    (zero_width, "width_um = 0 is not a positive size"),
    (boolean_count, "fingers = True is not a count"),
    (capacitor_fingers, "only a transistor has fingers"),
    (missing_device, "no size for m13"),
    (extra_device, "unknown devices m14"),
]


@pytest.mark.parametrize("change, message", BROKEN)
def test_broken_sizes_fail(tmp_path, change, message):
    data = built()
    change(data)
    with pytest.raises(SizesError, match=message):
        read(written(tmp_path, data), DETECTOR)


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text(SIZES.read_text()[:200])
    with pytest.raises(SizesError):
        read(path, DETECTOR)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SizesError, match="no such sizes file"):
        read(tmp_path / "sizes.json", DETECTOR)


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
