#!/usr/bin/env python3
"""Pump and filter measurements for the phase-domain model at one corner."""
import argparse
import json
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from dropinsynth import measure  # noqa: E402
from corner import BenchError, Corner, run_deck  # noqa: E402

WINDOW_EDGE = 0.40                    # control window is WINDOW_EDGE .. VDD - WINDOW_EDGE
SWEEP_POINTS = 21                      # 50 mV steps at 1.8 V; a DC point costs about 1 s under signoff
NOISE_BAND = (1e3, 100e6)
FILTER_BAND = (10e3, 100e6)
EDGE = 100e-12                        # 0-100 % ramp of the bench's clock sources
PULSE_CYCLES = 4

# Bias and pump as in the top, with the cml output loaded by an estimate of the
# output buffer's input diode and the top's wire load on iref_pump.
PUMP_RIG = """
.subckt pump_rig up upb dn dnb out vdd
xbias 0 iref iref_cml vdd 0 bias
xdiode iref_cml iref_cml vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=4 m=4
xpump up upb dn dnb out 0 0 vdd iref vdd 0 charge_pump
cwire_iref iref 0 20f
cwire_out out 0 10f
.ends
"""


# FIGURES FROM SIMULATED DATA
def pump_currents(vctrl, out_up, out_down, centre):
    """Up and down current magnitudes over the window, Icp at the centre and the worst mismatch.

    out_up and out_down are the currents out of the pump into the filter with UP alone and DN
    alone asserted. UP must sink and DN must source, so a swapped pair of switches fails here.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    out_up = np.asarray(out_up, dtype=float)
    out_down = np.asarray(out_down, dtype=float)
    if not (vctrl.ndim == out_up.ndim == out_down.ndim == 1) or not vctrl.size == out_up.size == out_down.size:
        raise ValueError("vctrl, out_up and out_down must be one-dimensional and of equal length")
    if vctrl.size < 2 or not np.all(np.isfinite(np.concatenate([vctrl, out_up, out_down]))):
        raise ValueError("need at least 2 finite points")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("vctrl must increase strictly")
    if not vctrl[0] <= centre <= vctrl[-1]:
        raise ValueError(f"centre {centre} V is outside the sweep {vctrl[0]} .. {vctrl[-1]} V")
    if np.any(out_up >= 0):
        raise ValueError("UP alone must draw current out of the filter (negative), so the switches or signs are swapped")
    if np.any(out_down <= 0):
        raise ValueError("DN alone must push current into the filter (positive), so the switches or signs are swapped")

    up, down = -out_up, out_down
    mean = (up + down) / 2
    icp = float(np.interp(centre, vctrl, mean))
    return {"vctrl_v": vctrl.tolist(), "up_a": up.tolist(), "down_a": down.tolist(),
            "icp_a": icp, "mismatch": float(np.max(np.abs(up - down) / mean))}


def both_on_time(t, up, dnb, vdd, start):
    """Mean time per cycle with the UP switch on (up high) and the DN switch on (dnb low), after start."""
    half = vdd / 2
    up_rises = measure.crossings(t, up, half, "rise")
    up_falls = measure.crossings(t, up, half, "fall")
    down_starts = measure.crossings(t, dnb, half, "fall")
    down_ends = measure.crossings(t, dnb, half, "rise")
    overlaps = []
    for rise in up_rises[up_rises >= start]:
        later_falls = up_falls[up_falls > rise]
        near = down_starts[np.abs(down_starts - rise) < 1e-9]
        if later_falls.size == 0 or near.size == 0:
            continue
        later_ends = down_ends[down_ends > near[0]]
        if later_ends.size == 0:
            continue
        overlap = min(later_falls[0], later_ends[0]) - max(rise, near[0])
        if overlap <= 0:
            raise ValueError(f"UP and DN pulses at {rise:.4g} s do not overlap; is dnb the inverted DN?")
        overlaps.append(overlap)
    if not overlaps:
        raise ValueError(f"no UP pulse with a DN pulse beside it after {start} s")
    return float(np.mean(overlaps))


def filter_elements(freq, y_pump, i_r3, y_vctrl, low=100.0, middle=100e3, high=100e6, spot=1e6):
    """C1, R2, C2, R3 and C3 of the loop filter from three admittances of the cell.

    y_pump is the admittance at the pump port with vctrl shorted, i_r3 the current that reaches
    the short through R3 for 1 V at the pump port, and y_vctrl the admittance at vctrl with the
    pump port shorted. R3 is 1/i_r3 at low frequency, C3 is y_vctrl less 1/R3, and the rest of
    y_pump is C1 beside R2 in series with C2.
    """
    freq = np.asarray(freq, dtype=float)
    y_pump, i_r3, y_vctrl = (np.asarray(values, dtype=complex) for values in (y_pump, i_r3, y_vctrl))
    if not freq.ndim == 1 or not freq.size == y_pump.size == i_r3.size == y_vctrl.size:
        raise ValueError("freq and the three admittances must be one-dimensional and of equal length")
    if not np.all(np.isfinite(freq)) or not all(np.all(np.isfinite(values)) for values in (y_pump, i_r3, y_vctrl)):
        raise ValueError("admittances must be finite")

    def at(frequency):
        index = int(np.argmin(np.abs(np.log(freq / frequency))))
        if abs(np.log(freq[index] / frequency)) > 0.05:
            raise ValueError(f"no point within 5 % of {frequency:g} Hz")
        return index, 2 * np.pi * freq[index]

    index_low, w_low = at(low)
    index_middle, w_middle = at(middle)
    index_high, w_high = at(high)
    index_spot, w_spot = at(spot)

    r3 = 1 / i_r3[index_low].real
    c3 = (y_vctrl[index_spot] - 1 / r3).imag / w_spot
    rest = y_pump - i_r3
    total = rest[index_low].imag / w_low

    # C1 from the top of the band, corrected for what C2 still passes there
    c1, r2, c2 = rest[index_high].imag / w_high, 0.0, 0.0
    for _ in range(6):
        with np.errstate(divide="ignore", invalid="ignore"):
            branch = 1 / (rest[index_middle] - 1j * w_middle * c1)
        r2, c2 = branch.real, -1 / (w_middle * branch.imag)
        c1 = (rest[index_high].imag - w_high * c2 / (1 + (w_high * r2 * c2) ** 2)) / w_high

    values = {"c1_f": c1, "r2_ohm": r2, "c2_f": c2, "r3_ohm": r3, "c3_f": c3}
    if not all(np.isfinite(value) and value > 0 for value in values.values()):
        raise ValueError(f"filter elements not all positive: {values}")
    if abs(c1 + c2 - total) > 0.02 * total:
        raise ValueError(f"C1 + C2 = {(c1 + c2) * 1e12:.2f} pF against {total * 1e12:.2f} pF at {low:g} Hz: "
                         "the cell is not C1 beside R2-C2")
    return {name: float(value) for name, value in values.items()}


def spectrum_span(freq, density, band, name):
    """A noise density as lists, checked to cover the band with finite positive values."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or freq[0] > band[0] * 1.001 or freq[-1] < band[1] * 0.999:
        raise ValueError(f"{name} does not cover {band[0]:g} to {band[1]:g} Hz")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError(f"{name} holds values that are not finite and positive")
    return freq.tolist(), density.tolist()


# DECKS
def _clock_sources(vdd):
    """Reference and divided clock rising together every 10 ns, each through 50 ohm."""
    pulse = f"pulse(0 {vdd} {2e-9 - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} {5e-9 - EDGE:.4e} 10n)"
    return f"vref refs 0 {pulse}\nvfdiv fdivs 0 {pulse}\nrref refs ref 50\nrfdiv fdivs fdiv 50\n"


def static_deck(corner):
    low, high = WINDOW_EDGE, corner.vdd - WINDOW_EDGE
    step = (high - low) / (SWEEP_POINTS - 1)
    rigs = []
    for name, levels in (("up", "high low low high"), ("dn", "low high high low"),
                         ("on", "high low high low"), ("off", "low high low high")):
        inputs = [f"{pin}_{name}" for pin in ("up", "upb", "dn", "dnb")]
        rigs += [f"r{pin} {level} {pin} 50" for pin, level in zip(inputs, levels.split())]
        rigs += [f"x{name} {' '.join(inputs)} out_{name} vdd pump_rig", f"vsense_{name} out_{name} held 0"]
    rigs = "\n".join(rigs)
    return f"""{PUMP_RIG}
vsupply vdd 0 {corner.vdd}
vhigh high 0 {corner.vdd}
vlow low 0 0
vhold held 0 {corner.centre}

* RIGS: UP ALONE, DN ALONE, BOTH ON (the reset pulse), BOTH OFF (idle, into the dump node)
{rigs}

* OUTPUT CURRENT AS A VOLTAGE FOR .noise, 1 V per A
hnoise_on noise_on 0 vsense_on 1
hnoise_off noise_off 0 vsense_off 1
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

* KLU gives wrong .noise results, so the sparse solver is set.
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vhold {low:.6f} {high + step / 2:.6f} {step:.6f}
wrdata pump_dc.txt i(vsense_up) i(vsense_dn)
noise v(noise_on) vnoise_input dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}
setplot previous
wrdata pump_noise_on.txt onoise_spectrum
noise v(noise_off) vnoise_input dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}
setplot previous
wrdata pump_noise_off.txt onoise_spectrum
.endc
"""


def pulse_deck(corner):
    stop = PULSE_CYCLES * 10e-9
    return f"""
vsupply vdd 0 {corner.vdd}
vhold held 0 {corner.centre}
{_clock_sources(corner.vdd)}
xpfd ref fdiv up upb dn dnb vdd 0 pfd
xbias 0 iref iref_cml vdd 0 bias
xdiode iref_cml iref_cml vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=4 m=4
xpump up upb dn dnb pump 0 0 vdd iref vdd 0 charge_pump
vsense pump held 0
cwire_up up 0 3f
cwire_dn dn 0 3f
cwire_ref ref 0 15f
cwire_fdiv fdiv 0 15f
cwire_iref iref 0 20f
.options method=trap
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {stop:.4e} 0 10p
wrdata pump_pulse.txt v(up) v(dnb)
.endc
"""


def filter_deck(corner):
    return f"""
vcentre centre 0 {corner.centre}

* PUMP PORT DRIVEN, VCTRL SHORTED
vdrive_a pump_a 0 dc {corner.centre} ac 1
xfilter_a pump_a vctrl_a 0 loop_filter
vshort_a vctrl_a centre 0

* VCTRL DRIVEN, PUMP PORT SHORTED
vdrive_b vctrl_b 0 dc {corner.centre} ac 1
xfilter_b pump_b vctrl_b 0 loop_filter
vshort_b pump_b centre 0

* TRANSIMPEDANCE, VCTRL OPEN
* No varactor load is placed, so the response is the cell's own (load_f = 0).
* The 1 TOhm leak only gives the operating point a path to the centre.
ipump 0 pump_c dc 0 ac 1
rleak pump_c centre 1T
xfilter_c pump_c vctrl_c 0 loop_filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10 1g
let f = real(frequency)
let ya_re = real(-i(vdrive_a))
let ya_im = imag(-i(vdrive_a))
let ir3_re = real(i(vshort_a))
let ir3_im = imag(i(vshort_a))
let yb_re = real(-i(vdrive_b))
let yb_im = imag(-i(vdrive_b))
wrdata filter_y.txt f ya_re ya_im ir3_re ir3_im yb_re yb_im
ac dec 20 {FILTER_BAND[0]:g} {FILTER_BAND[1]:g}
let f = real(frequency)
let z_re = real(v(vctrl_c))
let z_im = imag(v(vctrl_c))
wrdata filter_z.txt f z_re z_im
.endc
"""


# MEASUREMENTS
def _read(corner, name, vectors):
    return measure.read_wrdata(corner.folder / name, vectors)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure_pump(corner, report=print):
    cpu_before = child_cpu()
    run_deck(corner, "model_pump_static", static_deck(corner), minutes=10)
    run_deck(corner, "model_pump_pulse", pulse_deck(corner), minutes=10)

    data = _read(corner, "pump_dc.txt", ["i(vsense_up)", "i(vsense_dn)"])
    vctrl, out_up = data["i(vsense_up)"]
    figures = pump_currents(vctrl, out_up, data["i(vsense_dn)"][1], corner.centre)

    noise = {"freq_hz": None}
    for state in ("on", "off"):
        freq, density = _read(corner, f"pump_noise_{state}.txt", ["onoise_spectrum"])["onoise_spectrum"]
        freq, density = spectrum_span(freq, density ** 2, NOISE_BAND, f"{state}-state noise")
        if noise["freq_hz"] is not None and freq != noise["freq_hz"]:
            raise BenchError("the on and off noise runs have different frequencies")
        noise["freq_hz"] = freq
        noise[f"{state}_a2_per_hz"] = density
    figures["noise"] = noise

    data = _read(corner, "pump_pulse.txt", ["v(up)", "v(dnb)"])
    time, up = data["v(up)"]
    figures["on_time_s"] = both_on_time(time, up, data["v(dnb)"][1], corner.vdd, start=10e-9)
    report(f"pump_cpu_minutes = {(child_cpu() - cpu_before) / 60:.2f}")
    return figures


def measure_filter(corner, report=print):
    cpu_before = child_cpu()
    run_deck(corner, "model_filter", filter_deck(corner), minutes=5)
    report(f"filter_cpu_minutes = {(child_cpu() - cpu_before) / 60:.2f}")
    names = ["f", "ya_re", "ya_im", "ir3_re", "ir3_im", "yb_re", "yb_im"]
    data = _read(corner, "filter_y.txt", names)
    column = {name: data[name][1] for name in names}
    elements = filter_elements(column["f"], column["ya_re"] + 1j * column["ya_im"],
                               column["ir3_re"] + 1j * column["ir3_im"], column["yb_re"] + 1j * column["yb_im"])

    names = ["f", "z_re", "z_im"]
    data = _read(corner, "filter_z.txt", names)
    freq, impedance = data["f"][1], data["z_re"][1] + 1j * data["z_im"][1]
    if abs(np.log(freq[0] / FILTER_BAND[0])) > 0.01 or abs(np.log(freq[-1] / FILTER_BAND[1])) > 0.01:
        raise BenchError("the filter's AC run does not cover its band")
    elements["ac"] = {"freq_hz": freq.tolist(), "z_ohm": np.abs(impedance).tolist(),
                      "phase_deg": np.degrees(np.angle(impedance)).tolist(), "load_f": 0.0}
    return elements


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standalone", metavar="CORNER", help="run outside signoff at this corner (tt only)")
    args = parser.parse_args()
    try:
        corner = Corner(args.standalone, bench="model_pump")
        pump = measure_pump(corner)
        network = measure_filter(corner)
    except (BenchError, ValueError, subprocess.CalledProcessError) as error:
        print(f"model pump bench failed: {error}", file=sys.stderr)
        return 1

    (corner.folder / "pump.json").write_text(json.dumps(pump, indent=1))
    (corner.folder / "filter.json").write_text(json.dumps(network, indent=1))

    noise = pump["noise"]
    spot = int(np.argmin(np.abs(np.log(np.array(noise["freq_hz"]) / 1e6))))
    print(f"icp_ua = {pump['icp_a'] * 1e6:.3f}")
    print(f"mismatch_pct = {pump['mismatch'] * 100:.3f}")
    print(f"on_time_ps = {pump['on_time_s'] * 1e12:.1f}")
    print(f"noise_on_1mhz_pa_rthz = {np.sqrt(noise['on_a2_per_hz'][spot]) * 1e12:.3f}")
    print(f"noise_off_1mhz_pa_rthz = {np.sqrt(noise['off_a2_per_hz'][spot]) * 1e12:.4f}")
    print(f"c1_pf = {network['c1_f'] * 1e12:.3f}")
    print(f"r2_kohm = {network['r2_ohm'] * 1e-3:.3f}")
    print(f"c2_pf = {network['c2_f'] * 1e12:.2f}")
    print(f"r3_kohm = {network['r3_ohm'] * 1e-3:.3f}")
    print(f"c3_pf = {network['c3_f'] * 1e12:.4f}")
    print(f"icp_r2_v = {pump['icp_a'] * network['r2_ohm']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
