import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_times  # noqa: E402


def make_run(root, bench, label, cpu):
    run = root / "spec" / bench / label
    run.mkdir(parents=True)
    (run / "run.sp").write_text("title\n.end\n")
    if cpu is not None:
        (run / "cpu.txt").write_text(cpu)
    return run


def test_totals_and_ranges_per_corner_in_both_orders(tmp_path):
    make_run(tmp_path, "fast", "tt_vref_0.3", "4.0\n")
    make_run(tmp_path, "fast", "tt_vref_0.9", "12.5\n")
    make_run(tmp_path, "fast", "ss_cold_vref_0.9", "7.0\n")
    make_run(tmp_path, "offset", "ss_cold_vref_0.9_sample_1", "30.0\n")
    make_run(tmp_path, "offset", "ss_cold_vref_0.9_sample_2", "20.0\n")
    seconds = bench_times.collect(tmp_path)
    assert seconds["fast"] == {"tt_vref_0.3": 4.0, "tt_vref_0.9": 12.5, "ss_cold_vref_0.9": 7.0}
    text = bench_times.table(seconds)
    assert "| bench | runs | CPU s total | CPU s a run, ss_cold | CPU s a run, tt |" in text
    assert "| fast | 3 | 23.5 | 7.0 to 7.0 | 4.0 to 12.5 |" in text
    assert "| offset | 2 | 50.0 | 20.0 to 30.0 |  |" in text


def test_missing_cpu_file_fails(tmp_path):
    make_run(tmp_path, "fast", "tt_vref_0.3", "4.0\n")
    make_run(tmp_path, "fast", "tt_vref_0.9", None)
    with pytest.raises(ValueError, match="no cpu.txt"):
        bench_times.collect(tmp_path)


def test_garbled_cpu_file_fails(tmp_path):
    make_run(tmp_path, "startup", "tt_vref_0.9", "cpu_s = 3\n")
    with pytest.raises(ValueError, match="not a number"):
        bench_times.collect(tmp_path)


def test_empty_report_fails(tmp_path):
    with pytest.raises(ValueError, match="no run folders"):
        bench_times.collect(tmp_path)
    assert bench_times.main(["bench_times.py", str(tmp_path)]) == 1


def make_command(root, bench, label, log):
    run = root / "spec" / bench / label
    run.mkdir(parents=True)
    (run / "command.log").write_text(log)


def test_command_benches(tmp_path):
    make_run(tmp_path, "fast", "tt_vref_0.9", "12.5\n")
    make_command(tmp_path, "model", "tt_vref_0.9", "offset_error_mv = 0.25\nngspice_cpu_s = 98.0\n")
    make_command(tmp_path, "model", "ss_cold_vref_0.9", "ngspice_cpu_s = 120.5\n")
    make_command(tmp_path, "logic", "tt", "failures = 0\nunknowns = 0\n")
    uncounted = set()
    seconds = bench_times.collect(tmp_path, uncounted)
    assert seconds["model"] == {"tt_vref_0.9": 98.0, "ss_cold_vref_0.9": 120.5}
    assert "logic" not in seconds and uncounted == {"logic"}
    assert "| model | 2 | 218.5 | 120.5 to 120.5 | 98.0 to 98.0 |" in bench_times.table(seconds)


def test_garbled_command_cpu_fails(tmp_path):
    make_command(tmp_path, "model", "tt_vref_0.9", "ngspice_cpu_s = lots\n")
    with pytest.raises(ValueError, match="not a number"):
        bench_times.collect(tmp_path)
    make_command(tmp_path / "twice", "model", "tt_vref_1.4", "ngspice_cpu_s = 1\nngspice_cpu_s = 2\n")
    with pytest.raises(ValueError, match="2 times"):
        bench_times.collect(tmp_path / "twice")
