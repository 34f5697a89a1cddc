#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from corner import cpu_minutes  # noqa: E402

FLOW_SCRIPT = ROOT / "flow/run.sh"
DESIGN = "sky130hd/synth_ctrl/base"
SUPPLY = 1.8
CORNERS = ("slow", "fast")


class FlowError(RuntimeError):
    pass


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build/flow"


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# REPORT SECTIONS
def section(report, title):
    """Text of the report_metrics section whose heading ends with title."""
    pattern = re.compile(r"^=+\n[^\n]*" + re.escape(title) + r"\n-+\n(.*?)(?=^=+\n|\Z)",
                         re.MULTILINE | re.DOTALL)
    match = pattern.search(report)
    if match is None:
        raise FlowError(f"no section '{title}' in the final report")
    return match.group(1)


# TIMING
def worst_slack(text):
    """Smallest slack over every path of a report_checks section, with its corner."""
    paths = re.split(r"^Startpoint:", text, flags=re.MULTILINE)[1:]
    if not paths:
        raise FlowError("no timing path in the section")

    worst = None
    for path in paths:
        corner = re.search(r"^Corner:\s*(\S+)", path, re.MULTILINE)
        slack = re.search(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)", path, re.MULTILINE)
        if corner is None or slack is None:
            raise FlowError("a timing path without a corner or a slack")
        if corner.group(1) not in CORNERS:
            raise FlowError(f"a path at the unexpected corner {corner.group(1)}")

        value = float(slack.group(1))
        violated = slack.group(2) == "VIOLATED"
        if slack.group(1).startswith("-") != violated:
            raise FlowError(f"slack {slack.group(1)} marked {slack.group(2)}")

        # A miss that prints as -0.00 is taken as half the last digit, so it never passes a limit of 0.
        if violated and value == 0:
            value = -0.005
        if worst is None or value < worst[0]:
            worst = (value, corner.group(1))
    return worst


def timing(report):
    setup = worst_slack(section(report, "report_checks -path_delay max"))
    hold = worst_slack(section(report, "report_checks -path_delay min"))

    # Both lines carry two decimals, so they agree to within rounding.
    line = re.search(r"^worst slack max (-?\d+(?:\.\d+)?)\s*$", section(report, "report_worst_slack"), re.MULTILINE)
    if line is None:
        raise FlowError("no readable worst slack line")
    if abs(float(line.group(1)) - setup[0]) > 0.006:
        raise FlowError(f"the worst setup path has {setup[0]} ns and the worst slack line {line.group(1)} ns")
    return setup, hold


# ROUTING
def drc_count(route_log):
    """Violations the detailed router left after its last iteration."""
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("the detailed route log has no violation count")
    return int(counts[-1])


def drc_report_count(drc_report):
    """Violations listed in the router's DRC report (empty when clean)."""
    entries = re.findall(r"^\s*violation type:", drc_report, re.MULTILINE)
    if drc_report.strip() and not entries:
        raise FlowError("the DRC report lists no violation it can read")
    return len(entries)


def antenna_count(route_log):
    """Net and pin violations from the last check_antennas of the route step."""
    nets = re.findall(r"Found (\d+) net violations", route_log)
    pins = re.findall(r"Found (\d+) pin violations", route_log)
    if not nets or not pins:
        raise FlowError("the route log has no antenna check")
    return int(nets[-1]), int(pins[-1])


# POWER AND SIZE
def power_by_corner(report):
    """Total power in W for each corner of the final report_power section."""
    text = section(report, "report_power")
    powers = {}
    for corner, body in re.findall(r"^Corner:\s*(\S+)\n(.*?)(?=^Corner:|\Z)", text, re.MULTILINE | re.DOTALL):
        total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100(?:\.0)?%", body, re.MULTILINE)
        if total is None:
            raise FlowError(f"no total power for corner {corner}")
        try:
            powers[corner] = float(total.group(4))
        except ValueError as error:
            raise FlowError(f"unreadable total power for corner {corner}") from error
    missing = [corner for corner in CORNERS if corner not in powers]
    if missing:
        raise FlowError(f"no power report for {', '.join(missing)}")
    return powers


def cell_count(report_log):
    """Standard cells in the final netlist, fill and tap cells left out."""
    usage = report_log.split("Cell type report:")
    if len(usage) < 2:
        raise FlowError("the final log has no cell type report")
    rows = dict(re.findall(r"^\s+([A-Za-z][A-Za-z /-]*?)\s{2,}(\d+)\s", usage[-1], re.MULTILINE))
    if "Total" not in rows:
        raise FlowError("the cell type report has no total")
    physical = sum(int(count) for name, count in rows.items() if name.lower().startswith(("fill", "tap")))
    return int(rows["Total"]) - physical


# RUN
def run_flow(folder):
    print(f"flow: running {FLOW_SCRIPT.relative_to(ROOT)} in {folder}", flush=True)
    result = subprocess.run(["bash", str(FLOW_SCRIPT), str(folder)], cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}")


def figures(folder):
    reports = folder / "reports" / DESIGN
    logs = folder / "logs" / DESIGN

    final = read(reports / "6_finish.rpt")
    route_log = read(logs / "5_2_route.log")
    (setup, setup_corner), (hold, hold_corner) = timing(final)

    violations = drc_count(route_log)
    listed = drc_report_count(read(reports / "5_route_drc.rpt"))
    if listed != violations:
        raise FlowError(f"the router counted {violations} violations and its report lists {listed}")

    nets, pins = antenna_count(route_log)
    powers = power_by_corner(final)
    cells = cell_count(read(logs / "6_report.log"))

    worst_power = max(powers, key=powers.get)
    print(f"flow: setup worst at {setup_corner}, hold worst at {hold_corner}")
    print(f"flow: antenna nets {nets}, pins {pins}")
    print("flow: power " + ", ".join(f"{corner} {power * 1e3:.3f} mW" for corner, power in powers.items())
          + f", the larger ({worst_power}) over {SUPPLY} V")
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "drc_violations": violations,
        "antenna_violations": nets,
        "power_ma": powers[worst_power] / SUPPLY * 1e3,
        "cell_count": cells,
    }


def main():
    parser = argparse.ArgumentParser(description="Run the logic through the flow and print its figures.")
    parser.add_argument("--folder", type=Path, help="work folder (default build/flow or $SIGNOFF_DIR/flow)")
    parser.add_argument("--reuse", action="store_true", help="read the folder's finished run without running")
    arguments = parser.parse_args()
    folder = (arguments.folder or work_folder()).resolve()

    try:
        if not arguments.reuse:
            run_flow(folder)
        values = figures(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
