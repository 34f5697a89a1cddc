#!/usr/bin/env python3
import argparse
import itertools
import math
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model_osc  # noqa: E402
from corner import BenchError, Corner, run_deck  # noqa: E402
from dropinsynth import measure  # noqa: E402

CODES = 64
BAND = (2.92e9, 3.06e9)
TARGET = 3.0e9                        # request of the temperature runs
EDGE = 0.40                           # window edge from each rail (V)
KVCO_SPAN = 0.15                      # inner levels at the centre +- this (V)
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 0.5
WINDOW_CYCLES = 3
MARGIN_CYCLES = 0.8
GUESS_ROOM = 0.9                      # runs are long enough for a frequency this far under its guess
SWEEP_ROOM = 1.0                      # MARGIN_CYCLES covers the sweep, whose guesses lie within 3 % of every point
EXTREME_GUESS = 0.85                  # codes 0 and 63 against the middle code
STRESS_SETTLE_CYCLES = 4
COLD = -40.0
HOT = 125.0
TEMPERATURE_SETTLE_CYCLES = 1.5
COLD_NEWTON = 0.0                     # at or below this temperature (C) swept points skip direct Newton
SEARCH_ERROR = 10.6e6                 # worst band-search error at the calibration level
LEAST_PUMP_SUPPLY = 20e-6             # bias, pump and amplifier in hold draw far more once started
SAVE_CHUNK = 16                       # vectors a wrdata line
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
GROUND = {"0", "gnd"}
PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))
TERMINALS = ("d", "g", "s", "b")
TERMINAL_NAMES = {"d": "drain", "g": "gate", "s": "source", "b": "body"}

# Next stages of the oscillator alone, as capacitance on each side: the small-signal input of
# div_buffer (with prescaler) and of out_buffer (13.6 fF with the serializer as its load, buffer bench), driven differentially
# at 3 GHz from the tank's common mode of 0.76 V at tt. Their conductance (under 0.1 mS) is left out.
DIV_BUFFER_INPUT = 3.5e-15
OUT_BUFFER_INPUT = 13.6e-15
R3 = 11e3                             # loop filter's R3 and C3 as the source of vctrl when alone
C3 = 0.2e-12

OSCILLATOR_LINE = "xosc tp tn vctrl_pin band0 band1 band2 band3 band4 band5 vdd_osc vss oscillator"


# POINTS AND DECKS
@dataclass
class Point:
    tag: str
    code: int
    level: float
    guess: float                      # expected frequency, sets the time step
    temp: float | None = None         # None keeps the corner's temperature
    settle: float = SETTLE_CYCLES
    record: bool = False              # write the saved nets for the stress figure
    window: int = WINDOW_CYCLES       # cycles measured
    room: float = GUESS_ROOM
    supply: float | None = None       # vdd_osc, None keeps the corner's supply
    swept: bool = False               # a point of the code sweep


# The drawn cells alone, without the band decoder, which stays a schematic of kit gates: the bench
# sets the thermometer lines from the three MSBs itself.
ALONE = """.subckt oscillator_alone tp tn vctrl band0 band1 band2 band3 band4 band5 vdd vss
xcoil tp tn vss coil
xcore tp tn vdd vss vco_core
xbank tp tn band0 band1 band2 t1 t2 t3 t4 t5 t6 t7 vdd vss cap_bank
xvaractor tp tn vctrl t1 t2 t3 t4 t5 t6 t7 vdd vss varactor_bank
{lines}
cwire_p tp vss 12f
cwire_n tn vss 12f
.ends oscillator_alone
"""
LINE_RESISTANCE = 2e3                 # output resistance of the decoder's kit gates, about


def thermometer_lines(vdd):
    lines = []
    for unit in range(1, 8):
        # A smooth step, because a hard one breaks the source stepping of the operating point
        lines += [f"bline{unit} line{unit} vss v={vdd / 2:g}*(1+tanh(20*((v(band3)+2*v(band4)+4*v(band5))/{vdd:g}-{unit - 0.5:g})))",
                  f"rline{unit} line{unit} t{unit} {LINE_RESISTANCE:g}"]
    return "\n".join(lines)


def alone_rig(corner):
    """The drawn oscillator on vdd_osc with its next stages' input capacitance, vctrl through R3 and C3."""
    vdd = corner.vdd
    lines = [f".include {ROOT}/spice/coil.spice", ALONE.format(lines=thermometer_lines(vdd)),
             f"vsupply_osc vdd_osc 0 {vdd}", "vground vss 0 0",
             f"vdrive drive 0 pwl(0 {corner.centre} 1p {corner.centre})",
             f"rthree drive vctrl {R3:g}", f"cthree vctrl vss {C3:g}",
             "vpin vctrl vctrl_pin 0"]
    lines += [f"vband{bit} band{bit} 0 0" for bit in range(6)]
    lines += [OSCILLATOR_LINE.replace(" oscillator", " oscillator_alone")]
    for side in ("tp", "tn"):
        lines += [f"cdivbuffer_{side} {side} vss {DIV_BUFFER_INPUT:g}", f"coutbuffer_{side} {side} vss {OUT_BUFFER_INPUT:g}"]
    lines += [".options method=trap"]
    return "\n".join(lines) + "\n"


def loaded_rig(corner):
    rig = model_osc.rig(corner)
    if OSCILLATOR_LINE not in rig:
        raise BenchError("the model bench's rig no longer places the oscillator as this bench expects")
    return rig


def point_deck(corner, state, circuit, points, precharges, saves=(), solver="sparse"):
    """One ngspice run over the points, each its own transient from the operating point.

    The pump node starts above the level by a precharge, because the oscillation pulls vctrl down as it
    starts. precharges maps (level, temperature) to the last corrected value; a new pair takes the value
    of the nearest level at its temperature, or else at any, and each point corrects its pair's value
    from its own residual.
    """
    saved = saved_vectors(saves)

    # At ff most operating points of the loaded rig fail direct Newton, and source stepping then takes
    # about a third of the iterations of gmin stepping, so gmin stepping is switched off.
    options = ".options noinit gminsteps=0" + (" klu" if solver == "klu" else "")
    lines = [options, ".save " + " ".join(saved), ".control", "set num_threads=1", "set wr_singlescale"]
    names = {}
    for point in points:
        key = point_key(corner, point)
        if key not in names:
            names[key] = f"precharge_{len(names)}"
            lines.append(f"let {names[key]} = {nearest_precharge(precharges, key, state['precharge']):.6f}")

    code, temp, supply, direct = None, None, corner.vdd, True
    for point in points:
        if point.code != code:
            lines.append(model_osc.code_alters(point.code, corner.vdd))
            code = point.code
        wanted = corner.temp if point.temp is None else point.temp
        if wanted != temp:
            lines.append(f"option temp={wanted:g}")
            temp = wanted
        wanted = not skips_direct_newton(point, temp)
        if wanted != direct:
            lines.append(f"option noopiter={int(not wanted)}")
            direct = wanted
        wanted = corner.vdd if point.supply is None else point.supply
        if wanted != supply:
            lines.append(f"alter vsupply_osc dc = {wanted:.5f}")
            supply = wanted
        step = 1 / (STEPS_PER_CYCLE * point.guess)
        settle = point.settle / point.guess
        stop = settle + (point.window + MARGIN_CYCLES) / (point.room * point.guess)
        precharge = names[point_key(corner, point)]
        lines += [f"let start = {point.level:.6f} + {precharge}",
                  f"alter @vdrive[pwl] = [ 0 $&start 1p {point.level:.6f} ]",
                  f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                  "let vdiff = v(tp) - v(tn)",
                  f"meas tran t_first when vdiff=0 cross=1 from={settle:.4e}",
                  f"meas tran t_last when vdiff=0 cross={2 * point.window + 1} from={settle:.4e}",
                  "meas tran vctrl_mean avg v(vctrl) from=$&t_first to=$&t_last",
                  f"let frequency = {point.window}/(t_last - t_first)",
                  f"let {precharge} = {precharge} - (vctrl_mean - {point.level:.6f})",
                  f'echo "point {point.tag} $&frequency $&vctrl_mean $&{precharge}"']
        if point.record:
            for index in range(0, len(saved), SAVE_CHUNK):
                chunk = saved[index:index + SAVE_CHUNK]
                lines.append(f"wrdata stress_{point.tag}_{index // SAVE_CHUNK}.txt {' '.join(chunk)}")
        lines.append("destroy all")
    lines.append(".endc")
    return circuit + model_osc.initial_conditions(state) + "\n".join(lines) + "\n"


def skips_direct_newton(point, temp):
    """Whether the point's operating point goes straight to source stepping.

    In the tt and ff models the kit's nfet, on with its drain near its source, makes direct Newton
    cycle at and below 0 C, and every swept point at ff spent its 100 direct iterations for nothing.
    Only swept points skip it: source stepping alone failed at code 0 of the oscillator alone at ff,
    where direct Newton converges.
    """
    return point.swept and temp <= COLD_NEWTON


def point_key(corner, point):
    return (round(point.level, 6), corner.temp if point.temp is None else point.temp)


def nearest_precharge(precharges, key, default):
    if not precharges:
        return default
    level, temp = key
    return precharges[min(precharges, key=lambda known: (known[1] != temp, abs(known[0] - level)))]


def saved_vectors(nets):
    return list(dict.fromkeys(["v(tp)", "v(tn)", "v(vctrl)"] + [f"v({net})" for net in nets]))


POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def read_points(text, tags):
    """Frequency, mean vctrl and corrected precharge of each tagged point; a missing, failed or garbled point is fatal."""
    failed = re.findall(r"(?im)^.*meas.*fail.*$", text)
    if failed:
        raise BenchError(f"a measurement failed: {failed[0]}")
    found = {}
    for match in POINT.finditer(text):
        try:
            values = tuple(float(match[index]) for index in (2, 3, 4))
        except ValueError:
            raise BenchError(f"unreadable point: {match[0]}") from None
        if not all(math.isfinite(value) for value in values) or values[0] <= 0:
            raise BenchError(f"point {match[1]} is not a measurement: {match[0]}")
        found[match[1]] = values
    missing = [tag for tag in tags if tag not in found]
    if missing:
        raise BenchError(f"no result for {len(missing)} points, first {missing[0]}")
    return {tag: found[tag] for tag in tags}


class Runner:
    """Point decks of one rig, one after another, sharing the precharge of each level from deck to deck."""

    def __init__(self, corner, state, circuit, ledger=None, solver="sparse"):
        self.corner, self.state, self.circuit, self.solver = corner, state, circuit, solver
        self.ledger = ledger if ledger is not None else Ledger()
        self.precharges = {(round(corner.centre, 6), corner.temp): state["precharge"]}

    def run(self, name, points, saves=(), minutes=30, precharges=None):
        known = dict(self.precharges if precharges is None else precharges)
        body = point_deck(self.corner, self.state, self.circuit, points, known, saves, self.solver)
        text = self.ledger.run(self.corner, name, body, minutes, len(points))
        found = read_points(text, [point.tag for point in points])
        for point in points:
            self.precharges[point_key(self.corner, point)] = found[point.tag][2]
        return {tag: values[:2] for tag, values in found.items()}


class Ledger:
    """Decks run in turn, with the CPU time of each taken from the children's usage around it."""

    def __init__(self):
        self.start = self.last = self._used()
        self.decks = []

    @staticmethod
    def _used():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def run(self, corner, name, body, minutes, points=0):
        return self.call(name, run_deck, corner, name, body, minutes=minutes, points=points)

    def call(self, name, function, *arguments, points=0, **keywords):
        result = function(*arguments, **keywords)
        now = self._used()
        self.decks.append((name, points, now - self.last))
        self.last = now
        return result

    def lines(self):
        return [f"# cpu {name}: {seconds:.1f} s" + (f", {points} points" if points else "")
                for name, points, seconds in self.decks]

    def minutes(self):
        """Children's and own processor time since the ledger began, in minutes."""
        own = resource.getrusage(resource.RUSAGE_SELF)
        return (self._used() - self.start + own.ru_utime + own.ru_stime) / 60


# NETLIST AND DEVICES
def netlist_lines(path, seen=None):
    """Lines of a SPICE file with its includes, continuations joined, lower case, comments dropped."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    return netlist_lines_from_text(text, path.parent, seen)


def netlist_lines_from_text(text, folder=Path("."), seen=None):
    seen = set() if seen is None else seen
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        include = re.match(r"(?i)\.include\s+(\S+)", line)
        if include:
            # Models are skipped: only the kit's cell libraries hold subcircuits that place devices.
            target = Path(include[1].strip("'\""))
            if not target.is_absolute():
                target = Path(folder) / target
            if "libs.tech" not in target.parts:
                lines += netlist_lines(target, seen)
            continue
        lines.append(line.lower())
    return lines


def subcircuits(lines):
    """name -> (ports, element lines) of every .subckt; a later definition of the same name is ignored."""
    found = {}
    current = None
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise BenchError(f"a .subckt without a name: {line}")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = (tokens[1], ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise BenchError("an .ends without its .subckt")
            found.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current is not None:
            current[2].append(line)
    return found


def devices(definitions, top_line):
    """Every 1.8 V MOSFET below the instance line, as (name, {d, g, s, b: net as ngspice names it})."""
    found = []

    def place(prefix, cell, mapping, depth):
        if depth > 20:
            raise BenchError(f"subcircuits nest too deep at {prefix}")
        ports, body = definitions[cell]
        for line in body:
            tokens = line.split()
            kind = tokens[0][0]
            if kind not in "xm":
                continue
            nodes = list(itertools.takewhile(lambda token: "=" not in token, tokens[1:]))
            if kind == "m":
                if len(nodes) < 5:
                    raise BenchError(f"unreadable MOSFET in {cell}: {line}")
                model, nodes = nodes[4], nodes[:4]
            else:
                if len(nodes) < 2:
                    raise BenchError(f"unreadable instance in {cell}: {line}")
                model, nodes = nodes[-1], nodes[:-1]
            name = f"{prefix}.{tokens[0]}" if prefix else tokens[0]
            nets = [net_name(prefix, mapping, node) for node in nodes]
            if MOSFET.match(model):
                if len(nets) != 4:
                    raise BenchError(f"{name}: a MOSFET with {len(nets)} terminals")
                found.append((name, dict(zip(TERMINALS, nets))))
            elif kind == "x" and model in definitions:
                child_ports = definitions[model][0]
                if len(child_ports) != len(nets):
                    raise BenchError(f"{name}: {len(nets)} nets for the {len(child_ports)} ports of {model}")
                place(name, model, dict(zip(child_ports, nets)), depth + 1)

    tokens = top_line.lower().split()
    cell, nets = tokens[-1], tokens[1:-1]
    if cell not in definitions:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    if len(definitions[cell][0]) != len(nets):
        raise BenchError(f"{len(nets)} nets for the {len(definitions[cell][0])} ports of {cell}")
    place(tokens[0], cell, dict(zip(definitions[cell][0], nets)), 0)
    if not found:
        raise BenchError(f"no 1.8 V MOSFET under {cell}")
    return found


def net_name(prefix, mapping, node):
    if node in GROUND:
        return "0"
    if node in mapping:
        return mapping[node]
    return f"{prefix}.{node}" if prefix else node


def oscillator_devices(corner):
    lines = netlist_lines(ROOT / "spice" / "oscillator.spice") + netlist_lines(corner.netlist)
    return devices(subcircuits(lines), OSCILLATOR_LINE)


def stress(device_list, waves):
    """Largest voltage across any terminal pair of any device: (volts, device, pair).

    waves maps each net to its samples on one time base; the ground net may be left out.
    """
    if not device_list:
        raise ValueError("no devices")
    worst = (-1.0, None, None)
    for name, nets in device_list:
        for first, second in PAIRS:
            try:
                difference = wave(waves, nets[first]) - wave(waves, nets[second])
            except KeyError as missing:
                raise ValueError(f"no waveform of net {missing} of {name}") from None
            if np.ndim(difference) == 0:
                peak = abs(float(difference))
            else:
                if difference.size == 0 or not np.all(np.isfinite(difference)):
                    raise ValueError(f"waveforms of {name} are empty or not finite")
                peak = float(np.max(np.abs(difference)))
            if peak > worst[0]:
                worst = (peak, name, f"{first}{second}")
    return worst


def wave(waves, net):
    if net == "0" and net not in waves:
        return 0.0
    return np.asarray(waves[net], dtype=float)


def steady_cycle(time, vdiff):
    """Start and end of the last whole cycle of the differential tank voltage."""
    rises = measure.crossings(time, vdiff, 0.0, "rise")
    if rises.size < 2:
        raise ValueError("fewer than two rising crossings, so no whole cycle")
    return float(rises[-2]), float(rises[-1])


def read_stress(folder, tag, saved):
    """Waveforms of the saved nets over the last whole cycle of a recorded point."""
    vectors = saved_vectors(saved)
    waves = {}
    for index in range(0, len(vectors), SAVE_CHUNK):
        chunk = vectors[index:index + SAVE_CHUNK]
        data = measure.read_wrdata(Path(folder) / f"stress_{tag}_{index // SAVE_CHUNK}.txt", chunk)
        waves.update({name: data[name] for name in chunk})
    time = waves["v(tp)"][0]
    start, stop = steady_cycle(time, waves["v(tp)"][1] - waves["v(tn)"][1])
    inside = (time >= start) & (time <= stop)
    return {name[2:-1]: values[inside] for name, (_, values) in waves.items()}


# TUNING FIGURES
def predicted_centres(anchors):
    """Centre frequency of every code from a few (code, frequency) anchors: 1/f^2 quadratic in the code."""
    codes = np.array([code for code, _ in anchors], dtype=float)
    frequencies = np.array([frequency for _, frequency in anchors], dtype=float)
    if codes.size < 2 or np.any(frequencies <= 0):
        raise ValueError("need at least two anchors with positive frequencies")
    fit = np.polyfit(codes, frequencies ** -2.0, min(2, codes.size - 1))
    values = np.polyval(fit, np.arange(CODES))
    if np.any(values <= 0):
        raise ValueError("the anchors give no physical curve")
    return values ** -0.5


def span_to_measure(centres, band=BAND, margin=1):
    """First and last code to sweep: those predicted in the band, widened by margin either side."""
    centres = np.asarray(centres, dtype=float)
    inside = np.flatnonzero((centres >= band[0]) & (centres <= band[1]))
    if inside.size == 0:
        nearest = int(np.argmin(np.minimum(abs(centres - band[0]), abs(centres - band[1]))))
        inside = np.array([nearest])
    return max(int(inside.min()) - margin, 0), min(int(inside.max()) + margin, centres.size - 1)


def bracket_gaps(codes, centres, band=BAND):
    """(extend below, extend above): whether the codes in use may reach past the swept codes."""
    first, last = centres[0], centres[-1]
    below = codes[0] > 0 and band[0] <= first <= band[1]
    above = codes[-1] < CODES - 1 and band[0] <= last <= band[1]
    return below, above


def reach(end, inner, band=BAND):
    """Codes to add past a swept end that lies in the band: one, or two if the next code may lie in it too.

    The next code's centre is taken one measured step past the end, and the band is widened by half a step.
    """
    step = end - inner
    if step == 0:
        raise ValueError("two adjacent codes give the same frequency")
    following = end + step
    return 2 if band[0] - abs(step) / 2 <= following <= band[1] + abs(step) / 2 else 1


def code_range(spline, vdd, samples=41):
    grid = np.linspace(EDGE, vdd - EDGE, samples)
    values = spline(grid)
    return float(values.min()), float(values.max())


def tuning_figures(curves, vdd):
    """Figures over the codes in use from each swept code's tuning spline (code -> spline)."""
    codes = sorted(curves)
    if any(second - first != 1 for first, second in zip(codes, codes[1:])):
        raise ValueError("the swept codes are not contiguous")
    centre = vdd / 2
    centres = [float(curves[code](centre)) for code in codes]
    used = [codes[index] for index in model_osc.codes_in_use(centres)]

    ranges = {code: code_range(curves[code], vdd) for code in used}
    overlaps = [min(ranges[code][1], ranges[code + 1][1]) - max(ranges[code][0], ranges[code + 1][0])
                for code in used[:-1] if code + 1 in ranges]
    if not overlaps:
        raise ValueError("fewer than two adjacent codes in use")
    kvco = np.array([float(curves[code](centre, 1)) for code in used])
    steps = np.array([float(curves[code + 1](centre) - curves[code](centre)) for code in used[:-1]])
    if np.any(steps == 0):
        raise ValueError("two adjacent codes give the same frequency")
    return {"codes_in_use": len(used), "first_code": used[0], "last_code": used[-1],
            "overlap_mhz": min(overlaps) / 1e6,
            "kvco_mean_mhz_per_v": float(kvco.mean()) / 1e6, "kvco_spread_pct": model_osc.spread_pct(kvco),
            "step_mhz": abs(float(steps.mean())) / 1e6, "step_spread_pct": model_osc.spread_pct(steps)}


def edge_frequency(low_point, high_point, target):
    """Frequency at target along the line through two (vctrl, frequency) points."""
    (v1, f1), (v2, f2) = low_point, high_point
    if v1 == v2:
        raise ValueError("the two points share a control voltage")
    return f1 + (f2 - f1) / (v2 - v1) * (target - v1)


def coverage(low, high, overlap, band=BAND):
    """Least margin (Hz) by which the bank covers the band."""
    return min(band[0] - low, high - band[1], overlap)


# TEMPERATURE HOLD
def lock_point(voltages, frequencies, request):
    """vctrl at which a code's curve, piecewise linear through its points, gives the request.

    Only segments whose slope has the sign of the whole curve can hold lock, and of several crossings the
    one nearest the middle of the points is taken. Past the points the curve is extended along the secant
    from its middle point to the end that the request lies beyond, since the flat ends of the varactors'
    curve would otherwise push an unreachable lock point far out.
    """
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.ndim != 1 or voltages.size < 3 or voltages.size != frequencies.size:
        raise ValueError("need at least three paired points")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies))):
        raise ValueError("points must be finite")
    request = measure._number(request, "request")
    order = np.argsort(voltages)
    voltages, frequencies = voltages[order], frequencies[order]
    if np.any(np.diff(voltages) <= 0):
        raise ValueError("two points share a control voltage")
    sign = np.sign(frequencies[-1] - frequencies[0])
    if sign == 0:
        raise ValueError("the curve has no slope end to end")
    middle = voltages.size // 2

    found = []
    for index in range(voltages.size - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if np.sign(high - low) != sign or not min(low, high) <= request <= max(low, high):
            continue
        share = (request - low) / (high - low)
        found.append(voltages[index] + share * (voltages[index + 1] - voltages[index]))
    if found:
        return float(min(found, key=lambda vctrl: abs(vctrl - voltages[middle])))

    end = -1 if (request - frequencies[middle]) * sign > 0 else 0
    secant = (frequencies[end] - frequencies[middle]) / (voltages[end] - voltages[middle])
    if secant * sign <= 0:
        raise ValueError("the curve turns back between its middle and its end")
    return float(voltages[end] + (request - frequencies[end]) / secant)


def window_margin(vctrl, vdd):
    """Least distance (V) from vctrl to the window's edges, negative outside."""
    return min(vctrl - EDGE, vdd - EDGE - vctrl)


def worst_search_error(voltages, frequencies, chosen, vdd):
    """Smaller window margin (V) of the two requests a search error either side of the chosen code's frequency.

    The drift to the other temperature can be within the measurement's noise, so its sign does not pick
    the side: both are judged. Returns the margin and the request that gives it.
    """
    margins = [(window_margin(lock_point(voltages, frequencies, request), vdd), request)
               for request in (chosen - SEARCH_ERROR, chosen + SEARCH_ERROR)]
    return min(margins)


def nearest_code(code, frequency, step, target=TARGET):
    if step == 0:
        raise ValueError("zero step")
    return int(min(max(code + round((target - frequency) / step), 0), CODES - 1))


# START-UP AND CALIBRATION LEVEL
def startup_deck(corner):
    """AC probe into the tank, and a copy of the core held at the tank's common mode, at two temperatures."""
    high = corner.vdd - EDGE
    body = loaded_rig(corner) + f"""
iprobe tn tp dc 0 ac 1
vsupply_copy vdd_copy 0 {corner.vdd}
vcopy_p copy_p 0 dc {corner.centre} ac 0.5
vcopy_n copy_n 0 dc {corner.centre} ac 0.5 180
xcopy copy_p copy_n vdd_copy vss vco_core
.control
set num_threads=1
{model_osc.code_alters(CODES - 1, corner.vdd)}
alter @vdrive[pwl] = [ 0 {high:.5f} 1p {high:.5f} ]
"""
    # At ff the corner is itself the cold end, so one run gives both figures.
    runs = {corner.temp: ["startup_gain"]}
    runs.setdefault(COLD, []).append("startup_gain_cold")
    for temp, names in runs.items():
        body += f"""option temp={temp:g}
op
let common = (v(tp) + v(tn))/2
alter vcopy_p dc = common
alter vcopy_n dc = common
ac lin 301 1.5g 4.5g
let y_tank = 1/(v(tp)-v(tn))
let y_core = (i(vcopy_n)-i(vcopy_p))/2
let y_im = imag(y_tank)
let y_re = real(y_tank)
let core_re = real(y_core)
meas ac f_small when y_im=0 cross=1
meas ac g_total find y_re at=f_small
meas ac g_core find core_re at=f_small
let loop_gain = -g_core/(g_total-g_core)
"""
        for name in names:
            body += f"""echo "{name} = $&loop_gain"
echo "{name}_hz = $&f_small"
"""
        body += """destroy all
"""
    return body + ".endc\n"


def level_deck(corner):
    """The pump in hold 1 with its bias and filter, DC at both ends of the temperature range."""
    body = f"""
vsupply vdd 0 {corner.vdd}
vlow low 0 0
vhigh high 0 {corner.vdd}
xbias low iref iref_cml vdd 0 bias
xdiode iref_cml iref_cml vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=4 m=4
xpump low high low high pump high low low iref vdd 0 charge_pump
xfilter pump vctrl 0 loop_filter
.control
set num_threads=1
"""
    for name, temp in (("level_cold", COLD), ("level_hot", HOT)):
        body += f"""option temp={temp:g}
op
let level = v(vctrl)
let supply = -i(vsupply)
echo "{name} = $&level"
echo "{name}_supply = $&supply"
destroy all
"""
    return body + ".endc\n"


def calibration_levels(text):
    """Calibration levels from the level deck's log; a bias that did not start is fatal."""
    found = model_osc.figures(text, ["level_cold", "level_hot", "level_cold_supply", "level_hot_supply"])
    for name in ("level_cold", "level_hot"):
        if found[f"{name}_supply"] < LEAST_PUMP_SUPPLY:
            raise BenchError(f"{name}: the bias and pump draw {found[name + '_supply'] * 1e6:.1f} uA, so the bias did not start")
    return {name: found[name] for name in ("level_cold", "level_hot")}


# BENCH
def extremes(runner, saves=(), record=False):
    """Codes 0 and 63 at both window edges, recorded for the stress figure; warm-up points set the precharge."""
    corner, state = runner.corner, runner.state
    low_edge, high_edge = EDGE, corner.vdd - EDGE
    guess = EXTREME_GUESS * state["frequency"]
    points = [Point(f"w{side}", 0, level, guess) for side, level in (("lo", low_edge), ("hi", high_edge))]
    points += [Point(f"c{code}e{side}", code, level, guess, settle=STRESS_SETTLE_CYCLES if record else SETTLE_CYCLES,
                     record=record)
               for code in (0, CODES - 1) for side, level in (("lo", low_edge), ("hi", high_edge))]
    found = runner.run("osc_extremes", points, saves)

    # Frequency falls as vctrl rises and as the code rises, but both ends are taken whichever way it runs.
    ends = {}
    for code in (0, CODES - 1):
        pair = [found[f"c{code}e{side}"][::-1] for side in ("lo", "hi")]
        ends[code] = [edge_frequency(*pair, level) for level in (low_edge, high_edge)]
    values = [value for pair in ends.values() for value in pair]
    anchors = [(0, float(np.mean(ends[0]))), (32, state["frequency"]), (CODES - 1, float(np.mean(ends[CODES - 1])))]
    tags = [tag for tag in found if not tag.startswith("w")]
    return min(values), max(values), predicted_centres(anchors), tags


def code_points(codes, levels, predicted):
    return [Point(f"k{code}l{index}", code, level, float(predicted[code]), room=SWEEP_ROOM, swept=True)
            for code in codes for index, level in enumerate(levels)]


def sweep_codes(runner, predicted, precharges=None):
    """The codes predicted in use, and more until the swept codes bracket the codes in use.

    precharges, if given, replace the runner's own for the first sweep.
    """
    corner = runner.corner
    centre = corner.centre
    levels = sweep_levels(corner.vdd)
    first, last = span_to_measure(predicted)
    measured = {}
    for attempt in range(3):
        wanted = [code for code in range(first, last + 1) if code not in measured]
        values = runner.run(f"osc_codes_{attempt}", code_points(wanted, levels, predicted),
                            precharges=precharges if attempt == 0 else None)
        for code in wanted:
            rows = [values[f"k{code}l{index}"] for index in range(len(levels))]
            measured[code] = model_osc.curve([volts for _, volts in rows], [hertz for hertz, _ in rows])
        codes = sorted(measured)
        centres = [float(measured[code](centre)) for code in codes]
        below, above = bracket_gaps(codes, centres)
        if not (below or above):
            return measured
        if below:
            first = max(first - reach(centres[0], centres[1]), 0)
        if above:
            last = min(last + reach(centres[-1], centres[-2]), CODES - 1)
    raise BenchError("the codes in use still reach past the swept codes after three sweeps")


def sweep_levels(vdd):
    centre = vdd / 2
    return [EDGE, centre - KVCO_SPAN, centre + KVCO_SPAN, vdd - EDGE]


def temperature_hold(runner, levels, code, step, report):
    """Code chosen at each end of the range at its calibration level, then its lock point at the other end."""
    corner = runner.corner
    level = {COLD: levels["level_cold"], HOT: levels["level_hot"]}
    # The guess already lies under every frequency of these runs, so no further room is left.
    guess = GUESS_ROOM * TARGET
    first = [Point(f"{name}{int(temp)}", code, level[temp], guess, temp=temp, settle=TEMPERATURE_SETTLE_CYCLES, room=1)
             for temp in (COLD, HOT) for name in ("w", "t")]
    found = runner.run("osc_temperature_0", first)
    chosen = {temp: nearest_code(code, found[f"t{int(temp)}"][0], step) for temp in (COLD, HOT)}

    sweep = [corner.vdd - 0.30, corner.vdd - 0.50, corner.centre, 0.50, 0.30]
    points = []
    for temp, other in ((COLD, HOT), (HOT, COLD)):
        points += [Point(f"s{int(temp)}", chosen[temp], level[temp], guess, temp=temp, settle=TEMPERATURE_SETTLE_CYCLES,
                         room=1)]
        points += [Point(f"r{int(temp)}l{index}", chosen[temp], value, guess, temp=other, settle=TEMPERATURE_SETTLE_CYCLES,
                         room=1)
                   for index, value in enumerate(sweep)]
    found = runner.run("osc_temperature_1", points)

    margins = {}
    for temp, other, name in ((COLD, HOT, "cold_to_hot"), (HOT, COLD, "hot_to_cold")):
        chosen_frequency = found[f"s{int(temp)}"][0]
        rows = [found[f"r{int(temp)}l{index}"] for index in range(len(sweep))]
        voltages, frequencies = [volts for _, volts in rows], [hertz for hertz, _ in rows]
        margin, request = worst_search_error(voltages, frequencies, chosen_frequency, corner.vdd)
        margins[name] = margin * 1e3
        report(f"# {name}: code {chosen[temp]} gives {chosen_frequency / 1e9:.5f} GHz at {level[temp]:.4f} V and {temp:g} C, "
               f"worst request {request / 1e9:.5f} GHz, lock point {lock_point(voltages, frequencies, request):.4f} V "
               f"at {other:g} C")
    return margins


def main_bench(corner):
    ledger = Ledger()
    circuit = loaded_rig(corner)
    device_list = oscillator_devices(corner)
    saves = sorted({net for _, nets in device_list for net in nets.values() if net != "0"})
    print(f"# oscillator at {corner.name}: {len(device_list)} 1.8 V MOSFETs on {len(saves)} nets, loaded by "
          "its next stages, vctrl through R3 and C3")

    # Calibration levels and the calibration run
    levels = calibration_levels(ledger.run(corner, "osc_level", level_deck(corner), minutes=5))
    state = ledger.call("osc_calibration", model_osc.calibration, corner)

    # KLU only on the loaded rig: on the oscillator alone at ff it made source stepping fail at code 0.
    runner = Runner(corner, state, circuit, ledger, solver="klu")
    low, high, predicted, recorded = extremes(runner, saves, record=True)

    # Temperature runs from the predicted code nearest the target, then the code sweep. The sweep
    # starts from the precharges that the extremes left: at ss and ff the corner's own temperature
    # is one end of the temperature runs, and their precharges moved the first swept code's landing
    # enough to shift kvco_spread_pct at ff by half a point.
    code = int(np.argmin(abs(predicted - TARGET)))
    step = float(predicted[min(code + 1, CODES - 1)] - predicted[max(code - 1, 0)]) / 2
    after_extremes = dict(runner.precharges)
    notes = []
    margins = temperature_hold(runner, levels, code, step, notes.append)
    curves = sweep_codes(runner, predicted, after_extremes)
    figures = tuning_figures(curves, corner.vdd)

    worst = (-1.0, None, None, None)
    for tag in recorded:
        volts, device, pair = stress(device_list, read_stress(corner.folder, tag, saves))
        if volts > worst[0]:
            worst = (volts, device, pair, tag)

    print(f"# calibration level {levels['level_cold']:.4f} V at {COLD:g} C and {levels['level_hot']:.4f} V at {HOT:g} C")
    for line in notes:
        print(line)
    print(f"# stress_device {worst[1]}, {TERMINAL_NAMES[worst[2][0]]} to {TERMINAL_NAMES[worst[2][1]]}, "
          f"code {worst[3][1:].split('e')[0]} at the {'low' if worst[3].endswith('lo') else 'high'} window edge")
    print(f"low_ghz = {low / 1e9:.5f}")
    print(f"high_ghz = {high / 1e9:.5f}")
    for name in ("codes_in_use", "first_code", "last_code", "overlap_mhz", "kvco_mean_mhz_per_v",
                 "kvco_spread_pct", "step_mhz", "step_spread_pct"):
        print(f"{name} = {figures[name]:.5g}")
    print(f"stress_max_v = {worst[0]:.4f}")
    print(f"drift_margin_cold_to_hot_mv = {margins['cold_to_hot']:.1f}")
    print(f"drift_margin_hot_to_cold_mv = {margins['hot_to_cold']:.1f}")
    print(f"drift_margin_mv = {min(margins.values()):.1f}")
    for line in ledger.lines():
        print(line)
    print(f"cpu_minutes = {ledger.minutes():.2f}")


def startup_bench(corner):
    ledger = Ledger()
    startup = model_osc.figures(ledger.run(corner, "osc_startup", startup_deck(corner), minutes=5),
                                ["startup_gain", "startup_gain_cold"])
    print(f"# start-up loop gain at code {CODES - 1}, vctrl at the high window edge, at {corner.temp:g} C and {COLD:g} C")
    print(f"startup_gain = {startup['startup_gain']:.4g}")
    print(f"startup_gain_cold = {startup['startup_gain_cold']:.4g}")
    for line in ledger.lines():
        print(line)
    print(f"cpu_minutes = {ledger.minutes():.2f}")


def coverage_bench(corner):
    ledger = Ledger()
    circuit = alone_rig(corner)
    state = ledger.call("osc_calibration", model_osc.calibration, corner, circuit)
    runner = Runner(corner, state, circuit, ledger)
    low, high, predicted, _ = extremes(runner)
    figures = tuning_figures(sweep_codes(runner, predicted), corner.vdd)

    print(f"# oscillator alone at {corner.name}: next stages as {DIV_BUFFER_INPUT * 1e15:g} fF and "
          f"{OUT_BUFFER_INPUT * 1e15:g} fF a side, vctrl through R3 and C3")
    print(f"low_ghz = {low / 1e9:.5f}")
    print(f"high_ghz = {high / 1e9:.5f}")
    for name in ("codes_in_use", "overlap_mhz", "kvco_mean_mhz_per_v", "kvco_spread_pct", "step_mhz"):
        print(f"{name} = {figures[name]:.5g}")
    print(f"coverage_mhz = {coverage(low, high, figures['overlap_mhz'] * 1e6) / 1e6:.2f}")
    for line in ledger.lines():
        print(line)
    print(f"cpu_minutes = {ledger.minutes():.2f}")


def main():
    parser = argparse.ArgumentParser(description="Oscillator bench at one corner")
    parser.add_argument("mode", nargs="?", default="loaded", choices=["loaded", "startup", "coverage"])
    parser.add_argument("--standalone", metavar="CORNER", help="run outside signoff (tt only)")
    arguments = parser.parse_args()
    try:
        corner = Corner(arguments.standalone, bench="oscbench")
        if arguments.mode == "coverage":
            coverage_bench(corner)
        elif arguments.mode == "startup":
            startup_bench(corner)
        else:
            main_bench(corner)
    except (BenchError, ValueError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
