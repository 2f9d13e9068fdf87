import importlib.util
import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bench_times", ROOT / "tools" / "bench_times.py")
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def make_run(spec_folder, bench, corner, start, end, command_name="run.log.cmd"):
    folder = spec_folder / bench / corner
    folder.mkdir(parents=True)
    command, log = folder / command_name, folder / "run.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_busy_time_and_span_of_overlapping_runs(tmp_path):
    spec_folder = tmp_path / "spec"
    make_run(spec_folder, "function", "tt", 1000, 1600)
    make_run(spec_folder, "function", "ss_hot", 1300, 2500)
    make_run(spec_folder, "power", "tt", 1000, 1060)
    rows = bench_times.summary(bench_times.run_times(spec_folder))
    # busy 10 + 20 minutes, span 1000 s to 2500 s, longest run 20 minutes
    assert rows[0] == ("function", 2, pytest.approx(30.0), pytest.approx(25.0), pytest.approx(20.0))
    assert rows[1] == ("power", 1, pytest.approx(1.0), pytest.approx(1.0), pytest.approx(1.0))


def test_a_command_bench_is_timed_from_its_own_command_file(tmp_path):
    spec_folder = tmp_path / "spec"
    make_run(spec_folder, "temperature", "tt", 100, 1300, command_name="command.log.cmd")
    rows = bench_times.summary(bench_times.run_times(spec_folder))
    assert rows == [("temperature", 1, pytest.approx(20.0), pytest.approx(20.0), pytest.approx(20.0))]
    (spec_folder / "temperature" / "tt" / "run.log.cmd").write_text("both\n")
    with pytest.raises(ValueError):
        bench_times.run_times(spec_folder)


def test_the_longer_bench_comes_first_whatever_the_order_of_names(tmp_path):
    spec_folder = tmp_path / "spec"
    make_run(spec_folder, "alpha", "tt", 0, 60)
    make_run(spec_folder, "omega", "tt", 0, 600)
    rows = bench_times.summary(bench_times.run_times(spec_folder))
    assert [row[0] for row in rows] == ["omega", "alpha"]


def test_a_run_without_its_command_file_fails(tmp_path):
    folder = tmp_path / "spec" / "function" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("done\n")
    with pytest.raises(ValueError):
        bench_times.run_times(tmp_path / "spec")
    (tmp_path / "empty").mkdir()
    with pytest.raises(ValueError):
        bench_times.run_times(tmp_path / "empty")
    with pytest.raises(SystemExit):
        bench_times.main(["bench_times.py", str(tmp_path / "missing")])
