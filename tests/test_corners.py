import argparse
from pathlib import Path

import pytest

from azuvane import corners
from azuvane.corners import CornersError, Point, Reading, Row

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/corners.toml"
PROCESSES = {"tt": "tt", "ss_hot": "ss", "ff_cold": "ff"}
LOCKED = {
    "tt@27C@3.3V": "tt",
    "ss@125C@2.97V": "ss_hot",
    "ff@-40C@3.63V": "ff_cold",
    "ss@-40C@3.63V": "ss_cold",
    "ff@125C@2.97V": "ff_hot",
}
TT = Point("tt", 27.0, 3.3)
SS_COLD = Point("ss", -40.0, 3.63)
SS_MIDDLE = Point("ss", 27.0, 3.3)
LOADS = ((("iload", 0.1),), (("iload", 0.6),))
ONE = ((),)

# Figures well inside every row of tests/cases/corners.toml at every point and load.
HOLDING = {
    "detector_balance": 6.0,
    "detector_off_state": 0.5,
    "bias_reference": 1000.0,
    "bias_off_level": 1.3,
    "delay_shortest": 1.2,
}


def row(minimum=None, maximum=None, cases=ONE, name="row"):
    return Row(name, "bias", "figure", minimum, maximum, "V", cases)


def data():
    return corners.read_config(CASES / "corners.toml")


# POINTS

def test_point_names():
    assert corners.point_name("ss", -40.0, 3.63) == "ss@-40C@3.63V"
    assert corners.point_name("tt", 27.0, 3.3) == "tt@27C@3.3V"
    names = [point.name for point in corners.all_points()]
    assert len(set(names)) == 27
    assert names[:3] == ["tt@-40C@2.97V", "tt@-40C@3.3V", "tt@-40C@3.63V"]
    assert names[-1] == "ff@125C@3.63V"


def test_locked_corners_marked():
    locked = corners.locked_names(corners.locked_corners(data()))
    assert {point.name: name for point, name in locked.items()} == LOCKED
    assert corners.marked(SS_COLD, locked) == "ss@-40C@3.63V (ss_cold)"
    assert corners.marked(SS_MIDDLE, locked) == "ss@27C@3.3V"


def test_process_corner_with_the_wrong_parasitics_fails():
    found = corners.locked_corners(data())
    found["ss_hot"] = found["ss_hot"].__class__("ss_hot", "ss", 2.97, 125.0, "typ", "typ")
    with pytest.raises(CornersError, match="ss_hot"):
        corners.process_corners(found)


def test_row_with_corners_judged_at_that_corner_alone():
    rows, _ = corners.rows_in_scope(data(), corners.locked_corners(data()))
    shortest = next(row for row in rows if row.name == "delay_shortest")
    points = corners.row_points(shortest, corners.locked_corners(data()))
    assert [point.name for point in points] == ["ff@-40C@3.63V"]


def test_rows_in_scope():
    rows, left_out = corners.rows_in_scope(data(), corners.locked_corners(data()))
    assert [row.name for row in rows] == list(HOLDING)
    assert rows[0].cases == LOADS
    assert left_out == [
        ("detector_mirror_matching", "mismatch", "bench"),
        ("dead_time", "loop", "bench"),
        ("area", "deadtime_core", "bench"),
    ]


def test_sim_command():
    assert corners.sim_command("signoff/deadtime.toml", "build/corners/sim", 8) == [
        "signoff", "sim", "signoff/deadtime.toml", "detector", "bias", "delay",
        "--corner", "tt,ss_hot,ff_cold",
        "--at", "temp=-40,27,125",
        "--at", "vdd=2.97,3.3,3.63",
        "-j", "8",
        "--out", "build/corners/sim",
    ]


# VERDICT

@pytest.mark.parametrize(
    "minimum, maximum, value, misses",
    [
        (1.0, None, 0.999, True),
        (1.0, None, 1.0, False),
        (None, 10.0, 10.001, True),
        (None, 10.0, 10.0, False),
        (2.0, 15.0, 1.999, True),
        (2.0, 15.0, 15.001, True),
        (2.0, 15.0, 14.999, False),
    ],
)
def test_just_past_a_bound(minimum, maximum, value, misses):
    result = corners.judge(row(minimum, maximum), [Reading(SS_MIDDLE, (), value)])
    assert bool(result.misses) == misses
    assert result.worst.value == value


@pytest.mark.parametrize(
    "minimum, maximum, worst",
    [
        (None, 10.0, 7.0),
        (1.0, None, 5.0),
        (2.0, 15.0, 5.0),
        (0.0, 8.0, 7.0),
        (6.0, 15.0, 5.0),
    ],
)
def test_worst_in_either_order(minimum, maximum, worst):
    found = [Reading(TT, (), 5.0), Reading(SS_COLD, (), 7.0)]
    for order in (found, found[::-1]):
        assert corners.judge(row(minimum, maximum), order).worst.value == worst


def test_worst_over_loads_at_each_point():
    found = [
        Reading(TT, LOADS[0], 6.0),
        Reading(TT, LOADS[1], 3.0),
        Reading(SS_COLD, LOADS[0], 1.5),
        Reading(SS_COLD, LOADS[1], 16.0),
        Reading(SS_MIDDLE, LOADS[0], 1.9),
        Reading(SS_MIDDLE, LOADS[1], 4.0),
    ]
    result = corners.judge(row(2.0, 15.0, LOADS), found)
    assert result.worst == Reading(SS_COLD, LOADS[1], 16.0)
    assert result.misses == (Reading(SS_COLD, LOADS[1], 16.0), Reading(SS_MIDDLE, LOADS[0], 1.9))
    assert corners.figure_text(result.row, result.worst) == "16 V at iload=0.6"
    assert corners.past_text(result.row, result.misses[1]) == "below 2 V"


# PARSING

def test_sim_output_parsed():
    ran, missed = corners.parse_output((CASES / "corners_sim.txt").read_text(), PROCESSES)
    assert ran == {
        ("bias", TT, ()),
        ("bias", SS_COLD, ()),
        ("detector", TT, LOADS[0]),
        ("detector", TT, LOADS[1]),
    }
    assert missed == 1


@pytest.mark.parametrize(
    "line, message",
    [
        ("bias tt temp=27.0 vdd=3.3 reference_na=1021.2", "not understood"),
        ("bias tt temp=27.0 vdd=3.3: reference_na=high", "gave no figures"),
        ("bias tt temp=27.0 vdd=3.3: ngspice: Error: &v(nowhere): no such variable.", "gave no figures"),
        ("row bias_off_level, not measured: 1 of 1 runs gave no value", "not measured"),
        ("Timed out after 3 minutes", "not understood"),
        ("bias tt temp=27.0: reference_na=1021.2", "no temp or no vdd"),
        ("bias tt temp=30.0 vdd=3.3: reference_na=1021.2", "none of the 27 points"),
    ],
)
def test_garbled_or_failed_line_fails(line, message):
    text = (CASES / "corners_sim.txt").read_text() + line + "\n"
    with pytest.raises(CornersError, match=message):
        corners.parse_output(text, PROCESSES)


def test_values_read():
    values = corners.read_values((CASES / "corners_values.csv").read_text(), PROCESSES)
    assert values[("bias_reference", SS_COLD, ())] == 889.965
    assert values[("detector_balance", TT, LOADS[1])] == 3.21868
    assert values[("delay_longest", Point("ff", -40.0, 3.63), ())] == 0.0


@pytest.mark.parametrize(
    "line, message",
    [
        ("bias_off_level,tt temp=27.0 vdd=3.3,,V,layout", "not a number"),
        ("bias_off_level,tt temp=27.0 vdd=3.3,nan,V,layout", "not a number"),
        ("bias_off_level,tt temp=27.0 vdd=3.3,1.3,V,schematic", "schematic netlist"),
        ("bias_reference,tt temp=27.0 vdd=3.3,1021.24,nA,layout", "second value"),
        ("bias_off_level,tt temp=27.0 vdd=3.3,1.3", "not understood"),
        ("bias_off_level,sf temp=27.0 vdd=3.3,1.3,V,layout", "no process point"),
    ],
)
def test_bad_values_fail(line, message):
    text = (CASES / "corners_values.csv").read_text() + line + "\n"
    with pytest.raises(CornersError, match=message):
        corners.read_values(text, PROCESSES)


def test_missing_figure_fails():
    values = corners.read_values((CASES / "corners_values.csv").read_text(), PROCESSES)
    reference = row(800.0, 1300.0, name="bias_reference")
    ran = {("bias", TT, ()), ("bias", SS_COLD, ()), ("bias", SS_MIDDLE, ())}
    assert len(corners.readings(reference, (TT, SS_COLD), values, ran)) == 2
    with pytest.raises(CornersError, match="no value of bias_reference"):
        corners.readings(reference, (TT, SS_COLD, SS_MIDDLE), values, ran)
    with pytest.raises(CornersError, match="printed no figures of the bias bench"):
        corners.readings(reference, (TT, SS_COLD), values, {("bias", TT, ())})


# PENDING

def test_pending_rewrite_keeps_other_rows():
    text = (CASES / "corners_pending").read_text()
    new = ["azuvane:crossing:bias_switch_rail@tt@-40C@3.63V  2.37902 V, above 2.3 V, see doc/corners.rst"]
    lines = corners.rewrite_pending(text, new).splitlines()
    others = [line for line in text.splitlines() if not line.startswith("azuvane:crossing:")]
    assert [line for line in lines if not line.startswith("azuvane:crossing:")] == others
    wildcard = lines.index("azuvane:crossing:*                  a corner crossing run outside CI that misses a row")
    assert lines[wildcard + 1:wildcard + 2] == new
    assert sum(line.startswith("azuvane:crossing:") for line in lines) == 2


def test_pending_rewrite_with_no_crossing_left():
    text = (CASES / "corners_pending").read_text()
    lines = corners.rewrite_pending(text, []).splitlines()
    assert [line for line in lines if line.startswith("azuvane:crossing:")] == [
        "azuvane:crossing:*                  a corner crossing run outside CI that misses a row"]
    assert len(lines) == len(text.splitlines()) - 2


# COMMAND

def values_csv(figures):
    lines = [",".join(corners.VALUES_HEADER)]
    log = []
    names = {process: name for name, process in PROCESSES.items()}
    rows, _ = corners.rows_in_scope(data(), corners.locked_corners(data()))
    for point in corners.all_points():
        for bench in corners.BENCHES:
            for case in LOADS if bench == "detector" else ONE:
                load = "".join(f" {name}={value:g}" for name, value in case)
                where = f"{names[point.process]}{load} temp={point.temp:.1f} vdd={point.vdd:g}"
                log.append(f"{bench} {where}: figure=1.0")
                for entry in rows:
                    if entry.bench == bench:
                        value = figures.get((entry.name, point.name, case), HOLDING[entry.name])
                        if value is not None:
                            lines.append(f"{entry.name},{where},{value},{entry.unit},layout")
    log.append("Not a sign-off. Extracted netlists; runs in build/corners/sim/spec")
    return "\n".join(lines) + "\n", "\n".join(log) + "\n"


@pytest.fixture
def project(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    state = argparse.Namespace(figures={}, code=0, runs=[], log=None, missed=[])

    def run_sim(command, log, minutes):
        state.runs.append((command, minutes))
        values, output = values_csv(state.figures)
        spec = Path(command[command.index("--out") + 1]) / "spec"
        spec.mkdir(parents=True, exist_ok=True)
        (spec / "values.csv").write_text(values)
        if state.log is not None:
            return state.code, state.log
        return state.code, "".join(f"{line}\n" for line in state.missed) + output

    monkeypatch.setattr(corners, "run_sim", run_sim)
    monkeypatch.setattr(corners, "revision", lambda report: ("8492768", []))
    state.pending = tmp_path / "pending"
    state.pending.write_text((CASES / "corners_pending").read_text())
    state.report = tmp_path / "corners.rst"

    def azuvane_corners():
        parser = argparse.ArgumentParser()
        corners.add_arguments(parser)
        args = parser.parse_args(["--config", CONFIG, "-j", "4", "--out", str(tmp_path / "corners"),
                                  "--report", str(state.report), "--pending", str(state.pending)])
        code = corners.command(args)
        output = capsys.readouterr()
        return code, output.out, output.err

    state.run = azuvane_corners
    return state


def test_report_and_pending_written(project):
    project.figures = {
        ("bias_reference", "tt@125C@3.63V", ()): 1304.17,
        ("detector_balance", "ss@125C@2.97V", LOADS[1]): 1.8,
        ("detector_balance", "ff@27C@2.97V", LOADS[0]): 15.2,
    }
    project.code = 1
    project.missed = ["row bias_reference, missed: 1304.17 nA (at least 800, at most 1300) at tt temp=125.0 vdd=3.63"]
    code, out, _ = project.run()
    assert code == 0
    report = project.report.read_text()
    prose = " ".join(report.split())
    assert report.startswith("Open-loop benches at the PVT points\n===================================\n")
    assert "``make corners`` writes this file through ``azuvane corners``" in report
    assert "at commit ``8492768``, and that command ran the second" in prose
    assert "\n   azuvane corners --config tests/cases/corners.toml -j 4" in report
    assert "\n   signoff sim tests/cases/corners.toml detector bias delay --corner tt,ss_hot,ff_cold" in report
    assert "We leave the mismatch bench out, since detector_mirror_matching is judged" in prose
    assert "delay_shortest names ff_cold and is judged at ff@-40C@3.63V (ff_cold) alone" in prose
    assert "     - ss@125C@2.97V (ss_hot)\n     - 1.8 ns at iload=0.6\n     - missed at 2 of 27" in report
    assert "   * - bias_off_level\n     - at least 1 V\n" in report

    pending = project.pending.read_text().splitlines()
    crossings = [line for line in pending if line.startswith("azuvane:crossing:") and "*" not in line]
    assert [line.split()[0] for line in crossings] == [
        "azuvane:crossing:detector_balance@ff@27C@2.97V",
        "azuvane:crossing:bias_reference@tt@125C@3.63V",
    ]
    assert crossings[1].split(maxsplit=1)[1] == f"1304.17 nA, above 1300 nA, see {project.report}"
    assert "azuvane:tool:compare                compare --schematic holds the figures at tt" in pending
    assert crossings[0] in out and crossings[1] in out
    assert "ss@125C@2.97V" not in "\n".join(crossings)


def test_all_held(project):
    code, out, _ = project.run()
    assert code == 0
    assert out.splitlines()[-1] == f"corners: wrote {project.report}, 0 crossing rows, rewritten in {project.pending}"
    assert project.report.read_text().count("None.") == 2
    assert project.runs[0][1] == pytest.approx(10 + (54 * 8 + 27 * 3 + 27 * 2) / 4 + 8)


def test_missing_figure_stops_the_report(project):
    project.figures = {("bias_off_level", "ff@125C@3.3V", ()): None}
    code, _, err = project.run()
    assert code == 1
    assert "no value of bias_off_level (bias.voff_v) at ff@125C@3.3V" in err
    assert not project.report.exists()
    assert project.pending.read_text() == (CASES / "corners_pending").read_text()


@pytest.mark.parametrize("code, log", [(2, None), (1, None), (0, "SIGNOFF ERROR: no such bench\n")])
def test_failed_sim_fails(project, code, log):
    project.code, project.log = code, log
    status, _, err = project.run()
    assert status == 1
    assert err.startswith("corners: error:")
    assert not project.report.exists()


def test_time_out_stops_the_sweep(tmp_path):
    log = tmp_path / "sim.log"
    with pytest.raises(CornersError, match="ran past"):
        corners.run_sim(["sleep", "5"], log, 0.002)
    assert log.is_file()


def test_deck_without_one_thread_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    deck = tmp_path / "bench.sp"
    deck.write_text("* a bench\n.control\necho \"m9_na = 50\"\n.endc\n")
    found = data()
    found["bench"][0]["deck"] = str(deck)
    with pytest.raises(CornersError, match="num_threads=1"):
        corners.bench_decks(found)


def test_uncommitted_changes_named_but_the_report(monkeypatch):
    outputs = {"rev-parse": "8492768\n", "status": " M azuvane/corners.py\n M doc/corners.rst\n?? tests/x.py\n"}

    def run(command, **keywords):
        word = "rev-parse" if "rev-parse" in command else "status"
        return argparse.Namespace(stdout=outputs[word], returncode=0)

    monkeypatch.setattr(corners.subprocess, "run", run)
    assert corners.revision("doc/corners.rst") == ("8492768", ["azuvane/corners.py", "tests/x.py"])


def test_unchanged_pending_left_alone(project):
    project.pending.write_text("deadtime:spec:area  not laid out yet\nazuvane:crossing:*  crossings outside CI\n")
    before = project.pending.stat().st_mtime_ns
    code, _, _ = project.run()
    assert code == 0
    assert project.pending.stat().st_mtime_ns == before
