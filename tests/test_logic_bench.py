import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_bench  # noqa: E402

BENCH_LOG = """\
         1501000 failure: valid 1, expected 0
speed changes 1017, resets 307, wrong decisions masked 2119, rises 5179, falls 5178, decisions 26480
checks = 261504
failures = 17
skiaz_ctrl_tb.sv:337: $finish called at 4409201000 (1ps)
"""

RESET_LOG = """\
checks = 445
unknowns = 3
"""


def test_known_counts():
    assert logic_bench.summary(BENCH_LOG, RESET_LOG) == (17, 3)
    assert logic_bench.count("checks = 0\nfailures = 0\n", "failures") == 0


@pytest.mark.parametrize("name", ["failures", "checks"])
def test_missing_bench_line_fails(name):
    log = "\n".join(line for line in BENCH_LOG.splitlines() if not line.startswith(name + " ="))
    with pytest.raises(logic_bench.BenchError, match="no '%s = N' line" % name):
        logic_bench.summary(log, RESET_LOG)


def test_missing_unknowns_line_fails():
    with pytest.raises(logic_bench.BenchError, match="no 'unknowns = N' line"):
        logic_bench.summary(BENCH_LOG, "copy 0 did not start unknown\n")


@pytest.mark.parametrize("line", ["failures = ", "failures = 1.5", "failures = -2", "failures = 3 of 9", "failures = x"])
def test_garbled_line_fails(line):
    log = BENCH_LOG.replace("failures = 17", line)
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.summary(log, RESET_LOG)


def test_repeated_line_fails():
    with pytest.raises(logic_bench.BenchError, match="2 'unknowns = N' lines"):
        logic_bench.summary(BENCH_LOG, RESET_LOG + "unknowns = 0\n")


def test_no_checks_fails():
    with pytest.raises(logic_bench.BenchError, match="no checks"):
        logic_bench.summary(BENCH_LOG.replace("checks = 261504", "checks = 0"), RESET_LOG)
    with pytest.raises(logic_bench.BenchError, match="no checks"):
        logic_bench.summary(BENCH_LOG, RESET_LOG.replace("checks = 445", "checks = 0"))


def test_missing_simulator_fails(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    assert logic_bench.main() == 1
    captured = capsys.readouterr()
    assert "iverilog is not on PATH" in captured.err
    assert "failures" not in captured.out
