"""CPU time of bench runs."""

import pytest

from dunmerge import bench_times


def write_log(folder, bench, corner, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / "run.log").write_text(text)


def test_known_times(tmp_path):
    write_log(tmp_path, "adc", "tt", "x = 1\nTotal analysis time (seconds) = 312.5\n")
    write_log(tmp_path, "comparator_delay", "ss_cold",
              "Total analysis time (seconds) = 2.25\nTotal analysis time (seconds) = 0.75\n")
    rows = bench_times.collect(str(tmp_path))
    assert rows == [("adc", "tt", 312.5), ("comparator_delay", "ss_cold", 3.0)]


def test_fault_runs_are_labelled_and_tool_logs_skipped(tmp_path):
    write_log(tmp_path / "faults" / "slip" / "run", "comparator_delay", "ss_cold",
              "Total analysis time (seconds) = 4\n")
    (tmp_path / "faults" / "slip" / "run.log").write_text("signoff's own log\n")
    rows = bench_times.collect(str(tmp_path))
    assert rows == [("comparator_delay (fault slip)", "ss_cold", 4.0)]


def test_log_without_time_fails(tmp_path):
    write_log(tmp_path, "adc", "tt", "ngspice-45 done\n")
    with pytest.raises(ValueError):
        bench_times.collect(str(tmp_path))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times.collect(str(tmp_path / "nothing"))
