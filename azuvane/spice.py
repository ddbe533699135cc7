import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
LIMITS = Path("signoff/deadtime.limits.toml")
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def corners(limits=LIMITS):
    return corner_table(tomllib.loads(Path(limits).read_text()).get("corner", []), limits)


def corner_table(entries, where):
    found = {}
    for entry in entries:
        corner = Corner(
            entry["name"],
            entry["process"],
            float(entry["vdd"]),
            float(entry["temp"]),
            entry.get("res", "typ"),
            entry.get("cap", "typ"),
        )
        found[corner.name] = corner
    if not found:
        raise SpiceError(f"{where}: no corners")
    return found


def kit_root(kit=KIT):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    spiceinit = root / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"kit {kit!r} has no ngspice set-up under {root}")
    return root


def set_parameters(text, parameters):
    lines = text.splitlines()
    missing = set(parameters)
    for index, line in enumerate(lines):
        if not line.lower().startswith(".param"):
            continue
        for name, value in parameters.items():
            pattern = re.compile(rf"(?<![\w.]){re.escape(name)}=\S+")
            if pattern.search(line):
                line = pattern.sub(f"{name}={value}", line)
                missing.discard(name)
        lines[index] = line
    if missing:
        raise SpiceError(f"the deck sets no parameter {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def compose(bench, netlists, corner, parameters=None, seed=None):
    """The bench with the corner's model sections and the cells' netlists. With a seed, the kit's
    mismatch sections stand in for the corner's and the seed fixes the sample."""
    if isinstance(netlists, (str, Path)):
        netlists = [netlists]
    text = set_parameters(Path(bench).read_text(), {"vdd": corner.vdd, **(parameters or {})})
    title, _, rest = text.partition("\n")
    suffix = "" if seed is None else "_mismatch"
    setup = [
        f".lib cornerMOShv.lib mos_{corner.process}{suffix}",
        f".lib cornerRES.lib res_{corner.res}{suffix}",
        f".lib cornerCAP.lib cap_{corner.cap}{suffix}",
        *(f".include {Path(netlist).resolve()}" for netlist in netlists),
        f".temp {corner.temp}",
    ]
    if seed is not None:
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
            raise SpiceError(f"seed {seed!r} is not a positive whole number")
        setup.append(f".option seed={seed}")
    return title + "\n" + "\n".join(setup) + "\n" + rest


def figures(log):
    found = {}
    for line in log.splitlines():
        if ERROR.match(line):
            raise SpiceError(f"ngspice: {line.strip()}")
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_deck(folder, text, kit=KIT):
    """Runs a whole deck in its folder, with the kit's .spiceinit beside it, and returns the log."""
    root = kit_root(kit)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(root / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)

    environment = dict(os.environ, PDK=kit, PDK_ROOT=str(root.parent))
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}; see {folder / 'run.log'}")
    return log


def run(bench, netlists, corner, folder, parameters=None, wanted=(), kit=KIT, seed=None):
    log = run_deck(folder, compose(bench, netlists, corner, parameters, seed), kit)
    found = figures(log)
    absent = [name for name in wanted if name not in found]
    if absent:
        raise SpiceError(f"the run printed no {', '.join(absent)}; see {Path(folder) / 'run.log'}")
    return found
