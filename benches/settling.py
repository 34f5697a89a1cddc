#!/usr/bin/env python3
"""Settling bench: transistor PFD, pump, filter and lock window around a fitted oscillator and dividers."""
import re
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from dropinsynth import measure, model  # noqa: E402
from corner import BenchError, bench_main, cpu_limit, cpu_minutes  # noqa: E402
from loop import FREF, preset, tuning_at  # noqa: E402

SETTLING_RATIO = (30, 0x4000)         # N = 30.25
PRESET_PHASE = 300e-12                # divided clock lags the reference at the start
SETTLING_LIMIT = 10e-6                # the run ends here when it has not settled before
FIRST_CHECK = 4.5e-6                  # first pause to judge the record
CHECK_STEP = 0.5e-6
SETTLING_STEP = 2e-9                  # largest step between the 100 MHz edges
SETTLING_MINUTES = 30
SETTLE_BAND = 20e-12                  # settled: within this of the final mean error
MEAN_CYCLES = 8                       # divided cycles in each mean of the settling check
SPAN = 2e-6                           # final mean and drift spans
SPAN_CYCLES = 150                     # least divided edges in each span
LOCK_WINDOW = 1e-9                    # lock detector's window
LOCK_CYCLES = 256                     # cycles in the window to declare lock, as the lock detector does
WINDOW_SAMPLE = 5e-9                  # after a reference edge, where in_window is read
DRIFT_LIMIT = 20e-12                  # mean error moves less than this between the last two spans
CHECK_VECTORS = ["v(ref)", "v(fdiv)", "v(modulus)", "v(in_window)"]
SETTLING_VECTORS = ["v(ref)", "v(fdiv)", "v(vctrl)", "v(modulus)", "v(pump)", "v(xfilter.zero)", "v(in_window)"]
MODULUS_SETTLE = 0.5e-9               # after a divided edge, when the modulator's new ratio is read
STEP_SPAN = 4e-6                      # model against transistors over this span of the phase step
FATAL = re.compile(r"(?im)^.*(?:error|fatal|singular matrix|timestep too small|aborted).*$")


# NGSPICE SESSION
class Session:
    """ngspice in pipe mode: the bench sends commands and reads the output up to an echoed marker."""

    def __init__(self, corner, name, body, minutes):
        self.name = name
        self.minutes = minutes
        self.batches = 0
        deck = corner.folder / f"{name}.sp"
        deck.write_text(f"{name}\n.include {corner.header}\n.include {corner.netlist}\n{body}\n.end\n")
        self.log = (corner.folder / f"{name}.log").open("w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=corner.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        preexec_fn=cpu_limit(minutes))

    def run(self, *commands):
        """Send commands and return what ngspice printed for them; a dead ngspice or an error line is fatal."""
        self.batches += 1
        marker = f"batch {self.batches} done"
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self._died([])
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            self._died(lines)
        self.log.flush()
        text = "".join(lines)
        fatal = [line for line in FATAL.findall(text) if not re.search(r"(?i)reltol|warning", line)]
        if fatal:
            self.close()
            raise BenchError(f"{self.name}: ngspice failed: {'; '.join(fatal[:3])} (see {self.log.name})")
        return text

    def _died(self, lines):
        self.process.wait()
        self.log.close()
        code = self.process.returncode
        if code in (-signal.SIGXCPU, -signal.SIGKILL):
            raise BenchError(f"{self.name}: ngspice used over {self.minutes} minutes of CPU time and was stopped")
        raise BenchError(f"{self.name}: ngspice ended (exit {code}) in the middle of its commands: "
                         f"{''.join(lines[-3:]).strip()} (see {self.log.name})")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.log.write(self.process.stdout.read())
            self.process.wait()
        self.log.close()
        return self.process.returncode


# SETTLING RUN
def settling_deck(corner, fit, varactor, ideal=False):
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
xwindow up dn in_window vdd vss lock_window
cwindow in_window vss 5f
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
    return f"""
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
* KLU took the same steps to the femtosecond as the default solver at 30 % less CPU, and device
* bypass a little less again. reltol stays at 1e-3: at 2e-3 the mean error moved by 2.9 ps. XSPICE
* lowers trtol to 1; at the default of 7 the steps straddled the reference's edge and the errors
* moved by up to 46 ps, so it stays at 1.
.options method=trap klu bypass=1
.save {' '.join(SETTLING_VECTORS)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
.endc
"""


def run_settling(corner, fit, varactor, ideal=False, report=print):
    """The settling run, paused every CHECK_STEP from FIRST_CHECK and ended once settled or at SETTLING_LIMIT."""
    session = Session(corner, "settling", settling_deck(corner, fit, varactor, ideal), SETTLING_MINUTES)
    try:
        checks = list(np.arange(FIRST_CHECK, SETTLING_LIMIT - CHECK_STEP / 2, CHECK_STEP)) + [SETTLING_LIMIT]
        session.run(f"stop when time > {checks[0]:.4e}", f"tran 20p {SETTLING_LIMIT:.4e} 0 {SETTLING_STEP:.4e}")
        for number, check in enumerate(checks):
            session.run(f"wrdata settling_check.txt {' '.join(CHECK_VECTORS)}")
            data = measure.read_wrdata(corner.folder / "settling_check.txt", CHECK_VECTORS)
            end = data["v(ref)"][0][-1]
            if end < check * (1 - 1e-9):
                raise BenchError(f"the settling run paused at {end * 1e6:.3f} us, "
                                 f"before its check at {check * 1e6:.1f} us")
            figures = settling_figures(data, corner.centre)
            band = (f"within {SETTLE_BAND * 1e12:g} ps since {figures['settle_us']:.3f} us"
                    if np.isfinite(figures["settle_us"]) else f"outside {SETTLE_BAND * 1e12:g} ps at the end")
            report(f"settling: {end * 1e6:.1f} us, error mean {figures['phase_error_ps']:.1f} ps, "
                   f"drift {figures['drift_ps']:.1f} ps, {figures['window_cycles']} window cycles, {band}, "
                   f"{'settled' if figures['settled'] else 'not yet settled'}", flush=True)
            if figures["settled"] or check == checks[-1]:
                break
            following = [f"stop when time > {checks[number + 1]:.4e}"] if number + 2 < len(checks) else []
            session.run("delete all", *following, "resume")
        session.run(f"wrdata settling.txt {' '.join(SETTLING_VECTORS)}")
    finally:
        code = session.close()
    if code != 0:
        raise BenchError(f"settling: ngspice ended with exit {code} (see {corner.folder / 'settling.log'})")
    return measure.read_wrdata(corner.folder / "settling.txt", SETTLING_VECTORS)


# SETTLED JUDGEMENT
def phase_record(data, level):
    """Reference edges, divided edges and each divided edge's error against its nearest reference edge."""
    missing = [name for name in ("v(ref)", "v(fdiv)") if name not in data]
    if missing:
        raise BenchError(f"the settling record lacks {' '.join(missing)}")
    time, ref = data["v(ref)"]
    reference_edges = measure.crossings(time, ref, level, "rise")
    divided_edges = measure.crossings(*data["v(fdiv)"], level, "rise")
    if reference_edges.size < 2 or divided_edges.size < 2:
        raise BenchError("the settling record holds fewer than two edges of each clock")
    errors = measure.phase_errors(reference_edges, divided_edges)
    return reference_edges, divided_edges, errors


def loop_errors(divided_edges, errors, data):
    """Each divided edge's error less the modulator's quantization, the phase its moduli put on the edge.

    The ratio after divided edge k is read just after it, and edge k + 1 then comes (m_k - N) oscillator
    periods later than a fixed ratio N would put it. Edges before the modulator's first output carry none.
    """
    if "v(modulus)" not in data:
        raise BenchError("the settling record lacks v(modulus)")
    nint, nfrac = SETTLING_RATIO
    ratio = nint + nfrac / 65536
    moduli = np.interp(divided_edges + MODULUS_SETTLE, *data["v(modulus)"])
    valid = moduli > 20
    if not np.all(np.abs(moduli[valid] - np.round(moduli[valid])) < 0.05):
        raise BenchError("the settling run's modulus is not an integer at some divided edge")
    steps = np.where(valid, np.round(moduli) - ratio, 0.0)
    quantization = np.concatenate(([0.0], np.cumsum(steps[:-1]))) / (ratio * FREF)
    return errors - quantization


def running_means(errors, cycles=MEAN_CYCLES):
    """Means over edges k - cycles/2 .. k + cycles/2 - 1, with the index k of each."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise BenchError(f"{errors.size} divided edges, fewer than the {cycles} of one mean")
    means = np.convolve(errors, np.ones(cycles) / cycles, "valid")
    return np.arange(means.size) + cycles // 2, means


def settling_time(times, errors, final, band=SETTLE_BAND):
    """Time of the first divided edge after which every running mean stays within band of final, else None."""
    times = np.asarray(times, dtype=float)
    if times.shape != np.shape(errors):
        raise BenchError(f"{times.size} edge times for {np.size(errors)} errors")
    index, means = running_means(errors)
    outside = np.flatnonzero(np.abs(means - final) > band)
    if outside.size == 0:
        return float(times[index[0]])
    if outside[-1] == means.size - 1:
        return None
    return float(times[index[outside[-1] + 1]])


def settling_figures(data, level):
    """Settled when the error stays within SETTLE_BAND of its final mean over the whole last span, the
    lock-window flag has been high for LOCK_CYCLES and the mean moved less than DRIFT_LIMIT between spans."""
    if "v(in_window)" not in data:
        raise BenchError("the settling record lacks v(in_window)")
    reference_edges, divided_edges, errors = phase_record(data, level)
    times = divided_edges[:len(errors)]
    end = times[-1]
    if end - times[0] < 2 * SPAN:
        raise BenchError(f"the settling record of {(end - times[0]) * 1e6:.2f} us is too short to judge")
    last = errors[times > end - SPAN]
    before = errors[(times > end - 2 * SPAN) & (times <= end - SPAN)]
    if last.size < SPAN_CYCLES or before.size < SPAN_CYCLES:
        raise BenchError("the settling record holds too few divided edges to judge")
    final = np.mean(last)
    in_window = np.all(np.abs(errors[-LOCK_CYCLES:]) <= LOCK_WINDOW)
    drift = abs(final - np.mean(before))

    # The lock-window cell's flag, read mid-cycle as the logic's synchroniser would
    flag_time, flag = data["v(in_window)"]
    flags = np.interp(reference_edges + WINDOW_SAMPLE, flag_time, flag) > level
    flags = flags[reference_edges + WINDOW_SAMPLE < flag_time[-1]]
    window_cycles = flags.size - (np.flatnonzero(~flags)[-1] + 1) if np.any(~flags) else flags.size

    # The modulator's quantization (up to about an oscillator period either way) is taken off each
    # edge before the band is checked, and the rest of its noise is averaged out.
    loop = loop_errors(times, errors, data)
    settle = settling_time(times, loop, np.mean(loop[times > end - SPAN]))
    stays = settle is not None and settle <= end - SPAN
    return {"settled": bool(stays and in_window and window_cycles >= LOCK_CYCLES and drift < DRIFT_LIMIT),
            "window_cycles": int(window_cycles), "phase_error_ps": final * 1e12, "drift_ps": drift * 1e12,
            "settle_us": (settle - times[0]) * 1e6 if settle is not None else float("nan"),
            "start_error_ps": errors[0] * 1e12, "end_us": end * 1e6}


# MODEL AGREEMENT
def settling_step(data, level):
    """The settling run's phase step as the model takes it: start edge, error, filter state, moduli."""
    missing = [name for name in SETTLING_VECTORS if name not in data]
    if missing:
        raise BenchError(f"the settling record lacks {' '.join(missing)}")
    _, divided_edges, errors = phase_record(data, level)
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
    if step["times"][-1] < STEP_SPAN:
        raise BenchError(f"the settling run ends {step['times'][-1] * 1e6:.2f} us into the phase step, "
                         f"short of the model's {STEP_SPAN * 1e6:g} us")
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
    print(f"preset_cpu_minutes = {cpu_minutes():.2f}", flush=True)
    network = model_pump.measure_filter(corner)

    volts = np.array([-0.2, 0.0, 0.2]) + corner.centre
    step_inputs = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
                   "oscillator": {"code": code, "vctrl_v": volts.tolist(),
                                  "frequency_hz": [f0 + k1 * (v - corner.centre) + k2 * (v - corner.centre) ** 2
                                                   for v in volts]},
                   "pump": model_pump.measure_pump(corner), "filter": network}
    before = cpu_minutes()
    data = run_settling(corner, fit, varactor, ideal)
    print(f"settling_cpu_minutes = {cpu_minutes() - before:.2f}")
    settled = settling_figures(data, corner.centre)
    print(f"settled = {int(settled['settled'])}")
    print(f"start_error_ps = {settled['start_error_ps']:.1f}")
    print(f"phase_error_ps = {settled['phase_error_ps']:.2f}")
    print(f"drift_ps = {settled['drift_ps']:.2f}")
    print(f"settle_us = {settled['settle_us']:.3f}")
    print(f"window_cycles = {settled['window_cycles']}")
    print(f"run_us = {settled['end_us']:.2f}")

    step = settling_step(data, corner.centre)
    error, modelled = model_agreement(step, step_inputs, code, varactor)
    np.savetxt(corner.folder / "model_step.txt",
               np.column_stack([step["start"] + step["times"][:modelled.size], modelled]),
               header="time_s model_error_s")
    print(f"model_start_error_ps = {step['start_error'] * 1e12:.1f}")
    print(f"model_error_pct = {error:.2f}")


if __name__ == "__main__":
    sys.exit(bench_main("settling", lambda corner, arguments: settling_bench(corner, arguments.ideal), __doc__,
                        [("--ideal", {"action": "store_true", "help": "with the bench's ideal PFD, pump and filter"})]))
