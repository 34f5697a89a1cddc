#!/usr/bin/env python3
"""Spur bench: reference spur from the ripple on vctrl in lock, and the spur from ripple on vdd_osc."""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from dropinsynth import measure  # noqa: E402
from corner import BenchError, Corner, finish_deck, start_deck, tank_loads  # noqa: E402
from loop import CODE_STEP, FREF, SETTLING_RATIO, START_KICK, band_lines  # noqa: E402

SPUR_LIMIT = -45.0                    # dBc, the specification's
PHASE = 20e-12                        # divided clock leads, then lags, by this while the offset is found
EDGE = 100e-12                        # 0-100 % ramp of the clock sources
KVCO_SPAN = 0.1                       # vctrl either side of the window centre (V)
SUPPLY_SPAN = 0.05                    # vdd_osc above the corner's supply (V)
SUPPLY_RIPPLE = 1e-3                  # 100 MHz ripple on vdd_osc for supply_spur_dbc (V, amplitude)
SETTLE_CYCLES = 4                     # the operating point's PFD state takes up to 3 cycles to clear
RIPPLE_CYCLES = 4
# Varactor capacitance on vctrl, the least and most over bands and voltage (estimates
# until the extracted oscillator's value is wired in)
VARACTOR_LOADS = {"light": 0.24e-12, "heavy": 1.5e-12}

# Bias, PFD, pump and filter as in the top, with its wire loads, and the cml output
# loaded by an estimate of the output buffer's input diode.
LOOP_RIG = """
.subckt loop_rig ref fdiv pump vctrl vdd
xbias 0 iref iref_cml vdd 0 bias
xdiode iref_cml iref_cml vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=4 m=4
xpfd ref fdiv up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pump 0 0 vdd iref vdd 0 charge_pump
xfilter pump vctrl 0 loop_filter
cwire_up up 0 3f
cwire_dn dn 0 3f
cwire_pump pump 0 10f
cwire_vctrl vctrl 0 15f
cwire_iref iref 0 20f
.ends
"""


# FIGURES
def static_offset(lead_charge, lag_charge, phase=PHASE):
    """Divided edge minus reference edge (s) at which the pump's net charge a cycle is zero.

    lead_charge is the charge into the filter in one cycle with the divided clock leading by
    phase (DN first, so positive), lag_charge with it lagging by phase (negative).
    """
    lead_charge = float(lead_charge)
    lag_charge = float(lag_charge)
    if not (math.isfinite(lead_charge) and math.isfinite(lag_charge)):
        raise ValueError("charges must be finite")
    if lead_charge <= lag_charge:
        raise ValueError(f"charge with the divided clock leading ({lead_charge:.3g} C) must exceed the charge "
                         f"with it lagging ({lag_charge:.3g} C): UP and DN act the wrong way round")
    return -phase + 2 * phase * lead_charge / (lead_charge - lag_charge)


def fundamental(t, v, frequency, start, cycles):
    """Amplitude (peak) of the component of v at frequency over whole cycles from start, less a linear drift.

    The drift is the line through the means of the first and last cycles, which a periodic
    part does not move, so it does not leak into the fundamental as a least-squares line would.
    """
    t, v = measure._samples(t, v)
    period = 1 / measure._number(frequency, "frequency")
    if int(cycles) != cycles or cycles < 2:
        raise ValueError(f"cycles must be a whole number of at least 2, got {cycles}")
    stop = start + cycles * period
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"{cycles} cycles from {start} s run past the record ({t[0]} to {t[-1]} s)")

    points = 200 * int(cycles)
    grid = start + period * cycles * (np.arange(points) + 0.5) / points
    values = np.interp(grid, t, v)
    means = values.reshape(int(cycles), 200).mean(axis=1)
    slope = (means[-1] - means[0]) / ((cycles - 1) * period)
    values = values - slope * (grid - start)
    component = 2 * np.mean(values * np.exp(-2j * np.pi * grid / period))
    return float(abs(component))


def spur_dbc(gain, amplitude, fref=FREF):
    """Sideband of narrowband FM: 20 log10(|gain| amplitude / (2 fref)), gain in Hz per V, amplitude in V."""
    deviation = abs(measure._number(gain, "gain")) * abs(measure._number(amplitude, "amplitude"))
    if deviation == 0:
        raise ValueError("no frequency deviation, so no spur level can be given")
    return 20 * math.log10(deviation / (2 * fref))


def ripple_limit(gain, limit_dbc=SPUR_LIMIT, fref=FREF):
    """Amplitude (V) of ripple at fref that gives a spur of limit_dbc through gain (Hz per V)."""
    gain = abs(measure._number(gain, "gain"))
    if gain == 0:
        raise ValueError("gain must not be zero")
    return 2 * fref * 10 ** (limit_dbc / 20) / gain


def highest(levels):
    """Name of the highest level of a dict of spur levels."""
    if not levels:
        raise ValueError("no spur levels")
    for name, level in levels.items():
        measure._number(level, name)
    return max(levels, key=levels.get)


def slope(low, high, step):
    """(high - low) / step, checked finite and non-zero."""
    value = (measure._number(high, "high") - measure._number(low, "low")) / step
    if value == 0:
        raise ValueError("the two points give the same frequency")
    return value


# DECKS
def clock_pulse(vdd, delay):
    """A 100 MHz clock rising at delay + k 10 ns."""
    return f"pulse(0 {vdd} {delay - EDGE / 2:.6e} {EDGE:.4e} {EDGE:.4e} {5e-9 - EDGE:.4e} 10n)"


def _clocks(vdd, divided, rigs):
    """Reference rising at 2 ns + k 10 ns and the divided clock's source, each through 50 ohm to every rig."""
    lines = [f"vref refs 0 {clock_pulse(vdd, 2e-9)}", f"vfdiv fdivs 0 {divided}"]
    for rig in rigs:
        lines += [f"rref_{rig} refs ref_{rig} 50", f"rfdiv_{rig} fdivs fdiv_{rig} 50",
                  f"cwire_ref_{rig} ref_{rig} 0 15f", f"cwire_fdiv_{rig} fdiv_{rig} 0 15f"]
    return "\n".join(lines)


def offset_deck(corner):
    """Pump node held at the centre, divided clock leading by PHASE in cycles 0 to 3, lagging in 4 and 5."""
    points = ["0 0"]
    for cycle in range(6):
        edge = 2e-9 + cycle * 10e-9 + (-PHASE if cycle < 4 else PHASE)
        for at, level in ((edge - EDGE / 2, 0), (edge + EDGE / 2, corner.vdd),
                          (edge + 5e-9 - EDGE / 2, corner.vdd), (edge + 5e-9 + EDGE / 2, 0)):
            points.append(f"{at:.6e} {level}")
    return f"""{LOOP_RIG}
vsupply vdd 0 {corner.vdd}
{_clocks(corner.vdd, "pwl(" + " ".join(points) + ")", ["held"])}
xheld ref_held fdiv_held pump_held vctrl_held vdd loop_rig
vsense pump_held held 0
vhold held 0 {corner.centre}
.options method=trap
.control
set num_threads=1
tran 2p 60n 0 10p
meas tran lead integ i(vsense) from=29n to=39n
meas tran lag integ i(vsense) from=49n to=59n
echo "lead_charge = $&lead"
echo "lag_charge = $&lag"
.endc
"""


def ripple_deck(corner, offset):
    rigs = []
    for name, load in VARACTOR_LOADS.items():
        rigs += [f"x{name} ref_{name} fdiv_{name} pump_{name} vctrl_{name} vdd loop_rig",
                 f"cvaractor_{name} vctrl_{name} 0 {load:.4e}"]
    start = (SETTLE_CYCLES + RIPPLE_CYCLES) * 10e-9 + 5e-9
    held = " ".join(f"v(pump_{name})={corner.centre} v(vctrl_{name})={corner.centre}" for name in VARACTOR_LOADS)
    vectors = " ".join(f"v(vctrl_{name})" for name in VARACTOR_LOADS)
    return f"""{LOOP_RIG}
vsupply vdd 0 {corner.vdd}
{_clocks(corner.vdd, clock_pulse(corner.vdd, 2e-9 + offset), list(VARACTOR_LOADS))}
{chr(10).join(rigs)}
.ic {held}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {start:.4e} 0 20p
wrdata spur_ripple.txt {vectors}
.endc
"""


def oscillator_deck(corner, code, vctrl, supply):
    """The oscillator on its own supply, vctrl driven through the filter's R3 and C3, loaded by its next stages."""
    centre = supply / 2
    return f"""
.include {ROOT}/spice/coil.spice
.include {ROOT}/spice/oscillator.spice
vsupply vdd 0 {corner.vdd}
vsupply_osc vdd_osc 0 {supply}
vground vss 0 0
vforce pump 0 {vctrl}
xfilter pump vctrl vss loop_filter
{band_lines(code, corner.vdd)}
xosc tp tn vctrl band0 band1 band2 band3 band4 band5 vdd_osc vss oscillator
{tank_loads()}.ic v(tp)={centre + START_KICK} v(tn)={centre - START_KICK}
.options method=trap
.control
set num_threads=1
tran 6p 20n 0 6p
let vdiff = v(tp) - v(tn)
meas tran t_first when vdiff=0 rise=1 from=8n
meas tran t_last when vdiff=0 rise=31 from=8n
let frequency_hz = 30/(t_last - t_first)
echo "frequency_hz = $&frequency_hz"
.endc
"""


def _number_in(text, name, deck):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{deck}: {name} printed {len(found)} times")
    return measure._number(found[0], name)


def _tag(code, vctrl, supply):
    return f"spur_osc_code{code}_{vctrl:.3f}_{supply:.3f}".replace(".", "p")


def start_oscillator(corner, code, vctrl, supply):
    return start_deck(corner, _tag(code, vctrl, supply), oscillator_deck(corner, code, vctrl, supply), minutes=30)


def finish_oscillator(started):
    return _number_in(finish_deck(started), "frequency_hz", started[0])


def oscillator(corner, code, vctrl, supply):
    return finish_oscillator(start_oscillator(corner, code, vctrl, supply))


# RUN
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standalone", metavar="CORNER", help="run outside signoff at this corner (tt only)")
    args = parser.parse_args()
    try:
        corner = Corner(args.standalone, bench="spur")
        target = FREF * (SETTLING_RATIO[0] + SETTLING_RATIO[1] / 65536)

        # Offset at the centre beside the first code of the search
        held = start_deck(corner, "spur_offset", offset_deck(corner), minutes=10)
        try:
            first = finish_oscillator(start_oscillator(corner, 32, corner.centre, corner.vdd))
        finally:
            text = finish_deck(held)
        offset = static_offset(_number_in(text, "lead_charge", "spur_offset"), _number_in(text, "lag_charge", "spur_offset"))

        # Ripple in lock, beside the rest of the search, tuning and pushing at the preset code
        ripple = start_deck(corner, "spur_ripple", ripple_deck(corner, offset), minutes=15)
        try:
            code, centre = 32, first
            following = min(63, max(0, 32 + round((first - target) / CODE_STEP)))
            if following != 32:
                second = oscillator(corner, following, corner.centre, corner.vdd)
                if abs(second - target) < abs(first - target):
                    code, centre = following, second
            kvco = slope(oscillator(corner, code, corner.centre - KVCO_SPAN, corner.vdd),
                         oscillator(corner, code, corner.centre + KVCO_SPAN, corner.vdd), 2 * KVCO_SPAN)
            pushing = slope(centre, oscillator(corner, code, corner.centre, corner.vdd + SUPPLY_SPAN), SUPPLY_SPAN)
        finally:
            finish_deck(ripple)

        names = [f"v(vctrl_{name})" for name in VARACTOR_LOADS]
        data = measure.read_wrdata(corner.folder / "spur_ripple.txt", names)
        start = SETTLE_CYCLES * 10e-9 + 2e-9
        ripples = {name: fundamental(*data[f"v(vctrl_{name})"], FREF, start, RIPPLE_CYCLES) for name in VARACTOR_LOADS}
        spurs = {name: spur_dbc(kvco, ripple) for name, ripple in ripples.items()}
        worst = highest(spurs)
        supply_spur, supply_limit = spur_dbc(pushing, SUPPLY_RIPPLE), ripple_limit(pushing)
    except (BenchError, ValueError, subprocess.CalledProcessError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        return 1

    print(f"preset_code = {code}")
    print(f"offset_ps = {offset * 1e12:.2f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    for name, load in VARACTOR_LOADS.items():
        print(f"ripple_{name}_uv = {ripples[name] * 1e6:.3f}")
        print(f"spur_{name}_dbc = {spurs[name]:.2f}")
    print(f"worst_varactor_load_pf = {VARACTOR_LOADS[worst] * 1e12:.2f}")
    print(f"ripple_mv = {ripples[worst] * 1e3:.5f}")
    print(f"ref_spur_dbc = {spurs[worst]:.2f}")
    print(f"pushing_mhz_v = {pushing / 1e6:.2f}")
    print(f"supply_ripple_mv = {SUPPLY_RIPPLE * 1e3:.1f}")
    print(f"supply_spur_dbc = {supply_spur:.2f}")
    print(f"supply_ripple_limit_mv = {supply_limit * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
