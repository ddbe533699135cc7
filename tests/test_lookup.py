import json
import zipfile
from pathlib import Path

import numpy as np
import pytest

from azuvane import tables
from azuvane.lookup import DEVICE_AXES, FORMAT, Passives, TableError, load, load_corner, load_passives
from azuvane.spice import corners, figures, set_parameters

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SLICE = CASES / "tables_slice_nmos_tt.npz"
BUILT = ROOT / "build" / "tables"
TT = corners(ROOT / "signoff" / "deadtime.limits.toml")["tt"]


@pytest.fixture(scope="module")
def table():
    return load(SLICE)


@pytest.fixture(scope="module")
def arrays():
    with np.load(SLICE) as archive:
        return {name: archive[name] for name in archive.files}


def operating_point(tmp_path, deck, parameters):
    text = set_parameters((CASES / deck).read_text(), parameters)
    return figures(tables.run_deck(tmp_path / "op", tables.with_corner(text, TT)))


def nmos_figures(tmp_path, vgs, vds, vsb, finger_um, length_um):
    parameters = {"vgs": vgs, "vds": vds, "vsb": vsb, "finger": f"{finger_um}u", "length": f"{length_um}u"}
    return operating_point(tmp_path, "nmos_op.sp", parameters)


def nmos_current(tmp_path, vgs, vds, vsb, finger_um, length_um):
    return nmos_figures(tmp_path, vgs, vds, vsb, finger_um, length_um)["id_a"]


def slice_axes():
    with np.load(SLICE) as archive:
        return [archive[name] for name in DEVICE_AXES]


def points_just_outside():
    axes = slice_axes()
    inside = [float(axis[len(axis) // 2]) for axis in axes]
    points = []
    for position, axis in enumerate(axes):
        for value in (float(axis[0]) - 0.001, float(axis[-1]) + 0.001):
            point = list(inside)
            point[position] = value
            points.append(tuple(point))
    return points


def rewrite(tmp_path, arrays, **changes):
    path = tmp_path / "table.npz"
    np.savez(path, **{**arrays, **changes})
    return path


# AGAINST NGSPICE
def test_off_grid_point_matches_ngspice(table, tmp_path):
    # In a 25 mV scan of vsb across the slice, the error for this point peaked at 0.49 % at -0.775 V,
    # next to the knee near -0.8 V. Here it is about 0.01 %.
    found = table.value("id", 0.73, 2.35, -0.35, 10, 2)
    assert found == pytest.approx(nmos_current(tmp_path, 0.73, 2.35, -0.35, 10, 2), rel=0.01)


def test_channel_current_leaves_out_the_drain_junction(tmp_path):
    # With the drain at the source and both 0.8 V below the body, the drain junction conducts
    # and the channel carries nothing.
    assert tables.operating_point("sg13_hv_nmos", "ich") in (CASES / "nmos_op.sp").read_text()
    found = nmos_figures(tmp_path, 0.0, 0.0, -0.8, 10, 2)
    assert found["id_a"] < -1e-7
    assert found["ich_a"] == pytest.approx(0.0, abs=1e-15)
    assert found["ijd_a"] > 1e-7
    assert found["id_a"] == pytest.approx(found["ich_a"] - found["ijd_a"], rel=1e-5)


def test_gm_matches_difference_of_current(table):
    step = 1e-3
    rising = table.value("id", 0.73 + step, 2.35, -0.35, 10, 2)
    falling = table.value("id", 0.73 - step, 2.35, -0.35, 10, 2)
    assert table.value("gm", 0.73, 2.35, -0.35, 10, 2) == pytest.approx((rising - falling) / (2 * step), rel=0.03)


def test_forward_body_bias_needs_the_body_axis(table, tmp_path):
    # M10 with V_G = 0.5 V, its source 1 V below the body and its drain 2.3 V above it
    direct = nmos_current(tmp_path, 1.5, 3.3, -1.0, 1, 2)
    assert table.value("id", 1.5, 3.3, -1.0, 1, 2) == pytest.approx(direct, rel=0.01)
    assert abs(table.value("id", 1.5, 3.3, 0.0, 1, 2) / direct - 1) > 0.1


# GRID
def test_grid_point_returns_stored_value(table, arrays):
    index = (12, 3, 4, 0, 1)
    point = [float(arrays[name][position]) for name, position in zip(DEVICE_AXES, index)]
    vgs, vds, vsb, length, finger = point
    for quantity in tables.QUANTITIES:
        stored = float(arrays[quantity][index])
        assert table.per_um(quantity, vgs, vds, vsb, length, finger) == pytest.approx(stored, rel=1e-9)


@pytest.mark.parametrize("point", points_just_outside())
def test_point_just_outside_fails(table, point):
    with pytest.raises(TableError, match="outside the table"):
        table.per_um("id", *point)


def test_grid_edges_are_inside(table):
    axes = slice_axes()
    assert table.per_um("vt", *(float(axis[0]) for axis in axes)) > 0
    assert table.per_um("vt", *(float(axis[-1]) for axis in axes)) > 0


# INVERSES AND FINGERS
def test_vgs_for_inverts_the_current(table):
    current = table.value("id", 1.234, 3.1, 0.3, 4, 2)
    assert table.vgs_for(current, 3.1, 0.3, 4, 2) == pytest.approx(1.234, abs=1e-5)


def test_current_beyond_the_table_fails(table):
    with pytest.raises(TableError, match="outside the table's range"):
        table.vgs_for(1.0, 3.1, 0.3, 4, 2)


def test_fingers_share_the_width(table):
    assert table.value("id", 1.0, 3.0, 0.0, 20, 2, fingers=2) == pytest.approx(
        2 * table.value("id", 1.0, 3.0, 0.0, 10, 2), rel=1e-12
    )
    assert table.value("vt", 1.0, 3.0, 0.0, 20, 2, fingers=2) == table.value("vt", 1.0, 3.0, 0.0, 10, 2)


def test_junction_columns(table, arrays):
    vds, length, width = (
        int(np.flatnonzero(np.isclose(arrays[axis], value))[0])
        for axis, value in (("junction_vds", -0.7), ("junction_length", 2.0), ("junction_width", 10.0))
    )
    one, two = (int(np.flatnonzero(arrays["junction_fingers"] == count)[0]) for count in (1, 2))
    single = table.junction(-0.7, 10, 2)
    assert single == pytest.approx(float(arrays["junction_id"][vds, length, width, one]) * 10, rel=1e-6)
    shared = table.junction(-0.7, 40, 2, fingers=4)
    assert shared == pytest.approx(float(arrays["junction_id"][vds, length, width, two]) * 40, rel=1e-6)
    with pytest.raises(TableError, match="even count"):
        table.junction(-0.7, 30, 2, fingers=3)


def test_vds_for_junction_inverts_the_current(table):
    current = table.junction(-0.613, 10, 0.45, fingers=2)
    assert table.vds_for_junction(current, 10, 0.45, fingers=2) == pytest.approx(-0.613, abs=1e-5)


# PASSIVES
def write_passives(tmp_path):
    sides = np.array([2.0, 5.0, 10.0, 20.0, 50.0])
    lengths = np.array([1.0, 2.0, 5.0, 10.0, 20.0])
    arrays = {
        "rhigh_width": np.array([0.5]),
        "rhigh_length": lengths,
        "rhigh_ohm": (200.0 + 2900.0 * lengths)[None, :],
        "cmim_width": sides,
        "cmim_length": sides,
        "cmim_farad": 1.5e-15 * np.outer(sides, sides) + 8e-17 * np.add.outer(sides, sides),
    }
    path = tmp_path / "passives_tt.npz"
    tables.write_archive(path, arrays, {"format": FORMAT, "corner": "tt"})
    return path


def test_passives_interpolate(tmp_path):
    passives = load_passives(write_passives(tmp_path))
    assert isinstance(passives, Passives)
    assert passives.rhigh(0.5, 7.3) == pytest.approx(200.0 + 2900.0 * 7.3, rel=1e-9)
    assert passives.cmim(13.0, 7.0) == pytest.approx(1.5e-15 * 91 + 8e-17 * 20, rel=1e-9)
    side = passives.cmim_side_for(1e-12)
    assert passives.cmim(side, side) == pytest.approx(1e-12, rel=1e-6)
    with pytest.raises(TableError, match="rhigh width_um"):
        passives.rhigh(0.6, 7.3)


# ARCHIVES
def test_missing_archive_fails(tmp_path):
    with pytest.raises(TableError, match="absent.npz: no such table"):
        load(tmp_path / "absent.npz")


def test_garbled_archive_fails(tmp_path, arrays):
    text = tmp_path / "text.npz"
    text.write_text("id gm gds\n1 2 3\n")
    with pytest.raises(TableError, match="text.npz: unreadable"):
        load(text)

    without = {name: value for name, value in arrays.items() if name != "gm"}
    with pytest.raises(TableError, match="no array gm"):
        load(rewrite(tmp_path, without))

    with pytest.raises(TableError, match="unreadable settings"):
        load(rewrite(tmp_path, arrays, settings=np.array("{device: nmos")))

    with pytest.raises(TableError, match="gds holds NaN"):
        load(rewrite(tmp_path, arrays, gds=np.where(arrays["gds"] > 0, np.nan, arrays["gds"])))


def test_truncated_archive_fails(tmp_path, arrays):
    cut = tmp_path / "cut.npz"
    cut.write_bytes(SLICE.read_bytes()[: SLICE.stat().st_size // 2])
    with pytest.raises(TableError, match="cut.npz: unreadable or truncated"):
        load(cut)

    with pytest.raises(TableError, match="truncated table, cgg has shape"):
        load(rewrite(tmp_path, arrays, cgg=arrays["cgg"][:-1]))


def test_slice_is_a_committed_slice():
    assert SLICE.stat().st_size < 300_000
    with zipfile.ZipFile(SLICE) as archive:
        assert "settings.npy" in archive.namelist()
    settings = load(SLICE).settings
    assert settings["slice"]["of"] == "sg13_hv_nmos_tt.npz"
    assert settings["slice"]["vgs"] == list(tables.SLICE_VGS)
    assert settings["slice"]["vds"] == list(tables.SLICE_VDS)
    assert settings["slice"]["vsb"] == list(tables.SLICE_VSB)
    assert settings["slice"]["length_um"] == list(tables.SLICE_LENGTHS_UM)
    assert settings["slice"]["finger_width_um"] == list(tables.SLICE_WIDTHS_UM)
    assert settings["command"].startswith("azuvane tables --slice")
    assert json.loads(json.dumps(settings)) == settings


# BUILT TABLES
def test_corner_tables_load_and_pmos_matches_ngspice(tmp_path):
    assert BUILT.is_dir(), "build the tables first: azuvane tables --out build/tables"
    found = load_corner(BUILT, "tt")
    assert (found.nmos.device, found.pmos.device, found.passives.corner) == ("sg13_hv_nmos", "sg13_hv_pmos", "tt")

    parameters = {"vsg": 1.37, "vsd": 1.9, "vbs": 0.4, "finger": "10u", "length": "1u"}
    direct = operating_point(tmp_path, "pmos_op.sp", parameters)["id_a"]
    assert found.pmos.value("id", 1.37, 1.9, 0.4, 10, 1) == pytest.approx(direct, rel=0.01)
    assert found.pmos.value("vt", 1.37, 1.9, 0.0, 10, 1) > 0

    current = found.nmos.value("id", 0.9, 0.9, 0.0, 4, 1)
    assert found.nmos.vgs_for(current, 0.0, 0.0, 4, 1, diode=True) == pytest.approx(0.9, abs=1e-5)
