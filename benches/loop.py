#!/usr/bin/env python3
"""Loop bench: the settling run and the transistor run of the synthesizer at one corner."""
import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from dropinsynth import measure, model  # noqa: E402
from corner import CELLS, SERIALIZER_LOAD, BenchError, Corner, finish_deck, run_deck, start_deck, tank_loads  # noqa: E402

FREF = 100e6

SETTLING_RATIO = (30, 0x4000)         # N = 30.25
TRANSISTOR_RATIO = 30
PRESET_PHASE = 300e-12                # divided clock lags the reference at the start
SETTLING_TIME = 12e-6
TRANSISTOR_CYCLES = 10
LOCK_WINDOW = 1e-9                    # lock detector's window
LOCK_CYCLES = 256                     # cycles in the window to declare lock, as the lock detector does
SPAN_CYCLES = 150                     # least divided edges in each 2 us span of the drift check
WINDOW_SAMPLE = 5e-9                  # after a reference edge, where in_window is read
DRIFT_LIMIT = 20e-12                  # mean error moves less than this between the last two 2 us spans
CODE_STEP = 12.5e6                    # frequency step of one LSB at 3 GHz, first guess of the search
FIT_SPAN = 0.2                        # fit points either side of the window centre (V)
# Drain currents of the pump's output switches. ngspice gives an nfet's id as the current into its
# drain and a pfet's as the current out of its drain, so the current into the filter is the DN
# source's id less the UP sink's.
UP_SWITCH = "@m.xtop.xpump.xmn12.msky130_fd_pr__nfet_01v8[id]"
DOWN_SWITCH = "@m.xtop.xpump.xmp12.msky130_fd_pr__pfet_01v8[id]"
TRANSISTOR_VECTORS = ["v(ref)", "v(fdiv)", "v(xtop.tp)", "v(xtop.tn)", "v(vctrl)", "v(xtop.up)", "v(xtop.dn)",
                      "v(xtop.xdivider.po)", "supply_current", "pump_current"]
SETTLING_VECTORS = ["v(ref)", "v(fdiv)", "v(vctrl)", "v(modulus)", "v(pump)", "v(xfilter.zero)", "v(in_window)"]
SETTLE_START = 2e-9                   # edges before this are the operating point resolving
ALIGN_TIME = 30e-9
FILTER_CAPACITANCE = 208e-12          # C1 + C2 + C3 and the varactors on vctrl, nominal
START_KICK = 0.09                     # tank start offset (V each side), the oscillator bench's own
MODULUS_SETTLE = 0.5e-9               # after a divided edge, when the modulator's new ratio is read
STEP_SPAN = 4e-6                      # model against transistors over this span of the phase step


def stimulus_edges(edges, vdd, rise=50e-12):
    """PWL points of a clock that rises at each of the given times and falls half a period later."""
    points = [(0.0, 0.0)]
    for time in edges:
        for at, level in ((time - rise / 2, 0.0), (time + rise / 2, vdd),
                          (time + 0.5 / FREF - rise / 2, vdd), (time + 0.5 / FREF + rise / 2, 0.0)):
            points.append((at, level))
    return " ".join(f"{at:.6e} {level:.4g}" for at, level in points)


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


# OSCILLATOR AT THE PRESET CODE
def start_oscillator(corner, code, vctrl, tag):
    """Transistor oscillator loaded by its real next stages: the divider buffer and the output buffer."""
    body = f"""
.include {ROOT}/spice/coil.spice
.include {ROOT}/spice/oscillator.spice
vsupply vdd 0 {corner.vdd}
vground vss 0 0
vforce vctrl 0 {vctrl}
{band_lines(code, corner.vdd)}
xosc tp tn vctrl band0 band1 band2 band3 band4 band5 vdd vss oscillator
{tank_loads()}"""
    body += f""".ic v(tp)={corner.centre + START_KICK} v(tn)={corner.centre - START_KICK}
.options method=trap
.control
set num_threads=1
tran 6p 20n 0 6p
let vdiff = v(tp) - v(tn)
meas tran t_first when vdiff=0 rise=1 from=8n
meas tran t_last when vdiff=0 rise=31 from=8n
print 30/(t_last-t_first)
.endc
"""
    return start_deck(corner, f"osc_{tag}", body, minutes=30)


def finish_oscillator(started):
    text = finish_deck(started)
    match = re.search(r"^30/\(t_last-t_first\)\s*=\s*(\S+)", text, re.M)
    if not match:
        raise BenchError(f"{started[0]}: no frequency in the log")
    return float(match[1])


def oscillator_frequency(corner, code, vctrl, tag):
    return finish_oscillator(start_oscillator(corner, code, vctrl, tag))


def preset(corner):
    """Choose the code nearest the settling run's frequency at the window centre, as the band search would."""
    target = FREF * (SETTLING_RATIO[0] + SETTLING_RATIO[1] / 65536)
    code, tried, step_size = 32, {}, CODE_STEP
    for attempt in range(5):
        tried[code] = oscillator_frequency(corner, code, corner.centre, f"code{code}")
        if len(tried) > 1:
            (low, f_low), (high, f_high) = sorted(tried.items())[:1] + sorted(tried.items())[-1:]
            step_size = (f_low - f_high) / (high - low) if high != low else CODE_STEP
        following = min(63, max(0, code + round((tried[code] - target) / step_size)))
        if following in tried:
            break
        code = following
    code = min(tried, key=lambda known: abs(tried[known] - target))
    volts = [corner.centre - FIT_SPAN, corner.centre, corner.centre + FIT_SPAN]
    runs = [start_oscillator(corner, code, vctrl, f"code{code}_{vctrl:.3f}") for vctrl in (volts[0], volts[2])]
    low, high = [finish_oscillator(run) for run in runs]
    k2, k1, f0 = np.polyfit(np.array(volts) - corner.centre, [low, tried[code], high], 2)
    return code, f0, k1, k2


def varactor_load(corner, code, frequency):
    """Capacitance the varactors put on vctrl at the preset code, by the model bench's charge step."""
    import model_osc

    state = model_osc.calibration(corner)
    band = code // 8
    text = run_deck(corner, "osc_varactor", model_osc.ideal_deck(corner, state, code, frequency, {band: code}),
                    minutes=30)
    return model_osc.read_charges(text, [band])[band]


def lock_voltage(f0, k1, k2, centre, target):
    roots = np.roots([k2, k1, f0 - target]) if abs(k2) > 0 else np.array([-(f0 - target) / k1])
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise BenchError(f"the preset code cannot reach {target / 1e9:.4f} GHz")
    return centre + roots[np.argmin(abs(roots))]


# SETTLING RUN
def start_settling(corner, fit, varactor, ideal=False):
    """Transistor PFD, pump, filter and bias with the modulator, and a fitted oscillator and dividers."""
    code, f0, k1, k2 = fit
    nint, nfrac = SETTLING_RATIO
    cosim = corner.folder / "mash11_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "mash11_cosim", f"-Pmash11_cosim.NINT={nint}",
                    f"-Pmash11_cosim.NFRAC={nfrac}", "-Pmash11_cosim.FRAC_EN=1", "-o", str(cosim),
                    str(ROOT / "rtl/mash11.sv"), str(ROOT / "benches/mash11_cosim.sv")], check=True)
    first_edge = 2e-9
    # The divided clock's first rising edge sets the start error.
    phase = 360 * ((0.5 - (first_edge + PRESET_PHASE) * FREF) % 1)
    if ideal:
        blocks = """
xpfd ref fdiv up dn 0 pfd_ideal vhigh={vdd}
xpump up dn pump 0 pump_ideal vhigh={vdd}
xfilter pump vctrl 0 filter_ideal
"""
    else:
        blocks = """
xbias vss iref_pump vdd vdd vss bias
xpfd ref fdiv up upb dn dnb vdd vss pfd
xpump up upb dn dnb pump vss vss vdd iref_pump vdd vss charge_pump
xfilter pump vctrl vss loop_filter
xwindow up dn in_window vdd vss lock_window
cwindow in_window vss 5f
cvaractor vctrl vss {varactor}
"""
    body = f"""
.include {ROOT}/benches/loop/models.spice
.param vdd={corner.vdd} varactor={varactor}
vsupply vdd 0 {corner.vdd}
vground vss 0 0
vref refsource 0 pulse(0 {corner.vdd} {first_edge - 25e-12} 50p 50p {0.5 / FREF - 50e-12} {1 / FREF})
rref refsource ref 50
xdivider vctrl modulus fdiv 0 vco_divider f0={f0} k1={k1} k2={k2} vfit={corner.centre} phase={phase:.4f} vhigh={corner.vdd}
xratio p0 p1 p2 p3 s0 s1 modulus 0 ratio vhigh={corner.vdd}
areset [fdiv] [dfdiv] tologic
vreset resetsource 0 pwl(0 0 5n 0 5.05n {corner.vdd})
aresetlogic [resetsource] [dreset] tologic
.model tologic adc_bridge(in_low={corner.centre} in_high={corner.centre} rise_delay=1p fall_delay=1p)
amash [dreset dfdiv] [dp3 dp2 dp1 dp0 ds1 ds0] mash
.model mash d_cosim(simulation="ivlng" sim_args=["mash11_cosim.vvp"] delay=10p)
aratio [dp3 dp2 dp1 dp0 ds1 ds0] [p3 p2 p1 p0 s1 s0] toanalog
.model toanalog dac_bridge(out_low=0 out_high={corner.vdd} t_rise=10p t_fall=10p)
{blocks}
.ic v(pump)={corner.centre} v(vctrl)={corner.centre} v(xfilter.zero)={corner.centre}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 20p {SETTLING_TIME} 0 500p
wrdata settling.txt v(ref) v(fdiv) v(vctrl) v(modulus) v(pump) v(xfilter.zero) v(in_window)
.endc
"""
    return start_deck(corner, "settling", body, minutes=40)


def finish_settling(corner, started):
    finish_deck(started)
    data = measure.read_wrdata(corner.folder / "settling.txt", SETTLING_VECTORS)
    return settling_figures(data, corner.centre), data


def settling_figures(data, level):
    time, ref = data["v(ref)"]
    reference_edges = measure.crossings(time, ref, level, "rise")
    divided_edges = measure.crossings(*data["v(fdiv)"], level, "rise")
    errors = measure.phase_errors(reference_edges, divided_edges)
    times = divided_edges[:len(errors)]
    end = times[-1]
    if end - times[0] < 4e-6:
        raise BenchError("the settling run is too short to judge")
    last = errors[times > end - 2e-6]
    before = errors[(times > end - 4e-6) & (times <= end - 2e-6)]
    if last.size < SPAN_CYCLES or before.size < SPAN_CYCLES:
        raise BenchError("the settling run is too short to judge")
    in_window = np.all(np.abs(errors[-LOCK_CYCLES:]) <= LOCK_WINDOW)
    drift = abs(np.mean(last) - np.mean(before))

    # The lock-window cell's flag, read mid-cycle as the logic's synchroniser would
    flag_time, flag = data["v(in_window)"]
    flags = np.interp(reference_edges + WINDOW_SAMPLE, flag_time, flag) > level
    flags = flags[reference_edges + WINDOW_SAMPLE < flag_time[-1]]
    window_cycles = flags.size - (np.flatnonzero(~flags)[-1] + 1) if np.any(~flags) else flags.size
    try:
        settle = measure.settling_time(times, errors, LOCK_WINDOW)
    except ValueError:
        settle = float("nan")
    return {"settled": bool(in_window and window_cycles >= LOCK_CYCLES and drift < DRIFT_LIMIT),
            "window_cycles": int(window_cycles), "phase_error_ps": np.mean(last) * 1e12,
            "drift_ps": drift * 1e12, "settle_us": settle * 1e6, "start_error_ps": errors[0] * 1e12}


# MODEL AGREEMENT
def settling_step(data, level):
    """The settling run's phase step as the model takes it: start edge, error, filter state, moduli."""
    time, ref = data["v(ref)"]
    reference_edges = measure.crossings(time, ref, level, "rise")
    divided_edges = measure.crossings(*data["v(fdiv)"], level, "rise")
    errors = measure.phase_errors(reference_edges, divided_edges)
    divided_edges = divided_edges[:errors.size]

    # Until the modulator's first output the divided clock follows the reference, so the step
    # starts at the first divided edge whose modulus is valid.
    modulus_time, modulus = data["v(modulus)"]
    moduli = np.interp(divided_edges + MODULUS_SETTLE, modulus_time, modulus)
    valid = np.flatnonzero(moduli > 20)
    if valid.size == 0:
        raise BenchError("the modulator never set the divider in the settling run")
    first = valid[0]
    if not np.all(np.abs(moduli[first:] - np.round(moduli[first:])) < 0.05):
        raise BenchError("the settling run's modulus is not an integer at some divided edge")
    start = divided_edges[first] - errors[first]
    nodes = [float(np.interp(start, *data[name])) for name in ("v(pump)", "v(xfilter.zero)", "v(vctrl)")]
    return {"start": start, "start_error": float(errors[first]), "nodes": nodes,
            "moduli": np.round(moduli[first:]).astype(int), "times": divided_edges[first:] - start,
            "errors": errors[first:]}


def model_agreement(step, measured, code, varactor):
    """Largest difference of the model's phase error from the settling run's over its first 4 us (%)."""
    span = step["times"] <= STEP_SPAN
    times, errors = step["times"][span], step["errors"][span]
    modelled = model.phase_step(measured, code, step["moduli"], step["start_error"], step["nodes"], varactor, times)
    return model.agreement_pct((times, modelled), (times, errors), step["start_error"]), modelled


# TRANSISTOR RUN
def transistor_deck(corner, code, vlock, reference_edges, stop):
    if reference_edges:
        source = f"vref refsource 0 pwl({stimulus_edges(reference_edges, corner.vdd)})"
    else:
        source = "vref refsource 0 0"
    return f"""
.include {ROOT}/spice/coil.spice
.include {ROOT}/spice/oscillator.spice
.include {ROOT}/spice/divider.spice
.include {ROOT}/spice/dropinsynth.spice
vsupply vdd 0 {corner.vdd}
vsupply_osc vdd_osc 0 {corner.vdd}
vground vss 0 0
{source}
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
.ic v(xtop.tp)={corner.centre + START_KICK} v(xtop.tn)={corner.centre - START_KICK} v(vctrl)={vlock} v(xtop.pump)={vlock} v(xtop.xfilter.zero)={vlock}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(ref) v(fdiv) v(xtop.tp) v(xtop.tn) v(vctrl) v(xtop.up) v(xtop.dn) v(xtop.xdivider.po) i(vsupply) i(vsupply_osc) {UP_SWITCH} {DOWN_SWITCH}
tran 6p {stop} 0 6p
let pump_current = {DOWN_SWITCH} - {UP_SWITCH}
* Both supplies sit at the same voltage, so their currents add.
let supply_current = i(vsupply) + i(vsupply_osc)
wrdata transistor.txt v(ref) v(fdiv) v(xtop.tp) v(xtop.tn) v(vctrl) v(xtop.up) v(xtop.dn) v(xtop.xdivider.po) supply_current pump_current
.endc
"""


def transistor_run(corner, fit):
    code, f0, k1, k2 = fit
    vlock = lock_voltage(f0, k1, k2, corner.centre, FREF * TRANSISTOR_RATIO)

    # The first divided edge is found with no reference, and the reference is then placed against
    # it. Up to the first reference edge both runs are the same circuit with the same inputs, so the
    # edge falls at the same time in both.
    names = TRANSISTOR_VECTORS
    run_deck(corner, "transistor_align", transistor_deck(corner, code, vlock, [], ALIGN_TIME), minutes=20)
    data = measure.read_wrdata(corner.folder / "transistor.txt", names)
    edges = measure.crossings(*data["v(fdiv)"], corner.centre, "rise")
    edges = edges[edges > SETTLE_START]
    if edges.size == 0:
        raise BenchError(f"no divided edge in the {ALIGN_TIME * 1e9:.0f} ns alignment run")
    first = edges[0]
    start = first - PRESET_PHASE
    for name in ("v(xtop.up)", "v(xtop.dn)"):
        time, level = data[name]
        if np.max(level[time < start]) > corner.centre:
            raise BenchError(f"{name} rose before the first reference edge, so the run would not start in lock")

    reference = [start + cycle / FREF for cycle in range(TRANSISTOR_CYCLES + 1)]
    stop = reference[-1] + 0.5 / FREF
    run_deck(corner, "transistor", transistor_deck(corner, code, vlock, reference, stop), minutes=60)
    data = measure.read_wrdata(corner.folder / "transistor.txt", names)
    figures = transistor_figures(data, corner.vdd, k1 + 2 * k2 * (vlock - corner.centre))
    if abs(figures["first_edge"] - first) > 20e-12:
        raise BenchError(f"the first divided edge moved by {(figures['first_edge'] - first) * 1e12:.0f} ps between the runs")
    return figures


def transistor_figures(data, vdd, slope):
    level = vdd / 2
    reference_edges = measure.crossings(*data["v(ref)"], level, "rise")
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
    # once the filter has shared it, by the slope measured on the oscillator at this code. vctrl
    # itself still carries the oscillator's start-up kick through the varactors at this point.
    time, current = data["pump_current"]
    window = time >= reference_edges[0] - 1e-9
    charge = np.trapezoid(current[window], time[window])
    correction = slope * charge / FILTER_CAPACITANCE
    sign = measure.correction_sign(errors[0], correction)

    periods = np.diff(divided_edges)
    time, current = data["supply_current"]
    power = measure.supply_power(time, current, vdd, divided_edges[0], divided_edges[-1])
    return {"counts": counts, "prescaler_counts": prescaler_counts, "sign": sign, "first_edge": divided_edges[0],
            "start_error_ps": errors[0] * 1e12, "end_error_ps": errors[-1] * 1e12,
            "pump_charge_fc": charge * 1e15, "correction_mhz": correction / 1e6,
            "oscillator_change_mhz": (counts[-1] / periods[-1] - counts[0] / periods[0]) / 1e6,
            "power_mw": power * 1e3}


# MODEL BENCH
def model_bench(corner):
    """Measure every block the model takes at this corner, then run the model and the lock-time run."""
    import model_osc
    import model_pump

    # The oscillator sweep is the long part, so the pump and filter run beside it.
    with ThreadPoolExecutor(max_workers=1) as pool:
        oscillator_job = pool.submit(model_osc.measure_oscillator, corner)
        pump = model_pump.measure_pump(corner)
        network = model_pump.measure_filter(corner)
        oscillator = oscillator_job.result()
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


def loop_bench(corner, only=None, ideal=False):
    """Preset code, then the settling run and the transistor run side by side, and the model on the same step."""
    import model_osc
    import model_pump

    fit = preset(corner)
    code, f0, k1, k2 = fit
    print(f"preset_code = {code}")
    print(f"f_centre_ghz = {f0 / 1e9:.5f}")
    print(f"kvco_mhz_v = {k1 / 1e6:.2f}")

    # The transistor run needs only the preset, so it starts at once, one thread beside the rest.
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor_job = pool.submit(transistor_run, corner, fit) if only != "settling" else None
        step_inputs = None
        varactor = None
        settling = None
        if only != "transistor":
            varactor = varactor_load(corner, code, f0)
            print(f"varactor_pf = {varactor * 1e12:.4f}")
            volts = [corner.centre - FIT_SPAN, corner.centre, corner.centre + FIT_SPAN]
            step_inputs = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
                           "oscillator": {"code": code, "vctrl_v": volts,
                                          "frequency_hz": [f0 + k1 * (v - corner.centre) + k2 * (v - corner.centre) ** 2
                                                           for v in volts]},
                           "pump": model_pump.measure_pump(corner), "filter": model_pump.measure_filter(corner)}
            settling = start_settling(corner, fit, varactor, ideal)
        try:
            transistor = transistor_job.result() if transistor_job else None
        except BaseException:
            if settling:
                settling[1].kill()
            raise

    settled = None
    if settling:
        settled, data = finish_settling(corner, settling)
        print(f"settled = {int(settled['settled'])}")
        print(f"start_error_ps = {settled['start_error_ps']:.1f}")
        print(f"phase_error_ps = {settled['phase_error_ps']:.2f}")
        print(f"drift_ps = {settled['drift_ps']:.2f}")
        print(f"settle_us = {settled['settle_us']:.3f}")
        print(f"window_cycles = {settled['window_cycles']}")

        step = settling_step(data, corner.centre)
        error, modelled = model_agreement(step, step_inputs, code, varactor)
        np.savetxt(corner.folder / "model_step.txt",
                   np.column_stack([step["start"] + step["times"][:modelled.size], modelled]),
                   header="time_s model_error_s")
        print(f"model_start_error_ps = {step['start_error'] * 1e12:.1f}")
        print(f"model_error_pct = {error:.2f}")

    if transistor:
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
        print(f"power_mw = {transistor['power_mw']:.2f}")

    if settled is not None and transistor is not None:
        counts_right = bool(np.all(transistor["counts"] == TRANSISTOR_RATIO))
        print(f"locked = {int(settled['settled'] and counts_right and transistor['sign'] == 1)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="?", choices=["loop", "model"], default="loop",
                        help="loop: settling, transistor and agreement runs; model: every block measured and the model")
    parser.add_argument("--standalone", metavar="CORNER", help="run outside signoff at this corner (tt only)")
    parser.add_argument("--only", choices=["settling", "transistor"], help="loop bench: run one of the two runs")
    parser.add_argument("--ideal", action="store_true", help="settling run with the bench's ideal PFD, pump and filter")
    args = parser.parse_args()
    try:
        corner = Corner(args.standalone, bench=args.bench)
        if args.bench == "model":
            model_bench(corner)
        else:
            loop_bench(corner, args.only, args.ideal)
    except (BenchError, ValueError, subprocess.CalledProcessError) as error:
        print(f"{args.bench} bench failed: {error}", file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
