#!/usr/bin/env python3
"""Bandwidth bench: the loop's own crossover and phase margin at the code nearest 3.00 GHz."""
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from dropinsynth import model  # noqa: E402
from corner import BenchError, bench_main, cpu_minutes, run_deck  # noqa: E402
from loop import FREF, lock_voltage, preset  # noqa: E402

RATIO = 30
TARGET = RATIO * FREF
ERRORS = (-20e-12, -10e-12, -5e-12, 0.0, 5e-12, 10e-12, 20e-12)
FIT_SPAN = 20e-12                     # the slope near lock is fitted over +-this
EDGE = 100e-12                        # 0-100 % ramp of the clock sources
FIRST_EDGE = 2e-9
SETTLE_CYCLES = 3                     # the operating point's PFD state takes up to 3 cycles to clear
CYCLES_PER_ERROR = 2                  # the second cycle at each error is integrated
WINDOW_BEFORE = 3e-9                  # integration window about each reference edge
DRIFT_LIMIT = 10e-3                   # pump node's largest move from the centre over the run (V)
DC_STEP = 0.05                        # pump node either side of the centre for the DC current (V)
TUNING_POINTS = ("tune_low", "tune_centre", "tune_high")
TUNING_STEP = 0.155                   # vctrl either side of the centre for the tuning fit (V)
TUNING_CYCLES = 3                     # oscillator cycles a tuning point is measured over
CHARGE_CYCLES = 6                     # oscillator cycles the varactor charge is integrated over

# Bias, PFD, pump and filter as in the top, with its wire loads, and the cml output
# loaded by an estimate of the output buffer's input diode.
CHARGE_RIG = """
xbias 0 iref iref_cml vdd 0 bias
xdiode iref_cml iref_cml vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=4 m=4
xpfd ref fdiv up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pump 0 0 vdd iref vdd 0 charge_pump
vsense pump filter_in 0
xfilter filter_in vctrl 0 loop_filter
cwire_up up 0 3f
cwire_dn dn 0 3f
cwire_pump pump 0 10f
cwire_vctrl vctrl 0 15f
cwire_iref iref 0 20f
cwire_ref ref 0 15f
cwire_fdiv fdiv 0 15f
"""


# CHARGE AGAINST PHASE ERROR
def cycle_errors(errors=ERRORS):
    """Divided-edge error of every reference cycle, and the cycle that is integrated for each error."""
    schedule = [0.0] * SETTLE_CYCLES
    integrated = []
    for error in errors:
        schedule += [error] * CYCLES_PER_ERROR
        integrated.append(len(schedule) - 1)
    return schedule, integrated


def divided_clock(vdd, schedule):
    """PWL of the divided clock, rising at FIRST_EDGE + k 10 ns plus that cycle's error."""
    points = ["0 0"]
    for cycle, error in enumerate(schedule):
        edge = FIRST_EDGE + cycle / FREF + error
        for at, level in ((edge - EDGE / 2, 0), (edge + EDGE / 2, vdd),
                          (edge + 0.5 / FREF - EDGE / 2, vdd), (edge + 0.5 / FREF + EDGE / 2, 0)):
            points.append(f"{at:.9e} {level}")
    return "pwl(" + " ".join(points) + ")"


def charge_deck(corner, errors=ERRORS):
    """PFD and pump into the loop filter, the divided clock stepping through the errors after the settling cycles.

    A positive error means the divided clock lags, so UP sinks and the charge is negative.
    """
    schedule, integrated = cycle_errors(errors)
    stop = FIRST_EDGE + len(schedule) / FREF
    reference = (f"pulse(0 {corner.vdd} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} "
                 f"{0.5 / FREF - EDGE:.4e} {1 / FREF:.4e})")
    held = " ".join(f"v({node})={corner.centre}" for node in ("filter_in", "vctrl", "xfilter.zero"))
    measures = []
    for index, cycle in enumerate(integrated):
        start = FIRST_EDGE + cycle / FREF - WINDOW_BEFORE
        measures += [f"meas tran q{index} integ i(vsense) from={start:.6e} to={start + 1 / FREF:.6e}",
                     f'echo "charge {index} $&q{index}"']
    measures = "\n".join(measures)
    return f"""{CHARGE_RIG}
vsupply vdd 0 {corner.vdd}
vref refs 0 {reference}
vfdiv fdivs 0 {divided_clock(corner.vdd, schedule)}
rref refs ref 50
rfdiv fdivs fdiv 50
.ic {held}
.options method=trap klu
.control
set num_threads=1
tran 2p {stop:.6e} 0 10p
{measures}
meas tran pump_low min v(filter_in) from=0 to={stop:.6e}
meas tran pump_high max v(filter_in) from=0 to={stop:.6e}
echo "pump_span $&pump_low $&pump_high"
.endc
"""


CHARGE = re.compile(r"^charge\s+(\d+)\s+(\S+)\s*$", re.M)
SPAN = re.compile(r"^pump_span\s+(\S+)\s+(\S+)\s*$", re.M)


def _float(token, what):
    try:
        value = float(token)
    except ValueError:
        raise BenchError(f"{what} is not a number: {token!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is not finite: {token!r}")
    return value


def no_failed_measurement(text, deck):
    failed = re.findall(r"(?im)^.*meas.*fail.*$", text)
    if failed:
        raise BenchError(f"{deck}: a measurement failed: {failed[0]}")


def read_charges(text, count=len(ERRORS)):
    """Net charge into the filter (C) of each integrated cycle, in the order of the errors."""
    no_failed_measurement(text, "charge deck")
    found = {}
    for match in CHARGE.finditer(text):
        index = int(match[1])
        if index in found:
            raise BenchError(f"charge {index} printed twice")
        found[index] = _float(match[2], f"charge {index}")
    if sorted(found) != list(range(count)):
        raise BenchError(f"the charge deck printed cycles {sorted(found)}, expected 0 to {count - 1}")
    return np.array([found[index] for index in range(count)])


def read_span(text, centre, limit=DRIFT_LIMIT):
    """Lowest and highest pump node over the run; a node that left the centre fails."""
    matches = SPAN.findall(text)
    if len(matches) != 1:
        raise BenchError(f"the charge deck printed the pump node's span {len(matches)} times")
    low, high = (_float(token, "pump node") for token in matches[0])
    if max(abs(low - centre), abs(high - centre)) > limit:
        raise BenchError(f"the pump node ran from {low:.4f} to {high:.4f} V, over {limit * 1e3:.0f} mV from "
                         f"the centre {centre:.3f} V")
    return low, high


def slope_current(errors, charges, span=FIT_SPAN):
    """Pump current near lock (A): minus the slope of charge against divided-edge error over +-span.

    The charge a cycle is -Icp e for an ideal pump, so this gives Icp itself. The PFD and pump's
    gain is Icp / 2pi in A/rad, since the mean current over the reference period is Q / Tref and
    the phase error is 2pi e / Tref.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape:
        raise ValueError("errors and charges must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ValueError("errors and charges must be finite")
    near = np.abs(errors) <= span * (1 + 1e-6)
    if np.count_nonzero(near) < 3 or errors[near].min() >= 0 or errors[near].max() <= 0:
        raise ValueError(f"need at least 3 errors within +-{span * 1e12:.0f} ps on both sides of zero")
    slope = np.polyfit(errors[near], charges[near], 1)[0]
    if slope >= 0:
        raise ValueError(f"charge rises with the divided clock's lag ({slope * 1e6:.1f} uA): "
                         "UP and DN act the wrong way round")
    return float(-slope)


def dc_deck(corner):
    """UP alone and DN alone at the centre and DC_STEP either side, as the pump bench measures Icp."""
    import model_pump

    rigs = []
    for name, levels in (("up", "high low low high"), ("dn", "low high high low")):
        inputs = [f"{pin}_{name}" for pin in ("up", "upb", "dn", "dnb")]
        rigs += [f"r{pin} {level} {pin} 50" for pin, level in zip(inputs, levels.split())]
        rigs += [f"x{name} {' '.join(inputs)} out_{name} vdd pump_rig", f"vsense_{name} out_{name} held 0"]
    rigs = "\n".join(rigs)
    low, high = corner.centre - DC_STEP, corner.centre + DC_STEP
    return f"""{model_pump.PUMP_RIG}
vsupply vdd 0 {corner.vdd}
vhigh high 0 {corner.vdd}
vlow low 0 0
vhold held 0 {corner.centre}
{rigs}
.control
set num_threads=1
dc vhold {low:.6f} {high + DC_STEP / 2:.6f} {DC_STEP:.6f}
let count = 0
while count < length(v(held))
  let volts = v(held)[count]
  let sink = i(vsense_up)[count]
  let source = i(vsense_dn)[count]
  echo "dc $&volts $&sink $&source"
  let count = count + 1
end
.endc
"""


DC_POINT = re.compile(r"^dc\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def read_dc(text, centre):
    """Icp at the centre from the pump bench's rule: the mean of UP's and DN's magnitudes."""
    import model_pump

    rows = [[_float(token, "DC point") for token in match] for match in DC_POINT.findall(text)]
    if len(rows) != 3:
        raise BenchError(f"the DC deck printed {len(rows)} points, expected 3")
    vctrl, out_up, out_down = np.array(rows).T
    return model_pump.pump_currents(vctrl, out_up, out_down, centre)["icp_a"]


# OSCILLATOR AT THE LOCK POINT
def tuning_deck(corner, state, code, frequency):
    """vctrl forced at the pin at three levels, then the varactor charge step, at the preset code.

    The loop bench's varactor deck with shorter windows, since the load moves the crossover by well
    under a percent.
    """
    import model_osc

    centre = corner.centre
    band = code // 8
    step = 1 / (model_osc.STEPS_PER_CYCLE * frequency)
    body = model_osc.rig(corner, drive="ideal") + model_osc.initial_conditions(state) + model_osc.SOLVER + f"""
.save v(tp) v(tn) v(vctrl) i(vsupply_osc) i(vpin)
.control
set num_threads=1
{model_osc.code_alters(code, corner.vdd)}
"""
    for name, level in zip(TUNING_POINTS, (centre - TUNING_STEP, centre, centre + TUNING_STEP)):
        body += (f"alter @vdrive[pwl] = [ 0 {level:.5f} 1p {level:.5f} ]"
                 + model_osc.point_lines(name, 1, TUNING_CYCLES, frequency))
    start = model_osc.CHARGE_START
    for sign, name in ((1, "up"), (-1, "down")):
        body += f"""alter @vdrive[pwl] = [ 0 {centre:.5f} {start:.4e} {centre:.5f} {start + 20e-12:.4e} {centre + sign * model_osc.CHARGE_STEP:.5f} ]
tran {step:.4e} {start + (CHARGE_CYCLES + 2) / frequency:.4e} 0 {step:.4e}
let vdiff = v(tp) - v(tn)
meas tran t_first when vdiff=0 rise=1 from={start - 1.2 / frequency:.4e}
meas tran t_last when vdiff=0 rise={CHARGE_CYCLES + 1} from={start - 1.2 / frequency:.4e}
meas tran charge integ i(vpin) from=$&t_first to=$&t_last
echo "charge {band} {name} $&charge"
destroy all
"""
    return body + ".endc\n"


def tuning_fit(corner, state, code, frequency):
    """Quadratic tuning curve about the centre and the varactors' load on vctrl at one code."""
    import model_osc

    text = run_deck(corner, "bandwidth_tuning", tuning_deck(corner, state, code, frequency), minutes=5)
    no_failed_measurement(text, "tuning deck")
    checks = model_osc.read_checks(text, TUNING_POINTS)
    volts = np.array([checks[name][1] for name in TUNING_POINTS])
    frequencies = np.array([checks[name][0] for name in TUNING_POINTS])
    k2, k1, f0 = np.polyfit(volts - corner.centre, frequencies, 2)
    return (f0, k1, k2), model_osc.read_charges(text, [code // 8])[code // 8]


def kvco_at_lock(f0, k1, k2, centre, target=TARGET):
    """Lock voltage of the quadratic tuning fit and its slope there (Hz/V), which must be negative."""
    vlock = lock_voltage(f0, k1, k2, centre, target)
    slope = k1 + 2 * k2 * (vlock - centre)
    if not slope < 0:
        raise BenchError(f"Kvco at the lock point is {slope / 1e6:.2f} MHz/V; the frequency must fall as vctrl rises")
    return float(vlock), float(slope)


# LOOP
def loop_figures(icp, kvco, filter_values, load, n_div=RATIO):
    """Crossover (Hz) and phase margin (deg) of T(s) = Icp/2pi Z(s) 2pi Kvco / (N s) with the sampling delay."""
    margin, crossover = model.phase_margin(icp, kvco, n_div, filter_values, load)
    return crossover, margin


# BENCH
def bandwidth_bench(corner):
    import model_pump

    marks = [cpu_minutes()]

    def part_done(name):
        marks.append(cpu_minutes())
        print(f"# {name}: {marks[-1] - marks[-2]:.2f} CPU minutes", flush=True)

    # Charge near lock
    text = run_deck(corner, "bandwidth_charge", charge_deck(corner), minutes=5)
    charges = read_charges(text)
    read_span(text, corner.centre)
    for error, charge in zip(ERRORS, charges):
        print(f"# charge at {error * 1e12:+.0f} ps: {charge * 1e15:+.3f} fC")
    icp_slope = slope_current(ERRORS, charges)
    text = run_deck(corner, "bandwidth_dc", dc_deck(corner), minutes=2)
    icp_dc = read_dc(text, corner.centre)
    print(f"icp_slope_ua = {icp_slope * 1e6:.2f}")
    print(f"icp_dc_ua = {icp_dc * 1e6:.2f}")
    print(f"slope_ratio = {icp_slope / icp_dc:.3f}")
    part_done("charge table and DC current")

    # Filter
    network = model_pump.measure_filter(corner, report=lambda line: None)
    values = {name: network[name] for name in ("c1_f", "r2_ohm", "c2_f", "r3_ohm", "c3_f")}
    print(f"c1_pf = {values['c1_f'] * 1e12:.3f}")
    print(f"r2_kohm = {values['r2_ohm'] * 1e-3:.3f}")
    print(f"c2_pf = {values['c2_f'] * 1e12:.2f}")
    print(f"r3_kohm = {values['r3_ohm'] * 1e-3:.3f}")
    print(f"c3_pf = {values['c3_f'] * 1e12:.4f}")
    part_done("filter")

    # Oscillator
    state, code, frequency = preset(corner, TARGET)
    print(f"preset_code = {code}", flush=True)
    (f0, k1, k2), varactor = tuning_fit(corner, state, code, frequency)
    vlock, kvco = kvco_at_lock(f0, k1, k2, corner.centre)
    print(f"f_centre_ghz = {f0 / 1e9:.5f}")
    print(f"kvco_centre_mhz_v = {k1 / 1e6:.2f}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"varactor_pf = {varactor * 1e12:.4f}")
    part_done("preset code and tuning")

    # Loop
    crossover, margin = loop_figures(icp_slope, kvco, values, varactor)
    crossover_dc, margin_dc = loop_figures(icp_dc, kvco, values, varactor)
    print(f"crossover_khz = {crossover / 1e3:.1f}")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"crossover_dc_khz = {crossover_dc / 1e3:.1f}")
    print(f"phase_margin_dc_deg = {margin_dc:.2f}")


if __name__ == "__main__":
    sys.exit(bench_main("bandwidth", lambda corner, arguments: bandwidth_bench(corner), __doc__))
