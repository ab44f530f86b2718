"""The committed trim codes are the ones the trim procedure selects."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim_table  # noqa: E402


def committed_codes():
    text = (ROOT / "benches" / "trim_code.inc").read_text()
    codes = dict(re.findall(r"^\.param trim_code_(\w+) = (\d+)$", text, re.M))
    assert set(codes) == {"tt", "ss", "ff"}, f"trim_code.inc defines {sorted(codes)}"
    return {process: int(code) for process, code in codes.items()}


@pytest.fixture(scope="module")
def chosen_codes(tmp_path_factory):
    print("trim procedure at each process corner, through signoff sim", flush=True)
    return trim_table.table_codes("vsw", tmp_path_factory.mktemp("trim"))


@pytest.mark.parametrize("process", [process for _, process in trim_table.TABLE_CORNERS])
def test_committed_code_is_the_procedure_choice(chosen_codes, process):
    committed = committed_codes()[process]
    assert committed == chosen_codes[process], (
        f"benches/trim_code.inc holds {committed} for {process}, the procedure "
        f"chooses {chosen_codes[process]}; run make trim-codes")
