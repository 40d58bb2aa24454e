import subprocess
import sys
from pathlib import Path

import pytest

import logic

TOOL = Path(__file__).resolve().parents[1] / "tools" / "logic.py"

BENCH = """FAIL exact: trim 8, want 2
     code 2 counted 49950 against 50000 within 0
failures = {failures}
benches/logic/trim_search_tb.sv:265: $finish called at 779650000000 (1fs)
"""

RESET = """UNKNOWN window reads x before the first clock edge in reset
reset_tb: 38998 samples
unknown_outputs = {unknown}
benches/logic/reset_tb.sv:125: $finish called at 397000000000 (1fs)
"""


def write(path, text):
    path.write_text(text)
    return str(path)


def test_failures_add_up_over_the_parts(tmp_path):
    first = write(tmp_path / "bench_0.log", BENCH.format(failures=3))
    second = write(tmp_path / "bench_1.log", BENCH.format(failures=14))
    reset = write(tmp_path / "reset.log", RESET.format(unknown=2))
    assert logic.figures([first, second], reset) == {"failures": 17, "unknown_outputs": 2}
    assert logic.figures([second, first], reset) == {"failures": 17, "unknown_outputs": 2}


def test_figures_are_not_swapped(tmp_path):
    bench = write(tmp_path / "bench.log", BENCH.format(failures=0))
    reset = write(tmp_path / "reset.log", RESET.format(unknown=5))
    assert logic.figures([bench], reset) == {"failures": 0, "unknown_outputs": 5}
    with pytest.raises(logic.BadLog, match="prints no failures"):
        logic.figures([reset], bench)


@pytest.mark.parametrize("text, reason", [
    ("FAIL odd_run: trim 6, want 7\n", "prints no failures"),
    ("", "prints no failures"),
    ("failures = 0\nfailures = 0\n", "2 times"),
    ("failures = none\n", "reads 'none'"),
    ("failures = -1\n", "reads '-1'"),
    ("failures = 1.5\n", "reads '1.5'"),
    ("failures = \n", "reads ''"),
    ("FATAL: model/hatrex_model.sv:47: hatrex_model: cannot open tests/cases/logic_drift.par\nfailures = 0\n",
     "cannot open"),
    ("failures = 0\nERROR: benches/logic/trim_search_tb.sv:10: bad\n", "ERROR"),
])
def test_a_bad_bench_log_fails(tmp_path, text, reason):
    bench = write(tmp_path / "bench.log", text)
    reset = write(tmp_path / "reset.log", RESET.format(unknown=0))
    with pytest.raises(logic.BadLog, match=reason):
        logic.figures([bench], reset)


def test_a_missing_log_fails(tmp_path):
    bench = write(tmp_path / "bench.log", BENCH.format(failures=0))
    with pytest.raises(logic.BadLog, match="cannot read"):
        logic.figures([bench], str(tmp_path / "reset.log"))
    with pytest.raises(logic.BadLog, match="no log"):
        logic.figures([], write(tmp_path / "reset.log", RESET.format(unknown=0)))


def test_the_command_prints_only_figures_on_stdout(tmp_path):
    bench = write(tmp_path / "bench.log", BENCH.format(failures=4))
    reset = write(tmp_path / "reset.log", RESET.format(unknown=0))
    done = subprocess.run([sys.executable, str(TOOL), "--reset", reset, bench], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["failures = 4", "unknown_outputs = 0"]
    assert "FAIL exact: trim 8, want 2" in done.stderr


def test_the_command_fails_without_a_figure(tmp_path):
    bench = write(tmp_path / "bench.log", "FAIL odd_run: no done within 21488 cycles\n")
    reset = write(tmp_path / "reset.log", RESET.format(unknown=0))
    done = subprocess.run([sys.executable, str(TOOL), "--reset", reset, bench], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
