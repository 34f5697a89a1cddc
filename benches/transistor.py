#!/usr/bin/env python3
"""Transistor bench: ten reference cycles of the whole top on transistors, started in lock."""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from dropinsynth import measure  # noqa: E402
from corner import SERIALIZER_LOAD, BenchError, bench_main, cpu_minutes, run_deck, tank_loads  # noqa: E402
from loop import FREF, lock_voltage, preset, tuning_at  # noqa: E402

TRANSISTOR_RATIO = 30
PRESET_PHASE = 300e-12                # divided clock lags the reference at the start
TRANSISTOR_CYCLES = 10
STEPS_PER_CYCLE = 25                  # shared by the top, the calibration and the rig runs
# Transient decks only, because KLU breaks .noise. Device bypass is not used: it leaves stale the
# drain currents that the bench reads (doc/notes/transistor-bench-cpu.md).
SOLVER = ".options klu\n"

# Drain currents of the pump's output switches. ngspice gives an nfet's id as the current into its
# drain and a pfet's as the current out of its drain, so the current into the filter is the DN
# source's id less the UP sink's. The charge deck checks this against a 0 V source.
UP_SWITCH = "@m.{}xpump.xmn12.msky130_fd_pr__nfet_01v8[id]"
DOWN_SWITCH = "@m.{}xpump.xmp12.msky130_fd_pr__pfet_01v8[id]"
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
TRANSISTOR_MINUTES = 36

# START STATE
# The varactor gate bias network settles with a time constant of about 34 ns at tt and more at ss. At
# 200 ns the idle run at ss drifted 0.114 of the replay's response, at 240 ns 0.080, under a tenth.
CALIBRATION_TIME = 240e-9
CALIBRATION_KEPT = 2e-9               # of the calibration's end, written with every node
CALIBRATION_MINUTES = 12              # 5.7 at ff on a loaded machine
SETTLE_RESISTANCE = 1e3
SKIPPED_NODES = ("xosc.xcoil.mid",)   # behind the coil's inductance, which the operating point shorts

# PUMP CHARGE
CHARGE_ERRORS = (400, 350, 300, 250, 200, 100, 0, -30, -100)   # ps, in the order run
CHARGE_SETTLE = 1                     # cycles at the first error before the table
CHARGE_LEAD = 1e-9                    # a cycle's window starts this long before its reference edge
CHARGE_SHARE = 0.30
CHARGE_FLOOR = 3e-15
SENSE_SHARE = 0.15                    # drain currents against the 0 V source, per cycle
CHARGE_MINUTES = 4

# OSCILLATOR RESPONSE
RESPONSE_RANGE = (0.75, 1.33)
DRIFT_SHARE = 0.1                     # idle drift against the replay's response
RIG_MINUTES = 7


def band_lines(code, vdd):
    bits = [(code >> bit) & 1 for bit in range(6)]
    return "\n".join(f"vband{bit} band{bit} 0 {vdd * level}" for bit, level in enumerate(bits))


def divider_lines(ratio, vdd):
    p, s = divmod(ratio, 4)
    lines = [f"vdivp{bit} div_p{bit} 0 {vdd * ((p >> bit) & 1)}" for bit in range(4)]
    lines += [f"vdivs{bit} div_s{bit} 0 {vdd * ((s >> bit) & 1)}" for bit in range(2)]
    return "\n".join(lines)


def time_step():
    return 1 / (STEPS_PER_CYCLE * FREF * TRANSISTOR_RATIO)


TOP_PORTS = ("vdd vdd_osc vss ref clk_out clk_outb fdiv vctrl band0 band1 band2 band3 band4 band5 "
             "div_p0 div_p1 div_p2 div_p3 div_s0 div_s1 hold0 hold1 cal_gate "
             + " ".join(f"cal_count{bit}" for bit in range(11)) + " in_window pump_en pd")


# RIG
def rig_lines(corner, code, drive, vlock):
    """The oscillator on its loads and the filter as in the top, the pump node held at vlock ("hold") or free."""
    lines = [f".include {ROOT}/spice/coil.spice", f".include {ROOT}/spice/oscillator.spice",
             f"vsupply vdd 0 {corner.vdd}", f"vsupply_osc vdd_osc 0 {corner.vdd}", "vground vss 0 0",
             band_lines(code, corner.vdd)]
    lines += ["xfilter pump vctrl vss loop_filter", "cwire_pump pump vss 10f", "cwire_vctrl vctrl vss 15f"]
    if drive == "hold":
        # Behind R3 alone vctrl takes some 60 ns to recover from the tank's start, so 1 kOhm to the
        # lock voltage settles its mean within a few ns. At the tank's frequency C3 is some 40 ohm,
        # so the ripple that the varactors put on vctrl stays as in the loop.
        lines += [f"vhold pump 0 {vlock:.6f}", f"vsettle settle 0 {vlock:.6f}", f"rsettle vctrl settle {SETTLE_RESISTANCE}"]
    elif drive != "current":
        raise ValueError(f"drive must be hold or current, got {drive!r}")
    lines += ["xosc tp tn vctrl band0 band1 band2 band3 band4 band5 vdd_osc vss oscillator"]
    return "\n".join(lines) + "\n" + tank_loads() + ".options method=trap\n" + SOLVER


# START STATE
def calibration_deck(corner, code, vlock, guess):
    """The rig with the filter held at the lock voltage, every node written over the last few nanoseconds.

    vctrl carries the tank's ripple through the varactors, so it is held through a resistor, not a source.
    """
    import model_osc

    step = time_step()
    return rig_lines(corner, code, "hold", vlock) + model_osc.initial_conditions(guess) + f"""
.ic v(vctrl)={vlock:.6f} v(xfilter.zero)={vlock:.6f}
.control
set num_threads=1
set filetype=ascii
tran {step:.4e} {CALIBRATION_TIME:.4e} {CALIBRATION_TIME - CALIBRATION_KEPT:.4e} {step:.4e}
write calibration.raw
.endc
"""


def read_ascii_raw(path):
    """Names, kinds and values (points by variables) of an ngspice ascii raw file of one real plot."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path} is not an ascii raw file") from None
    if header.get("Flags", "").lower() != "real" or count < 2 or points < 2:
        raise BenchError(f"{path} holds no real transient with {count} variables and {points} points")
    variables = [line.split() for line in lines[index + 1:index + 1 + count]]
    if len(variables) != count or any(len(words) < 3 for words in variables) or \
            index + 1 + count >= len(lines) or not lines[index + 1 + count].startswith("Values:"):
        raise BenchError(f"{path}: garbled variable list")
    names = [words[1] for words in variables]
    kinds = [words[2] for words in variables]
    tokens = " ".join(lines[index + 2 + count:]).split()
    if len(tokens) != points * (count + 1):
        raise BenchError(f"{path}: {len(tokens)} values where {points} points of {count} variables need {points * (count + 1)}")
    try:
        values = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(values)) or names[0] != "time" or np.any(np.diff(values[:, 0]) <= 0):
        raise BenchError(f"{path}: values not finite or time not increasing")
    return names, kinds, values


def start_state(names, kinds, values, coil_resistance, prefix="xosc.", loop=()):
    """Every oscillator node where the tank's voltage equals its coil current times the coil's resistance.

    The operating point that the initial conditions solve shorts the coil's inductance, so it gives the
    coil the current that the tank's voltage drives through the series resistance. Where the two agree
    the coil's own voltage is zero, its current at its peak, and the operating point is the oscillation's
    own state. That point lies just ahead of the last rising zero crossing.
    """
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) if kind == "voltage" else name for name, kind in zip(names, kinds)]
    column = {name: index for index, name in enumerate(names)}
    coil = re.escape(f"l.{prefix}xcoil.lseries")
    inductor = [name for name in names if re.fullmatch(rf"i\({coil}\)|{coil}#branch", name, re.I)]
    missing = [name for name in ("time", "tp", "tn") if name not in column]
    if missing or len(inductor) != 1:
        raise BenchError(f"the calibration wrote no {' '.join(missing) or 'coil current'}")
    time = values[:, column["time"]]
    difference = values[:, column["tp"]] - values[:, column["tn"]] - coil_resistance * values[:, column[inductor[0]]]
    rising = measure.crossings(time, difference, 0.0, "rise")
    if rising.size == 0:
        raise BenchError("the calibration's tank has no rising crossing in its last nanoseconds")
    at = rising[-1]

    def value(name):
        return float(np.interp(at, time, values[:, column[name]]))

    state = {name: value(name) for name, kind in zip(names, kinds)
             if name.startswith(prefix) and kind == "voltage" and "#" not in name and name not in SKIPPED_NODES}
    if not state:
        raise BenchError(f"the calibration wrote no node under {prefix}")
    absent = [name for name in loop if name not in column]
    if absent:
        raise BenchError(f"the calibration wrote no {' '.join(absent)}")
    state.update({name: value(name) for name in ("tp", "tn") + tuple(loop)})
    return state


def state_conditions(state, prefix="", loop=("vctrl",)):
    """.ic lines for a start state, the oscillator's nodes moved under prefix (xtop. in the top)."""
    if not state:
        raise BenchError("the start state names no node")
    entries = [f"v({'' if name in loop else prefix}{name})={volts:.6f}" for name, volts in sorted(state.items())]
    return "\n".join(".ic " + " ".join(entries[first:first + 8]) for first in range(0, len(entries), 8))


def calibrate(corner, code, vlock, guess):
    import model_osc

    run_deck(corner, "start_state", calibration_deck(corner, code, vlock, guess), minutes=CALIBRATION_MINUTES)
    names, kinds, values = read_ascii_raw(corner.folder / "calibration.raw")
    return start_state(names, kinds, values, model_osc.coil_values()[1], loop=("vctrl",))


# PUMP CHARGE
def charge_deck(corner, vlock):
    """PFD, pump and bias on the filter, vctrl held at the lock voltage, one error a pair of cycles."""
    vdd = corner.vdd
    edge = 50e-12
    errors = [CHARGE_ERRORS[0] * 1e-12] * CHARGE_SETTLE + [error * 1e-12 for error in CHARGE_ERRORS for _ in range(2)]
    start = 2e-9
    reference = ["0 0"]
    divided = ["0 0"]
    for cycle, error in enumerate(errors):
        rise = start + cycle / FREF
        for points, at in ((reference, rise), (divided, rise + error)):
            points.append(f"{at - edge / 2:.5e} 0 {at + edge / 2:.5e} {vdd} "
                          f"{at + 0.5 / FREF - edge / 2:.5e} {vdd} {at + 0.5 / FREF + edge / 2:.5e} 0")
    stop = start + len(errors) / FREF
    step = time_step()
    return f"""
vsupply vdd 0 {vdd}
venable enablesource 0 {vdd}
renable enablesource pump_en 1k
xbias 0 iref_pump iref_cml vdd 0 bias
xdiode iref_cml iref_cml vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=4 m=4
xpfd ref fdiv up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pump 0 0 pump_en iref_pump vdd 0 charge_pump
vsense pump filter 0
xfilter filter vctrl 0 loop_filter
vhold vctrl 0 {vlock:.6f}
vref refsource 0 pwl({' '.join(reference)})
rref refsource ref 50
vfdiv fdivsource 0 pwl({' '.join(divided)})
rfdiv fdivsource fdiv 50

* WIRE LOADS AS ON THE TOP
cwire_up up 0 3f
cwire_dn dn 0 3f
cwire_pump pump 0 10f
cwire_ref ref 0 15f
cwire_fdiv fdiv 0 15f
cwire_iref_pump iref_pump 0 20f

.ic v(xpfd.a6)={vdd} v(xpfd.a7)=0 v(xpfd.ub)={vdd}
.ic v(xpfd.b6)=0 v(xpfd.b7)={vdd} v(xpfd.db)={vdd}
.ic v(pump)={vlock:.6f} v(filter)={vlock:.6f} v(xfilter.zero)={vlock:.6f}
.options method=trap
{SOLVER}.save v(ref) v(fdiv) i(vsense) {UP_SWITCH.format('')} {DOWN_SWITCH.format('')}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop:.4e} 0 {step:.4e}
let sensed = i(vsense)
let switched = {DOWN_SWITCH.format('')} - {UP_SWITCH.format('')}
wrdata charge.txt v(ref) v(fdiv) sensed switched
.endc
"""


def cycle_charges(time, current, reference_edges, lead=CHARGE_LEAD):
    """Charge of each reference cycle, from lead before its edge to lead before the next (C)."""
    time, current = measure._samples(time, current, "current")
    edges = np.asarray(reference_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("need at least two increasing reference edges")
    bounds = edges - lead
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise ValueError(f"the cycles from {bounds[0]} s to {bounds[-1]} s do not lie inside the current's record")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    return np.diff(np.interp(bounds, time, charge))


def cycle_errors(reference_edges, divided_edges):
    """The divided edge's error against each reference edge but the last, which only closes a cycle."""
    reference = np.asarray(reference_edges, dtype=float)
    errors = measure.phase_errors(reference, divided_edges)
    divided = np.asarray(divided_edges, dtype=float)
    nearest = np.array([reference[np.argmin(abs(reference - edge))] for edge in divided])
    found = {}
    for at, error in zip(nearest, errors):
        if abs(error) < 0.5 / FREF:
            found.setdefault(at, error)
    missing = [edge for edge in reference[:-1] if edge not in found]
    if missing:
        raise ValueError(f"no divided edge near the reference edge at {missing[0]} s")
    return np.array([found[edge] for edge in reference[:-1]])


def charge_table(data, vdd):
    """Net charge a cycle against the measured phase error, from the charge deck's record."""
    level = vdd / 2
    reference = measure.crossings(*data["v(ref)"], level, "rise")
    divided = measure.crossings(*data["v(fdiv)"], level, "rise")
    expected = CHARGE_SETTLE + 2 * len(CHARGE_ERRORS)
    if reference.size != expected:
        raise BenchError(f"the charge deck has {reference.size} reference edges, not {expected}")
    time, sensed = data["sensed"]
    bounds = np.append(reference, reference[-1] + 1 / FREF)
    if bounds[-1] - CHARGE_LEAD > time[-1]:
        raise BenchError("the charge deck ends before its last cycle")
    errors = cycle_errors(bounds, divided)
    by_source = cycle_charges(time, sensed, bounds)
    by_switch = cycle_charges(time, data["switched"][1], bounds)

    # The table takes the switches' currents, as the top is read; the 0 V source checks their signs.
    agree = np.abs(by_switch - by_source) <= np.maximum(SENSE_SHARE * np.abs(by_source), CHARGE_FLOOR)
    if not np.all(agree):
        worst = int(np.argmin(agree))
        raise BenchError(f"the pump switches' drain currents give {by_switch[worst] * 1e15:.1f} fC where the 0 V "
                         f"source gives {by_source[worst] * 1e15:.1f} fC at {errors[worst] * 1e12:.0f} ps")
    kept = slice(CHARGE_SETTLE + 1, None, 2)
    order = np.argsort(errors[kept])
    return errors[kept][order], by_switch[kept][order]


def charge_check(time, current, reference_edges, divided_edges, table, share=CHARGE_SHARE, floor=CHARGE_FLOOR):
    """Each reference cycle's charge against the table at its measured error.

    A cycle passes within share of the table's charge or floor, whichever is larger. A cycle whose
    error lies outside the table fails, because the pump was not measured there.
    """
    table_errors, table_charges = (np.asarray(values, dtype=float) for values in table)
    if table_errors.ndim != 1 or table_errors.size < 2 or table_errors.size != table_charges.size:
        raise ValueError("the charge table needs at least two paired points")
    if not (np.all(np.isfinite(table_errors)) and np.all(np.isfinite(table_charges))) or \
            np.any(np.diff(table_errors) <= 0):
        raise ValueError("the charge table must be finite, its errors increasing")
    errors = cycle_errors(reference_edges, divided_edges)
    charges = cycle_charges(time, current, reference_edges)
    inside = (errors >= table_errors[0]) & (errors <= table_errors[-1])
    expected = np.where(inside, np.interp(errors, table_errors, table_charges), np.nan)
    allowed = np.maximum(share * np.abs(expected), floor)
    with np.errstate(invalid="ignore"):
        passes = inside & (np.abs(charges - expected) <= allowed)
        excess = np.where(inside, np.abs(charges - expected) / allowed, np.inf)
    worst = int(np.argmax(excess))
    return {"errors": errors, "charges": charges, "expected": expected, "passes": passes,
            "worst": worst, "worst_excess": float(excess[worst]), "pass": bool(np.all(passes))}


def measure_charge(corner, vlock):
    run_deck(corner, "pump_charge", charge_deck(corner, vlock), minutes=CHARGE_MINUTES)
    data = measure.read_wrdata(corner.folder / "charge.txt", ["v(ref)", "v(fdiv)", "sensed", "switched"])
    return charge_table(data, corner.vdd)


# TRANSISTOR RUN
def reference_points(vdd, rise=50e-12):
    """Control lines that place the reference's rising edges at start plus whole periods, and its PWL alter."""
    lets = []
    points = ["0 0", f"$&clear_rise 0 $&clear_high {vdd} $&clear_fall {vdd} $&clear_low 0"]
    for cycle in range(TRANSISTOR_CYCLES + 1):
        offsets = ((cycle, -rise / 2), (cycle, rise / 2), (cycle + 0.5, -rise / 2), (cycle + 0.5, rise / 2))
        names = [f"edge{cycle}_{index}" for index in range(4)]
        lets += [f"let {name} = start + {periods}*period + {offset:.6e}" for name, (periods, offset) in zip(names, offsets)]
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
    step = time_step()
    up, down = UP_SWITCH.format("xtop."), DOWN_SWITCH.format("xtop.")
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
.ic v(xtop.pump)={vlock:.6f} v(xtop.xfilter.zero)={vlock:.6f}
{state_conditions(state, "xtop.")}
.options method=trap
{SOLVER}.save v(ref) v(fdiv) v(xtop.tp) v(xtop.tn) v(vctrl) v(xtop.up) v(xtop.dn) v(xtop.xdivider.po) i(vsupply) i(vsupply_osc) {up} {down}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* FIRST DIVIDED EDGE
stop when time > {SETTLE_START:.4e} when v(fdiv) < {0.25 * corner.vdd:.4f}
stop when time > {EDGE_LIMIT:.4e}
tran {step:.4e} {RUN_LIMIT:.4e} 0 {step:.4e}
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
let tank_period = (tank_late - tank_early)/{late - early}
let second_edge = first_edge + tank_late - tank_edge + {TRANSISTOR_RATIO - late}*tank_period
let start = second_edge - {PRESET_PHASE:.4e}
* The reference runs at the divided clock's own period. The fixed step makes the simulated tank slow
* by about (2 pi / steps a cycle)^2 / 12, 0.5 % at 25 steps, which would otherwise slip the divided
* clock by some 50 ps a cycle and leave the run out of lock from its first edge.
let period = {TRANSISTOR_RATIO}*tank_period
{reference_points(corner.vdd)}
let stop_at = start + {TRANSISTOR_CYCLES}*period + {STOP_AFTER:.4e}
stop when time > $&stop_at
resume
echo "divided_start $&first_edge"
echo "reference_start $&start"
echo "reference_period $&period"
let pump_current = {down} - {up}
* Both supplies sit at the same voltage, so their currents add.
let supply_current = i(vsupply) + i(vsupply_osc)
wrdata transistor.txt v(ref) v(fdiv) v(xtop.tp) v(xtop.tn) v(vctrl) v(xtop.up) v(xtop.dn) v(xtop.xdivider.po) supply_current pump_current
.endc
"""


def transistor_run(corner, code, vlock, state):
    text = run_deck(corner, "transistor", transistor_deck(corner, code, vlock, state), minutes=TRANSISTOR_MINUTES)
    found = {name: re.search(rf"^{name}\s+(\S+)\s*$", text, re.M) for name in ("divided_start", "reference_start")}
    if not all(found.values()):
        raise BenchError("the transistor run printed no reference start, so it never reached its second divided edge")
    first, start = float(found["divided_start"][1]), float(found["reference_start"][1])
    period = re.search(r"^reference_period\s+(\S+)\s*$", text, re.M)
    if not period or not 0.98 / FREF < float(period[1]) < 1.02 / FREF:
        raise BenchError(f"the transistor run's reference period is {period[1] if period else 'missing'}, not near 10 ns")
    print(f"reference_period_ns = {float(period[1]) * 1e9:.5f}")
    data = measure.read_wrdata(corner.folder / "transistor.txt", TRANSISTOR_VECTORS)
    for name in ("v(xtop.up)", "v(xtop.dn)"):
        time, level = data[name]
        if np.max(level[time < first]) > corner.centre:
            raise BenchError(f"{name} rose before the first divided edge, so the run would not start in lock")

    figures = transistor_figures(data, corner.vdd, start)
    if abs(figures["start_error_ps"] * 1e-12 - PRESET_PHASE) > START_TOLERANCE:
        raise BenchError(f"the second divided edge came {figures['start_error_ps']:.0f} ps after the reference, "
                         f"not {PRESET_PHASE * 1e12:.0f} ps: the tank's edges did not foretell it")
    return figures, data


def transistor_figures(data, vdd, start=None):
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

    time, current = data["pump_current"]
    window = time >= reference_edges[0] - CHARGE_LEAD
    charge = np.trapezoid(current[window], time[window])

    time, current = data["supply_current"]
    power = measure.supply_power(time, current, vdd, divided_edges[0], divided_edges[-1])
    return {"counts": counts, "prescaler_counts": prescaler_counts, "first_edge": divided_edges[0],
            "reference_edges": reference_edges, "divided_edges": divided_edges, "oscillator_edges": oscillator_edges,
            "start_error_ps": errors[0] * 1e12, "end_error_ps": errors[-1] * 1e12,
            "pump_charge_fc": charge * 1e15, "power_mw": power * 1e3}


# OSCILLATOR RESPONSE
def rig_run_deck(corner, code, vlock, state, stop, current=None):
    """The rig from the start state over the top's run, idle or with a recorded pump current into the filter."""
    step = time_step()
    if current is None:
        source = "ipump 0 pump 0"
    else:
        # A PWL source would put a breakpoint at every sample, and each breakpoint cuts the next step
        # and restarts the integration, which changes the tank's frequency error against the idle run.
        # A behavioural source follows the same samples without breakpoints.
        time, amps = (np.asarray(values, dtype=float) for values in current)
        if time.ndim != 1 or time.size != amps.size or time.size < 2 or np.any(np.diff(time) <= 0):
            raise ValueError("the replayed current needs increasing paired samples")
        rows = [f"+ {at:.9e}, {value:.6e}," for at, value in zip(time, amps)]
        source = "bpump 0 pump i = pwl(time,\n" + "\n".join(rows) + f"\n+ {2 * time[-1]:.6e}, {amps[-1]:.6e})"
    return rig_lines(corner, code, "current", vlock) + source + f"""
.ic v(pump)={vlock:.6f} v(xfilter.zero)={vlock:.6f}
{state_conditions(state)}
.save v(tp) v(tn) v(vctrl)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata rig.txt v(tp) v(tn) v(vctrl)
.endc
"""


def rig_edges(corner, name, deck):
    run_deck(corner, name, deck, minutes=RIG_MINUTES)
    path = corner.folder / f"{name}.txt"
    (corner.folder / "rig.txt").replace(path)
    data = measure.read_wrdata(path, ["v(tp)", "v(tn)", "v(vctrl)"])
    time, positive = data["v(tp)"]
    return measure.crossings(time, positive - data["v(tn)"][1], 0.0, "rise")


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


def response_ratio(top, idle, replay):
    """(top - idle) / (replay - idle) of the three runs' frequency changes: the top's own response over the rig's.

    Each change is the run's mean frequency over the measured cycles less its own before the first
    measured edge, so an offset between the top and the rig that holds from the start cancels too.
    """
    top, idle, replay = float(top), float(idle), float(replay)
    if not all(np.isfinite(value) for value in (top, idle, replay)):
        raise ValueError(f"frequency changes must be finite, got {top}, {idle} and {replay}")
    if replay == idle:
        raise ValueError("the replayed current moved the rig's frequency not at all, so the response cannot be judged")
    return (top - idle) / (replay - idle)


def frequency_change(oscillator_edges, windows):
    """Mean frequency over the second window less over the first; windows are three increasing edges."""
    before, during = cycle_frequencies(oscillator_edges, windows)
    return during - before, before, during


def response_follows(ratio):
    low, high = RESPONSE_RANGE
    return bool(low <= ratio <= high)


def minutes_since(before):
    return cpu_minutes() - before


def transistor_bench(corner):
    """Code nearest 3.000 GHz, then ten reference cycles of the whole top at N = 30."""
    before = cpu_minutes()
    target = FREF * TRANSISTOR_RATIO
    guess, code, frequency = preset(corner, target)
    fit, _ = tuning_at(corner, guess, code, frequency, varactor=False)
    code, f0, k1, k2 = fit
    vlock = lock_voltage(f0, k1, k2, corner.centre, target)
    print(f"preset_code = {code}")
    print(f"f_centre_ghz = {f0 / 1e9:.5f}")
    print(f"kvco_mhz_v = {k1 / 1e6:.2f}")
    print(f"lock_voltage_v = {vlock:.4f}")
    print(f"lock_offset_mv = {(vlock - corner.centre) * 1e3:.1f}")
    print(f"time_step_ps = {time_step() * 1e12:.3f}")
    print(f"# preset and fit: {minutes_since(before):.2f} CPU minutes", flush=True)

    mark = cpu_minutes()
    table = measure_charge(corner, vlock)
    print("charge table (ps fC): " + " ".join(f"{error * 1e12:.0f} {charge * 1e15:.2f}" for error, charge in zip(*table)))
    print(f"# charge deck: {minutes_since(mark):.2f} CPU minutes", flush=True)

    mark = cpu_minutes()
    state = calibrate(corner, code, vlock, guess)
    print(f"start_state_nodes = {len(state)}")
    print(f"# start state: {minutes_since(mark):.2f} CPU minutes", flush=True)

    mark = cpu_minutes()
    transistor, data = transistor_run(corner, code, vlock, state)
    print(f"# transistor run: {minutes_since(mark):.2f} CPU minutes", flush=True)

    divided = transistor["divided_edges"]
    time, current = data["pump_current"]
    stop = float(time[-1])
    mark = cpu_minutes()
    idle_edges = rig_edges(corner, "rig_idle", rig_run_deck(corner, code, vlock, state, stop))
    print(f"# idle rig run: {minutes_since(mark):.2f} CPU minutes", flush=True)
    mark = cpu_minutes()
    replay_edges = rig_edges(corner, "rig_replay", rig_run_deck(corner, code, vlock, state, stop, (time, current)))
    print(f"# replay rig run: {minutes_since(mark):.2f} CPU minutes", flush=True)

    # FIGURES
    counts = transistor["counts"]
    print("oscillator cycles in each divided cycle: " + " ".join(str(count) for count in counts))
    print("prescaler edges in each divided cycle: " + " ".join(str(count) for count in transistor["prescaler_counts"]))
    print(f"count_min = {int(counts.min())}")
    print(f"count_max = {int(counts.max())}")
    count_errors = int(np.sum(counts != TRANSISTOR_RATIO))
    print(f"count_errors = {count_errors}")
    print(f"transistor_start_error_ps = {transistor['start_error_ps']:.1f}")
    print(f"transistor_end_error_ps = {transistor['end_error_ps']:.1f}")
    print(f"pump_charge_fc = {transistor['pump_charge_fc']:.2f}")

    check = charge_check(time, current, transistor["reference_edges"], divided, table)
    worst = check["worst"]
    print("cycle charges (ps fC expected): " + " ".join(
        f"{error * 1e12:.0f} {charge * 1e15:.1f} {expected * 1e15:.1f}"
        for error, charge, expected in zip(check["errors"], check["charges"], check["expected"])))
    print(f"charge_worst_cycle = {worst}")
    print(f"charge_worst_error_ps = {check['errors'][worst] * 1e12:.1f}")
    print(f"charge_worst_fc = {check['charges'][worst] * 1e15:.2f}")
    if np.isfinite(check["worst_excess"]):
        print(f"charge_worst_expected_fc = {check['expected'][worst] * 1e15:.2f}")
        print(f"charge_worst_share_of_allowed = {check['worst_excess']:.3f}")
    else:
        print(f"# cycle {worst}'s error lies outside the charge table, so it fails")
    print(f"charge_check = {int(check['pass'])}")

    # Each run's change from before the first measured edge to the measured cycles
    windows = np.array([SETTLE_START, divided[0], divided[-1]])
    top_change, top_before, f_top = frequency_change(transistor["oscillator_edges"], windows)
    idle_change, idle_before, f_idle = frequency_change(idle_edges, windows)
    replay_change, replay_before, f_replay = frequency_change(replay_edges, windows)
    idle_cycles = cycle_frequencies(idle_edges, divided)
    drift = idle_cycles[-1] - idle_cycles[0]
    sign = measure.correction_sign(transistor["start_error_ps"] * 1e-12, top_change - idle_change)
    ratio = response_ratio(top_change, idle_change, replay_change)
    print(f"sign = {sign}")
    print(f"f_top_ghz = {f_top / 1e9:.6f}")
    print(f"f_idle_ghz = {f_idle / 1e9:.6f}")
    print(f"f_replay_ghz = {f_replay / 1e9:.6f}")
    print(f"start_offset_mhz = {(top_before - idle_before) / 1e6:.4f}")
    print(f"top_response_mhz = {(top_change - idle_change) / 1e6:.4f}")
    print(f"replay_response_mhz = {(replay_change - idle_change) / 1e6:.4f}")
    print(f"idle_drift_mhz = {drift / 1e6:.4f}")
    print(f"idle_drift_share = {abs(drift / (replay_change - idle_change)):.3f}")
    print(f"response_ratio = {ratio:.3f}")
    print(f"response = {int(response_follows(ratio))}")

    locked = count_errors == 0 and sign == 1 and check["pass"] and response_follows(ratio)
    print(f"locked = {int(locked)}")
    print(f"power_mw = {transistor['power_mw']:.2f}")
    if abs(drift) > DRIFT_SHARE * abs(replay_change - idle_change):
        print(f"# the idle drift is over {DRIFT_SHARE:.0%} of the replay's response: the start state is not calibrated")


if __name__ == "__main__":
    sys.exit(bench_main("transistor", lambda corner, arguments: transistor_bench(corner), __doc__))
