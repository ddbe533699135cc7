import shutil
from pathlib import Path

import pytest

from azuvane import kit
from azuvane.kit import KitError
from azuvane.spice import corners, kit_root, run

ROOT = Path(__file__).resolve().parents[1]
CORNERS = corners(ROOT / "signoff" / "deadtime.limits.toml")
SEGMENT_DECK = ROOT / "tests" / "cases" / "rppd_segment_op.sp"
FILES = (kit.MISMATCH_FILE, kit.RESISTOR_CORNERS, kit.RESISTOR_MODELS, kit.RESISTOR_MISMATCH)


def fake_kit(tmp_path):
    """The four model files that kit.py reads, copied from the installed kit into the same layout."""
    folder = tmp_path / "kit" / kit.MODELS
    folder.mkdir(parents=True)
    for name in FILES:
        shutil.copy(kit_root() / kit.MODELS / name, folder / name)
    return tmp_path / "kit"


def edit(root, name, old, new):
    path = root / kit.MODELS / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# VALUES OF THE INSTALLED KIT

def test_mos_mismatch_read():
    assert kit.mos_mismatch("nmos") == {"vt_v_um": 0.007, "mobility_um": 0.005}
    assert kit.mos_mismatch("pmos") == {"vt_v_um": 0.0045, "mobility_um": 0.004}


@pytest.mark.parametrize("res_corner, sheet", [("typ", 260.0), ("wcs", 286.0), ("bcs", 234.0)])
def test_rppd_read(res_corner, sheet):
    assert kit.resistor("rppd", res_corner) == {
        "sheet_ohm": sheet,
        "width_offset_um": 0.006,
        "tc1": 170e-6,
        "tc2": 0.4e-6,
        "sheet_mismatch_pct_um": 1.5,
        "width_mismatch_um": 0.01,
        "length_mismatch_um": 0.01,
    }


def test_fake_kit_reads_as_the_installed_one(tmp_path):
    root = fake_kit(tmp_path)
    assert kit.mos_mismatch("pmos", root) == kit.mos_mismatch("pmos")
    assert kit.resistor("rppd", "wcs", root) == kit.resistor("rppd", "wcs")


# BROKEN KITS

@pytest.mark.parametrize("name", FILES)
def test_missing_file_fails(tmp_path, name):
    root = fake_kit(tmp_path)
    (root / kit.MODELS / name).unlink()
    with pytest.raises(KitError, match=f"no model file {name}"):
        if name == kit.MISMATCH_FILE:
            kit.mos_mismatch("nmos", root)
        else:
            kit.resistor("rppd", "typ", root)


def test_missing_mos_parameter_fails(tmp_path):
    root = fake_kit(tmp_path)
    edit(root, kit.MISMATCH_FILE, "sg13g2_hv_pmos_factuo_mm", "sg13g2_hv_pmos_factuo")
    with pytest.raises(KitError, match="no value for sg13g2_hv_pmos_factuo_mm"):
        kit.mos_mismatch("pmos", root)


def test_missing_resistor_parameter_fails_at_its_corner_only(tmp_path):
    # The first rsh_rppd at 286 is the one in res_wcs. res_wcs_mismatch keeps its own.
    root = fake_kit(tmp_path)
    edit(root, kit.RESISTOR_CORNERS, ".param rsh_rppd  = 286.0", ".param rsh_rppd_wcs  = 286.0")
    with pytest.raises(KitError, match="no value for rsh_rppd"):
        kit.resistor("rppd", "wcs", root)
    assert kit.resistor("rppd", "typ", root)["sheet_ohm"] == 260.0


def test_missing_model_parameter_fails(tmp_path):
    root = fake_kit(tmp_path)
    edit(root, kit.RESISTOR_MODELS, "+tc1=170e-6\n+tc2=0.4e-6\n+tc1rc", "+tc2=0.4e-6\n+tc1rc")
    with pytest.raises(KitError, match="no value for tc1"):
        kit.resistor("rppd", "typ", root)


def test_mos_parameter_given_twice_fails(tmp_path):
    root = fake_kit(tmp_path)
    edit(root, kit.MISMATCH_FILE, ".param sg13g2_hv_nmos_delvto_mm",
         ".param sg13g2_hv_nmos_delvto_mm = 0.014\n.param sg13g2_hv_nmos_delvto_mm")
    with pytest.raises(KitError, match="more than one value"):
        kit.mos_mismatch("nmos", root)


def test_resistor_parameter_given_twice_fails(tmp_path):
    root = fake_kit(tmp_path)
    edit(root, kit.RESISTOR_CORNERS, "  .param rsh_rppd  = 260.0\n",
         "  .param rsh_rppd  = 260.0\n  .param rsh_rppd  = 520.0\n")
    with pytest.raises(KitError, match="more than one value"):
        kit.resistor("rppd", "typ", root)


def test_garbled_section_fails(tmp_path):
    root = fake_kit(tmp_path)
    edit(root, kit.RESISTOR_MODELS, ".ends rppd", "* ends rppd")
    with pytest.raises(KitError):
        kit.resistor("rppd", "typ", root)


def test_unknown_kind_fails():
    with pytest.raises(KitError, match="no mismatch for a device kind"):
        kit.mos_mismatch("npn")
    with pytest.raises(KitError, match="rsh_nokind"):
        kit.resistor("nokind", "typ")
    with pytest.raises(KitError, match="no section res_nocorner"):
        kit.resistor("rppd", "nocorner")


# RESISTANCE BY HAND

def test_resistance_by_hand():
    model = {"sheet_ohm": 260.0, "width_offset_um": 0.006, "tc1": 170e-6, "tc2": 0.4e-6}
    # 260 * 20 / 0.506 = 10276.68 Ohm at 27 C
    assert kit.resistance(model, 0.5, 20.0, 27.0) == pytest.approx(10276.68, rel=1e-6)
    # 98 K above: 1 + 0.01666 + 0.0038416 = 1.0205016
    assert kit.resistance(model, 0.5, 20.0, 125.0) == pytest.approx(10276.68 * 1.0205016, rel=1e-6)


def test_resistance_sigma_by_hand():
    model = {"sheet_mismatch_pct_um": 1.5, "width_mismatch_um": 0.01, "length_mismatch_um": 0.01}
    # (0.015^2 + (0.01 / 0.5)^2 + (0.01 / 20)^2) / (0.5 * 20) = 6.2525e-5
    assert kit.resistance_sigma(model, 0.5, 20.0) == pytest.approx(6.2525e-5**0.5, rel=1e-9)


# SECOND SIMULATION
# One segment w=0.5u l=20u in ngspice at each locked corner's res section and temperature.
# The model's end resistance adds 0.2 % at 27 C, and 1 % still tells a wrong corner (10 %)
# or a missing temperature term (2 % at 125 C).

def test_locked_corners_span_the_res_sections():
    assert {(corner.res, corner.temp) for corner in CORNERS.values()} == {
        ("typ", 27.0), ("wcs", 125.0), ("bcs", -40.0), ("wcs", -40.0), ("bcs", 125.0)}


@pytest.mark.parametrize("name", sorted(CORNERS))
def test_resistance_matches_ngspice(tmp_path, name):
    corner = CORNERS[name]
    direct = run(SEGMENT_DECK, [], corner, tmp_path, wanted=["resistance_ohm"])["resistance_ohm"]
    found = kit.resistance(kit.resistor("rppd", corner.res), 0.5, 20.0, corner.temp)
    assert found == pytest.approx(direct, rel=0.01), f"{name}: kit {found:.1f} Ohm, ngspice {direct:.1f} Ohm"
