import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
XSCHEM = ROOT / "xschem"

# Kit defaults, kept so the netlist carries junction areas
JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
SUPPLIES = "VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__"
PORT_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}

# LAYOUT
COLUMNS = 4
COLUMN_PITCH = 900
ROW_PITCH = 250
SECTION_GAP = 100


def kit_library():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "xschem"


def xschem_library():
    candidates = []
    if os.environ.get("XSCHEM_SHAREDIR"):
        candidates.append(Path(os.environ["XSCHEM_SHAREDIR"]) / "xschem_library")
    binary = shutil.which("xschem")
    if binary:
        candidates.append(Path(binary).resolve().parents[1] / "share" / "xschem" / "xschem_library")
    candidates += [Path("/usr/local/share/xschem/xschem_library"), Path("/usr/share/xschem/xschem_library")]
    for folder in candidates:
        if (folder / "devices" / "lab_pin.sym").is_file():
            return folder
    raise FileNotFoundError("xschem's devices library was not found")


# Sizes are written as given, so 3.0 stays 3.0 and a string such as "46.60" is kept
def number(value):
    return value if isinstance(value, str) else str(value)


def coordinate(value):
    return int(value) if float(value).is_integer() else value


_pin_cache = {}


def symbol_pins(symbol):
    if symbol not in _pin_cache:
        library = xschem_library() if symbol.startswith("devices/") else kit_library()
        pins = {}
        for line in (library / symbol).read_text().splitlines():
            if line.startswith("B 5 "):
                fields = line.split()
                x = (float(fields[2]) + float(fields[4])) / 2
                y = (float(fields[3]) + float(fields[5])) / 2
                pins[re.search(r"name=([^ }]+)", line).group(1)] = (coordinate(x), coordinate(y))
        if not pins:
            raise ValueError(f"{symbol}: no pins found")
        _pin_cache[symbol] = pins
    return _pin_cache[symbol]


class Schematic:
    def __init__(self, cell, source, ports):
        self.cell = cell
        self.source = Path(source).resolve().relative_to(ROOT).as_posix()
        self.ports = list(ports)
        self.notes = []
        self.elements = []
        self.names = set()
        self.column = 0
        self.y = 0
        self.labels = 0
        self.occupied = {}
        for name, direction in self.ports:
            if direction not in PORT_SYMBOLS:
                raise ValueError(f"{cell}: port {name} has direction {direction}, not in/out/inout")

    # DEVICES
    def nfet(self, name, d, g, s, b="vss", *, W, L, nf=1, mult=1, model="nfet_01v8", reason=None):
        self._mos(name, model, dict(D=d, G=g, S=s, B=b), W, L, nf, mult, reason)

    def pfet(self, name, d, g, s, b="vdd", *, W, L, nf=1, mult=1, model="pfet_01v8", reason=None):
        self._mos(name, model, dict(D=d, G=g, S=s, B=b), W, L, nf, mult, reason)

    def mim(self, name, top, bottom, *, W, L, MF=1, reason=None):
        attributes = (f"name={name} model=cap_mim_m3_1 W={number(W)} L={number(L)} MF={number(MF)} "
                      "spiceprefix=X")
        self._place(name, "sky130_fd_pr/cap_mim_m3_1.sym", attributes, dict(c0=top, c1=bottom), reason)

    def res(self, name, p, m, b="vss", *, L, model="res_high_po_0p35", mult=1, reason=None):
        if not model.startswith("res_high_po_"):
            raise ValueError(f"{name}: {model} is not a high-resistance poly resistor")
        attributes = f"name={name} L={number(L)} model={model} spiceprefix=X mult={number(mult)}"
        self._place(name, f"sky130_fd_pr/{model}.sym", attributes, dict(P=p, M=m, B=b), reason)

    def wire_load(self, name, net, value, ground="vss", *, reason=None):
        if reason and "wire-load estimate" not in reason:
            raise ValueError(f"{name}: a wire load must say it is a wire-load estimate")
        attributes = f'name={name} m=1 value={number(value)} footprint=1206 device="ceramic capacitor"'
        self._place(name, "devices/capa.sym", attributes, dict(p=net, m=ground), reason)

    def gate(self, name, kind, *, reason=None, **pins):
        attributes = f"name={name} {SUPPLIES}"
        self._place(name, f"sky130_stdcells/{kind}.sym", attributes, pins, reason)

    # TEXT
    def section(self, title):
        if self.column:
            self._next_row()
        if self.elements:
            self.y += SECTION_GAP
        self.elements.append(f"T {{{title.upper()}}} 0 {self.y - 130} 0 0 0.3 0.3 {{}}")

    def note(self, text):
        self.notes.append(text)

    # WRITING
    def _mos(self, name, model, pins, W, L, nf, mult, reason):
        attributes = (f"name={name} L={number(L)} W={number(W)} nf={number(nf)} mult={number(mult)} "
                      f"{JUNCTIONS} model={model} spiceprefix=X")
        self._place(name, f"sky130_fd_pr/{model}.sym", attributes, pins, reason)

    def _place(self, name, symbol, attributes, connections, reason):
        if not reason or not reason.strip():
            raise ValueError(f"{self.cell}: {name} has no reason for its size")
        if name in self.names:
            raise ValueError(f"{self.cell}: {name} is placed twice")
        pins = symbol_pins(symbol)
        if set(connections) != set(pins):
            raise ValueError(f"{self.cell}: {name} connects {sorted(connections)}, "
                             f"{symbol} has pins {sorted(pins)}")
        self.names.add(name)

        x = self.column * COLUMN_PITCH
        y = self.y
        self.elements.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, (dx, dy) in pins.items():
            # A second label on the same point would short two nets without any warning from xschem
            point = (x + dx, y + dy)
            if point in self.occupied:
                raise ValueError(f"{self.cell}: {name}.{pin} lands on the label of {self.occupied[point]}")
            self.occupied[point] = f"{name}.{pin}"
            self.labels += 1
            flip = 1 if dx > 0 else 0
            self.elements.append(f"C {{devices/lab_pin.sym}} {coordinate(x + dx)} {coordinate(y + dy)} "
                                 f"0 {flip} {{name=l{self.labels} lab={connections[pin]}}}")
        right = max(dx for dx, _ in pins.values())
        self.elements.append(f"T {{{reason}}} {coordinate(x + right + 100)} {coordinate(y - 10)} 0 0 0.2 0.2 {{}}")

        self.column += 1
        if self.column == COLUMNS:
            self._next_row()

    def _next_row(self):
        self.column = 0
        self.y += ROW_PITCH

    def text(self):
        lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        lines.append(f"T {{Generated by {self.source}. Edit the description there, not this schematic.}} "
                     f"-400 -300 0 0 0.3 0.3 {{}}")
        for index, text in enumerate(self.notes):
            lines.append(f"T {{{text}}} -400 {-240 + 30 * index} 0 0 0.2 0.2 {{}}")
        for index, (name, direction) in enumerate(self.ports):
            lines.append(f"C {{devices/{PORT_SYMBOLS[direction]}.sym}} -400 {40 * index} 0 0 "
                         f"{{name=p{index + 1} lab={name}}}")
        lines += self.elements
        return "\n".join(lines) + "\n"

    def write(self, folder=XSCHEM):
        path = Path(folder) / f"{self.cell}.sch"
        path.write_text(self.text())
        return path


# Rewrites the cells into xschem/, or into the folder named on the command line
def main(*cells):
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else XSCHEM
    folder.mkdir(parents=True, exist_ok=True)
    for build in cells:
        print(build().write(folder))
