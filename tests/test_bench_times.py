import json
import os

import pytest

import bench_times


def test_check_times_are_read(tmp_path):
    report = {"name": "x", "checks": {"lock": {"seconds": 0.5}, "spec": {"seconds": 612.0}}}
    assert bench_times.check_times(report) == {"lock": 0.5, "spec": 612.0}


def test_run_time_spans_first_to_last_file(tmp_path):
    run = tmp_path / "spec" / "loop" / "tt"
    run.mkdir(parents=True)
    for name, stamp in (("header.spice", 1000.0), ("settling.txt", 1500.0), ("command.log", 1700.0)):
        (run / name).write_text("x")
        os.utime(run / name, (stamp, stamp))
    assert bench_times.run_times(tmp_path) == {"loop/tt": 700.0}


@pytest.mark.parametrize("text", ["", "{not json", json.dumps({"name": "x"})])
def test_unreadable_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(SystemExit):
        bench_times.main(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_times.main(tmp_path / "report.json")
