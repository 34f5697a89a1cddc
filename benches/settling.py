#!/usr/bin/env python3
"""Settling bench: transistor PFD, pump, filter and lock window around a fitted oscillator and dividers."""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from dropinsynth import measure, model  # noqa: E402
from corner import BenchError, Corner, cpu_minutes, finish_deck, start_deck  # noqa: E402
from loop import FREF, preset, tuning_at  # noqa: E402

SETTLING_RATIO = (30, 0x4000)         # N = 30.25
PRESET_PHASE = 300e-12                # divided clock lags the reference at the start
SETTLING_TIME = 12e-6
SETTLING_STEP = 2e-9                   # largest step between the 100 MHz edges
LOCK_WINDOW = 1e-9                    # lock detector's window
LOCK_CYCLES = 256                     # cycles in the window to declare lock, as the lock detector does
SPAN_CYCLES = 150                     # least divided edges in each 2 us span of the drift check
WINDOW_SAMPLE = 5e-9                  # after a reference edge, where in_window is read
DRIFT_LIMIT = 20e-12                  # mean error moves less than this between the last two 2 us spans
SETTLING_VECTORS = ["v(ref)", "v(fdiv)", "v(vctrl)", "v(modulus)", "v(pump)", "v(xfilter.zero)", "v(in_window)"]
MODULUS_SETTLE = 0.5e-9               # after a divided edge, when the modulator's new ratio is read
STEP_SPAN = 4e-6                      # model against transistors over this span of the phase step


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
tran 20p {SETTLING_TIME} 0 {SETTLING_STEP}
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



def settling_bench(corner, ideal=False):
    """Preset code for N = 30.25, the settling run, and the model on its phase step."""
    import model_pump

    nint, nfrac = SETTLING_RATIO
    state, code, frequency = preset(corner, FREF * (nint + nfrac / 65536))
    fit, varactor = tuning_at(corner, state, code, frequency)
    code, f0, k1, k2 = fit
    print(f"preset_code = {code}")
    print(f"f_centre_ghz = {f0 / 1e9:.5f}")
    print(f"kvco_mhz_v = {k1 / 1e6:.2f}")
    print(f"varactor_pf = {varactor * 1e12:.4f}")
    network = model_pump.measure_filter(corner)

    volts = np.array([-0.2, 0.0, 0.2]) + corner.centre
    step_inputs = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
                   "oscillator": {"code": code, "vctrl_v": volts.tolist(),
                                  "frequency_hz": [f0 + k1 * (v - corner.centre) + k2 * (v - corner.centre) ** 2
                                                   for v in volts]},
                   "pump": model_pump.measure_pump(corner), "filter": network}
    settled, data = finish_settling(corner, start_settling(corner, fit, varactor, ideal))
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standalone", metavar="CORNER", help="run outside signoff at this corner (tt only)")
    parser.add_argument("--ideal", action="store_true", help="with the bench's ideal PFD, pump and filter")
    args = parser.parse_args()
    try:
        settling_bench(Corner(args.standalone, bench="settling"), args.ideal)
    except (BenchError, ValueError, subprocess.CalledProcessError) as error:
        print(f"settling bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
