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
import model_osc  # noqa: E402
import osc  # noqa: E402
from dropinsynth import measure  # noqa: E402
from corner import BenchError, Corner  # noqa: E402
from loop import CODE_STEP, FREF  # noqa: E402
from settling import SETTLING_RATIO  # noqa: E402

SPUR_LIMIT = -45.0                    # dBc, the specification's
PHASE = 20e-12                        # divided clock leads, then lags, by this while the offset is found
EDGE = 100e-12                        # 0-100 % ramp of the clock sources
KVCO_SPAN = 0.1                       # vctrl either side of the window centre (V)
SUPPLY_SPAN = 0.05                    # vdd_osc either side of the corner's supply (V)
SUPPLY_RIPPLE = 1e-3                  # 100 MHz ripple on vdd_osc for supply_spur_dbc (V, amplitude)
SETTLE_CYCLES = 4                     # the operating point's PFD state takes up to 3 cycles to clear
RIPPLE_CYCLES = 4
PRESET_CODE = 32                      # first code of the search
OSCILLATOR_SETTLE_CYCLES = 3
OSCILLATOR_WINDOW_CYCLES = 6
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


def point_slope(low, high):
    """Frequency slope between two (frequency, vctrl) points, over their measured vctrl."""
    step = measure._number(high[1], "vctrl") - measure._number(low[1], "vctrl")
    if step == 0:
        raise ValueError("the two points landed on the same vctrl")
    return slope(low[0], high[0], step)


def moved(point, vctrl, gain):
    """Frequency of a (frequency, vctrl) point moved to vctrl along gain (Hz per V)."""
    return measure._number(point[0], "frequency") + gain * (vctrl - measure._number(point[1], "vctrl"))


def following_code(code, frequency, target, step=CODE_STEP):
    """The code one search step from code towards the target; frequency falls as the code rises."""
    return min(63, max(0, code + round((measure._number(frequency, "frequency") - target) / step)))


def nearest(centres, target):
    """Code of {code: frequency} nearest the target."""
    if not centres:
        raise ValueError("no candidate codes")
    return min(centres, key=lambda code: abs(measure._number(centres[code], "frequency") - target))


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


def _number_in(text, name, deck):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{deck}: {name} printed {len(found)} times")
    return measure._number(found[0], name)


def oscillator_point(tag, code, level, guess, supply=None):
    return osc.Point(tag, code, level, guess, settle=OSCILLATOR_SETTLE_CYCLES, window=OSCILLATOR_WINDOW_CYCLES,
                     supply=supply)


def tuning_points(code, vdd, guess):
    """The code at the window centre and KVCO_SPAN either side of it."""
    centre = vdd / 2
    return [oscillator_point(f"{side}{code}", code, level, guess)
            for side, level in (("c", centre), ("l", centre - KVCO_SPAN), ("h", centre + KVCO_SPAN))]


def pushing_points(code, vdd, guess):
    """vdd_osc SUPPLY_SPAN either side of the corner's supply, at the window centre."""
    return [oscillator_point(f"p{side}{code}", code, vdd / 2, guess, supply=vdd + sign * SUPPLY_SPAN)
            for side, sign in (("l", -1), ("h", 1))]


def oscillator_figures(runner, target):
    """Preset code, its frequency at the window centre, Kvco and pushing, from the loaded rig.

    The calibration's frequency at code 32 gives the one neighbour that the search would try. The
    tuning deck measures that code's Kvco and both codes at the window centre, and every frequency is
    moved along Kvco from where vctrl landed to the centre. Should code 32 be the nearer after all,
    the pushing deck measures its own Kvco first.
    """
    corner, state = runner.corner, runner.state
    following = following_code(PRESET_CODE, state["frequency"], target)
    points = tuning_points(following, corner.vdd, state["frequency"])
    if following != PRESET_CODE:
        points.append(oscillator_point(f"c{PRESET_CODE}", PRESET_CODE, corner.centre, state["frequency"]))
    found = runner.run("spur_tuning", points, minutes=10)
    gains = {following: point_slope(found[f"l{following}"], found[f"h{following}"])}
    centres = {code: found[f"c{code}"] for code in {following, PRESET_CODE}}
    code = nearest({code: moved(point, corner.centre, gains[following]) for code, point in centres.items()}, target)

    points = pushing_points(code, corner.vdd, centres[code][0])
    if code not in gains:
        points = tuning_points(code, corner.vdd, centres[code][0])[1:] + points
    found.update(runner.run("spur_pushing", points, minutes=10))
    if code not in gains:
        gains[code] = point_slope(found[f"l{code}"], found[f"h{code}"])
    gain = gains[code]
    pushing = slope(moved(found[f"pl{code}"], corner.centre, gain), moved(found[f"ph{code}"], corner.centre, gain),
                    2 * SUPPLY_SPAN)
    return code, moved(centres[code], corner.centre, gain), gain, pushing


# RUN
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standalone", metavar="CORNER", help="run outside signoff at this corner (tt only)")
    args = parser.parse_args()
    ledger = osc.Ledger()
    try:
        corner = Corner(args.standalone, bench="spur")
        target = FREF * (SETTLING_RATIO[0] + SETTLING_RATIO[1] / 65536)

        # Offset at the centre, then the ripple in lock
        text = ledger.run(corner, "spur_offset", offset_deck(corner), minutes=10)
        offset = static_offset(_number_in(text, "lead_charge", "spur_offset"), _number_in(text, "lag_charge", "spur_offset"))
        ledger.run(corner, "spur_ripple", ripple_deck(corner, offset), minutes=15)

        # Preset code, Kvco and pushing on the loaded oscillator
        state = ledger.call("osc_calibration", model_osc.calibration, corner)
        runner = osc.Runner(corner, state, model_osc.rig(corner), ledger)
        code, centre, kvco, pushing = oscillator_figures(runner, target)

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
    print(f"preset_ghz = {centre / 1e9:.5f}")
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
    for line in ledger.lines():
        print(line)
    print(f"cpu_minutes = {ledger.minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
