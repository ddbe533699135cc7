import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PYTHON = ROOT / ".venv" / "bin" / "python"
PATCH = ROOT / "tests" / "faults" / "balance_factor.patch"
SOURCES = ("azuvane", "specs", "benches", "signoff")
BUILT = ("tables", "sizing", "netlist")


def planted_copy(folder):
    for name in SOURCES:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "build").mkdir()
    for name in BUILT:
        built = ROOT / "build" / name
        assert built.is_dir(), f"{built} is missing; run make first"
        (folder / "build" / name).symlink_to(built)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=folder, check=True, capture_output=True)
    return folder


def test_patch_says_it_is_a_deliberate_bug():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_dropped_half_is_a_miss(tmp_path):
    copy = planted_copy(tmp_path / "copy")
    assert "0.5 * k_prime" not in (copy / "azuvane" / "sizing" / "detector.py").read_text()

    # python -m runs the copy's package, since the working folder comes first on the path.
    result = subprocess.run(
        [str(PYTHON), "-m", "azuvane", "compare", "--schematic", "--rows", "detector"],
        cwd=copy,
        capture_output=True,
        text=True,
    )
    rows = {line.split()[0]: line for line in result.stdout.splitlines() if line.startswith("detector.")}
    assert result.returncode == 1, result.stdout + result.stderr
    assert "MISS" in result.stdout
    assert rows["detector.balance_ns@0.1A"].endswith("MISS")
    assert rows["detector.balance_ns@0.6A"].endswith("MISS")
    assert rows["detector.fit_check@0.1A"].endswith("OK")
