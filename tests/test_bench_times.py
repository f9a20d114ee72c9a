"""Time of bench runs."""

import os

import pytest

from dunmerge import bench_times


def write_log(folder, bench, corner, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / "run.log").write_text(text)


def write_command(folder, bench, corner, started, finished):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / "command.log.cmd").write_text("cd . && python3 -m bench\n")
    (path / "command.log").write_text("figure = 1\n")
    os.utime(path / "command.log.cmd", (started, started))
    os.utime(path / "command.log", (finished, finished))


def test_known_times(tmp_path):
    print("reading two deck logs with known analysis times")
    write_log(tmp_path, "adc", "tt", "x = 1\nTotal analysis time (seconds) = 312.5\n")
    write_log(tmp_path, "comparator_delay", "ss_cold",
              "Total analysis time (seconds) = 2.25\nTotal analysis time (seconds) = 0.75\n")
    rows = bench_times.collect(str(tmp_path))
    assert rows == [("adc", "tt", 312.5, "cpu"), ("comparator_delay", "ss_cold", 3.0, "cpu")]


def test_command_wall_time(tmp_path):
    print("reading a command bench that ran from t=1000 s to t=1090.5 s")
    write_command(tmp_path, "model", "ss_cold", 1000.0, 1090.5)
    write_log(tmp_path, "adc", "tt", "Total analysis time (seconds) = 10\n")
    rows = bench_times.collect(str(tmp_path))
    assert rows == [("adc", "tt", 10.0, "cpu"), ("model", "ss_cold", 90.5, "wall")]


def test_command_log_older_than_its_start_fails(tmp_path):
    print("reading a command whose log predates its command line")
    write_command(tmp_path, "model", "tt", 1090.0, 1000.0)
    with pytest.raises(ValueError):
        bench_times.collect(str(tmp_path))


def test_command_without_command_line_fails(tmp_path):
    print("reading a command log with no command line beside it")
    write_command(tmp_path, "model", "tt", 1000.0, 1010.0)
    (tmp_path / "spec" / "model" / "tt" / "command.log.cmd").unlink()
    with pytest.raises(OSError):
        bench_times.collect(str(tmp_path))


def test_fault_runs_are_labelled_and_tool_logs_skipped(tmp_path):
    print("reading a fault run beside signoff's own log")
    write_log(tmp_path / "faults" / "slip" / "run", "comparator_delay", "ss_cold",
              "Total analysis time (seconds) = 4\n")
    (tmp_path / "faults" / "slip" / "run.log").write_text("signoff's own log\n")
    rows = bench_times.collect(str(tmp_path))
    assert rows == [("comparator_delay (fault slip)", "ss_cold", 4.0, "cpu")]


def test_log_without_time_is_listed_without_a_figure(tmp_path, capsys):
    print("reading a deck log that stopped before its analysis time")
    write_log(tmp_path, "adc", "tt", "ngspice-45 done\n")
    assert bench_times.collect(str(tmp_path)) == [("adc", "tt", None, "cpu")]
    bench_times.main(str(tmp_path))
    assert "no analysis time" in capsys.readouterr().out


def test_missing_folder_fails(tmp_path):
    print("reading a folder that does not exist")
    with pytest.raises(FileNotFoundError):
        bench_times.collect(str(tmp_path / "nothing"))


def test_empty_folder_fails(tmp_path):
    print("reading a folder with no run logs")
    with pytest.raises(FileNotFoundError):
        bench_times.collect(str(tmp_path))


def write_config(folder, text):
    path = folder / "config.toml"
    path.write_text(text)
    return str(path)


def test_timeouts_from_minutes_default_and_patience(tmp_path):
    print("reading time-outs: one bench with minutes, one with signoff's default")
    config = write_config(tmp_path, 'patience = 2\n[[bench]]\nname = "adc"\nminutes = 30\n'
                                    '[[bench]]\nname = "sampler_hold"\ndeck = "x.sp"\n')
    assert bench_times.timeouts([config]) == {"adc": 3600, "sampler_hold": 3600}
    plain = write_config(tmp_path, '[[bench]]\nname = "adc"\nminutes = 10\n')
    assert bench_times.timeouts([plain]) == {"adc": 600}


@pytest.mark.parametrize("times", [(300.0, 120.0), (120.0, 300.0)])
def test_longest_run_whichever_comes_first(times):
    print(f"taking the longest of {times}, the second under a fault")
    rows = [("adc", "tt", times[0], "cpu"), ("adc (fault slip)", "ss_hot", times[1], "cpu"),
            ("dac_settle", "ss_hot", 20.0, "cpu")]
    assert bench_times.longest(rows, {"adc": 1800, "dac_settle": 600}) == [
        ("adc", 2, 300.0, 1800), ("dac_settle", 1, 20.0, 600)]


def test_bench_without_time_out_fails():
    with pytest.raises(KeyError):
        bench_times.longest([("adc", "tt", 10.0, "cpu")], {"model": 900})


def test_garbled_or_empty_configuration_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_times.timeouts([write_config(tmp_path, "[[bench]\nname = adc\n")])
    with pytest.raises(ValueError):
        bench_times.timeouts([write_config(tmp_path, 'name = "x"\n')])


def test_table_flags_a_bench_short_of_eight_runs(tmp_path, capsys):
    print("printing a bench whose longest run is a fifth of its time-out")
    write_log(tmp_path, "dac_settle", "ss_hot", "Total analysis time (seconds) = 120\n")
    config = write_config(tmp_path, '[[bench]]\nname = "dac_settle"\nminutes = 10\n')
    bench_times.main(str(tmp_path), [config])
    out = capsys.readouterr().out
    assert "longest   120.0 s, time-out    600 s" in out
    assert "(under 8 times)" in out
