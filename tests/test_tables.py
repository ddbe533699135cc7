import argparse
from pathlib import Path

import numpy as np
import pytest

from azuvane import tables
from azuvane.spice import SpiceError, corners

ROOT = Path(__file__).resolve().parents[1]
SLICE = ROOT / "tests" / "cases" / "tables_slice_nmos_tt.npz"
BUILT = ROOT / "build" / "tables"
TT = corners(ROOT / "signoff" / "deadtime.limits.toml")["tt"]
DEVICE = "sg13_hv_nmos"
VGS_SWEEPS = ((0.0, 0.05, 0.05), (0.15, 0.25, 0.1))
VDS_SWEEPS = ((0.0, 0.025, 0.025), (0.05, 0.05, 0.05))
VGS = np.concatenate([tables.span(*sweep) for sweep in VGS_SWEEPS])
VDS = np.concatenate([tables.span(*sweep) for sweep in VDS_SWEEPS])
VSB = np.array([-0.25, 0.0])


def wrdata(rows):
    names = ["v-sweep", "v(g)", "v(d)", "v(b)", "i(vd)"] + [tables.operating_point(DEVICE, q) for q in tables.OPERATING_POINT]
    header = " " + " ".join(f"{name:<15s}" for name in names)
    lines = []

    # One header per dc command
    for vsb in VSB:
        for gate in VGS_SWEEPS:
            for drain in VDS_SWEEPS:
                lines.append(header)
                for vds in tables.span(*drain):
                    for vgs in tables.span(*gate):
                        if (vgs, vds, vsb) in rows:
                            current = -1e-6 * (1 + vgs) * vds
                            reported = {"ich": 0.8e-6 * (1 + vgs) * vds, "gm": 2e-6, "gds": 3e-6, "cgg": 4e-15,
                                        "cjd": 5e-15, "vt": 0.6 - vsb / 10}
                            values = [vgs, vgs, vds, -vsb, current] + [reported[q] for q in tables.OPERATING_POINT]
                            lines.append(" " + " ".join(f"{value: .8e}" for value in values))
    return "\n".join(lines) + "\n"


def grid():
    return {(vgs, vds, vsb) for vgs in VGS for vds in VDS for vsb in VSB}


def read(tmp_path, rows, extra=()):
    path = tmp_path / "sweep.dat"
    path.write_text(wrdata(rows) + "".join(extra))
    return tables.read_sweep(path, DEVICE, 10.0, tmp_path / "run.log", VGS, VDS, VSB)


# PARSING
def test_wrdata_with_repeated_headers_is_placed_on_the_grid(tmp_path):
    found = read(tmp_path, grid())
    assert found["id"].shape == (4, 3, 2)
    assert found["id"][1, 2, 0] == pytest.approx(1e-7 * 1.05 * 0.05)
    assert found["id"][3, 2, 1] == pytest.approx(1e-7 * 1.25 * 0.05)
    assert found["ich"][3, 1, 0] == pytest.approx(0.8e-7 * 1.25 * 0.025)
    assert found["gm"][0, 0, 1] == pytest.approx(2e-7)
    assert found["vt"][0, 0, 0] == pytest.approx(0.625)


def test_missing_grid_point_fails(tmp_path):
    with pytest.raises(SpiceError, match=r"no point at vgs 0\.05, vds 0\.025, vsb 0; see .*run\.log"):
        read(tmp_path, grid() - {(0.05, 0.025, 0.0)})


def test_doubled_grid_point_fails(tmp_path):
    doubled = wrdata(grid()).splitlines()[-1] + "\n"
    with pytest.raises(SpiceError, match="more than one point at vgs 0.25, vds 0.05, vsb 0"):
        read(tmp_path, grid(), [doubled])


def test_short_row_fails(tmp_path):
    with pytest.raises(SpiceError, match="has 3 fields"):
        read(tmp_path, grid(), [" 1.0 2.0 3.0\n"])


def test_missing_output_fails(tmp_path):
    with pytest.raises(SpiceError, match="no output file sweep.dat"):
        tables.read_sweep(tmp_path / "sweep.dat", DEVICE, 10.0, tmp_path / "run.log")


# DECKS
def test_sweep_deck_builds_the_vds_axis_per_body_bias():
    deck = tables.sweep_deck("sg13_hv_pmos", TT, 10.0, 0.45)
    lines = deck.splitlines()
    commands = [position for position, line in enumerate(lines) if line.startswith("dc ")]
    assert len(commands) == len(tables.VGS_SWEEPS) * len(tables.VDS_SWEEPS)
    assert all(lines[position + 1].startswith("wrdata sweep.dat ") for position in commands)
    assert "foreach vsb " + " ".join(tables.number(value) for value in tables.VSB) in lines
    assert "set num_threads=1" in deck
    assert "option reltol=1e-4" in deck
    assert "Vg 0 g 0" in deck and "Vb b 0 0" in deck
    assert "XM d g 0 b sg13_hv_pmos w=10u l=0.45u ng=1" in deck
    assert ".lib cornerMOShv.lib mos_tt" in deck

    # Each grid point once
    covered = []
    for position in commands:
        fields = lines[position].split()
        assert fields[:2] == ["dc", "vg"] and fields[5] == "vd"
        gate = tables.span(*map(float, fields[2:5]))
        drain = tables.span(*map(float, fields[6:9]))
        covered += [(vgs, vds) for vgs in gate for vds in drain]
    assert len(covered) == len(set(covered)) == len(tables.VGS) * len(tables.VDS)
    assert set(covered) == {(vgs, vds) for vgs in tables.VGS for vds in tables.VDS}

    # Axes from the sweeps
    pairs = ((tables.VGS, tables.VGS_SWEEPS), (tables.VDS, tables.VDS_SWEEPS), (tables.VSB, tables.VSB_SWEEPS))
    for axis, sweeps in pairs:
        assert (np.diff(axis) > 0).all()
        assert len(axis) == sum(len(tables.span(*sweep)) for sweep in sweeps)
        for start, stop, _ in sweeps:
            assert np.isclose(axis, start).sum() == 1 and np.isclose(axis, stop).sum() == 1


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(SpiceError, match="nokit"):
        tables.run_deck(tmp_path / "run", tables.sweep_deck(DEVICE, TT, 1.0, 2.0), kit="nokit")


def test_unknown_kit_fails_the_command(tmp_path, capsys):
    parser = argparse.ArgumentParser()
    tables.add_arguments(parser)
    limits = str(ROOT / "signoff" / "deadtime.limits.toml")
    args = parser.parse_args(["--out", str(tmp_path), "--jobs", "1", "--limits", limits, "--kit", "nokit"])
    assert tables.command(args) == 1
    assert "nokit" in capsys.readouterr().err


def test_ngspice_error_names_the_log(tmp_path):
    deck = "* error\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet result = v(absent)\n.endc\n.end\n"
    with pytest.raises(SpiceError, match=r"run\.log"):
        tables.run_deck(tmp_path / "run", deck)


# SLICE
def chosen(axis, low, high):
    return axis[(axis >= low - tables.GRID_TOLERANCE) & (axis <= high + tables.GRID_TOLERANCE)]


def positions(built, cut):
    return [int(np.flatnonzero(np.isclose(built, value))[0]) for value in cut]


def test_slice_equals_the_built_tables():
    built_path = BUILT / "sg13_hv_nmos_tt.npz"
    assert built_path.is_file(), "build the tables first: azuvane tables --out build/tables"
    with np.load(SLICE) as cut, np.load(built_path) as built:
        np.testing.assert_array_equal(cut["vgs"], chosen(built["vgs"], *tables.SLICE_VGS))
        np.testing.assert_array_equal(cut["vds"], chosen(built["vds"], *tables.SLICE_VDS))
        np.testing.assert_array_equal(cut["vsb"], chosen(built["vsb"], *tables.SLICE_VSB))
        np.testing.assert_allclose(cut["length"], tables.SLICE_LENGTHS_UM)
        np.testing.assert_allclose(cut["width"], tables.SLICE_WIDTHS_UM)
        np.testing.assert_allclose(cut["vsb"][[0, -1]], tables.SLICE_VSB)
        assert len(cut["vgs"]) > 4 and len(cut["vds"]) > 4 and len(cut["vsb"]) > 4

        index = [positions(built[axis], cut[axis]) for axis in ("vgs", "vds", "vsb", "length", "width")]
        for quantity in tables.QUANTITIES:
            expected = built[quantity][np.ix_(*index)]
            np.testing.assert_allclose(np.arcsinh(cut[quantity] / 1e-15), np.arcsinh(expected / 1e-15), atol=1e-3)

        np.testing.assert_allclose(cut["junction_length"], tables.SLICE_JUNCTION_LENGTHS_UM)
        np.testing.assert_allclose(cut["junction_width"], tables.SLICE_WIDTHS_UM)
        np.testing.assert_array_equal(cut["junction_vds"], built["junction_vds"])
        np.testing.assert_array_equal(cut["junction_fingers"], built["junction_fingers"])
        lengths = positions(built["junction_length"], cut["junction_length"])
        widths = positions(built["junction_width"], cut["junction_width"])
        np.testing.assert_allclose(
            np.arcsinh(cut["junction_id"] / 1e-15),
            np.arcsinh(built["junction_id"][:, lengths][:, :, widths] / 1e-15),
            atol=1e-3,
        )
