import argparse
import os
import re
import resource
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["pfd", "charge_pump", "loop_filter", "bias", "lock_window", "vco_core", "cap_bank", "band_decoder",
         "varactor_bank", "div_buffer", "prescaler", "main_counter", "swallow_counter",
         "cal_counter", "out_buffer"]
# Schematics built of kit cells. signoff supplies the kit cells, extracted, and these levels above them
# are included here, since a cell that signoff netlists would hide its children's layout.
ABOVE_KIT = ["pfd", "charge_pump", "lock_window", "band_decoder", "main_counter", "swallow_counter", "cal_counter"]


class BenchError(Exception):
    pass


# CORNER
class Corner:
    """The corner signoff gives a command bench, or the typical corner outside signoff."""

    def __init__(self, standalone=None, bench="loop"):
        if standalone:
            self.name = standalone
            self.vdd = {"tt": 1.8}.get(self.name)
            self.temp = 25
            if self.vdd is None:
                raise BenchError(f"standalone runs serve only the typical corner, not {self.name}; use signoff sim")
            self.folder = ROOT / "build" / bench / self.name
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(
                f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                f".temp {self.temp}\n.param vdd={self.vdd}\n")
            self.netlist = self.folder / "cells.spice"
            parts = [Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]
            parts += [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS]
            missing = [str(part) for part in parts if not part.is_file()]
            if missing:
                raise BenchError("missing netlists: " + " ".join(missing))
            self.netlist.write_text("".join(f".include {part}\n" for part in parts))
        else:
            names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
            absent = [name for name in names if not os.environ.get(name)]
            if absent:
                raise BenchError("not run by signoff and no --standalone corner: " + " ".join(absent))
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            parts = [Path(os.environ["SIGNOFF_NETLIST"])]
            parts += [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in ABOVE_KIT]
            missing = [str(part) for part in parts if not part.is_file()]
            if missing:
                raise BenchError("missing netlists: " + " ".join(missing))
            self.netlist = self.folder / "netlist.spice"
            self.netlist.write_text("".join(f".include {part}\n" for part in parts))

    @property
    def centre(self):
        return self.vdd / 2


# NEXT STAGES OF THE TANK
# The prescaler hangs off the divider buffer's output, so in the oscillator's own runs it stands as its
# small-signal clock input (21 fF at ck, 1.06 V, tt). At ff code 16 the frequency came out the same to
# six digits with and without it, and a point costs less than half.
PRESCALER_INPUT = 21e-15
SERIALIZER_LOAD = 25e-15               # serializer clock input per side, 24.7 and 24.0 fF on its own bench at tt


def tank_loads():
    """Bias, divider buffer with the prescaler's input, output buffer with the serializer's input."""
    return "\n".join(["xbias vss vdd iref_cml vdd vss bias",
                      "xdivbuffer tp tn ck vdd vss div_buffer",
                      f"cprescaler_input ck vss {PRESCALER_INPUT}",
                      "xbuffer tp tn iref_cml clk_out clk_outb vdd vss out_buffer",
                      f"cserializer clk_out vss {SERIALIZER_LOAD}",
                      f"cserializerb clk_outb vss {SERIALIZER_LOAD}"]) + "\n"


# CPU
def cpu_minutes():
    """Processor time of this process and of every child it has waited for, user and system (min)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# NGSPICE
def cpu_limit(minutes):
    """Run in the child: ngspice is stopped by SIGXCPU once it has used this much processor time."""
    seconds = int(minutes * 60)
    return lambda: resource.setrlimit(resource.RLIMIT_CPU, (seconds, seconds + 30))


def start_deck(corner, name, body, minutes=20):
    """Write one deck in the corner's folder and start ngspice on it, limited to minutes of CPU time.

    The limit counts the run's own processor time, so a loaded machine slows the run without failing it.
    """
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(f"{name}\n.include {corner.header}\n.include {corner.netlist}\n{body}\n.end\n")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=corner.folder, stdin=subprocess.DEVNULL,
                               stdout=log.open("w"), stderr=subprocess.STDOUT, preexec_fn=cpu_limit(minutes))
    return name, process, log, minutes


def finish_deck(started):
    """Wait for a deck and return its log; any simulator failure, or a measurement outside its run, is fatal."""
    name, process, log, minutes = started
    process.wait()
    if process.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise BenchError(f"{name}: ngspice used over {minutes} minutes of CPU time and was stopped")
    text = log.read_text(errors="replace")
    fatal = re.findall(r"(?im)^.*(?:error|fatal|singular matrix|timestep too small|aborted).*$", text)
    fatal = [line for line in fatal if not re.search(r"(?i)reltol|warning", line)]
    if process.returncode != 0 or fatal:
        raise BenchError(f"{name}: ngspice failed (exit {process.returncode}): {'; '.join(fatal[:3])} (see {log})")
    deck = log.with_suffix(".sp")
    try:
        problems = window_problems(deck.read_text(errors="replace"), text)
    except OSError as error:
        raise BenchError(f"{name}: cannot check its measurement windows: {error}") from None
    if problems:
        raise BenchError(f"{name}: {'; '.join(problems[:3])} (see {deck} and {log})")
    return text


def run_deck(corner, name, body, minutes=20):
    return finish_deck(start_deck(corner, name, body, minutes))


# MEASUREMENT WINDOWS
# ngspice clips an avg or integ window that runs past the end of the run, or returns 0 for one
# that starts after it, and says no more than "from = nan". A vector slice past its end is
# clipped with a warning only. Every window is therefore checked against its analysis here.
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
            "t": 1e12, "mil": 25.4e-6}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$", re.I)
BOUNDS = ("from", "to", "at", "td")
CROSSING = ("when", "trig", "targ")


def spice_number(token):
    """A SPICE number with its scale suffix (29n, 1.5meg, 2e-9), or None."""
    found = NUMBER.match(token.strip())
    if not found:
        return None
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def _deck_lines(deck):
    """Deck lines without comments, continuations joined, "key = value" closed up."""
    lines = []
    for line in deck.splitlines():
        line = re.split(r"\s;|\$ |//", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def window_problems(deck, log):
    """Measurement windows of a deck that do not lie inside their run, or cannot be checked, as messages."""
    problems = []

    # Window reports in the log
    for found in re.finditer(r"(?im)^\s*(\w+)\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)", log):
        name, start, stop = found.group(1), spice_number(found.group(2)), spice_number(found.group(3))
        if start is None or stop is None or start > stop:
            problems.append(f"measurement {name} ran from {found.group(2)} to {found.group(3)}, outside its run")
    for found in re.finditer(r"(?im)^.*(?:out of interval|(?:upper|lower) limit \S+ should be).*$", log):
        problems.append(f"window outside its run: {found.group(0).strip()}")

    # Values the log prints and the deck sets
    known = {}
    for found in re.finditer(r"(?m)^\s*(\w+)\s*=\s*(\S+)", log):
        value = spice_number(found.group(2))
        if value is not None:
            known[found.group(1).lower()] = value
    failed = {found.group(1).lower() for found in re.finditer(r"(?im)^\s*\.?meas\w*\s+\w+\s+(\w+).*failed", log)}

    # Each measurement against the analysis before it
    spans = {}
    measured = set()
    for line in _deck_lines(deck):
        words = line.split()
        command = words[0].lower().lstrip(".")
        if command == "tran" and len(words) >= 3:
            stop = _resolve(words[2], measured, known)
            start = 0.0 if len(words) < 4 or words[3].lower() == "uic" else _resolve(words[3], measured, known)
            spans["tran"] = tuple(value if isinstance(value, float) else None for value in (start, stop)) + (line,)
        elif command == "set" and len(words) == 2 and "=" in words[1]:
            key, _, text = words[1].partition("=")
            value = spice_number(text.strip("'\""))
            if value is not None:
                known["$" + key.lower()] = value
        elif command == "ac" and len(words) >= 5:
            spans["ac"] = (spice_number(words[3]), spice_number(words[4]), line)
        elif command in ("meas", "measure") and len(words) >= 3:
            analysis, name = words[1].lower(), words[2].lower()
            crossing = any(word.lower() in CROSSING for word in words[3:])
            span = spans.get(analysis)
            for word in words[3:]:
                key, _, text = word.partition("=")
                if key.lower() not in BOUNDS or not text:
                    continue
                value = _resolve(text, measured, known)
                if value is True:
                    continue
                if value is None:
                    if not crossing or name in failed:
                        problems.append(f"measurement {name}: {key}={text} cannot be checked against its run")
                    continue
                if span is None or span[0] is None or span[1] is None:
                    problems.append(f"measurement {name}: no {analysis} run of known length before it")
                    continue
                if not span[0] <= value <= span[1] * (1 + 1e-9):
                    problems.append(f"measurement {name}: {key}={text} lies outside its run ({span[2]})")
            measured.add(name)
    return problems


def _resolve(token, measured, known):
    """A window bound as a number; True for another measurement's result, which lies in the run; None if unknown."""
    token = token.strip("'\"")
    value = spice_number(token)
    if value is not None:
        return value
    if re.fullmatch(r"\$\w+", token):
        return known.get(token.lower())
    name = token[2:] if token.startswith("$&") else token
    if not re.fullmatch(r"\w+", name):
        return None
    if name.lower() in measured:
        return True
    return known.get(name.lower())


# CPU TIME OF A DECK
# Each deck ends by printing the kernel's count of its ngspice process, because rusage gives
# elapsed time in this ngspice build and reads high on a loaded machine.
DECK_CPU = re.compile(r"^ngspice CPU time \(seconds\): ([0-9]+\.[0-9]+)$", re.M)


def deck_cpu_seconds(log):
    """User and system CPU seconds of one deck's run from its log; a missing or repeated line is an error."""
    found = DECK_CPU.findall(log)
    if len(found) != 1:
        raise BenchError(f"expected one ngspice CPU time line, found {len(found)}")
    return float(found[0])


# COMMAND LINE
def bench_main(name, bench, description, options=()):
    """Run bench(corner, arguments) at signoff's corner or a standalone one; cpu_minutes is printed last either way.

    options are (flag, keywords) pairs for argparse beside --standalone.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--standalone", metavar="CORNER", help="run outside signoff at this corner (tt only)")
    for flag, keywords in options:
        parser.add_argument(flag, **keywords)
    arguments = parser.parse_args()
    try:
        bench(Corner(arguments.standalone, bench=name), arguments)
    except (BenchError, ValueError, subprocess.CalledProcessError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)
    return 0
