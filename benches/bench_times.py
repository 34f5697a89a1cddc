#!/usr/bin/env python3
"""Print the CPU time of every bench run in a signoff report's folder, by bench and corner, and each check's time."""
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

# A command bench prints its own and its children's CPU as its last figure; a deck prints ngspice's.
COMMAND_CPU = re.compile(r"^cpu_minutes\s*=\s*([-+0-9.eE]+)\s*$", re.M)
DECK_CPU = re.compile(r"^ngspice CPU time \(seconds\):\s*([-+0-9.eE]+)\s*$", re.M)
LOGS = ("command.log", "run.log")


class TimeError(Exception):
    pass


def check_times(report):
    return {name: check["seconds"] for name, check in report["checks"].items()}


def phase_walls(checks):
    """Wall seconds of the specification's runs and of the faults; a report without either is unreadable."""
    missing = [name for name in ("spec", "faults") if name not in checks]
    if missing:
        raise TimeError(f"the report has no {' or '.join(missing)} check")
    return checks["spec"], checks["faults"]


def run_cpu_minutes(run):
    """CPU minutes of one bench run, from the figure its own log gives."""
    for name in LOGS:
        log = run / name
        if not log.is_file():
            continue
        text = log.read_text(errors="replace")
        if name == "command.log":
            found = COMMAND_CPU.findall(text)
            if not found:
                raise TimeError(f"{log}: no cpu_minutes line")
            return float(found[-1])
        found = DECK_CPU.findall(text)
        if not found:
            raise TimeError(f"{log}: no ngspice CPU time line")
        return float(found[-1]) / 60
    raise TimeError(f"{run}: no command.log or run.log")


def corner_of(run_name):
    """tt for tt, tt_sample_3 or tt_temp_-40: samples and extra conditions add up under their corner."""
    return run_name.split("_")[0]


def bench_cpu(spec_folder, unknown=None):
    """{bench: {corner: minutes}} over every run under a spec folder, samples added.

    A run with no CPU figure (a deck that stopped early, a bench that crashed) raises TimeError, or is
    listed in unknown when a list is given, so that a report can name it and go on.
    """
    table = defaultdict(lambda: defaultdict(float))
    for run in sorted(path for path in spec_folder.glob("*/*") if path.is_dir()):
        try:
            minutes = run_cpu_minutes(run)
        except TimeError as error:
            if unknown is None:
                raise
            unknown.append(str(error))
            continue
        table[run.parent.name][corner_of(run.name)] += minutes
    return table


def print_table(table, out=print):
    corners = sorted({corner for row in table.values() for corner in row},
                     key=lambda name: (["tt", "ss", "ff"] + [name]).index(name))
    out(f"{'bench':<16}" + "".join(f"{corner:>9}" for corner in corners) + f"{'all':>9}   (CPU minutes)")
    for bench, row in sorted(table.items()):
        out(f"{bench:<16}" + "".join(f"{row[corner]:9.2f}" if corner in row else f"{'-':>9}" for corner in corners)
            + f"{sum(row.values()):9.2f}")
    return sum(sum(row.values()) for row in table.values())


def main(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        checks = check_times(report)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"no readable signoff report at {path}: {error}")
    folder = path.parent
    print(f"== times of {report.get('name', folder.name)} ({report.get('verdict', 'no verdict')})")
    for name, seconds in checks.items():
        print(f"check {name:<12} {seconds:8.1f} s wall")
    try:
        spec_wall, fault_wall = phase_walls(checks)
    except TimeError as error:
        sys.exit(f"{path}: {error}")
    print(f"wall time: specification {spec_wall:.0f} s, faults {fault_wall:.0f} s, "
          f"every check {sum(checks.values()):.0f} s")

    unknown = []
    spec_total = 0.0
    if (folder / "spec").is_dir():
        print("specification benches:")
        spec_total = print_table(bench_cpu(folder / "spec", unknown))
    faults = {}
    for fault in sorted(path for path in folder.glob("faults/*") if path.is_dir()):
        spec = fault / "run" / "spec"
        table = bench_cpu(spec, unknown) if spec.is_dir() else {}
        faults[fault.name] = sum(sum(row.values()) for row in table.values())
    for name, minutes in faults.items():
        print(f"fault {name:<32} {minutes:8.2f} CPU minutes")
    for line in unknown:
        print(f"no CPU figure, not counted: {line}")
    print(f"bench CPU: specification {spec_total:.1f} min, faults {sum(faults.values()):.1f} min, "
          f"in all {spec_total + sum(faults.values()):.1f} min"
          + (f", {len(unknown)} runs without a CPU figure" if unknown else ""))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: bench_times.py build/signoff/NAME/report.json")
    main(sys.argv[1])
