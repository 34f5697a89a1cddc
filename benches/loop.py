#!/usr/bin/env python3
"""Model bench, and the preset code that the settling, transistor and bandwidth benches share."""
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from dropinsynth import model  # noqa: E402
from corner import BenchError, bench_main, run_deck  # noqa: E402

FREF = 100e6
CODE_STEP = 12.5e6                    # frequency step of one LSB at 3 GHz, first guess of the search
SEARCH_DECKS = 3


# OSCILLATOR AT THE PRESET CODE
def search_deck(corner, state, codes, frequency):
    """The loaded rig with vctrl forced at the window centre, one transient for each code."""
    import model_osc

    body = model_osc.rig(corner, drive="ideal") + model_osc.initial_conditions(state) + """
.save v(tp) v(tn) v(vctrl) i(vsupply_osc)
.control
set num_threads=1
"""
    for code in codes:
        guess = frequency - (code - model_osc.CALIBRATION_CODE) * CODE_STEP
        body += (model_osc.code_alters(code, corner.vdd) + "\n"
                 + f"alter @vdrive[pwl] = [ 0 {corner.centre:.5f} 1p {corner.centre:.5f} ]"
                 + model_osc.point_lines(f"code{code}", 1, 2 * model_osc.WINDOW_CYCLES, guess))
    return body + ".endc\n"


def nearest_known(tried, target):
    """The code nearest the target once both its neighbours are known, else the codes still to run.

    When the target lies more than a step and a half beyond the nearest code, the next run jumps to the
    code that the measured step predicts, with its neighbours, instead of walking one code a run.
    """
    code = min(tried, key=lambda known: abs(tried[known] - target))
    missing = [near for near in (code - 1, code + 1) if 0 <= near < 64 and near not in tried]
    known = sorted(tried)
    step = (tried[known[0]] - tried[known[-1]]) / (known[-1] - known[0]) if len(known) > 1 else CODE_STEP
    guess = min(63, max(0, code + round((tried[code] - target) / step)))
    if missing and abs(guess - code) > 1:
        missing = [near for near in (guess - 1, guess, guess + 1) if 0 <= near < 64 and near not in tried]
    return code, missing


def preset(corner, target):
    """The code nearest target at the window centre, as the band search would choose it."""
    import model_osc

    state = model_osc.calibration(corner)
    first = model_osc.CALIBRATION_CODE + round((state["frequency"] - target) / CODE_STEP)
    codes = [code for code in (first - 1, first, first + 1) if 0 <= code < 64]
    tried = {}
    for attempt in range(SEARCH_DECKS):
        text = run_deck(corner, f"osc_search{attempt}", search_deck(corner, state, codes, state["frequency"]),
                        minutes=10)
        found = model_osc.read_checks(text, [f"code{code}" for code in codes])
        tried.update({code: found[f"code{code}"][0] for code in codes})
        code, codes = nearest_known(tried, target)
        if not codes:
            return state, code, tried[code]
    raise BenchError(f"no preset code after {SEARCH_DECKS} search runs: {sorted(tried.items())}")


def tuning_at(corner, state, code, frequency, varactor=True):
    """Quadratic tuning curve about the centre and, unless varactor is False, the varactors' load on vctrl.

    The load takes two more runs of the rig, about two thirds of the deck; without it None is returned.
    """
    import model_osc

    band = code // 8
    bands = {band: code} if varactor else {}
    text = run_deck(corner, "osc_varactor", model_osc.ideal_deck(corner, state, code, frequency, bands), minutes=10)
    checks = model_osc.read_checks(text, ["ideal_low", "ideal_centre", "ideal_high"])
    volts = np.array([checks[name][1] for name in ("ideal_low", "ideal_centre", "ideal_high")])
    frequencies = [checks[name][0] for name in ("ideal_low", "ideal_centre", "ideal_high")]
    k2, k1, f0 = np.polyfit(volts - corner.centre, frequencies, 2)
    return (code, f0, k1, k2), (model_osc.read_charges(text, [band])[band] if varactor else None)


def lock_voltage(f0, k1, k2, centre, target):
    roots = np.roots([k2, k1, f0 - target]) if abs(k2) > 0 else np.array([-(f0 - target) / k1])
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise BenchError(f"the preset code cannot reach {target / 1e9:.4f} GHz")
    return centre + roots[np.argmin(abs(roots))]


# MODEL BENCH
def model_bench(corner):
    """Measure every block the model takes at this corner, then run the model and the lock-time run."""
    import model_osc
    import model_pump

    oscillator = model_osc.measure_oscillator(corner)
    pump = model_pump.measure_pump(corner)
    network = model_pump.measure_filter(corner)
    measured = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
                "oscillator": oscillator, "pump": pump, "filter": network}
    path = corner.folder / "measured.json"
    path.write_text(json.dumps(measured, indent=1))

    figures = model.evaluate(measured)
    print(f"# model at {corner.name}: jitter and phase noise are estimates from simulated device noise and sensitivities")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    run = subprocess.run([sys.executable, str(ROOT / "benches/logic_bench.py"), "--lock-time", str(path)],
                         capture_output=True, text=True, cwd=ROOT)
    found = re.search(r"^lock_us\s*=\s*(\S+)", run.stdout, re.M)
    if run.returncode != 0 or not found:
        raise BenchError(f"the lock-time run failed (exit {run.returncode}): {run.stdout[-400:]} {run.stderr[-400:]}")
    print(f"lock_us = {float(found[1]):.3f}")



if __name__ == "__main__":
    sys.exit(bench_main("model", lambda corner, arguments: model_bench(corner), __doc__))
