#!/usr/bin/env python3
"""Logic bench: synth_ctrl in Icarus, closed around the plant model, and its reset test."""
import argparse
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from corner import cpu_minutes  # noqa: E402
from dropinsynth.plant import PlantError, load_parameters  # noqa: E402
BENCH = ROOT / "benches/logic"
RTL = [ROOT / "rtl" / f"{name}.sv" for name in
       ("synchronizer", "lock_detector", "band_search", "registers", "sequencer", "mash11", "synth_ctrl")]
DEFAULT_PLANT = ROOT / "tests/cases/measured_tt.json"
CASES = ["r1_p2_search_error", "s9_fraction_targets", "c1_s_forced_zero", "r8_start_up", "p1_integer_start_ups",
         "c2_fractional_hold", "c5_attempts", "r4_reach", "out_of_reach", "register_writes", "closed_loop_writes",
         "next_calibration_ratio", "lock_time"]


class BenchError(RuntimeError):
    pass


def work_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build/logic_bench"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# COCOTB CASES
def run_cocotb(folder, cases, plant, environment=None):
    """Build the harness and run the named cases; return {case: passed} and the figures they wrote."""
    from cocotb_tools.runner import get_runner

    figures_file = folder / "figures.jsonl"
    figures_file.unlink(missing_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=RTL + [BENCH / "harness.sv"], hdl_toplevel="harness", build_args=["-g2012"],
                 build_dir=folder / "sim_build", timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    # The runner hands sys.path to the simulator's Python.
    for folder_on_path in (str(ROOT), str(BENCH)):
        if folder_on_path not in sys.path:
            sys.path.insert(0, folder_on_path)
    env = {"LOGIC_PLANT": str(plant), "LOGIC_FIGURES": str(figures_file), "OPENBLAS_NUM_THREADS": "1",
           "OMP_NUM_THREADS": "1", **(environment or {})}
    try:
        runner.test(test_module="test_logic", hdl_toplevel="harness", testcase=cases, test_dir=folder,
                    build_dir=folder / "sim_build", extra_env=env, results_xml=str(results), seed=1,
                    log_file=folder / "cases.log")
    except SystemExit as error:
        raise BenchError(f"the cocotb run stopped: {error}") from error
    if not results.exists():
        raise BenchError(f"the simulation wrote no results; see {folder / 'cases.log'}")

    outcome = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        problem = case.find("failure") if case.find("failure") is not None else case.find("error")
        if problem is None and case.find("skipped") is not None:
            problem = case.find("skipped")
        outcome[case.get("name")] = problem is None
        if problem is not None:
            print(f"{case.get('name')}: {problem.get('message', 'no message')}", file=sys.stderr)
    missing = [case for case in cases if case not in outcome]
    if missing:
        raise BenchError(f"cases that did not run: {', '.join(missing)}")
    figures = []
    if figures_file.exists():
        figures = [json.loads(line) for line in figures_file.read_text().splitlines() if line]
    return outcome, figures


# ICARUS BENCHES
def run_icarus(folder, name, sources, top):
    binary = folder / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)], check=True,
                   capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout


RESET_FIGURES = ("reset_unknowns", "reset_ratio", "reset_pd", "reset_wait_min", "reset_wait_max", "reset_exit_ns_min",
                 "reset_wait_errors")


def reset_figures(output):
    """Figures that the reset test printed, every one of them present."""
    figures = dict(re.findall(r"^(reset_\w+) = (\d+(?:\.\d+)?)$", output, re.M))
    missing = [name for name in RESET_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the reset test printed no {', '.join(missing)}:\n{output}")
    return figures


def reset_test(folder):
    _, output = run_icarus(folder, "reset_tb", RTL + [ROOT / "benches/reset_tb.sv"], "reset_tb")
    return reset_figures(output)


def modulator_mean(folder):
    """The modulator testbench's long-run means against NFRAC."""
    code, output = run_icarus(folder, "mash11_tb", [ROOT / "rtl/mash11.sv", ROOT / "benches/mash11_tb.sv"],
                              "mash11_tb")
    found = re.search(r"^(\d+) passed, (\d+) failed$", output, re.M)
    if not found:
        raise BenchError(f"the modulator testbench printed no summary:\n{output}")
    return code == 0 and found.group(2) == "0"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lock-time", metavar="FILE.json", type=Path,
                        help="one start-up at N = 30.25 with the plant parameters of FILE.json; prints lock_us")
    parser.add_argument("--case", action="append", choices=CASES, help="run only these cases")
    args = parser.parse_args()
    folder = work_folder()

    try:
        if args.lock_time:
            plant = args.lock_time.resolve()
            load_parameters(plant)
            outcome, figures = run_cocotb(folder / "lock_time", ["lock_time"], plant)
            values = {f["name"]: f["value"] for f in figures}
            if not outcome["lock_time"] or "lock_us" not in values:
                raise BenchError(f"no lock from reset with {plant}")
            print(f"lock_us = {values['lock_us']}")
            print(f"cpu_minutes = {cpu_minutes():.2f}")
            return 0

        cases = args.case or CASES
        outcome, figures = run_cocotb(folder / "cases", cases, DEFAULT_PLANT)
        outcome["r9_modulator_mean"] = modulator_mean(folder)
        reset = reset_test(folder)
        outcome["r10_reset_release"] = reset["reset_wait_errors"] == "0"
        for case, passed in outcome.items():
            print(f"{case}: {'pass' if passed else 'FAIL'}")
        for entry in figures:
            print(f"{entry['name']} = {entry['value']}")
        for name in RESET_FIGURES:
            print(f"{name} = {reset[name]}")
        print(f"failures = {sum(not passed for passed in outcome.values())}")
        print(f"cpu_minutes = {cpu_minutes():.2f}")
    except (BenchError, PlantError, subprocess.CalledProcessError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
