from pathlib import Path

import pytest

from azuvane.spice import Corner, SpiceError, compose, corners, figures, run, set_parameters

ROOT = Path(__file__).resolve().parents[1]
TT = Corner("tt", "tt", 3.3, 27)

DIVIDER = """* divider
.param vdd=3.3 ratio=0.5
Vdd top 0 {vdd}
R1 top mid {1k*(1 - ratio)}
R2 mid 0 {1k*ratio}
.control
op
let result = v(mid)
echo "mid_v = $&result"
.endc
.end
"""


def write(tmp_path, text):
    path = tmp_path / "bench.sp"
    path.write_text(text)
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* empty\n")
    return path, netlist


def test_locked_corners_read():
    found = corners(ROOT / "signoff" / "deadtime.limits.toml")
    assert sorted(found) == ["ff_cold", "ff_hot", "ss_cold", "ss_hot", "tt"]
    assert found["ss_hot"] == Corner("ss_hot", "ss", 2.97, 125.0, "wcs", "wcs")


def test_parameters_replaced_in_place():
    text = set_parameters(".param vdd=3.3 ratio=0.5\n.param vdd2=1\n", {"vdd": 2.97})
    assert text == ".param vdd=2.97 ratio=0.5\n.param vdd2=1\n"


def test_unknown_parameter_fails():
    with pytest.raises(SpiceError):
        set_parameters(".param vdd=3.3\n", {"iload": 0.6})


def test_compose_loads_corner_sections(tmp_path):
    bench, netlist = write(tmp_path, DIVIDER)
    text = compose(bench, netlist, Corner("ss_hot", "ss", 2.97, 125, "wcs", "wcs"))
    assert ".lib cornerMOShv.lib mos_ss" in text
    assert ".lib cornerRES.lib res_wcs" in text
    assert ".temp 125" in text
    assert ".param vdd=2.97 ratio=0.5" in text


def test_run_reads_figures(tmp_path):
    bench, netlist = write(tmp_path, DIVIDER)
    found = run(bench, netlist, TT, tmp_path / "run", {"ratio": 0.25}, wanted=["mid_v"])
    assert found["mid_v"] == pytest.approx(3.3 * 0.25, rel=1e-6)


def test_missing_figure_fails(tmp_path):
    bench, netlist = write(tmp_path, DIVIDER)
    with pytest.raises(SpiceError):
        run(bench, netlist, TT, tmp_path / "run", wanted=["mid_v", "gain_db"])


def test_ngspice_error_fails(tmp_path):
    bench, netlist = write(tmp_path, DIVIDER.replace("let result = v(mid)", "meas op nothing find v(absent)"))
    with pytest.raises(SpiceError):
        run(bench, netlist, TT, tmp_path / "run", wanted=["mid_v"])


def test_unknown_kit_fails(tmp_path):
    bench, netlist = write(tmp_path, DIVIDER)
    with pytest.raises(SpiceError):
        run(bench, netlist, TT, tmp_path / "run", kit="nokit")


def test_garbled_figure_is_not_read():
    assert figures("mid_v = 1.65\ngain_db = high\nq1 = 2e-14 from= 1e-06\n") == {"mid_v": 1.65}


def test_error_line_fails():
    with pytest.raises(SpiceError):
        figures("mid_v = 1.65\nError: measure q1 failed\n")
