#!/usr/bin/env python3
"""Transistor bench: ten reference cycles of the whole top on transistors, started in lock."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import linalg

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from dropinsynth import measure, model  # noqa: E402
from corner import SERIALIZER_LOAD, BenchError, Corner, cpu_minutes, run_deck  # noqa: E402
from loop import FREF, lock_voltage, preset, tuning_at  # noqa: E402

TRANSISTOR_RATIO = 30
PRESET_PHASE = 300e-12                # divided clock lags the reference at the start
TRANSISTOR_CYCLES = 10
# Drain currents of the pump's output switches. ngspice gives an nfet's id as the current into its
# drain and a pfet's as the current out of its drain, so the current into the filter is the DN
# source's id less the UP sink's.
UP_SWITCH = "@m.xtop.xpump.xmn12.msky130_fd_pr__nfet_01v8[id]"
DOWN_SWITCH = "@m.xtop.xpump.xmp12.msky130_fd_pr__pfet_01v8[id]"
TRANSISTOR_VECTORS = ["v(ref)", "v(fdiv)", "v(xtop.tp)", "v(xtop.tn)", "v(vctrl)", "v(xtop.up)", "v(xtop.dn)",
                      "v(xtop.xdivider.po)", "supply_current", "pump_current"]
SETTLE_START = 2e-9                   # edges before this are the operating point resolving
EDGE_LIMIT = 40e-9                    # the first divided edge must come by then
RUN_LIMIT = 200e-9                    # stop time of the transistor run, which its last pause ends earlier
CLEAR_DELAY = 40e-12                  # clearing reference edge after the first divided edge
PREDICT_AT = 9e-9                     # after the first divided edge, when the second is foretold
PREDICT_CYCLES = (26, 20)             # tank edges after the first divided edge that foretell the second
STOP_AFTER = 1.5e-9                   # after the last reference edge
START_TOLERANCE = 20e-12              # on the preset phase at the first measured edge
TRANSISTOR_STEP = 1 / (50 * FREF * TRANSISTOR_RATIO)   # 50 steps a tank cycle, as the rig measures it
TRANSISTOR_MINUTES = 80
RESPONSE_FACTOR = 2                   # measured frequency change against predicted, either way
FILTER_CAPACITANCE = 208e-12          # C1 + C2 + C3 and the varactors on vctrl, nominal


def band_lines(code, vdd):
    bits = [(code >> bit) & 1 for bit in range(6)]
    return "\n".join(f"vband{bit} band{bit} 0 {vdd * level}" for bit, level in enumerate(bits))


def divider_lines(ratio, vdd):
    p, s = divmod(ratio, 4)
    lines = [f"vdivp{bit} div_p{bit} 0 {vdd * ((p >> bit) & 1)}" for bit in range(4)]
    lines += [f"vdivs{bit} div_s{bit} 0 {vdd * ((s >> bit) & 1)}" for bit in range(2)]
    return "\n".join(lines)


TOP_PORTS = ("vdd vdd_osc vss ref clk_out clk_outb fdiv vctrl band0 band1 band2 band3 band4 band5 "
             "div_p0 div_p1 div_p2 div_p3 div_s0 div_s1 hold0 hold1 cal_gate "
             + " ".join(f"cal_count{bit}" for bit in range(11)) + " in_window pump_en pd")


# TRANSISTOR RUN
def oscillator_conditions(state):
    """The rig's start of the tank, gate buses and park node, named inside the top cell."""
    import model_osc

    lines = [line for line in model_osc.initial_conditions(state).splitlines() if line.startswith(".ic")]
    if not lines:
        raise BenchError("the oscillator's initial conditions name no node")
    return "\n".join(re.sub(r"v\((\S+?)\)", r"v(xtop.\1)", line) for line in lines)


def reference_points(vdd, rise=50e-12):
    """Control lines that place the reference's rising edges at start plus whole periods, and its PWL alter."""
    lets = []
    points = ["0 0", f"$&clear_rise 0 $&clear_high {vdd} $&clear_fall {vdd} $&clear_low 0"]
    for cycle in range(TRANSISTOR_CYCLES + 1):
        offsets = (cycle / FREF - rise / 2, cycle / FREF + rise / 2, (cycle + 0.5) / FREF - rise / 2,
                   (cycle + 0.5) / FREF + rise / 2)
        names = [f"edge{cycle}_{index}" for index in range(4)]
        lets += [f"let {name} = start + {offset:.6e}" for name, offset in zip(names, offsets)]
        points.append(f"$&{names[0]} 0 $&{names[1]} {vdd} $&{names[2]} {vdd} $&{names[3]} 0")
    return "\n".join(lets) + f"\nalter @vref[pwl] = [ {' '.join(points)} ]"


def transistor_deck(corner, code, vlock, state):
    """The whole top at one code, paused at its first divided edge to place the reference against the second.

    The reference edge just after the first divided edge clears the DN latch that edge sets. The
    second divided edge comes 30 tank cycles after the first, which the tank's own edges up to
    PREDICT_AT foretell to a few picoseconds, so the reference can lead it by PRESET_PHASE.
    """
    centre = corner.centre
    late, early = PREDICT_CYCLES
    return f"""
.include {ROOT}/spice/coil.spice
.include {ROOT}/spice/oscillator.spice
.include {ROOT}/spice/divider.spice
.include {ROOT}/spice/dropinsynth.spice
vsupply vdd 0 {corner.vdd}
vsupply_osc vdd_osc 0 {corner.vdd}
vground vss 0 0
vref refsource 0 pwl(0 0 1n 0)
rref refsource ref 50
venable enablesource 0 {corner.vdd}
renable enablesource pump_en 1k
{band_lines(code, corner.vdd)}
{divider_lines(TRANSISTOR_RATIO, corner.vdd)}
vhold0 hold0 0 0
vhold1 hold1 0 0
vgate cal_gate 0 0
vpd pd 0 0
cserializer clk_out 0 {SERIALIZER_LOAD}
cserializerb clk_outb 0 {SERIALIZER_LOAD}
cwindow in_window 0 5f
xtop {TOP_PORTS} dropinsynth
* The PFD has no reset pin and its latches are bistable with both inputs low, so the operating
* point is held in the cleared state, as the logic's reset would leave it.
.ic v(xtop.xpfd.a6)={corner.vdd} v(xtop.xpfd.a7)=0 v(xtop.xpfd.ub)={corner.vdd}
.ic v(xtop.xpfd.b6)=0 v(xtop.xpfd.b7)={corner.vdd} v(xtop.xpfd.db)={corner.vdd}
.ic v(vctrl)={vlock} v(xtop.pump)={vlock} v(xtop.xfilter.zero)={vlock}
{oscillator_conditions(state)}
.options method=trap
.save v(ref) v(fdiv) v(xtop.tp) v(xtop.tn) v(vctrl) v(xtop.up) v(xtop.dn) v(xtop.xdivider.po) i(vsupply) i(vsupply_osc) {UP_SWITCH} {DOWN_SWITCH}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* FIRST DIVIDED EDGE
stop when time > {SETTLE_START:.4e} when v(fdiv) < {0.25 * corner.vdd:.4f}
stop when time > {EDGE_LIMIT:.4e}
tran {TRANSISTOR_STEP:.4e} {RUN_LIMIT:.4e} 0 {TRANSISTOR_STEP:.4e}
delete all
stop when v(fdiv) > {centre:.4f}
stop when time > {EDGE_LIMIT:.4e}
resume
delete all
meas tran first_edge when v(fdiv)={centre:.4f} rise=last from={SETTLE_START:.4e}
let vdiff = v(xtop.tp) - v(xtop.tn)
meas tran tank_edge when vdiff=0 rise=last to=$&first_edge

* CLEARING EDGE
let clear_rise = first_edge + {CLEAR_DELAY - 25e-12:.4e}
let clear_high = clear_rise + 50p
let clear_fall = clear_rise + {0.5 / FREF:.4e}
let clear_low = clear_fall + 50p
alter @vref[pwl] = [ 0 0 $&clear_rise 0 $&clear_high {corner.vdd} $&clear_fall {corner.vdd} $&clear_low 0 ]
let pause_at = first_edge + {PREDICT_AT:.4e}
stop when time > $&pause_at
resume
delete all

* REFERENCE AGAINST THE SECOND DIVIDED EDGE
let vdiff = v(xtop.tp) - v(xtop.tn)
let tank_from = tank_edge + 100p
meas tran tank_late when vdiff=0 rise={late} from=$&tank_from
meas tran tank_early when vdiff=0 rise={early} from=$&tank_from
let second_edge = first_edge + tank_late - tank_edge + {TRANSISTOR_RATIO - late}*(tank_late - tank_early)/{late - early}
let start = second_edge - {PRESET_PHASE:.4e}
{reference_points(corner.vdd)}
let stop_at = start + {TRANSISTOR_CYCLES / FREF + STOP_AFTER:.4e}
stop when time > $&stop_at
resume
echo "divided_start $&first_edge"
echo "reference_start $&start"
let pump_current = {DOWN_SWITCH} - {UP_SWITCH}
* Both supplies sit at the same voltage, so their currents add.
let supply_current = i(vsupply) + i(vsupply_osc)
wrdata transistor.txt v(ref) v(fdiv) v(xtop.tp) v(xtop.tn) v(vctrl) v(xtop.up) v(xtop.dn) v(xtop.xdivider.po) supply_current pump_current
.endc
"""


def transistor_run(corner, fit, state, network, varactor):
    code, f0, k1, k2 = fit
    vlock = lock_voltage(f0, k1, k2, corner.centre, FREF * TRANSISTOR_RATIO)
    text = run_deck(corner, "transistor", transistor_deck(corner, code, vlock, state), minutes=TRANSISTOR_MINUTES)
    found = {name: re.search(rf"^{name}\s+(\S+)\s*$", text, re.M) for name in ("divided_start", "reference_start")}
    if not all(found.values()):
        raise BenchError("the transistor run printed no reference start, so it never reached its second divided edge")
    first, start = float(found["divided_start"][1]), float(found["reference_start"][1])
    data = measure.read_wrdata(corner.folder / "transistor.txt", TRANSISTOR_VECTORS)
    for name in ("v(xtop.up)", "v(xtop.dn)"):
        time, level = data[name]
        if np.max(level[time < first]) > corner.centre:
            raise BenchError(f"{name} rose before the first divided edge, so the run would not start in lock")

    figures = transistor_figures(data, corner.vdd, k1 + 2 * k2 * (vlock - corner.centre), network, varactor, start)
    if abs(figures["start_error_ps"] * 1e-12 - PRESET_PHASE) > START_TOLERANCE:
        raise BenchError(f"the second divided edge came {figures['start_error_ps']:.0f} ps after the reference, "
                         f"not {PRESET_PHASE * 1e12:.0f} ps: the tank's edges did not foretell it")
    return figures


# OSCILLATOR RESPONSE
def filter_response(time, current, start, network, varactor, step=5e-12):
    """vctrl's change (V) on a grid from start, from the pump's current into the filter at rest.

    The filter's state equations are stepped exactly with the current held over each step at its
    mean, so every step carries the pump's measured charge.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.size != current.size or time.size < 2:
        raise ValueError("the pump current needs paired samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))) or np.any(np.diff(time) <= 0):
        raise ValueError("the pump current must be finite, its time increasing")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start} s lies outside the pump current's record")
    values = [float(network[name]) for name in ("c1_f", "r2_ohm", "c2_f", "r3_ohm", "c3_f")]
    if not all(np.isfinite(value) and value > 0 for value in values) or not varactor >= 0:
        raise ValueError("the filter's elements must be positive and the varactor load not negative")
    c1, r2, c2, r3, c3 = values

    grid = np.arange(start, time[-1], step)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    steps = np.diff(np.interp(grid, time, charge)) / step
    system = np.zeros((4, 4))
    system[:3, :3] = model.loop_matrix(c1, r2, c2, r3, c3 + varactor, 0.0)[:3, :3]
    system[0, 3] = 1 / c1
    exact = linalg.expm(system * step)
    transition, gain = exact[:3, :3], exact[:3, 3]
    state = np.zeros(3)
    vctrl = np.zeros(grid.size)
    for index, drive in enumerate(steps):
        state = transition @ state + gain * drive
        vctrl[index + 1] = state[2]
    return grid, vctrl


def cycle_frequencies(oscillator_edges, windows):
    """Mean oscillator frequency over each window, from the first to the last of its rising edges."""
    edges = np.asarray(oscillator_edges, dtype=float)
    windows = np.asarray(windows, dtype=float)
    if windows.ndim != 1 or windows.size < 2 or np.any(np.diff(windows) <= 0):
        raise ValueError("need at least two increasing window edges")
    frequencies = []
    for low, high in zip(windows[:-1], windows[1:]):
        inside = edges[(edges >= low) & (edges < high)]
        if inside.size < 3:
            raise ValueError(f"fewer than 3 oscillator edges between {low} s and {high} s")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def window_means(grid, values, windows):
    """Mean of a gridded signal over each window."""
    means = []
    for low, high in zip(windows[:-1], windows[1:]):
        inside = (grid >= low) & (grid < high)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"the predicted response does not cover {low} s to {high} s")
        means.append(np.mean(values[inside]))
    return np.array(means)


def response_ratio(measured, predicted):
    """Measured over predicted frequency change; both must be finite and the prediction not zero."""
    measured, predicted = float(measured), float(predicted)
    if not (np.isfinite(measured) and np.isfinite(predicted)):
        raise ValueError(f"frequency changes must be finite, got {measured} and {predicted}")
    if predicted == 0:
        raise ValueError("the predicted frequency change is zero, so the response cannot be judged")
    return measured / predicted


def response_follows(ratio):
    """The oscillator moved the way the prediction says, by half to twice as much."""
    return bool(1 / RESPONSE_FACTOR <= ratio <= RESPONSE_FACTOR)


def transistor_figures(data, vdd, slope, network, varactor, start=None):
    level = vdd / 2
    every_reference = measure.crossings(*data["v(ref)"], level, "rise")
    reference_edges = every_reference if start is None else every_reference[every_reference > start - 0.1 / FREF]
    if reference_edges.size < 2:
        raise BenchError("the transistor run has fewer than two reference edges")
    divided_edges = measure.crossings(*data["v(fdiv)"], level, "rise")
    divided_edges = divided_edges[divided_edges > reference_edges[0] - 0.5 / FREF]
    time, positive = data["v(xtop.tp)"]
    oscillator_edges = measure.crossings(time, positive - data["v(xtop.tn)"][1], 0.0, "rise")
    counts = measure.counts_between(oscillator_edges, divided_edges)
    prescaler_edges = measure.crossings(*data["v(xtop.xdivider.po)"], level, "rise")
    prescaler_counts = measure.counts_between(prescaler_edges, divided_edges)
    if counts.size < TRANSISTOR_CYCLES - 1:
        raise BenchError(f"only {counts.size} whole divided cycles in the transistor run")
    errors = measure.phase_errors(reference_edges, divided_edges)

    # The pump's correction is its charge into the filter, turned into the frequency step it makes
    # once the filter has shared it, by the slope measured on the oscillator at this code.
    time, current = data["pump_current"]
    window = time >= reference_edges[0] - 1e-9
    charge = np.trapezoid(current[window], time[window])
    correction = slope * charge / FILTER_CAPACITANCE
    sign = measure.correction_sign(errors[0], correction)

    # OSCILLATOR RESPONSE
    # The tank's frequency change from the first divided cycle to the last, against the change that
    # the pump's current through the filter and the slope at this code predict. The prediction
    # starts before the first reference edge of all, so it holds the clearing edge's pulse too.
    grid, vctrl = filter_response(time, current, every_reference[0] - 1e-9, network, varactor)
    windows = divided_edges[[0, 1, -2, -1]]
    measured = cycle_frequencies(oscillator_edges, windows)[[0, 2]]
    predicted = slope * window_means(grid, vctrl, windows)[[0, 2]]
    measured_change = measured[1] - measured[0]
    predicted_change = predicted[1] - predicted[0]
    ratio = response_ratio(measured_change, predicted_change)

    periods = np.diff(divided_edges)
    time, current = data["supply_current"]
    power = measure.supply_power(time, current, vdd, divided_edges[0], divided_edges[-1])
    return {"counts": counts, "prescaler_counts": prescaler_counts, "sign": sign, "first_edge": divided_edges[0],
            "start_error_ps": errors[0] * 1e12, "end_error_ps": errors[-1] * 1e12,
            "pump_charge_fc": charge * 1e15, "correction_mhz": correction / 1e6,
            "oscillator_change_mhz": (counts[-1] / periods[-1] - counts[0] / periods[0]) / 1e6,
            "measured_change_mhz": measured_change / 1e6, "predicted_change_mhz": predicted_change / 1e6,
            "response_ratio": ratio, "response": response_follows(ratio), "power_mw": power * 1e3}



def transistor_bench(corner):
    """Code nearest 3.000 GHz, then ten reference cycles of the whole top at N = 30."""
    import model_pump

    state, code, frequency = preset(corner, FREF * TRANSISTOR_RATIO)
    fit, varactor = tuning_at(corner, state, code, frequency)
    code, f0, k1, k2 = fit
    print(f"preset_code = {code}")
    print(f"f_centre_ghz = {f0 / 1e9:.5f}")
    print(f"kvco_mhz_v = {k1 / 1e6:.2f}")
    print(f"varactor_pf = {varactor * 1e12:.4f}")
    network = model_pump.measure_filter(corner)

    transistor = transistor_run(corner, fit, state, network, varactor)
    counts = transistor["counts"]
    print("oscillator cycles in each divided cycle: " + " ".join(str(count) for count in counts))
    print("prescaler edges in each divided cycle: " + " ".join(str(count) for count in transistor["prescaler_counts"]))
    print(f"count_min = {int(counts.min())}")
    print(f"count_max = {int(counts.max())}")
    print(f"count_errors = {int(np.sum(counts != TRANSISTOR_RATIO))}")
    print(f"sign = {transistor['sign']}")
    print(f"transistor_start_error_ps = {transistor['start_error_ps']:.1f}")
    print(f"transistor_end_error_ps = {transistor['end_error_ps']:.1f}")
    print(f"pump_charge_fc = {transistor['pump_charge_fc']:.2f}")
    print(f"correction_mhz = {transistor['correction_mhz']:.4f}")
    print(f"oscillator_change_mhz = {transistor['oscillator_change_mhz']:.4f}")
    print(f"measured_change_mhz = {transistor['measured_change_mhz']:.4f}")
    print(f"predicted_change_mhz = {transistor['predicted_change_mhz']:.4f}")
    print(f"response_ratio = {transistor['response_ratio']:.3f}")
    print(f"response = {int(transistor['response'])}")
    print(f"power_mw = {transistor['power_mw']:.2f}")

    locked = bool(np.all(counts == TRANSISTOR_RATIO)) and transistor["sign"] == 1
    print(f"locked = {int(locked)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standalone", metavar="CORNER", help="run outside signoff at this corner (tt only)")
    args = parser.parse_args()
    try:
        transistor_bench(Corner(args.standalone, bench="transistor"))
    except (BenchError, ValueError, subprocess.CalledProcessError) as error:
        print(f"transistor bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
