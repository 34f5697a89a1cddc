#!/usr/bin/env python3
"""Oscillator measurements for the model bench: tuning curves, Kvco, varactor load, pushing, phase noise."""
import argparse
import json
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from corner import BenchError, Corner, run_deck, tank_loads  # noqa: E402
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
BAND_LSBS = 4                        # LSB pattern of the code measured for its band
WEIGHT_CODES = (5, 6, 0)             # LSB patterns a single unit from BAND_LSBS
WEIGHT_BAND = 4                      # band whose LSB units are measured
CHECK_CODES = 6                      # codes measured directly against the derivation
CHECK_LEVELS = (2, 3, 4)             # their level indices, the centre and one either side
DERIVATION_MHZ = 2.0                 # largest derived-against-measured frequency difference
DERIVATION_KVCO_PCT = 3.0            # and centre slope difference
RETRY_SHARE = 0.01                   # a point this far off its expected frequency runs again
RETRY_VOLTS = 0.01                   # and one with its mean vctrl this far off its level
RETRY_RUNS = 3                       # runs a point at most
CALIBRATION_TIME = 16e-9
PUSH_STEP = 0.05                     # vdd_osc either side of nominal (V)
CHECK_STEP = 0.155                   # vctrl either side of the centre for the Kvco check (V)
CHARGE_STEP = 0.025                  # vctrl step of the varactor charge measurement (V)
CHARGE_CYCLES = 12
CHARGE_START = 1.5e-9                # after the start-up, whose own charge moves with vctrl
CHARGE_BANDS = (0, 7)                # charged at every corner, with the preset's band
CHARGE_MIDDLE = 4                    # also charged when the preset's band is 0 or 7
SOLVER = ".options klu\n"            # transient decks only, because KLU breaks .noise
KICKS = 24                           # phases of one cycle, each kicked once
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
def point_deck(corner, state, points, hints=None, precharge=None):
    """One ngspice run over the (code, level index) points given, vctrl driven through the filter's R3 and C3.

    Each point is its own transient from the operating point, because a step of vctrl moves the gate
    buses, which then take tens of nanoseconds to return. The pump node is driven above the level for the
    operating point only: the oscillation pulls vctrl down as it starts, and the precharge of each level
    is corrected from the previous point's residual.

    hints sets the frequency each point is expected at, which sets its time step and stop time. A hint
    of 0 follows the previous point at the same level, scaled by the last step between codes, and -1
    takes that previous point as it is. A level met for the first time starts from the previous point's
    frequency and, unless precharge gives one a level, its corrected precharge. A point whose frequency
    lands over RETRY_SHARE from its expectation, or whose mean vctrl lands over RETRY_VOLTS from its
    level, is run again, up to RETRY_RUNS runs in all. The frequency at a given mean vctrl still depends
    on how far the pump node had to move, by about 0.5 MHz at 25 mV off the level, so the points are held
    close to their levels.
    """
    window = levels(corner.vdd)
    points = list(points)
    hints = [0.0] * len(points) if hints is None else list(hints)
    carry = 1 if precharge is None else 0
    precharge = [state["precharge"]] * len(window) if precharge is None else list(precharge)
    if len(hints) != len(points) or len(precharge) != len(window):
        raise ValueError("need one hint a point and one precharge a level")
    lines = [f"let levels = vector({len(window)})*0"]
    lines += [f"let levels[{index}] = {level:.6f}" for index, level in enumerate(window)]
    lines += [f"let precharge = vector({len(window)})*0"]
    lines += [f"let precharge[{index}] = {volts:.5f}" for index, volts in enumerate(precharge)]
    for name, values in (("codes", [code for code, _ in points]), ("indices", [index for _, index in points]),
                         ("hints", hints)):
        lines += [f"let {name} = vector({len(points)})*0"]
        lines += [f"let {name}[{count}] = {value:.6e}" for count, value in enumerate(values)]
    setup = "\n".join(lines)

    # Values that outlive a point are kept in the constant plot and set only by element, because a
    # plain let after a transient makes a new vector in that transient's plot, which destroy removes.
    # ngspice cannot index a one-element vector, so ratio and expected hold two and use the first.
    # At ff most operating points fail direct Newton; source stepping then needs about a third of the
    # iterations of gmin stepping, so gmin stepping is switched off.
    return rig(corner) + initial_conditions(state) + f"""
.options noinit gminsteps=0
{SOLVER}.save v(tp) v(tn) v(vctrl) i(vsupply_osc)
.control
set num_threads=1
{setup}
let guess = vector({len(window)})*0 + {state['frequency']:.6e}
let seen = vector({len(window)})*0
let ratio = vector(2)*0 + 1
let expected = vector(2)*0
let found = vector(3)*0
let count = 0
while count < {len(points)}
  let code = codes[count]
{code_alters(None, corner.vdd, 'code')}
  let index = indices[count]
  let level = levels[index]
  let hint = hints[count]
  if seen[index] eq 0
    if count gt 0
      let guess[index] = found[0]
      if {carry} gt 0
        let precharge[index] = precharge[previous]
      end
    end
  end
  let expected[0] = guess[index]*ratio[0]
  if hint lt 0
    let expected[0] = guess[index]
  end
  if hint gt 0
    let expected[0] = hint
  end
  let tries = 0
  while tries < {RETRY_RUNS}
    let start = level + precharge[index]
    alter @vdrive[pwl] = [ 0 $&start 1p $&level ]
    let step = 1/({STEPS_PER_CYCLE}*expected[0])
    let settle = {SETTLE_CYCLES}/expected[0]
    let stop = settle + {WINDOW_CYCLES + MARGIN_CYCLES}/expected[0]
    tran $&step $&stop 0 $&step
    let vdiff = v(tp) - v(tn)
    meas tran t_first when vdiff=0 cross=1 from=$&settle
    meas tran t_last when vdiff=0 cross={2 * WINDOW_CYCLES + 1} from=$&settle
    meas tran vctrl_mean avg v(vctrl) from=$&t_first to=$&t_last
    meas tran supply_mean avg i(vsupply_osc) from=$&t_first to=$&t_last
    let found[0] = {WINDOW_CYCLES}/(t_last - t_first)
    let found[1] = vctrl_mean
    let found[2] = supply_mean
    destroy all
    let precharge[index] = precharge[index] - (found[1] - level)
    let tries = tries + 1
    if abs(found[0]/expected[0] - 1) lt {RETRY_SHARE}
      if abs(found[1] - level) lt {RETRY_VOLTS}
        let tries = {RETRY_RUNS}
      end
    end
    let expected[0] = found[0]
  end
  let frequency = found[0]
  let vctrl_mean = found[1]
  let supply_mean = found[2]
  echo "point $&code $&index $&frequency $&vctrl_mean $&supply_mean"
  if hint eq 0
    if seen[index] gt 0
      let ratio[0] = frequency/guess[index]
    end
    let guess[index] = frequency
  end
  let seen[index] = 1
  let previous = index
  let count = count + 1
end
let index = 0
while index < {len(window)}
  let volts = precharge[index]
  echo "precharge $&index $&volts"
  let index = index + 1
end
.endc
"""


def sweep_deck(corner, state, codes=range(CODES)):
    """Every control level of each code given, code by code."""
    return point_deck(corner, state, [(code, index) for code in codes for index in range(len(levels(corner.vdd)))])


POINT = re.compile(r"^point\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
PRECHARGE = re.compile(r"^precharge\s+(\d+)\s+(\S+)\s*$", re.M)


def read_points(text, codes=range(CODES), count=len(levels(1.8)), pairs=None):
    """Frequency, mean vctrl and supply current of every (code, level) point printed by a point deck.

    pairs lists the points expected; by default every level of every code given.
    """
    failed = re.findall(r"(?im)^.*meas.*fail.*$", text)
    if failed:
        raise BenchError(f"a sweep measurement failed: {failed[0]}")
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
    expected = [(code, index) for code in codes for index in range(count)] if pairs is None else list(pairs)
    missing = [pair for pair in expected if pair not in points]
    if missing:
        raise BenchError(f"the sweep printed no point for {len(missing)} of its (code, level) pairs, first {missing[0]}")
    return points


def read_precharge(text, count=len(levels(1.8))):
    """The precharge of each level that a point deck ended with."""
    found = {int(match[1]): float(match[2]) for match in PRECHARGE.finditer(text)}
    if sorted(found) != list(range(count)) or not all(math.isfinite(value) for value in found.values()):
        raise BenchError(f"the sweep printed {len(found)} precharge levels of {count}")
    return [found[index] for index in range(count)]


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


# BANDS AND LSB WEIGHTS
# Every code's tank is its band's tank plus or minus whole LSB units, and the units are fixed MIM
# capacitors behind switches, so 1/f^2 = (2 pi)^2 L C moves by a constant for each unit at any vctrl.
def band_code(band):
    return 8 * band + BAND_LSBS


def lsb_steps(code):
    """LSB units switched on (+1) or off (-1) against the code that stands for the band."""
    return np.array(band_bits(code)[:3], dtype=float) - np.array(band_bits(BAND_LSBS)[:3], dtype=float)


def inverse_square(rows):
    """Cubic spline of 1/f^2 against the mean vctrl of each (frequency, vctrl, current) row."""
    return curve([volts for _, volts, _ in rows], [1 / hertz ** 2 for hertz, _, _ in rows])


class DerivedCurve:
    """Frequency against vctrl of a band's curve with a fixed step of 1/f^2; called as a spline is."""

    def __init__(self, band_curve, offset):
        self.band_curve = band_curve
        self.offset = float(offset)

    def __call__(self, volts, nu=0):
        inverse = self.band_curve(volts) + self.offset
        if np.any(inverse <= 0):
            raise BenchError("the LSB weights take the tank's capacitance below zero")
        if nu == 0:
            return inverse ** -0.5
        if nu == 1:
            return -0.5 * inverse ** -1.5 * self.band_curve(volts, 1)
        raise ValueError("only the curve and its first derivative are given")


def band_curves(points, count=len(levels(1.8)), bands=range(CODES // 8)):
    """1/f^2 against vctrl of each band, from its code's points at every level."""
    return {band: inverse_square([points[(band_code(band), index)] for index in range(count)]) for band in bands}


def lsb_weights(points, curves, band, centre_index=len(levels(1.8)) // 2, codes=None):
    """Step of 1/f^2 (s^2) that each of the three LSB units adds, from single points in one band.

    Each point is compared with its band's curve at the point's own mean vctrl. A weight that does not
    lower the frequency means a swapped bit or a broken switch.
    """
    codes = [8 * band + pattern for pattern in WEIGHT_CODES] if codes is None else list(codes)
    steps = np.array([lsb_steps(code) for code in codes])
    if np.linalg.matrix_rank(steps) < 3:
        raise ValueError(f"codes {codes} do not separate the three LSB units")
    moved = []
    for code in codes:
        hertz, volts, _ = points[(code, centre_index)]
        moved.append(1 / hertz ** 2 - float(curves[band](volts)))
    weights = np.linalg.lstsq(steps, np.array(moved), rcond=None)[0]
    if not np.all(weights > 0):
        raise BenchError(f"an LSB unit does not lower the frequency: 1/f^2 steps {weights.tolist()}")
    return weights


def derived_curve(curves, weights, code):
    return DerivedCurve(curves[code // 8], lsb_steps(code) @ np.asarray(weights, dtype=float))


def derived_table(curves, weights, vdd, codes=range(CODES)):
    """Frequencies at the nominal levels and the three slopes of every code, from the band curves and LSB weights."""
    window = levels(vdd)
    table = {"frequency_hz": [], "kvco_hz_per_v": [], "kvco_low_hz_per_v": [], "kvco_high_hz_per_v": []}
    for code in codes:
        tuning_curve = derived_curve(curves, weights, code)
        centre, low, high = slopes(tuning_curve, vdd / 2)
        table["frequency_hz"].append([float(value) for value in tuning_curve(np.array(window))])
        table["kvco_hz_per_v"].append(centre)
        table["kvco_low_hz_per_v"].append(low)
        table["kvco_high_hz_per_v"].append(high)
    return table


def weights_farad(weights):
    """LSB weights as tank capacitance, with the coil's inductance."""
    inductance, _ = coil_values()
    return np.asarray(weights, dtype=float) / ((2 * math.pi) ** 2 * inductance)


def check_codes(centre_frequencies, preset, count=CHECK_CODES):
    """Codes measured directly: both ends, the preset, the code in use furthest from its band's code, then the middle."""
    used = [code for code in codes_in_use(centre_frequencies) if code != preset]
    chosen = [0, CODES - 1, preset]
    if used:
        chosen.append(max(used, key=lambda code: (abs(code % 8 - BAND_LSBS), abs(code - preset))))
    chosen += [CODES // 2 - 1, CODES // 2, CODES // 4, 3 * CODES // 4 - 1, CODES // 4 - 1, 3 * CODES // 4]
    return sorted(list(dict.fromkeys(chosen))[:count])


def derivation_error(points, curves, weights, codes, centre, indices=CHECK_LEVELS):
    """Largest difference between derived and measured frequency (Hz) and centre slope (share) over the codes given.

    Each measured point is compared at its own mean vctrl, and the slope on both sides is the parabola's
    through the same three control voltages.
    """
    worst_hertz, worst_share = 0.0, 0.0
    for code in codes:
        rows = [points[(code, index)] for index in indices]
        volts = [row[1] for row in rows]
        measured = [row[0] for row in rows]
        derived = derived_curve(curves, weights, code)(np.array(volts))
        worst_hertz = max(worst_hertz, float(np.max(np.abs(derived - measured))))
        measured_slope = quadratic_slope(volts, measured, centre)
        derived_slope = quadratic_slope(volts, derived, centre)
        worst_share = max(worst_share, abs(derived_slope - measured_slope) / abs(measured_slope))
    return worst_hertz, worst_share


def judge_derivation(error_hertz, error_share, codes):
    if not (math.isfinite(error_hertz) and math.isfinite(error_share)):
        raise BenchError("the derivation check gave no number")
    if error_hertz > DERIVATION_MHZ * 1e6 or error_share > DERIVATION_KVCO_PCT / 100:
        raise BenchError(f"the tuning derived from bands and LSB weights misses codes {codes} measured directly by "
                         f"{error_hertz / 1e6:.2f} MHz and {error_share * 100:.2f} % of Kvco "
                         f"(limits {DERIVATION_MHZ} MHz and {DERIVATION_KVCO_PCT} %)")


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


def ideal_deck(corner, state, code, frequency, bands):
    """vctrl forced at the pin: the Kvco check at the preset code, and the varactor charge step of each band.

    The charge into the pin over 12 cycles after a step of +-25 mV gives the load. The gate buses take
    10 to 20 ns to relax through their bias resistors, so this is the load at the R3-C3 pole, some 10 %
    under its value at the loop's crossover.
    """
    centre = corner.centre
    body = rig(corner, drive="ideal") + initial_conditions(state) + SOLVER + f"""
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


def charged_bands(preset_band):
    """Bands whose varactor load is measured: both ends and the preset's, with the middle one if the preset is at an end."""
    if not 0 <= preset_band < CODES // 8:
        raise ValueError(f"band {preset_band} is outside 0 to {CODES // 8 - 1}")
    chosen = set(CHARGE_BANDS) | {preset_band}
    if preset_band in CHARGE_BANDS:
        chosen.add(CHARGE_MIDDLE)
    return sorted(chosen)


def band_loads(loads):
    """Varactor load of every code, linear in the band index between the bands charged.

    The load grows by one thermometer segment a band, so the bands between those charged are
    interpolated. A load that is not positive means the charge steps were swapped or missed.
    """
    bands = sorted(loads)
    if len(bands) < 2 or bands[0] != 0 or bands[-1] != CODES // 8 - 1:
        raise BenchError(f"the varactor load needs bands 0 and {CODES // 8 - 1} charged, got {bands}")
    values = np.array([loads[band] for band in bands], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError(f"varactor loads {values.tolist()} of bands {bands} are not all positive")
    per_band = np.interp(np.arange(CODES // 8), bands, values)
    return [float(per_band[code // 8]) for code in range(CODES)]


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
def simulated_frequency(frequency):
    """The frequency a run at STEPS_PER_CYCLE steps a cycle oscillates at, low by the trapezoidal rule's (2 pi / M)^2 / 12."""
    return frequency * (1 - (2 * math.pi / STEPS_PER_CYCLE) ** 2 / 12)


def kick_times(frequency, start):
    """One kick every KICK_SPACING cycles, each a further 1/KICKS of a cycle late, so they cover one cycle.

    The trapezoidal rule runs the tank slow, so the schedule follows the simulated period. At the expected
    period each kick fell 0.011 of a cycle short of its phase at tt, and 24 kicks spanned only 0.71 of the
    cycle, which biased the ISF's mean.
    """
    period = 1 / simulated_frequency(frequency)
    return [start + (index * KICK_SPACING + index / KICKS) * period for index in range(KICKS)]


def kick_deck(corner, state, code, frequency, charge):
    """Pushing at the preset code, then the unkicked and the kicked run, each written out for its crossings.

    The pushing points share the kick runs' rig and start, so they run first in the same deck, with
    vdd_osc 50 mV either side of nominal and vctrl through R3 and C3 at the centre.
    """
    times = kick_times(frequency, KICK_START)
    stop = times[-1] + (KICK_SPACING + 1) / frequency
    points = ["0 0"]
    for at in times:
        points += [f"{at:.5e} 0", f"{at + 2e-12:.5e} {charge / KICK_WIDTH:.5e}",
                   f"{at + 2e-12 + KICK_WIDTH:.5e} {charge / KICK_WIDTH:.5e}", f"{at + 4e-12 + KICK_WIDTH:.5e} 0"]
    step = 1 / (STEPS_PER_CYCLE * frequency)
    start = corner.centre + state["precharge"]
    body = rig(corner) + initial_conditions(state) + SOLVER + f"""
* Differential charge kicks into the tank, zero in the pushing and reference runs
ikick tn tp pwl(0 0 1 0)
.save v(tp) v(tn) v(vctrl) i(vsupply_osc)
.control
set num_threads=1
{code_alters(code, corner.vdd)}
alter @vdrive[pwl] = [ 0 {start:.5f} 1p {corner.centre:.5f} ]
"""
    for name, supply in (("push_low", corner.vdd - PUSH_STEP), ("push_high", corner.vdd + PUSH_STEP)):
        body += f"alter vsupply_osc dc = {supply:.4f}\n" + point_lines(name, 3, 2 * WINDOW_CYCLES, frequency)
    body += f"""alter vsupply_osc dc = {corner.vdd:.4f}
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
def child_cpu():
    """User and system time of the finished child processes (s)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def band_pairs(weight_band, count=len(levels(1.8))):
    """Every level of each band's code, band by band, and the LSB points right after the weight band's."""
    pairs, hints = [], []
    for band in range(CODES // 8):
        pairs += [(band_code(band), index) for index in range(count)]
        hints += [0.0] * count
        if band == weight_band:
            pairs += [(8 * band + pattern, count // 2) for pattern in WEIGHT_CODES]
            hints += [-1.0] * len(WEIGHT_CODES)
    return pairs, hints


def measure_tuning(corner, state, report=print):
    """Tuning table of every code from the bands and the LSB weights, checked against codes measured directly."""
    window = levels(corner.vdd)
    centre_index = len(window) // 2

    # BANDS AND WEIGHTS
    pairs, hints = band_pairs(WEIGHT_BAND, len(window))
    text = run_deck(corner, "osc_bands", point_deck(corner, state, pairs, hints), minutes=30)
    points = read_points(text, pairs=pairs)
    precharge = read_precharge(text, len(window))
    curves = band_curves(points, len(window))
    weights = lsb_weights(points, curves, WEIGHT_BAND, centre_index)
    for bit, farad in enumerate(weights_farad(weights)):
        report(f"lsb{bit}_ff = {farad * 1e15:.4g}")
    table = derived_table(curves, weights, corner.vdd)
    centre_frequencies = [row[centre_index] for row in table["frequency_hz"]]
    preset = nearest_code(centre_frequencies)

    # CODES MEASURED DIRECTLY
    codes = check_codes(centre_frequencies, preset)
    pairs = [(code, index) for code in codes for index in CHECK_LEVELS]
    hints = [float(table["frequency_hz"][code][index]) for code, index in pairs]
    text = run_deck(corner, "osc_check", point_deck(corner, state, pairs, hints, precharge), minutes=20)
    direct = read_points(text, pairs=pairs)
    error_hertz, error_share = derivation_error(direct, curves, weights, codes, corner.centre)
    report(f"derivation_codes = {len(codes)}")
    report(f"derivation_error_mhz = {error_hertz / 1e6:.4g}")
    report(f"derivation_kvco_error_pct = {error_share * 100:.4g}")
    judge_derivation(error_hertz, error_share, codes)
    points.update(direct)
    return table, points, preset


def measure_oscillator(corner, report=print):
    """All oscillator figures at one corner, in the schema that the model reads."""
    cpu_before = child_cpu()
    cpu_marks = [cpu_before]

    def part_done(name):
        cpu_marks.append(child_cpu())
        report(f"# {name}: {(cpu_marks[-1] - cpu_marks[-2]) / 60:.2f} CPU minutes")

    state = calibration(corner)
    report(f"calibration_swing_v = {state['swing']:.4g}")
    part_done("calibration")

    window = levels(corner.vdd)
    centre_index = len(window) // 2
    table, points, code = measure_tuning(corner, state, report)
    part_done("bands, weights and check")
    frequency = table["frequency_hz"][code][centre_index]
    slope = table["kvco_hz_per_v"][code]
    report(f"preset_code = {code}")
    report(f"preset_ghz = {frequency / 1e9:.5f}")

    # PUSHING AND PHASE NOISE
    _, charge = kick_sizes(frequency, state["swing"])
    text = run_deck(corner, "osc_kicks", kick_deck(corner, state, code, frequency, charge)[0], minutes=20)
    found = read_checks(text, ["push_low", "push_high"])
    push = [corrected(*found[name][:2], corner.centre, slope) for name in ("push_low", "push_high")]
    part_done("pushing and kicks")
    oscillation, points_of_cycle = bias_points(corner.folder)
    run_deck(corner, "osc_noise", noise_deck(corner, state, code, oscillation, points_of_cycle), minutes=20)
    noise = phase_noise_figures(corner.folder, code, frequency, state["swing"], report)
    part_done("device noise")

    # KVCO CHECK AND VARACTOR LOAD
    bands = {band: band_code(band) for band in charged_bands(code // 8)}
    text = run_deck(corner, "osc_ideal", ideal_deck(corner, state, code, frequency, bands), minutes=10)
    ideal = read_checks(text, ["ideal_low", "ideal_centre", "ideal_high"])
    loads = read_charges(text, bands)
    report("# varactor load charged at bands " + " ".join(str(band) for band in bands) + ", the rest interpolated")
    part_done("Kvco check and varactor charge")
    ideal_slope = quadratic_slope([ideal[name][1] for name in ("ideal_low", "ideal_centre", "ideal_high")],
                                  [ideal[name][0] for name in ("ideal_low", "ideal_centre", "ideal_high")], corner.centre)
    filter_points = [points[(code, index)] for index in CHECK_LEVELS]
    filter_slope = quadratic_slope([volts for _, volts, _ in filter_points], [hertz for hertz, _, _ in filter_points],
                                   corner.centre)

    report(f"osc_cpu_minutes = {(child_cpu() - cpu_before) / 60:.2f}")
    return {"vctrl_v": window, **table,
            "varactor_farad": band_loads(loads),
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
