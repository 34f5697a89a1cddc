"""Time-domain model of the synthesizer's analog side, stepped once per reference cycle."""
import bisect
import json
import math
from pathlib import Path

import numpy as np
from scipy.linalg import expm

CODES = 64
FREF = 100e6
EDGE_MARGIN = 0.40              # hold levels 2 and 3 sit this far inside the rails (V)
RESET_RATIO = (7, 2)            # the modulator's reset value, P and S

# HOLD AMPLIFIER
# Fitted to the pump node of the bias, pump and filter at tt released from pd with
# the filter at 0 V (5.6 mV rms over 16 us): the bias and amplifier start 0.51 us
# after pd falls, the held level then slews at 3.1 V/us, and the amplifier and its
# transmission gate leave 1.36 kOhm in series with R2.
HOLD_START_S = 0.51e-6
HOLD_SLEW_V_PER_S = 3.1e6
HOLD_OUTPUT_OHM = 1.36e3
RIPPLE_CYCLES = 1               # cal_count settles this many reference cycles after its last edge


class PlantError(ValueError):
    pass


# PARAMETERS
def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlantError(f"{where} is not a finite number: {value!r}")
    return float(value)


def _positive(value, where):
    number = _number(value, where)
    if number <= 0:
        raise PlantError(f"{where} must be positive, got {number}")
    return number


def _section(data, key, where="parameters"):
    if not isinstance(data, dict) or key not in data:
        raise PlantError(f"{where} has no key {key!r}")
    return data[key]


def load_parameters(source):
    """Check a parameter set (a dict, or the path of a JSON file) and return it in a clean form."""
    if isinstance(source, (str, Path)):
        try:
            source = json.loads(Path(source).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise PlantError(f"cannot read plant parameters from {source}: {error}") from error

    corner = _section(source, "corner")
    if not isinstance(corner, str) or not corner:
        raise PlantError(f"corner must be a name, got {corner!r}")
    vdd = _positive(_section(source, "vdd"), "vdd")

    oscillator = _section(source, "oscillator")
    volts = _section(oscillator, "vctrl_v", "oscillator")
    table = _section(oscillator, "frequency_hz", "oscillator")
    varactor = _section(oscillator, "varactor_farad", "oscillator")
    if not isinstance(volts, list) or len(volts) < 2:
        raise PlantError("oscillator.vctrl_v needs at least two points")
    volts = [_number(v, "oscillator.vctrl_v") for v in volts]
    if any(b <= a for a, b in zip(volts, volts[1:])):
        raise PlantError("oscillator.vctrl_v must rise strictly")
    if not isinstance(table, list) or len(table) != CODES:
        raise PlantError(f"oscillator.frequency_hz needs {CODES} rows, one a code")
    frequencies = []
    for code, row in enumerate(table):
        if not isinstance(row, list) or len(row) != len(volts):
            raise PlantError(f"oscillator.frequency_hz[{code}] needs {len(volts)} values")
        frequencies.append([_positive(f, f"oscillator.frequency_hz[{code}]") for f in row])
    if not isinstance(varactor, list) or len(varactor) != CODES:
        raise PlantError(f"oscillator.varactor_farad needs {CODES} values")
    varactor = [_positive(c, f"oscillator.varactor_farad[{code}]") for code, c in enumerate(varactor)]

    pump = _section(source, "pump")
    filt = _section(source, "filter")
    clean = {
        "corner": corner,
        "vdd": vdd,
        "oscillator": {"vctrl_v": volts, "frequency_hz": frequencies, "varactor_farad": varactor},
        "pump": {"icp_a": _positive(_section(pump, "icp_a", "pump"), "pump.icp_a")},
        "filter": {key: _positive(_section(filt, key, "filter"), f"filter.{key}")
                   for key in ("c1_f", "r2_ohm", "c2_f", "r3_ohm", "c3_f")},
    }
    return clean


def prescaler_edges(p, s, cycles):
    """Prescaler edges in the first `cycles` oscillator cycles of a divided count of 4P + S."""
    if cycles < 5 * s:
        return int(cycles // 5)
    return min(p, s + int((cycles - 5 * s) // 4))


class Plant:
    """Oscillator, divider, calibration counter, PFD, pump, filter and lock window of one loop.

    step() advances one reference period, from one falling edge of the reference to the next,
    with the controls the logic set at the rising edge before. The reference's rising edge lies
    in the middle of the period. It returns the divided edges of the period (seconds after its
    start), cal_count and in_window.
    """

    def __init__(self, parameters, window=1e-9, fref=FREF, start_phase=0.0, hold_start=HOLD_START_S,
                 hold_slew=HOLD_SLEW_V_PER_S, hold_output=HOLD_OUTPUT_OHM, ripple_cycles=RIPPLE_CYCLES):
        self.parameters = load_parameters(parameters)
        self.vdd = self.parameters["vdd"]
        self.period = 1.0 / fref
        self.half = self.period / 2
        self.window = window
        self.icp = self.parameters["pump"]["icp_a"]
        self.volts = self.parameters["oscillator"]["vctrl_v"]
        self.table = self.parameters["oscillator"]["frequency_hz"]
        self.varactor = self.parameters["oscillator"]["varactor_farad"]
        filt = self.parameters["filter"]
        self.c1, self.r2, self.c2 = filt["c1_f"], filt["r2_ohm"], filt["c2_f"]
        self.r3, self.c3 = filt["r3_ohm"], filt["c3_f"]
        self._matrices = {}

        # hold amplifier: off until hold_start after pd falls, then its output slews
        self.hold_start = hold_start
        self.hold_step = hold_slew * self.half
        self.hold_share = self.r2 / (self.r2 + hold_output)
        self.hold_decay = math.exp(-self.half / ((self.r2 + hold_output) * self.c2))
        self.powered_for = 0.0
        self.driven = None             # the amplifier's output level while it drives the pump node

        # analog state: pump node, zero capacitor, vctrl
        self.node = [0.0, 0.0, 0.0]
        self.time = 0.0
        self.offset_hz = 0.0           # added to the oscillator, for drift and steps in benches
        self.pump_scale = 1.0

        # divider and counters
        self.p, self.s = RESET_RATIO
        self.count_phase = start_phase * (4 * self.p + self.s)   # oscillator cycles into the count
        self.prescaler_total = 0
        self.gate_open = False
        self.gate_start = 0
        self.cal_count = 0
        self.ripple = [0] * (ripple_cycles + 1)    # counter values, oldest first

        # PFD: +1 UP, -1 DN, 0 idle, and when the present pulse began
        self.pfd_state = 0
        self.pfd_start = 0.0
        self.loop_was_closed = False
        self.release_phase = None      # divided edge placed this long after the reference at release
        self.release_offset_hz = 0.0
        self.phase_errors = []         # divided edge nearest each reference edge, minus it (seconds)

    # OSCILLATOR
    def frequency(self, code, vctrl):
        volts, row = self.volts, self.table[code]
        vctrl = min(max(vctrl, volts[0]), volts[-1])
        index = min(max(bisect.bisect_right(volts, vctrl) - 1, 0), len(volts) - 2)
        share = (vctrl - volts[index]) / (volts[index + 1] - volts[index])
        return row[index] + share * (row[index + 1] - row[index]) + self.offset_hz

    def hold_level(self, hold):
        return {1: self.vdd / 2, 2: EDGE_MARGIN, 3: self.vdd - EDGE_MARGIN}[hold]

    @property
    def vctrl(self):
        return self.node[2]

    # FILTER
    def _filter(self, code):
        """Transition and integral matrices of the free filter over half a period, per code."""
        if code not in self._matrices:
            cb = self.c3 + self.varactor[code]
            g2, g3 = 1 / self.r2, 1 / self.r3
            a = np.array([[-(g2 + g3) / self.c1, g2 / self.c1, g3 / self.c1],
                          [g2 / self.c2, -g2 / self.c2, 0.0],
                          [g3 / cb, 0.0, -g3 / cb]])
            augmented = np.zeros((6, 6))
            augmented[:3, :3] = a
            augmented[:3, 3:] = np.eye(3)
            exponential = expm(augmented * self.half)
            transition = [value for row in exponential[:3, :3].tolist() for value in row]
            average = (exponential[2, 3:] / self.half).tolist()     # mean of vctrl over the step
            tau2 = self.r2 * self.c2
            tau3 = self.r3 * cb
            self._matrices[code] = (transition, average, math.exp(-self.half / tau2),
                                    math.exp(-self.half / tau3),
                                    tau3 / self.half * (1 - math.exp(-self.half / tau3)))
        return self._matrices[code]

    def _advance_filter(self, code, hold_level):
        """Advance the filter half a period and return the mean vctrl over it."""
        transition, average, decay2, decay3, mean3 = self._filter(code)
        a, m, b = self.node
        if hold_level is not None:
            # The amplifier's output slews to the level, C2 charges through R2 and the
            # amplifier's own resistance, and vctrl follows the pump node through R3.
            if self.driven is None:
                self.driven = a
            self.driven += min(max(hold_level - self.driven, -self.hold_step), self.hold_step)
            driven = self.driven
            m = driven + (m - driven) * self.hold_decay
            a = m + (driven - m) * self.hold_share
            mean = a + (b - a) * mean3
            self.node = [a, m, a + (b - a) * decay3]
            return mean
        self.driven = None
        mean = average[0] * a + average[1] * m + average[2] * b
        t = transition
        self.node = [t[0] * a + t[1] * m + t[2] * b, t[3] * a + t[4] * m + t[5] * b,
                     t[6] * a + t[7] * m + t[8] * b]
        return mean

    def _inject(self, charge):
        a = self.node[0] + charge / self.c1
        self.node[0] = min(max(a, 0.0), self.vdd)

    # DIVIDER
    def _run_oscillator(self, start, frequency, moduli, edges, counting):
        """Run the oscillator half a period; append divided edges with their times."""
        cycles = frequency * self.half
        p, s = self.p, self.s
        while True:
            modulus = 4 * p + s
            if self.count_phase + cycles < modulus:
                before = prescaler_edges(p, s, self.count_phase)
                self.count_phase += cycles
                if counting:
                    self.prescaler_total += prescaler_edges(p, s, self.count_phase) - before
                break
            used = modulus - self.count_phase
            if counting:
                self.prescaler_total += p - prescaler_edges(p, s, self.count_phase)
            start += used / frequency
            cycles -= used
            edges.append(start)
            self.count_phase = 0.0
            p, s = moduli            # the divider loads the moduli at the start of its count
        self.p, self.s = p, s

    # PFD AND PUMP
    def _pfd(self, events, step_start, step_end):
        """Run the PFD over one half period; return the charge into the pump node and the longest pulse."""
        charge = 0.0
        longest = 0.0
        cursor = step_start
        for time, kind in events:
            if self.pfd_state:
                charge -= self.pfd_state * (time - cursor)
            cursor = time
            if kind == "ref":
                if self.pfd_state == -1:
                    longest = max(longest, time - self.pfd_start)
                    self.pfd_state = 0
                elif self.pfd_state == 0:
                    self.pfd_state, self.pfd_start = 1, time
            else:
                if self.pfd_state == 1:
                    longest = max(longest, time - self.pfd_start)
                    self.pfd_state = 0
                elif self.pfd_state == 0:
                    self.pfd_state, self.pfd_start = -1, time
        if self.pfd_state:
            charge -= self.pfd_state * (step_end - cursor)
            longest = max(longest, step_end - self.pfd_start)
        return charge * self.icp * self.pump_scale, longest

    # ONE REFERENCE PERIOD
    def step(self, band, hold, cal_gate, pump_en, pd, div_p, div_s):
        """Advance one period with the given controls; return (fdiv edges, cal_count, in_window)."""
        if not 0 <= band < CODES:
            raise PlantError(f"band {band} out of range")
        moduli = (div_p, div_s)
        if div_p < 1 or div_s > div_p:
            raise PlantError(f"the divider cannot count with P = {div_p}, S = {div_s}")
        self.powered_for = 0.0 if pd else self.powered_for + self.period
        amplifier_on = self.powered_for > self.hold_start
        hold_level = self.hold_level(hold) if hold and amplifier_on else None
        closed = hold == 0 and pump_en and not pd
        counting = not pd

        # Counter: cleared when the gate opens, static while it is closed.
        if cal_gate and not self.gate_open:
            self.gate_start = self.prescaler_total
        self.gate_open = bool(cal_gate)

        if closed and not self.loop_was_closed:
            self._release(band)
        self.loop_was_closed = closed

        start = self.time
        reference = start + self.half
        edges = []
        longest = 0.0
        for step_start in (start, reference):
            mean = self._advance_filter(band, hold_level)
            frequency = self.frequency(band, mean)
            found = []
            self._run_oscillator(step_start, frequency, moduli, found, counting)
            events = [(time, "div") for time in found]
            if step_start == reference:
                events.insert(0, (reference, "ref"))
            charge, pulse = self._pfd(events, step_start, step_start + self.half)
            longest = max(longest, pulse)
            if closed:
                self._inject(charge)
            edges.extend(found)

        self.phase_errors.append(self.nearest_error(edges, reference))
        self.time = start + self.period
        if self.gate_open:
            self.ripple.append((self.prescaler_total - self.gate_start) & 0x7FF)
        else:
            self.ripple.append(self.ripple[-1])
        self.ripple.pop(0)
        self.cal_count = self.ripple[0]
        in_window = longest < self.window
        return [time - start for time in edges], self.cal_count, in_window

    @staticmethod
    def nearest_error(edges, reference):
        if not edges:
            return None
        return min((time - reference for time in edges), key=abs)

    def _release(self, band):
        """Loop closes: apply the bench's frequency shift and, if set, place the next divided edge."""
        self.offset_hz += self.release_offset_hz
        self.pfd_state = 0
        if self.release_phase is not None:
            modulus = 4 * self.p + self.s
            delay = max(self.half + self.release_phase, 1e-12)
            frequency = self.frequency(band, self.vctrl)
            self.count_phase = max(modulus - delay * frequency, 0.0)
