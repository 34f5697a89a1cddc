import os
import re
import resource
import signal
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["pfd", "charge_pump", "loop_filter", "bias", "lock_window", "vco_core", "cap_bank", "band_decoder",
         "varactor_bank", "div_buffer", "prescaler", "main_counter", "swallow_counter",
         "cal_counter", "out_buffer"]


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
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])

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


# NGSPICE
def _cpu_limit(minutes):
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
                               stdout=log.open("w"), stderr=subprocess.STDOUT, preexec_fn=_cpu_limit(minutes))
    return name, process, log, minutes


def finish_deck(started):
    """Wait for a deck and return its log; any simulator failure is fatal."""
    name, process, log, minutes = started
    process.wait()
    if process.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise BenchError(f"{name}: ngspice used over {minutes} minutes of CPU time and was stopped")
    text = log.read_text(errors="replace")
    fatal = re.findall(r"(?im)^.*(?:error|fatal|singular matrix|timestep too small|aborted).*$", text)
    fatal = [line for line in fatal if not re.search(r"(?i)reltol|warning", line)]
    if process.returncode != 0 or fatal:
        raise BenchError(f"{name}: ngspice failed (exit {process.returncode}): {'; '.join(fatal[:3])} (see {log})")
    return text


def run_deck(corner, name, body, minutes=20):
    return finish_deck(start_deck(corner, name, body, minutes))
