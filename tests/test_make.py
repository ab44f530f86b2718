"""make bench, the README's first command, on a tree with no build/ folder.

The models configuration simulates the drawn blocks from their extraction, so
the bench must draw every block's GDS before it runs the suppression deck.
make -n prints the recipes in the order make would run them, without running
them, on a copy of the Makefile and the layout scripts in an empty folder.
"""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def dry_run(tmp_path, *goals):
    for name in ("Makefile", "requirements.txt"):
        shutil.copy(ROOT / name, tmp_path / name)
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    done = subprocess.run(["make", "-n", *goals], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not (tmp_path / "build").exists(), "make -n made build/"
    return done.stdout


def test_bench_draws_every_block_before_it_simulates(tmp_path):
    out = dry_run(tmp_path, "bench", "BAND=low", "CORNER=ss_hot")
    bench = out.find("benches/bench.py")
    assert bench >= 0, out
    scripts = sorted(path.name for path in (ROOT / "layout").glob("caulkrail_*.py"))
    assert scripts, "no layout scripts"
    for script in scripts:
        drawn = out.find(f"layout/{script}")
        assert 0 <= drawn < bench, f"make bench does not run layout/{script} before the bench:\n{out}"


def test_bench_rejects_an_unknown_corner(tmp_path):
    for name in ("Makefile", "requirements.txt"):
        shutil.copy(ROOT / name, tmp_path / name)
    done = subprocess.run(["make", "bench", "CORNER=nokit_corner"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "unknown CORNER" in done.stderr
