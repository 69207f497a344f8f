import pytest

from benches import logic
from benches.logic import LogicBenchError, read_counts

NAMES = ("checks", "failures")

PASSED = """\
sar_ctrl_tb: checks = 423081 failures = 0
sar_ctrl_tb: finished
tests/sar_ctrl_tb.sv:86: $finish called at 33517484684 (1ps)
"""

FAILED = """\
FAIL at 92.474 us, frame 7 cycle 0: DOUT 0, expected 1
FAIL at 92.995 us, frame 7 cycle 0: DOUT 0, expected 1
sar_ctrl_tb: checks = 423081 failures = 42360
sar_ctrl_tb: finished
"""


# COUNT LINES

def test_known_log():
    assert read_counts(PASSED, "sar_ctrl_tb", NAMES) == {"checks": 423081, "failures": 0}


def test_failures_are_counted():
    assert read_counts(FAILED, "sar_ctrl_tb", NAMES)["failures"] == 42360


def test_reset_log():
    log = "sar_ctrl_reset_tb: samples = 198 unknown_outputs = 3\nsar_ctrl_reset_tb: finished\n"
    counts = read_counts(log, "sar_ctrl_reset_tb", ("samples", "unknown_outputs"))
    assert counts == {"samples": 198, "unknown_outputs": 3}


@pytest.mark.parametrize("line", [
    "sar_ctrl_tb: checks = 423081 failures = x",
    "sar_ctrl_tb: checks = 423081 failures = -1",
    "sar_ctrl_tb: checks = 423081 failures =",
    "sar_ctrl_tb: checks = 42308 1 failures = 0",
    "sar_ctrl_tb: checks = 423081, failures = 0",
])
def test_garbled_line_fails(line):
    with pytest.raises(LogicBenchError, match="garbled"):
        read_counts(f"{line}\nsar_ctrl_tb: finished\n", "sar_ctrl_tb", NAMES)


def test_missing_line_fails():
    with pytest.raises(LogicBenchError, match="no count line"):
        read_counts("FAIL at 1.0 us\nsar_ctrl_tb: finished\n", "sar_ctrl_tb", NAMES)


def test_missing_count_fails():
    with pytest.raises(LogicBenchError, match="no failures"):
        read_counts("sar_ctrl_tb: checks = 12\nsar_ctrl_tb: finished\n", "sar_ctrl_tb", NAMES)


def test_unfinished_run_fails():
    with pytest.raises(LogicBenchError, match="did not finish"):
        read_counts("sar_ctrl_tb: checks = 12 failures = 0\n", "sar_ctrl_tb", NAMES)


def test_finish_before_counts_fails():
    log = "sar_ctrl_tb: finished\nsar_ctrl_tb: checks = 12 failures = 0\n"
    with pytest.raises(LogicBenchError, match="did not finish"):
        read_counts(log, "sar_ctrl_tb", NAMES)


def test_repeated_line_fails():
    log = PASSED.replace("sar_ctrl_tb: finished", "sar_ctrl_tb: checks = 1 failures = 0\n"
                         "sar_ctrl_tb: finished")
    with pytest.raises(LogicBenchError, match="2 count lines"):
        read_counts(log, "sar_ctrl_tb", NAMES)


def test_other_bench_lines_are_ignored():
    log = "sar_ctrl_reset_tb: samples = 5 unknown_outputs = 0\n" + PASSED
    assert read_counts(log, "sar_ctrl_tb", NAMES)["failures"] == 0


# WHOLE BENCH

def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "sar_ctrl.sv"
    broken.write_text("module sar_ctrl (input logic clk;\nendmodule\n")
    monkeypatch.setattr(logic, "RTL", broken)
    with pytest.raises(LogicBenchError, match="did not compile"):
        logic.main(["logic", str(tmp_path / "run")])
    assert "failures" not in capsys.readouterr().out


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(LogicBenchError, match="run folder"):
        logic.main(["logic"])
