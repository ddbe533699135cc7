import importlib
import math
import numbers
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from azuvane import spice

LIMIT_PCT = 15.0
PREFIX = "azuvane:predict:"
PENDING_ROW = re.compile(r"^([a-z][a-z0-9_]*:[a-z][a-z0-9_]*:\S+)\s+\S")
FIT_FIGURE = "m10_clamp_ua"
HEADINGS = ("row", "load A", "predicted", "ngspice", "error %", "verdict")


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    load: float
    predicted: float
    ngspice: float
    error: float
    verdict: str


def add_arguments(parser):
    parser.add_argument(
        "--schematic",
        action="store_true",
        required=True,
        help="ngspice figures from the schematic netlist, with no extracted column",
    )
    parser.add_argument("--specs", default="specs")
    parser.add_argument("--sizes", default="build/sizing/sizes.json")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--netlist", default="build/netlist/detector.spice")
    parser.add_argument("--bench", default="benches/detector.sp")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--limits", default=str(spice.LIMITS))
    parser.add_argument("--out", default="build/compare")


# VERDICT

def error_pct(predicted, ngspice):
    if not (math.isfinite(predicted) and math.isfinite(ngspice)):
        raise CompareError(f"predicted {predicted} against ngspice {ngspice} is not a number")
    if ngspice == 0:
        raise CompareError(f"ngspice gives 0 against predicted {predicted}, so the error is undecided")
    return (predicted - ngspice) / abs(ngspice) * 100


def verdict(error, listed=False):
    if abs(error) <= LIMIT_PCT:
        return "OK (listed)" if listed else "OK"
    return "MISS (listed)" if listed else "MISS"


def listed_rows(pending_text):
    listed = set()
    for number, line in enumerate(pending_text.splitlines(), 1):
        if not line.strip():
            continue
        match = PENDING_ROW.match(line)
        if not match:
            raise CompareError(f"pending row {number} is not a key and a reason: {line!r}")
        key = match.group(1)

        # Only an exact key lists a row, so azuvane:predict:* lists none. A wildcard would hide
        # every miss, the planted fault's among them.
        if key.startswith(PREFIX) and "*" not in key:
            listed.add(key.removeprefix(PREFIX))
    return listed


def judge(name, load, predicted, ngspice, listed):
    try:
        error = error_pct(predicted, ngspice)
    except CompareError as problem:
        raise CompareError(f"{name}: {problem}") from None
    return Row(name, load, predicted, ngspice, error, verdict(error, name in listed))


def table(rows):
    cells = [HEADINGS]
    for row in rows:
        cells.append((
            row.name,
            f"{row.load:g}",
            f"{row.predicted:.4g}",
            f"{row.ngspice:.4g}",
            f"{row.error:+.2f}",
            row.verdict,
        ))
    widths = [max(len(line[column]) for line in cells) for column in range(len(HEADINGS))]
    lines = []
    for line in cells:
        aligned = [cell.rjust(width) for cell, width in zip(line[1:-1], widths[1:-1])]
        lines.append("  ".join([line[0].ljust(widths[0]), *aligned, line[-1]]))
    return "\n".join(lines)


def outcome(rows, pending, listed=frozenset()):
    lines = [
        f"compare: {row.name} is met, so remove {PREFIX}{row.name} from {pending}"
        for row in rows
        if row.verdict == "OK (listed)"
    ]
    names = {row.name for row in rows}
    lines += [f"compare: {PREFIX}{name} in {pending} names no row" for name in sorted(set(listed) - names)]
    stale = len(lines)
    unlisted = sum(row.verdict == "MISS" for row in rows)
    listed = sum(row.verdict == "MISS (listed)" for row in rows)
    if unlisted:
        lines.append(f"compare: {unlisted} MISS not listed in {pending}")
    elif stale:
        lines.append(f"compare: {stale} rows of {pending} to remove")
    elif listed:
        lines.append(f"compare: {len(rows) - listed} rows OK, {listed} MISS listed in {pending}")
    else:
        lines.append(f"compare: all {len(rows)} rows OK")
    return lines, 1 if unlisted or stale else 0


# INPUTS

def number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise CompareError(f"{what} is {value!r}, not a number")
    return float(value)


def row_name(figure, load):
    return f"detector.{figure}@{load:g}A"


def predictions(detector, sizes, tables, corner, specs, load):
    predicted = detector.predict(sizes, tables, corner, specs, load)
    found = {}
    for figure in detector.COMPARED:
        if figure not in predicted:
            raise CompareError(f"the prediction at {load:g} A has no {figure}")
        found[figure] = number(predicted[figure], f"{row_name(figure, load)} predicted")
    square_law_a, table_a = detector.fit_check(sizes, tables, corner, specs, load)
    name = row_name("fit_check", load)
    found[FIT_FIGURE] = (
        1e6 * number(square_law_a, f"{name} square law"),
        1e6 * number(table_a, f"{name} table"),
    )
    return found


def compare(args):
    specs_module = importlib.import_module("azuvane.specs")
    sizes_module = importlib.import_module("azuvane.sizing.sizes")
    lookup = importlib.import_module("azuvane.lookup")
    detector = importlib.import_module("azuvane.sizing.detector")

    # PENDING AND CORNER
    listed = listed_rows(Path(args.pending).read_text())
    corner = spice.corners(args.limits).get("tt")
    if corner is None:
        raise CompareError(f"{args.limits} has no tt corner")
    for path, what in ((args.netlist, "netlist"), (args.bench, "bench")):
        if not Path(path).is_file():
            raise CompareError(f"no {what} at {path}")
    if not detector.COMPARED:
        raise CompareError("the detector model compares no figure")

    # PREDICTIONS
    # specs.load raises an error class of its own that we do not import, so any failure there
    # is taken as a bad specs folder and stops the command.
    try:
        specs = specs_module.load(args.specs)
    except Exception as problem:
        raise CompareError(f"{args.specs}: {problem}") from None
    try:
        sizes = sizes_module.read(args.sizes)
    except sizes_module.SizesError as problem:
        raise CompareError(f"{args.sizes}: {problem}") from None
    try:
        tables = lookup.load_corner(args.tables, corner.name)
    except lookup.TableError as problem:
        raise CompareError(f"{args.tables}: {problem}") from None
    loads = [number(load, "a load in iloads_a") for load in specs.point.get("iloads_a") or []]
    if not loads:
        raise CompareError("the specs give no load in iloads_a")
    predicted = {load: predictions(detector, sizes, tables, corner, specs, load) for load in loads}

    # NGSPICE
    rows = []
    for load in loads:
        folder = Path(args.out) / f"{corner.name}_{load:g}A"
        found = spice.run(args.bench, args.netlist, corner, folder, {"iload": load}, wanted=detector.COMPARED)
        for figure in detector.COMPARED:
            name = row_name(figure, load)
            if figure not in found:
                raise CompareError(f"{name}: the bench printed no {figure}; see {folder / 'run.log'}")
            ngspice = number(found[figure], f"{name} from ngspice")
            rows.append(judge(name, load, predicted[load][figure], ngspice, listed))
        square_law_ua, table_ua = predicted[load][FIT_FIGURE]
        rows.append(judge(row_name("fit_check", load), load, square_law_ua, table_ua, listed))
    return rows


def command(args):
    try:
        rows = compare(args)
        listed = listed_rows(Path(args.pending).read_text())
    except (CompareError, spice.SpiceError, OSError, ImportError, tomllib.TOMLDecodeError) as problem:
        print(f"compare: error: {problem}", file=sys.stderr)
        return 2

    # Any other failure in the sizer's prediction is a crash, which is kept apart from a miss.
    except Exception as problem:
        print(f"compare: error: {type(problem).__name__}: {problem}", file=sys.stderr)
        return 2

    lines, code = outcome(rows, args.pending, listed)
    print(table(rows))
    print(
        f"fit_check rows hold {FIT_FIGURE}, M10's current at the clamp, "
        "from the fitted square law as predicted and from the tt table as ngspice."
    )
    print("extracted: not run, since compare --schematic reads no sign-off report")
    print("\n".join(lines))
    return code
