import json

import pytest

import bench_times


def write_run(folder, bench, run, name, text):
    path = folder / bench / run
    path.mkdir(parents=True)
    (path / name).write_text(text)


def test_check_times_are_read():
    report = {"name": "x", "checks": {"lock": {"seconds": 0.5}, "spec": {"seconds": 612.0}}}
    assert bench_times.check_times(report) == {"lock": 0.5, "spec": 612.0}


def test_phase_walls_are_read_in_their_order():
    assert bench_times.phase_walls({"faults": 300.0, "spec": 1200.0, "lock": 0.5}) == (1200.0, 300.0)
    assert bench_times.phase_walls({"spec": 30.0, "faults": 900.0}) == (30.0, 900.0)


@pytest.mark.parametrize("checks", [{"spec": 10.0}, {"faults": 10.0}, {}])
def test_report_without_a_phase_fails(checks):
    with pytest.raises(bench_times.TimeError):
        bench_times.phase_walls(checks)


def test_command_and_deck_cpu_by_corner(tmp_path):
    write_run(tmp_path, "loop", "tt", "command.log", "locked = 1\ncpu_minutes = 2.5\n")
    write_run(tmp_path, "loop", "ss", "command.log", "cpu_minutes = 9.9\nlocked = 1\ncpu_minutes = 4.0\n")
    write_run(tmp_path, "pump", "ff", "run.log", "x = 1\nngspice CPU time (seconds): 90\n")
    table = bench_times.bench_cpu(tmp_path)
    assert table["loop"] == {"tt": 2.5, "ss": 4.0}
    assert table["pump"] == {"ff": 1.5}


def test_samples_add_under_their_corner(tmp_path):
    write_run(tmp_path, "offset", "tt_sample_1", "run.log", "ngspice CPU time (seconds): 30\n")
    write_run(tmp_path, "offset", "tt_sample_2", "run.log", "ngspice CPU time (seconds): 90\n")
    write_run(tmp_path, "offset", "ss_sample_1", "run.log", "ngspice CPU time (seconds): 6\n")
    write_run(tmp_path, "pump", "ff", "run.log", "ngspice CPU time (seconds): 60\n")
    write_run(tmp_path, "pump", "ff_temp_-40", "run.log", "ngspice CPU time (seconds): 30\n")
    table = bench_times.bench_cpu(tmp_path)
    assert table["offset"] == {"tt": 2.0, "ss": 0.1}
    assert table["pump"] == {"ff": 1.5}


@pytest.mark.parametrize("name, text", [("command.log", "locked = 1\n"), ("run.log", "x = 1\n"),
                                        ("command.log", "cpu_minutes = fast\n"), ("other.log", "cpu_minutes = 1\n")])
def test_run_without_cpu_figure_fails(tmp_path, name, text):
    write_run(tmp_path, "loop", "tt", name, text)
    with pytest.raises(bench_times.TimeError):
        bench_times.bench_cpu(tmp_path)


def test_report_with_faults_totals(tmp_path, capsys):
    (tmp_path / "report.json").write_text(json.dumps({"name": "x", "verdict": "SIGNOFF OPEN",
                                                      "checks": {"spec": {"seconds": 10.0},
                                                                 "faults": {"seconds": 25.0}}}))
    write_run(tmp_path / "spec", "osc", "tt", "command.log", "cpu_minutes = 3\n")
    write_run(tmp_path / "faults" / "core" / "run" / "spec", "osc", "ss", "command.log", "cpu_minutes = 4\n")
    (tmp_path / "faults" / "lvs_only").mkdir(parents=True)
    bench_times.main(tmp_path / "report.json")
    out = capsys.readouterr().out
    assert "fault core" in out and "4.00 CPU minutes" in out
    assert "specification 3.0 min, faults 4.0 min, in all 7.0 min" in out
    assert "wall time: specification 10 s, faults 25 s, every check 35 s" in out


def test_report_names_a_run_lacking_cpu(tmp_path, capsys):
    (tmp_path / "report.json").write_text(json.dumps({"name": "x", "checks": {"spec": {"seconds": 1.0},
                                                                               "faults": {"seconds": 1.0}}}))
    write_run(tmp_path / "spec", "osc", "tt", "command.log", "low_ghz = 2.6\n")
    write_run(tmp_path / "spec", "osc", "ss", "command.log", "cpu_minutes = 2\n")
    bench_times.main(tmp_path / "report.json")
    out = capsys.readouterr().out
    assert "no CPU figure, not counted" in out and "osc/tt/command.log" in out
    assert "specification 2.0 min" in out and "1 runs without a CPU figure" in out


@pytest.mark.parametrize("text", ["", "{not json", json.dumps({"name": "x"}),
                                  json.dumps({"name": "x", "checks": {"spec": {"seconds": 1.0}}})])
def test_unreadable_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(SystemExit):
        bench_times.main(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_times.main(tmp_path / "report.json")
