#!/usr/bin/env python3
"""Print each check's time from a signoff report, and each bench run's time from its run folder."""
import json
import sys
from pathlib import Path


def check_times(report):
    return {name: check["seconds"] for name, check in report["checks"].items()}


def run_times(folder):
    """Seconds from the first file written in each bench run's folder to the last."""
    times = {}
    for run in sorted(path for path in folder.glob("spec/*/*") if path.is_dir()):
        stamps = [path.stat().st_mtime for path in run.rglob("*") if path.is_file()]
        if stamps:
            times[f"{run.parent.name}/{run.name}"] = max(stamps) - min(stamps)
    return times


def main(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        checks = check_times(report)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"no readable signoff report at {path}: {error}")
    print(f"== times of {report.get('name', path.parent.name)} ({report.get('verdict', 'no verdict')})")
    for name, seconds in checks.items():
        print(f"check {name:<12} {seconds:8.1f} s")
    for name, seconds in run_times(path.parent).items():
        print(f"bench {name:<20} {seconds:8.1f} s")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: bench_times.py build/signoff/NAME/report.json")
    main(sys.argv[1])
