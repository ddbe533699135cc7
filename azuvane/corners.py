import csv
import io
import itertools
import math
import os
import re
import shlex
import signal
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from azuvane import spice

# Each process point runs on the locked corner that carries its process with the res and cap
# corner that goes with it. --at then moves temperature and supply over the nine points.
PROCESSES = (("tt", "tt", "typ"), ("ss", "ss_hot", "wcs"), ("ff", "ff_cold", "bcs"))
TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (2.97, 3.3, 3.63)
BENCHES = ("detector", "bias", "delay")
LEFT_OUT_BENCH = "mismatch"
SWEPT = ("temp", "vdd")
PREFIX = "azuvane:crossing:"
WILDCARD = PREFIX + "*"
CORES = 8
SETUP_MINUTES = 10
REPORT = "doc/corners.rst"
WIDTH = 100
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = rf"\w+=(?:{NUMBER})(?:\.\.(?:{NUMBER}))?"
BENCH_LINE = re.compile(r"^([a-z]\w*) ([^:]+): (.*)$")
FIGURE_LIST = re.compile(rf"^{FIGURE}(?:, {FIGURE})*(?: and \d+ more)?$")
ROW_LINE = re.compile(r"^row (\w+), (met|missed): ")
LAST_LINE = "Not a sign-off."
THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.MULTILINE)


class CornersError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    process: str
    temp: float
    vdd: float

    @property
    def name(self):
        return point_name(self.process, self.temp, self.vdd)


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    cases: tuple
    corners: tuple = ()


@dataclass(frozen=True)
class Reading:
    point: Point
    case: tuple
    value: float


@dataclass(frozen=True)
class Result:
    row: Row
    points: tuple
    worst: Reading
    misses: tuple


def add_arguments(parser):
    parser.add_argument("--config", default="signoff/deadtime.toml")
    parser.add_argument("-j", "--cores", type=int, default=CORES, help="ngspice runs at once, one thread each")
    parser.add_argument("--out", default="build/corners", help="signoff sim's folder and log go under it")
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--pending", help=f"rewrite the {PREFIX} rows of this file and keep every other row")


# POINTS

def point_name(process, temp, vdd):
    return f"{process}@{temp:g}C@{vdd:g}V"


def all_points():
    return tuple(Point(process, temp, vdd)
                 for process, _, _ in PROCESSES for temp in TEMPS for vdd in SUPPLIES)


def locked_corners(data):
    try:
        return spice.corner_table(data.get("corner", []), "the config and its include")
    except spice.SpiceError as problem:
        raise CornersError(str(problem)) from None


def process_corners(corners):
    """The locked corner of each process point, checked against the limits file."""
    found = {}
    for process, name, parasitics in PROCESSES:
        corner = corners.get(name)
        if corner is None:
            raise CornersError(f"the limits name no corner {name} for the {process} points")
        if (corner.process, corner.res, corner.cap) != (process, parasitics, parasitics):
            raise CornersError(f"corner {name} is {corner.process} with res {corner.res} and cap {corner.cap}, "
                               f"not {process} with {parasitics}")
        found[process] = corner
    return found


def locked_names(corners):
    """The points that are locked corners, each with its corner's name."""
    parasitics = {process: res for process, _, res in PROCESSES}
    names = {}
    for corner in corners.values():
        wanted = parasitics.get(corner.process)
        if (corner.res, corner.cap) != (wanted, wanted):
            continue
        for point in all_points():
            if (point.process, point.temp, point.vdd) == (corner.process, corner.temp, corner.vdd):
                names[point] = corner.name
    return names


def marked(point, locked):
    return f"{point.name} ({locked[point]})" if point in locked else point.name


# ROWS

def setting(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return str(text)


def bound(value, what):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornersError(f"{what} is {value!r}, not a number")
    return float(value)


def read_config(path):
    config = Path(path)
    data = tomllib.loads(config.read_text())
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        extra = tomllib.loads(Path(name).read_text())
        for key in ("corner", "spec", "bench"):
            data.setdefault(key, []).extend(extra.get(key, []))
    return data


def rows_in_scope(data, corners):
    """The rows judged here, and the others with the reason each is left out."""
    rows, left_out = [], []
    for entry in data.get("spec", []):
        name = entry["name"]
        bench, _, figure = entry.get("figure", "").partition(".")
        if bench not in BENCHES:
            left_out.append((name, bench, "bench"))
            continue
        if entry.get("samples"):
            left_out.append((name, bench, "samples"))
            continue
        minimum = bound(entry.get("min"), f"{name} min")
        maximum = bound(entry.get("max"), f"{name} max")
        if entry.get("stretch") or (minimum is None and maximum is None):
            left_out.append((name, bench, "gates nothing"))
            continue

        at = entry.get("at", {})
        if set(at) & set(SWEPT):
            raise CornersError(f"row {name} sweeps {', '.join(sorted(set(at) & set(SWEPT)))}, which --at sets here")
        sweeps = [[(parameter, setting(value)) for value in (values if isinstance(values, list) else [values])]
                  for parameter, values in sorted(at.items())]
        cases = tuple(tuple(case) for case in itertools.product(*sweeps))
        for corner in entry.get("corners", []):
            if corner not in corners:
                raise CornersError(f"row {name} names corner {corner}, which the limits do not have")
        rows.append(Row(name, bench, figure, minimum, maximum, entry.get("unit", ""), cases,
                        tuple(entry.get("corners", []))))
    if not rows:
        raise CornersError("no row names a figure of the detector, bias or delay bench")
    return rows, left_out


def row_points(row, corners):
    """All 27 points, or for a row with corners only the points that are those corners."""
    if not row.corners:
        return all_points()
    locked = locked_names(corners)
    points = tuple(point for point in all_points() if locked.get(point) in row.corners)
    if len(points) != len(row.corners):
        raise CornersError(f"row {row.name} names corners {', '.join(row.corners)}, "
                           f"but the points meet {len(points)} of them")
    return points


def bench_decks(data):
    decks = {}
    for entry in data.get("bench", []):
        if entry.get("name") in BENCHES:
            decks[entry["name"]] = (entry.get("deck"), entry.get("minutes"))
    for name in BENCHES:
        deck, minutes = decks.get(name, (None, None))
        if deck is None or not isinstance(minutes, int) or minutes < 1:
            raise CornersError(f"the config gives bench {name} no deck or no minutes")

        # Parallel runs share the cores, so a deck that lets ngspice take more threads would
        # oversubscribe them.
        if not THREADS.search(Path(deck).read_text()):
            raise CornersError(f"{deck} does not set num_threads=1")
    return decks


# SIGNOFF SIM

def sim_command(config, out, cores):
    corners = ",".join(name for _, name, _ in PROCESSES)
    return [
        "signoff", "sim", str(config), *BENCHES,
        "--corner", corners,
        "--at", "temp=" + ",".join(f"{temp:g}" for temp in TEMPS),
        "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in SUPPLIES),
        "-j", str(cores),
        "--out", str(out),
    ]


def time_limit(decks, rows, cores):
    """Minutes for the whole sweep. signoff stops each run at its bench's minutes, so the sweep
    ends within the work spread over the cores plus the longest run. Extraction comes on top."""
    runs = {bench: len(all_points()) * max((len(row.cases) for row in rows if row.bench == bench), default=1)
            for bench in BENCHES}
    work = sum(runs[bench] * decks[bench][1] for bench in BENCHES)
    return SETUP_MINUTES + work / cores + max(decks[bench][1] for bench in BENCHES)


def stop(process):
    os.killpg(process.pid, signal.SIGKILL)
    process.wait()


def run_sim(command, log, minutes):
    Path(log).parent.mkdir(parents=True, exist_ok=True)

    # signoff gets a session of its own, so that a time-out stops its ngspice runs with it. Ctrl-C
    # then no longer reaches it, so an interrupt here stops the session too.
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            stop(process)
            raise CornersError(f"signoff sim ran past {minutes:.0f} minutes and was stopped; see {log}") from None
        except BaseException:
            stop(process)
            raise
    return code, Path(log).read_text()


# PARSING

def parse_where(text, corner_processes):
    """A where of signoff sim, such as 'ss_hot iload=0.1 temp=-40.0 vdd=3.63', as a point and a case."""
    corner, *pairs = text.split()
    if corner not in corner_processes:
        raise CornersError(f"{text!r} names corner {corner}, which no process point runs on")
    found = {}
    for pair in pairs:
        name, equals, value = pair.partition("=")
        if not equals or not name or not value:
            raise CornersError(f"{text!r} holds {pair!r}, not NAME=VALUE")
        found[name] = setting(value)
    try:
        temp, vdd = found.pop("temp"), found.pop("vdd")
    except KeyError:
        raise CornersError(f"{text!r} gives no temp or no vdd") from None
    for point in all_points():
        if point.process == corner_processes[corner] and math.isclose(point.temp, temp) \
                and math.isclose(point.vdd, vdd):
            return point, tuple(sorted(found.items()))
    raise CornersError(f"{text!r} is none of the 27 points")


def parse_output(text, corner_processes):
    """The (bench, point, case) of every run that printed its figures. A run that failed, a row
    that was not measured and any line not known here stop the report."""
    ran = set()
    missed = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith(LAST_LINE):
            continue
        if line.startswith("row "):
            match = ROW_LINE.match(line)
            if not match:
                raise CornersError(f"signoff sim, line {number}: {line}")
            missed += match.group(2) == "missed"
            continue
        match = BENCH_LINE.match(line)
        if not match or match.group(1) not in BENCHES:
            raise CornersError(f"signoff sim, line {number}, not understood: {line}")
        bench, where, figures = match.groups()
        if not FIGURE_LIST.match(figures):
            raise CornersError(f"signoff sim, line {number}, a run gave no figures: {line}")
        point, case = parse_where(where, corner_processes)
        ran.add((bench, point, case))
    return ran, missed


def read_values(text, corner_processes):
    reader = csv.reader(io.StringIO(text))
    if next(reader, None) != VALUES_HEADER:
        raise CornersError(f"values.csv does not start with {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(reader, 2):
        if len(line) != len(VALUES_HEADER):
            raise CornersError(f"values.csv, line {number}, not understood: {','.join(line)}")
        row, where, value, _, netlist = line
        point, case = parse_where(where, corner_processes)
        figure = setting(value)
        if not isinstance(figure, float) or not math.isfinite(figure):
            raise CornersError(f"values.csv, line {number}: {row} at {where} is {value!r}, not a number")

        # The report speaks for the signed-off cells, so a run on a schematic would mislabel it.
        if netlist != "layout":
            raise CornersError(f"values.csv, line {number}: {row} at {where} ran on the {netlist} netlist")
        if (row, point, case) in values:
            raise CornersError(f"values.csv, line {number}: a second value of {row} at {where}")
        values[(row, point, case)] = figure
    return values


def readings(row, points, values, ran):
    found = []
    for point in points:
        for case in row.cases:
            where = point.name + "".join(f" {pair}" for pair in case_text(case))
            if (row.bench, point, case) not in ran:
                raise CornersError(f"signoff sim printed no figures of the {row.bench} bench at {where}")
            if (row.name, point, case) not in values:
                raise CornersError(f"signoff sim gave no value of {row.name} ({row.bench}.{row.figure}) at {where}")
            found.append(Reading(point, case, values[(row.name, point, case)]))
    return found


# VERDICT

def margin(row, value):
    """How far inside the nearer bound a value lies, in the row's unit. Negative is a miss."""
    sides = []
    if row.minimum is not None:
        sides.append(value - row.minimum)
    if row.maximum is not None:
        sides.append(row.maximum - value)
    return min(sides)


def judge(row, found):
    """The worst reading of the row, and the worst reading at each point where it misses. Of
    equal margins the first in point order is kept."""
    if not found:
        raise CornersError(f"row {row.name} has no reading")
    worst_at = {}
    for reading in found:
        kept = worst_at.get(reading.point)
        if kept is None or margin(row, reading.value) < margin(row, kept.value):
            worst_at[reading.point] = reading
    at_points = list(worst_at.values())
    worst = min(at_points, key=lambda reading: margin(row, reading.value))
    misses = tuple(reading for reading in at_points if margin(row, reading.value) < 0)
    return Result(row, tuple(worst_at), worst, misses)


# TEXT

def case_text(case):
    return [f"{name}={value:g}" if isinstance(value, float) else f"{name}={value}" for name, value in case]


def with_unit(value, unit):
    return f"{value:g} {unit}".rstrip()


def bound_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {with_unit(row.maximum, row.unit)}"
    if row.minimum is not None:
        return f"at least {with_unit(row.minimum, row.unit)}"
    return f"at most {with_unit(row.maximum, row.unit)}"


def figure_text(row, reading):
    text = f"{reading.value:.6g} {row.unit}".rstrip()
    return text + "".join(f" at {pair}" for pair in case_text(reading.case))


def past_text(row, reading):
    if row.minimum is not None and reading.value < row.minimum:
        return f"below {with_unit(row.minimum, row.unit)}"
    return f"above {with_unit(row.maximum, row.unit)}"


def crossings(results, locked):
    return [(result.row, reading) for result in results for reading in result.misses
            if reading.point not in locked]


def pending_rows(results, locked, report_path=REPORT):
    lines = []
    for row, reading in crossings(results, locked):
        key = f"{PREFIX}{row.name}@{reading.point.name}"
        lines.append(f"{key.ljust(34)}  {figure_text(row, reading)}, {past_text(row, reading)}, see {report_path}")
    return lines


def rewrite_pending(text, rows):
    """The pending list with its exact crossing rows replaced by these. They go below the
    wildcard row, or where the first old one stood, or at the end."""
    kept, place = [], None
    for line in text.splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key == WILDCARD:
            kept.append(line)
            place = len(kept)
        elif line.startswith(PREFIX):
            if place is None:
                place = len(kept)
        else:
            kept.append(line)
    if place is None:
        place = len(kept)
    return "\n".join([*kept[:place], *rows, *kept[place:]]) + "\n"


def list_table(headings, lines):
    text = ["", ".. list-table::", "   :header-rows: 1", ""]
    for line in [headings, *lines]:
        text.append(f"   * - {line[0]}")
        text.extend(f"     - {cell}" for cell in line[1:])
    return text + [""]


def paragraph(text):
    return textwrap.fill(text, WIDTH, break_long_words=False, break_on_hyphens=False)


def bullet(text):
    return textwrap.fill(text, WIDTH, initial_indent="- ", subsequent_indent="  ", break_long_words=False,
                         break_on_hyphens=False)


def names_text(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def report(results, left_out, corners, invocation, commit, changed, sim):
    locked = locked_names(corners)
    mapping = process_corners(corners)
    title = "Open-loop benches at the PVT points"
    made = f"at commit ``{commit}``"
    if changed:
        made += f", with uncommitted changes in {names_text(f'``{path}``' for path in changed)}"
    text = [
        title,
        "=" * len(title),
        "",
        "``make corners`` writes this file through ``azuvane corners``, and it must not be edited by hand.",
        "",
        paragraph("We ran the open-loop benches of the signed-off cells, detector, bias and delay, on the "
                  "extracted cells at 27 points. Each of the processes tt, ss and ff ran at 2.97 V, 3.3 V and "
                  f"3.63 V and at -40 C, 27 C and 125 C. This report comes from the first command below {made}, "
                  "and that command ran the second."),
        "",
        ".. code-block:: sh",
        "",
        f"   {invocation}",
        f"   {sim}",
        "",
        "Points",
        "------",
        "",
    ]
    bullets = [f"The {process} points run on corner {corner.name}, with res {corner.res} and cap {corner.cap}."
               for process, corner in mapping.items()]
    bullets.append("A point is named PROCESS@TEMPERATURE@SUPPLY, and a locked corner carries its name in brackets. "
                   f"The locked corners are {names_text(marked(point, locked) for point in locked)}.")
    bullets.append("The worst point of a row with a lower bound alone has the least figure, and of a row with an "
                   "upper bound alone the greatest. For a two-sided row it is the point closest to either bound, "
                   "or furthest outside one, by the margin in the row's unit.")
    swept = sorted({name for result in results for case in result.row.cases for name, _ in case})
    if swept:
        bullets.append(f"Rows swept over {names_text(swept)} take the worst case at each point, and their figure "
                       "names it.")
    for result in results:
        if result.row.corners:
            points = names_text(marked(point, locked) for point in result.points)
            bullets.append(f"{result.row.name} names {names_text(result.row.corners)} and is judged at {points} alone.")

    mismatch = [name for name, bench, _ in left_out if bench == LEFT_OUT_BENCH]
    others = [(name, bench) for name, bench, reason in left_out if bench != LEFT_OUT_BENCH and reason == "bench"]
    sampled = [name for name, _, reason in left_out if reason == "samples"]
    idle = [name for name, _, reason in left_out if reason == "gates nothing"]
    if mismatch:
        verb = "is" if len(mismatch) == 1 else "are"
        bullets.append(f"We leave the {LEFT_OUT_BENCH} bench out, since {names_text(mismatch)} {verb} judged at tt "
                       "over mismatch samples and not corner by corner.")
    if sampled:
        bullets.append(f"We leave out {names_text(sampled)}, which take mismatch samples.")
    if others:
        benches = names_text(dict.fromkeys(bench for _, bench in others))
        bullets.append(f"We leave out the {len(others)} rows whose figures come from {benches}, none of them an "
                       "open-loop bench of these cells.")
    if idle:
        bullets.append(f"We leave out {names_text(idle)}, which gate nothing.")
    text += [bullet(line) for line in bullets]

    lines = []
    for result in results:
        row = result.row
        count = len(result.points)
        held = f"at all {count}" if count > 1 else "at its one point"
        if result.misses:
            held = f"missed at {len(result.misses)} of {count}"
        lines.append((row.name, bound_text(row), marked(result.worst.point, locked),
                      figure_text(row, result.worst), held))
    text += ["", "Results", "-------"]
    text += list_table(("row", "bound", "worst point", "worst figure", "held"), lines)

    outside = crossings(results, locked)
    text += ["Misses outside the locked corners", "---------------------------------", ""]
    if outside:
        text.append(f"Each of these stands in ``signoff/pending`` as ``{PREFIX}ROW@POINT``.")
        text += list_table(("row", "point", "figure", "against"),
                           [(row.name, reading.point.name, figure_text(row, reading), past_text(row, reading))
                            for row, reading in outside])
    else:
        text += ["None.", ""]

    inside = [(result.row, reading) for result in results for reading in result.misses if reading.point in locked]
    text += ["Misses at the locked corners", "----------------------------", ""]
    if inside:
        text.append("``signoff run`` judges these, so they take no crossing row.")
        text += list_table(("row", "point", "figure", "against"),
                           [(row.name, marked(reading.point, locked), figure_text(row, reading),
                             past_text(row, reading)) for row, reading in inside])
    else:
        text += ["None.", ""]
    return "\n".join(text).rstrip("\n") + "\n"


# COMMAND

def revision(report_path):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as problem:
        raise CornersError(f"git gives no commit: {problem}") from None
    changed = [line[3:] for line in status.stdout.splitlines() if line[3:] != str(report_path)]
    return commit.stdout.strip(), changed


def command_line(args):
    words = ["azuvane", "corners", "--config", args.config, "-j", str(args.cores), "--out", args.out,
             "--report", args.report]
    if args.pending:
        words += ["--pending", args.pending]
    return shlex.join(words)


def sweep(args):
    if args.cores < 1:
        raise CornersError(f"-j {args.cores} gives no core")
    data = read_config(args.config)
    locked = locked_corners(data)
    mapping = process_corners(locked)
    corner_processes = {corner.name: process for process, corner in mapping.items()}
    rows, left_out = rows_in_scope(data, locked)
    decks = bench_decks(data)
    pending = Path(args.pending).read_text() if args.pending else None
    commit = revision(args.report)

    # SWEEP
    out = Path(args.out)
    sim = sim_command(args.config, out / "sim", args.cores)
    minutes = time_limit(decks, rows, args.cores)
    print(f"corners: {shlex.join(sim)}, at most {minutes:.0f} minutes, log in {out / 'sim.log'}", flush=True)
    code, log = run_sim(sim, out / "sim.log", minutes)
    ran, missed = parse_output(log, corner_processes)
    if code not in (0, 1) or (code == 1 and not missed):
        raise CornersError(f"signoff sim exited with {code}; see {out / 'sim.log'}")
    values_file = out / "sim" / "spec" / "values.csv"
    if not values_file.is_file():
        raise CornersError(f"signoff sim left no {values_file}")
    values = read_values(values_file.read_text(), corner_processes)

    # VERDICT
    results = []
    for row in rows:
        points = row_points(row, locked)
        results.append(judge(row, readings(row, points, values, ran)))
    text = report(results, left_out, locked, command_line(args), *commit, shlex.join(sim))
    return results, locked, text, pending


def command(args):
    try:
        results, locked, text, pending = sweep(args)
    except (CornersError, OSError, csv.Error, tomllib.TOMLDecodeError) as problem:
        print(f"corners: error: {problem}", file=sys.stderr)
        return 1
    except KeyError as problem:
        print(f"corners: error: the config has an entry with no {problem}", file=sys.stderr)
        return 1

    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    names = locked_names(locked)
    rows = pending_rows(results, names, args.report)

    # Sizing depends on the pending list, so an unchanged list keeps its time stamp.
    if args.pending:
        rewritten = rewrite_pending(pending, rows)
        if rewritten != pending:
            Path(args.pending).write_text(rewritten)
    for result in results:
        state = "held" if not result.misses else f"missed at {len(result.misses)} of {len(result.points)}"
        print(f"{result.row.name}: worst {figure_text(result.row, result.worst)} at "
              f"{marked(result.worst.point, names)}, {state}")
    print("\n".join(rows))
    where = f", rewritten in {args.pending}" if args.pending else ""
    print(f"corners: wrote {args.report}, {len(rows)} crossing rows{where}")
    return 0
