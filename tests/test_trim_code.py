"""The committed trim codes are the ones the trim procedure selects."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import vsw  # noqa: E402

PROCESSES = (("tt", "tt"), ("ss_hot", "ss"), ("ff_cold", "ff"))


def committed_codes():
    text = (ROOT / "benches" / "trim_code.inc").read_text()
    codes = dict(re.findall(r"^\.param trim_code_(\w+) = (\d+)$", text, re.M))
    assert set(codes) == {"tt", "ss", "ff"}, f"trim_code.inc defines {sorted(codes)}"
    return {process: int(code) for process, code in codes.items()}


@pytest.mark.parametrize("corner,process", PROCESSES)
def test_committed_code_is_the_procedure_choice(tmp_path, corner, process):
    header, netlist = vsw.standalone_files(corner, 1, False, tmp_path)
    print(f"trim procedure at process {process}", flush=True)
    code, measured = vsw.choose_code(vsw.Bench(header, netlist, tmp_path))
    assert committed_codes()[process] == code, (
        f"benches/trim_code.inc holds {committed_codes()[process]} for {process}, the procedure "
        f"chooses {code} ({measured}); run make trim-codes")
