#!/usr/bin/env python3
"""Oscillator measurements for the model bench: tuning curves, Kvco, varactor load, pushing, phase noise."""
import argparse
import json
import math
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from corner import BenchError, Corner, finish_deck, run_deck, start_deck, tank_loads  # noqa: E402
from dropinsynth import isf, measure  # noqa: E402

CODES = 64
TARGET = 3.0e9                       # preset frequency for pushing and phase noise
BAND = (2.92e9, 3.06e9)
FIT_SPAN = 0.31                      # slopes are taken over the centre +- this (V)
EDGE = 0.40                          # window edge from each rail (V)
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 0.5
WINDOW_CYCLES = 3
MARGIN_CYCLES = 0.8
CALIBRATION_CODE = 32
CALIBRATION_TIME = 16e-9
PUSH_STEP = 0.05                     # vdd_osc either side of nominal (V)
CHECK_STEP = 0.155                   # vctrl either side of the centre for the Kvco check (V)
CHARGE_STEP = 0.025                  # vctrl step of the varactor charge measurement (V)
CHARGE_CYCLES = 12
CHARGE_START = 1.5e-9                # after the start-up, whose own charge moves with vctrl
KICKS = 24
KICK_SPACING = 8                     # cycles between kicks
KICK_START = 2e-9
KICK_WIDTH = 10e-12
KICK_SHARE = 0.01                    # kick charge as a share of the tank's largest charge
NOISE_POINTS = 8                     # bias points of the cycle for .noise
FLICKER_FREQUENCY = 10e3

GATE_P = "xosc.xvaractor.gp"
GATE_N = "xosc.xvaractor.gn"
PARK = "xosc.xvaractor.park"


def levels(vdd):
    centre = vdd / 2
    return [round(level, 6) for level in (EDGE, centre - FIT_SPAN, centre - FIT_SPAN / 2, centre,
                                          centre + FIT_SPAN / 2, centre + FIT_SPAN, vdd - EDGE)]


def band_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(6)]


def coil_values():
    """Series inductance and resistance of the coil's pi model."""
    text = (ROOT / "spice" / "coil.spice").read_text()
    inductance = re.search(r"^lseries\s+\S+\s+\S+\s+(\S+)", text, re.M | re.I)
    resistance = re.search(r"^rseries\s+\S+\s+\S+\s+(\S+)", text, re.M | re.I)
    if not inductance or not resistance:
        raise BenchError("spice/coil.spice: no lseries or rseries line")
    return spice_number(inductance[1]), spice_number(resistance[1])


def spice_number(token):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", token.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {token!r}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


# RIG
def rig(corner, drive="filter"):
    """The oscillator on vdd_osc, loaded by the divider buffer and the output buffer.

    With drive="filter" the source feeds the loop filter's pump node, so vctrl sees R3 and C3 as in the
    loop; with drive="ideal" it feeds the vctrl pin directly. vpin only measures the pin's current.
    """
    vdd = corner.vdd
    lines = [f".include {ROOT}/spice/coil.spice", f".include {ROOT}/spice/oscillator.spice",
             f"vsupply vdd 0 {vdd}", f"vsupply_osc vdd_osc 0 {vdd}", "vground vss 0 0"]
    if drive == "filter":
        lines += [f"vdrive drive 0 pwl(0 {corner.centre} 1p {corner.centre})", "xfilter drive vctrl vss loop_filter"]
    elif drive == "ideal":
        lines += [f"vdrive vctrl 0 pwl(0 {corner.centre} 1p {corner.centre})"]
    else:
        raise ValueError(f"drive must be filter or ideal, got {drive!r}")
    lines += ["vpin vctrl vctrl_pin 0"]
    lines += [f"vband{bit} band{bit} 0 0" for bit in range(6)]
    lines += ["xosc tp tn vctrl_pin band0 band1 band2 band3 band4 band5 vdd_osc vss oscillator"]
    return "\n".join(lines) + "\n" + tank_loads() + ".options method=trap\n"


def initial_conditions(state):
    """Tank at full swing near a zero crossing, gate buses and park node where the oscillation leaves them.

    Until the calibration run has measured the gate buses' mean, they are left to the operating point,
    which puts them at the bank's gate bias.
    """
    nodeset = "".join(f".nodeset v({name})={value:.6g}\n" for name, value in state.get("nodeset", {}).items())
    gates = ""
    if "gate_bias" in state:
        offset = state["gate_ratio"] * state["kick"]
        gates = f"v({GATE_P})={state['gate_bias'] + offset:.5f} v({GATE_N})={state['gate_bias'] - offset:.5f} "
    return nodeset + (f".ic v(tp)={state['common'] + state['kick']:.5f} v(tn)={state['common'] - state['kick']:.5f} "
            f"{gates}v({PARK})={state['park']:.5f}\n")


def code_alters(code, vdd, variable=None):
    """Control lines that set the band sources, for a fixed code or for the control-block vector named."""
    if variable is None:
        return "\n".join(f"alter vband{bit} dc = {vdd * level}" for bit, level in enumerate(band_bits(code)))
    return "\n".join(f"alter vband{bit} dc = {vdd}*(floor({variable}/{2 ** bit})-2*floor({variable}/{2 ** (bit + 1)}))"
                     for bit in range(6))


# CALIBRATION
def calibration(corner, circuit=None):
    """One long run at the middle code: the tank's common mode and swing, and the start-up jumps of the slow nodes.

    circuit replaces the loaded rig (it must keep the rig's source names); its log is not searched for the
    bias and divider buffer nodes.
    """
    inductance, resistance = coil_values()
    guess = {"common": 0.457 * corner.vdd, "kick": 0.09, "gate_ratio": 0.95, "park": corner.vdd / 2}
    body = (rig(corner) if circuit is None else circuit) + initial_conditions(guess) + f"""
.save v(tp) v(tn) v(vctrl) v({GATE_P}) v({GATE_N}) v({PARK})
.control
set num_threads=1
{code_alters(CALIBRATION_CODE, corner.vdd)}
tran 6p {CALIBRATION_TIME} 0 6p
let vdiff = v(tp) - v(tn)
let common = (v(tp) + v(tn))/2
let late = {CALIBRATION_TIME - 4e-9}
meas tran t_first when vdiff=0 cross=1 from=$&late
meas tran t_last when vdiff=0 cross=21 from=$&late
meas tran cal_common avg common from=$&t_first to=$&t_last
meas tran cal_swing max vdiff from=$&t_first to=$&t_last
meas tran cal_tank_max max v(tp) from=$&t_first to=$&t_last
meas tran cal_tank_min min v(tp) from=$&t_first to=$&t_last
meas tran cal_gate_max max v({GATE_P}) from=$&t_first to=$&t_last
meas tran cal_gate_min min v({GATE_P}) from=$&t_first to=$&t_last
meas tran cal_gate_mean_p avg v({GATE_P}) from=$&t_first to=$&t_last
meas tran cal_gate_mean_n avg v({GATE_N}) from=$&t_first to=$&t_last
meas tran cal_park avg v({PARK}) from=$&t_first to=$&t_last
meas tran e_first when vdiff=0 cross=1 from=0
meas tran e_last when vdiff=0 cross=5 from=0
meas tran cal_park_early avg v({PARK}) from=$&e_first to=$&e_last
meas tran cal_vctrl_early avg v(vctrl) from=$&e_first to=$&e_last
let cal_frequency = 10/(t_last - t_first)
print cal_frequency
.endc
"""
    text = run_deck(corner, "osc_calibration", body, minutes=10)
    found = figures(text, ["cal_common", "cal_swing", "cal_tank_max", "cal_tank_min", "cal_gate_max",
                           "cal_gate_min", "cal_gate_mean_p", "cal_gate_mean_n", "cal_park", "cal_park_early", "cal_vctrl_early", "cal_frequency"])
    # At the differential zero crossing the coil carries its peak current, swing / (omega L), and the
    # operating point sets that current through the coil's series resistance.
    current = found["cal_swing"] / (2 * math.pi * found["cal_frequency"] * inductance)
    return {"common": found["cal_common"],
            "kick": current * resistance / 2,
            "gate_ratio": (found["cal_gate_max"] - found["cal_gate_min"]) / (found["cal_tank_max"] - found["cal_tank_min"]),
            "gate_bias": (found["cal_gate_mean_p"] + found["cal_gate_mean_n"]) / 2,
            "park": found["cal_park"] - (found["cal_park_early"] - guess["park"]),
            "precharge": corner.centre - found["cal_vctrl_early"],
            "swing": found["cal_swing"],
            "frequency": found["cal_frequency"],
            "nodeset": stage_state(text) if circuit is None else {}}


def stage_state(text):
    """The operating point of the bias and of the divider buffer, from a log's initial transient solution.

    Given as .nodeset, it spares every later operating point the gmin stepping (about 1.7 s against 0.12 s)
    that the bias's start-up otherwise needs.
    """
    start = text.find("Initial Transient Solution")
    if start < 0:
        raise BenchError("no initial transient solution in the calibration log")
    chosen = {}
    for name, value in re.findall(r"^(\S+)\s+(\S+)\s*$", text[start:start + 400000], re.M):
        if re.match(r"(xbias\.|xdivbuffer\.|iref_cml$|ck$)", name) and "#" not in name:
            try:
                chosen[name] = float(value)
            except ValueError:
                continue
    if not any(name.startswith("xbias.") for name in chosen) or not any(name.startswith("xdivbuffer.") for name in chosen):
        raise BenchError("no bias or divider buffer nodes in the calibration log")
    return chosen


def figures(text, names):
    """Values printed as "name = number" in an ngspice log; a missing or failed one is fatal."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not matches:
            raise BenchError(f"no value of {name} in the log")
        found[name] = float(matches[-1])
    failed = re.findall(r"(?im)^.*meas.*fail.*$", text)
    if failed:
        raise BenchError(f"a measurement failed: {failed[0]}")
    return found


# SWEEP
def sweep_deck(corner, state, codes=range(CODES)):
    """One ngspice run over every code and control level, vctrl driven through the filter's R3 and C3.

    Each point is its own transient from the operating point, because a step of vctrl moves the gate
    buses, which then take tens of nanoseconds to return. The pump node is driven above the level for the
    operating point only: the oscillation pulls vctrl down as it starts, and the precharge for each
    level is corrected from the previous code's residual.
    """
    window = levels(corner.vdd)
    codes = list(codes)

    # The first code runs twice, so that it too starts from a corrected precharge.
    codes = codes[:1] + codes
    lines = [f"let levels = vector({len(window)})*0"]
    lines += [f"let levels[{index}] = {level:.6f}" for index, level in enumerate(window)]
    lines += [f"let codes = vector({len(codes)})*0"]
    lines += [f"let codes[{index}] = {code}" for index, code in enumerate(codes)]
    setup = "\n".join(lines)
    # At ff most operating points fail direct Newton; source stepping then needs about a third of the
    # iterations of gmin stepping, so gmin stepping is switched off.
    return rig(corner) + initial_conditions(state) + f"""
.options noinit gminsteps=0
.save v(tp) v(tn) v(vctrl) i(vsupply_osc)
.control
set num_threads=1
{setup}
let precharge = vector({len(window)})*0 + {state['precharge']:.5f}
let guess = vector({len(window)})*0 + {state['frequency']:.6e}
let count = 0
while count < {len(codes)}
  let code = codes[count]
{code_alters(None, corner.vdd, 'code')}
  let index = 0
  while index < {len(window)}
    let level = levels[index]
    let start = level + precharge[index]
    alter @vdrive[pwl] = [ 0 $&start 1p $&level ]
    let step = 1/({STEPS_PER_CYCLE}*guess[index])
    let settle = {SETTLE_CYCLES}/guess[index]
    let stop = settle + {WINDOW_CYCLES + MARGIN_CYCLES}/guess[index]
    tran $&step $&stop 0 $&step
    let vdiff = v(tp) - v(tn)
    meas tran t_first when vdiff=0 cross=1 from=$&settle
    meas tran t_last when vdiff=0 cross={2 * WINDOW_CYCLES + 1} from=$&settle
    meas tran vctrl_mean avg v(vctrl) from=$&t_first to=$&t_last
    meas tran supply_mean avg i(vsupply_osc) from=$&t_first to=$&t_last
    let frequency = {WINDOW_CYCLES}/(t_last - t_first)
    echo "point $&code $&index $&frequency $&vctrl_mean $&supply_mean"
    let precharge[index] = precharge[index] - (vctrl_mean - level)
    let guess[index] = frequency
    destroy all
    let index = index + 1
  end
  let count = count + 1
end
.endc
"""


POINT = re.compile(r"^point\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def read_points(text, codes=range(CODES), count=len(levels(1.8))):
    """Frequency, mean vctrl and supply current of every (code, level) point printed by the sweep."""
    points = {}
    for match in POINT.finditer(text):
        key = (int(match[1]), int(match[2]))
        try:
            values = tuple(float(match[index]) for index in (3, 4, 5))
        except ValueError:
            raise BenchError(f"unreadable sweep point {key}: {match[0]}") from None
        if not all(math.isfinite(value) for value in values) or values[0] <= 0:
            raise BenchError(f"sweep point {key} is not a measurement: {match[0]}")
        points[key] = values
    missing = [(code, index) for code in codes for index in range(count) if (code, index) not in points]
    if missing:
        raise BenchError(f"the sweep printed no point for {len(missing)} of its (code, level) pairs, first {missing[0]}")
    return points


# TUNING FIGURES
def curve(voltages, frequencies):
    """Cubic spline of frequency against the mean vctrl measured at each point."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.ndim != 1 or voltages.size != frequencies.size or voltages.size < 4:
        raise ValueError("need at least 4 paired points")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies))):
        raise ValueError("points must be finite")
    order = np.argsort(voltages)
    if np.any(np.diff(voltages[order]) <= 0):
        raise ValueError("two points share a control voltage")
    return CubicSpline(voltages[order], frequencies[order])


def slopes(spline, centre, span=FIT_SPAN, samples=63):
    """Slope at the centre, and the slopes of least and greatest magnitude over centre +- span (signed)."""
    grid = np.linspace(centre - span, centre + span, samples)
    derivative = spline(grid, 1)
    return (float(spline(centre, 1)), float(derivative[np.argmin(abs(derivative))]),
            float(derivative[np.argmax(abs(derivative))]))


def codes_in_use(centre_frequencies, band=BAND):
    """Codes whose centre frequency lies in the band, with one neighbour either side."""
    centre_frequencies = np.asarray(centre_frequencies, dtype=float)
    inside = np.flatnonzero((centre_frequencies >= band[0]) & (centre_frequencies <= band[1]))
    if inside.size == 0:
        raise BenchError(f"no code reaches {band[0] / 1e9:.2f} to {band[1] / 1e9:.2f} GHz at the window centre")
    used = set()
    for code in inside:
        used.update(code + offset for offset in (-1, 0, 1) if 0 <= code + offset < centre_frequencies.size)
    return sorted(used)


def spread_pct(values):
    """Largest deviation from the mean, as a share of the mean's magnitude (%)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need finite values")
    mean = values.mean()
    if mean == 0:
        raise ValueError("mean is zero")
    return float(np.max(abs(values - mean)) / abs(mean) * 100)


def tuning(points, vdd, codes=range(CODES)):
    """Frequencies at the nominal levels and the three slopes of every code."""
    window = levels(vdd)
    table = {"frequency_hz": [], "kvco_hz_per_v": [], "kvco_low_hz_per_v": [], "kvco_high_hz_per_v": []}
    for code in codes:
        measured = [points[(code, index)] for index in range(len(window))]
        spline = curve([volts for _, volts, _ in measured], [frequency for frequency, _, _ in measured])
        centre, low, high = slopes(spline, vdd / 2)
        table["frequency_hz"].append([float(value) for value in spline(window)])
        table["kvco_hz_per_v"].append(centre)
        table["kvco_low_hz_per_v"].append(low)
        table["kvco_high_hz_per_v"].append(high)
    return table


def nearest_code(centre_frequencies, target=TARGET):
    return int(np.argmin(abs(np.asarray(centre_frequencies, dtype=float) - target)))


# PUSHING, KVCO CHECK AND VARACTOR LOAD
def point_lines(name, settle_cycles, window_cycles, frequency):
    """Control lines of one transient and its frequency, mean vctrl and supply current, echoed under name."""
    return f"""
tran {1 / (STEPS_PER_CYCLE * frequency):.4e} {(settle_cycles + window_cycles + MARGIN_CYCLES) / frequency:.4e} 0 {1 / (STEPS_PER_CYCLE * frequency):.4e}
let vdiff = v(tp) - v(tn)
meas tran t_first when vdiff=0 cross=1 from={settle_cycles / frequency:.4e}
meas tran t_last when vdiff=0 cross={2 * window_cycles + 1} from={settle_cycles / frequency:.4e}
meas tran vctrl_mean avg v(vctrl) from=$&t_first to=$&t_last
meas tran supply_mean avg i(vsupply_osc) from=$&t_first to=$&t_last
let frequency = {window_cycles}/(t_last - t_first)
echo "check {name} $&frequency $&vctrl_mean $&supply_mean"
destroy all
"""


def pushing_deck(corner, state, code, frequency):
    """vdd_osc 50 mV either side of nominal at the preset code, vctrl through R3 and C3 at the centre."""
    start = corner.centre + state["precharge"]
    body = rig(corner) + initial_conditions(state) + f"""
.save v(tp) v(tn) v(vctrl) i(vsupply_osc)
.control
set num_threads=1
{code_alters(code, corner.vdd)}
alter @vdrive[pwl] = [ 0 {start:.5f} 1p {corner.centre:.5f} ]
"""
    for name, supply in (("push_low", corner.vdd - PUSH_STEP), ("push_high", corner.vdd + PUSH_STEP)):
        body += f"alter vsupply_osc dc = {supply:.4f}\n" + point_lines(name, 3, 2 * WINDOW_CYCLES, frequency)
    return body + ".endc\n"


def ideal_deck(corner, state, code, frequency, bands):
    """vctrl forced at the pin: the Kvco check at the preset code, and the varactor charge step of each band.

    The charge into the pin over 12 cycles after a step of +-25 mV gives the load. The gate buses take
    10 to 20 ns to relax through their bias resistors, so this is the load at the R3-C3 pole, some 10 %
    under its value at the loop's crossover.
    """
    centre = corner.centre
    body = rig(corner, drive="ideal") + initial_conditions(state) + f"""
.save v(tp) v(tn) v(vctrl) i(vsupply_osc) i(vpin)
.control
set num_threads=1
{code_alters(code, corner.vdd)}
"""
    for name, level in (("ideal_low", centre - CHECK_STEP), ("ideal_centre", centre), ("ideal_high", centre + CHECK_STEP)):
        body += f"alter @vdrive[pwl] = [ 0 {level:.5f} 1p {level:.5f} ]\n" + point_lines(name, 1, 2 * WINDOW_CYCLES, frequency)
    step_at = CHARGE_START
    for band, band_code in bands.items():
        body += code_alters(band_code, corner.vdd) + "\n"
        for sign, name in ((1, "up"), (-1, "down")):
            body += f"""alter @vdrive[pwl] = [ 0 {centre:.5f} {step_at:.4e} {centre:.5f} {step_at + 20e-12:.4e} {centre + sign * CHARGE_STEP:.5f} ]
tran {1 / (STEPS_PER_CYCLE * frequency):.4e} {step_at + (CHARGE_CYCLES + 2) / frequency:.4e} 0 {1 / (STEPS_PER_CYCLE * frequency):.4e}
let vdiff = v(tp) - v(tn)
meas tran t_first when vdiff=0 rise=1 from={step_at - 1.2 / frequency:.4e}
meas tran t_last when vdiff=0 rise={CHARGE_CYCLES + 1} from={step_at - 1.2 / frequency:.4e}
meas tran charge integ i(vpin) from=$&t_first to=$&t_last
echo "charge {band} {name} $&charge"
destroy all
"""
    return body + ".endc\n"


CHECK = re.compile(r"^check\s+(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
CHARGE = re.compile(r"^charge\s+(\d+)\s+(up|down)\s+(\S+)\s*$", re.M)


def read_checks(text, names):
    found = {match[1]: tuple(float(match[index]) for index in (2, 3, 4)) for match in CHECK.finditer(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no result for {', '.join(missing)}")
    return found


def read_charges(text, bands):
    found = {(int(match[1]), match[2]): float(match[3]) for match in CHARGE.finditer(text)}
    missing = [(band, name) for band in bands for name in ("up", "down") if (band, name) not in found]
    if missing:
        raise BenchError(f"no charge for band {missing[0][0]} step {missing[0][1]}")
    return {band: (found[(band, "up")] - found[(band, "down")]) / (2 * CHARGE_STEP) for band in bands}


def quadratic_slope(voltages, frequencies, centre):
    """Slope at the centre of the parabola through three points."""
    if len(voltages) != 3 or len(frequencies) != 3:
        raise ValueError("need exactly three points")
    coefficients = np.polyfit(np.asarray(voltages, dtype=float) - centre, np.asarray(frequencies, dtype=float), 2)
    return float(coefficients[1])


def corrected(frequency, vctrl, target, slope):
    """Frequency moved from the measured mean vctrl to the target along the code's slope."""
    return frequency + slope * (target - vctrl)


# PHASE NOISE (ESTIMATE)
def kick_times(frequency, start):
    """One kick every KICK_SPACING cycles, each a further 1/KICKS of a cycle late, so they cover one cycle."""
    period = 1 / frequency
    return [start + (index * KICK_SPACING + index / KICKS) * period for index in range(KICKS)]


def kick_deck(corner, state, code, frequency, charge):
    """The unkicked and the kicked run at the preset code, each written out for its crossings."""
    times = kick_times(frequency, KICK_START)
    stop = times[-1] + (KICK_SPACING + 1) / frequency
    points = ["0 0"]
    for at in times:
        points += [f"{at:.5e} 0", f"{at + 2e-12:.5e} {charge / KICK_WIDTH:.5e}",
                   f"{at + 2e-12 + KICK_WIDTH:.5e} {charge / KICK_WIDTH:.5e}", f"{at + 4e-12 + KICK_WIDTH:.5e} 0"]
    step = 1 / (STEPS_PER_CYCLE * frequency)
    start = corner.centre + state["precharge"]
    body = rig(corner) + initial_conditions(state) + f"""
* Differential charge kicks into the tank, zero in the reference run
ikick tn tp pwl(0 0 1 0)
.save v(tp) v(tn)
.control
set num_threads=1
{code_alters(code, corner.vdd)}
alter @vdrive[pwl] = [ 0 {start:.5f} 1p {corner.centre:.5f} ]
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata kick_reference.txt v(tp) v(tn)
destroy all
alter @ikick[pwl] = [ {" ".join(points)} ]
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata kick_kicked.txt v(tp) v(tn)
.endc
"""
    return body, times


def noise_deck(corner, state, code, frequency, bias_points):
    """Device noise into the tank with tp and tn held at each bias point of the cycle.

    The noise output is the difference of the two holding sources' currents, through unit transresistances.
    The default sparse solver is kept, because KLU breaks .noise.
    """
    lines = rig(corner).replace(".options method=trap", "")
    lines += "".join(f".nodeset v({name})={value:.6g}\n" for name, value in state["nodeset"].items())
    lines += """vhold_p hold_p 0 dc 0
vsense_p hold_p tp 0
vhold_n hold_n 0 dc 0
vsense_n hold_n tn 0
hsense_p sense_p 0 vsense_p 1
hsense_n sense_n 0 vsense_n 1
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k
.options sparse
.control
set num_threads=1
set filetype=ascii
""" + code_alters(code, corner.vdd) + "\n"
    for index, (tp, tn) in enumerate(bias_points):
        lines += f"""alter vhold_p dc = {tp:.5f}
alter vhold_n dc = {tn:.5f}
noise v(sense_p,sense_n) vnoise_in lin 1 {frequency:.6e} {frequency:.6e} 1
write noise_white_{index}.raw all
destroy all
noise v(sense_p,sense_n) vnoise_in lin 1 {FLICKER_FREQUENCY:.6e} {FLICKER_FREQUENCY:.6e} 1
write noise_flicker_{index}.raw all
destroy all
"""
    return lines + ".endc\n"


def read_raw_noise(path):
    """Total output noise and each source's 1/f part (V^2/Hz) of a one-point ascii noise summary."""
    text = Path(path).read_text()
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", text.split("Values:")[0].split("Variables:")[-1], re.M)
    values = [float(token.split(",")[0]) for token in text.split("Values:")[-1].split()[1:]]
    if not names or len(values) != len(names):
        raise BenchError(f"{path}: unreadable noise summary ({len(names)} names, {len(values)} values)")
    table = dict(zip(names, values))
    if "onoise_spectrum" not in table:
        raise BenchError(f"{path}: no onoise_spectrum")
    flicker = {name: value ** 2 for name, value in table.items() if re.search(r"[._]1overf$", name)}
    return table["onoise_spectrum"] ** 2, flicker


def crossing_times(path):
    data = measure.read_wrdata(path, ["v(tp)", "v(tn)"])
    time_p, tp = data["v(tp)"]
    _, tn = data["v(tn)"]
    return measure.crossings(time_p, tp - tn, 0.0, "rise"), time_p, tp, tn


def kick_sizes(frequency, swing):
    """The tank's largest charge (its differential capacitance times the swing) and the kick charge."""
    inductance, _ = coil_values()
    charge_max = swing / ((2 * math.pi * frequency) ** 2 * inductance)
    return charge_max, KICK_SHARE * charge_max


def bias_points(folder):
    """tp and tn at NOISE_POINTS phases of the last full cycle of the unkicked run."""
    reference, time_axis, tp, tn = crossing_times(Path(folder) / "kick_reference.txt")
    period = float(np.median(np.diff(reference)))
    at = reference[-2] + period * np.arange(NOISE_POINTS) / NOISE_POINTS
    return 1 / period, list(zip(np.interp(at, time_axis, tp).tolist(), np.interp(at, time_axis, tn).tolist()))


def phase_noise_figures(folder, code, frequency, swing, report=print):
    """Phase noise (estimate) from the kick runs and noise summaries that the kick and noise decks leave in the folder."""
    folder = Path(folder)
    charge_max, charge = kick_sizes(frequency, swing)
    reference, *_ = crossing_times(folder / "kick_reference.txt")
    kicked, *_ = crossing_times(folder / "kick_kicked.txt")
    kick_phases, shifts, _ = isf.kick_phase_shifts(reference, kicked, kick_times(frequency, KICK_START))
    sensitivity = shifts / charge

    white, flicker = [], []
    for index in range(NOISE_POINTS):
        white.append(read_raw_noise(folder / f"noise_white_{index}.raw")[0] / 4)
        flicker.append(read_raw_noise(folder / f"noise_flicker_{index}.raw")[1])
    sources = sorted(set().union(*flicker))
    if not sources:
        raise BenchError("no flicker source in the noise summaries")
    flicker = [[point.get(source, 0.0) / 4 * FLICKER_FREQUENCY for point in flicker] for source in sources]

    offsets = np.logspace(4, math.log10(20e6), 23)
    noise_phases = np.arange(NOISE_POINTS) / NOISE_POINTS
    dbc, corner_hz = isf.phase_noise(offsets, kick_phases, sensitivity, noise_phases, white, flicker)
    isf_rms, isf_dc = isf.isf_figures(sensitivity, charge_max)
    report(f"isf_dc = {isf_dc:.4g}")
    report(f"kick_charge_fc = {charge * 1e15:.4g}")
    return {"code": code, "offset_hz": [float(value) for value in offsets], "dbc_hz": [float(value) for value in dbc],
            "isf_rms": isf_rms, "flicker_corner_hz": float(corner_hz)}


# MEASUREMENT
def measure_oscillator(corner, report=print):
    """All oscillator figures at one corner, in the schema that the model reads."""
    started = time.monotonic()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    state = calibration(corner)

    # Eight parts of the bank side by side, one thread each: on the extracted oscillator a point
    # costs about 1.7 s at tt and several times that at ff, where the operating points need source
    # stepping, so one run over all 64 codes would take most of an hour.
    part = CODES // 8
    parts = [range(start, start + part) for start in range(0, CODES, part)]
    runs = [start_deck(corner, f"osc_sweep_{index}", sweep_deck(corner, state, codes), minutes=60)
            for index, codes in enumerate(parts)]
    points = {}
    try:
        for codes, run in zip(parts, runs):
            points.update(read_points(finish_deck(run), codes))
    finally:
        for _, process, _, _ in runs:
            if process.poll() is None:
                process.kill()
    sweep_minutes = (time.monotonic() - started) / 60
    sweep_cpu_minutes = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before) / 60
    report(f"sweep_minutes = {sweep_minutes:.2f}")
    report(f"sweep_cpu_minutes = {sweep_cpu_minutes:.2f}")
    report(f"calibration_swing_v = {state['swing']:.4g}")

    window = levels(corner.vdd)
    table = tuning(points, corner.vdd)
    centre_index = len(window) // 2
    centre_frequencies = [row[centre_index] for row in table["frequency_hz"]]
    code = nearest_code(centre_frequencies)
    frequency = centre_frequencies[code]
    slope = table["kvco_hz_per_v"][code]
    report(f"preset_code = {code}")
    report(f"preset_ghz = {frequency / 1e9:.5f}")

    # Pushing beside the phase-noise kicks, then the ideal-source checks beside device noise
    pushing = start_deck(corner, "osc_pushing", pushing_deck(corner, state, code, frequency), minutes=10)
    _, charge = kick_sizes(frequency, state["swing"])
    run_deck(corner, "osc_kicks", kick_deck(corner, state, code, frequency, charge)[0], minutes=20)
    found = read_checks(finish_deck(pushing), ["push_low", "push_high"])
    push = [corrected(*found[name][:2], corner.centre, slope) for name in ("push_low", "push_high")]

    bands = {band: 8 * band + 4 for band in range(8)}
    ideal_run = start_deck(corner, "osc_ideal", ideal_deck(corner, state, code, frequency, bands), minutes=10)
    oscillation, points_of_cycle = bias_points(corner.folder)
    run_deck(corner, "osc_noise", noise_deck(corner, state, code, oscillation, points_of_cycle), minutes=20)
    noise = phase_noise_figures(corner.folder, code, frequency, state["swing"], report)
    text = finish_deck(ideal_run)
    ideal = read_checks(text, ["ideal_low", "ideal_centre", "ideal_high"])
    loads = read_charges(text, bands)
    ideal_slope = quadratic_slope([ideal[name][1] for name in ("ideal_low", "ideal_centre", "ideal_high")],
                                  [ideal[name][0] for name in ("ideal_low", "ideal_centre", "ideal_high")], corner.centre)
    filter_points = [points[(code, index)] for index in (centre_index - 1, centre_index, centre_index + 1)]
    filter_slope = quadratic_slope([volts for _, volts, _ in filter_points], [hertz for hertz, _, _ in filter_points],
                                   corner.centre)

    return {"vctrl_v": window, **table,
            "varactor_farad": [loads[code_index // 8] for code_index in range(CODES)],
            "pushing_hz_per_v": (push[1] - push[0]) / (2 * PUSH_STEP),
            "phase_noise": noise,
            "kvco_check": {"code": code, "ideal_source_hz_per_v": ideal_slope, "through_r3c3_hz_per_v": filter_slope},
            "current_a": -points[(code, centre_index)][2]}


def summary(result):
    """Figures over the window and the codes in use."""
    window = result["vctrl_v"]
    centre_index = len(window) // 2
    frequencies = np.array(result["frequency_hz"])
    used = codes_in_use(frequencies[:, centre_index])
    kvco = np.array(result["kvco_hz_per_v"])[used]
    printed = {"low_ghz": frequencies.min() / 1e9, "high_ghz": frequencies.max() / 1e9,
               "codes_in_use": len(used), "kvco_mean_mhz_v": kvco.mean() / 1e6, "kvco_spread_pct": spread_pct(kvco),
               "current_ma": result["current_a"] * 1e3}
    if "varactor_farad" in result:
        varactor = np.array(result["varactor_farad"])
        printed["varactor_pf_min"] = varactor.min() * 1e12
        printed["varactor_pf_max"] = varactor.max() * 1e12
    if "pushing_hz_per_v" in result:
        printed["pushing_mhz_v"] = result["pushing_hz_per_v"] / 1e6
    if "kvco_check" in result:
        check = result["kvco_check"]
        printed["kvco_r3c3_shift_pct"] = (check["through_r3c3_hz_per_v"] / check["ideal_source_hz_per_v"] - 1) * 100
    if "phase_noise" in result:
        noise = result["phase_noise"]
        printed["pn_1mhz_dbc"] = float(np.interp(6.0, np.log10(noise["offset_hz"]), noise["dbc_hz"]))
        printed["isf_rms"] = noise["isf_rms"]
        printed["flicker_corner_khz"] = noise["flicker_corner_hz"] / 1e3
    return printed


def main():
    parser = argparse.ArgumentParser(description="Oscillator measurements for the model bench at one corner")
    parser.add_argument("--standalone", metavar="CORNER", help="run outside signoff (tt only)")
    arguments = parser.parse_args()
    try:
        corner = Corner(arguments.standalone, bench="oscmeas")
        result = measure_oscillator(corner)
        printed = summary(result)
    except (BenchError, ValueError) as error:
        print(f"model_osc: {error}", file=sys.stderr)
        return 1
    print(f"oscillator at {corner.name} (schematic): tuning through R3 and C3, loaded by its next stages")
    print("phase noise and the ISF are estimates from charge kicks and .noise at bias points of the cycle")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    (corner.folder / "oscillator.json").write_text(json.dumps(result, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
