#!/usr/bin/env python3
"""Device bench: nfet_01v8_lvt instances in the netlists of every cell other than the prescaler and the core."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from corner import cpu_minutes  # noqa: E402

LVT_NFET = "sky130_fd_pr__nfet_01v8_lvt"
SPEED_CELLS = ("prescaler", "vco_core")     # where the specification lets the prescaler or the core have it


class DeviceError(RuntimeError):
    pass


def subcircuits(text, source):
    """{name: instance lines} of every .subckt in a netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise DeviceError(f"{source}: .subckt inside {name} or without a name")
            name = words[1]
            if name in found:
                raise DeviceError(f"{source}: {name} defined twice")
            found[name] = []
        elif keyword == ".ends":
            if name is None:
                raise DeviceError(f"{source}: .ends without .subckt")
            name = None
        elif name is not None and not keyword.startswith("."):
            found[name].append(words)
    if name is not None:
        raise DeviceError(f"{source}: {name} has no .ends")
    if not found:
        raise DeviceError(f"{source}: no .subckt")
    return found


def lvt_nfets(instances):
    """Names of the instances whose model is the lvt nfet."""
    return [words[0] for words in instances if LVT_NFET in words[1:]]


def count_outside(netlists):
    """{cell: lvt nfet instance names} for every cell not in SPEED_CELLS, from {source: text}."""
    cells = {}
    for source, text in netlists.items():
        for name, instances in subcircuits(text, source).items():
            if name in cells:
                raise DeviceError(f"{source}: {name} is also defined elsewhere")
            cells[name] = lvt_nfets(instances)
    return {name: devices for name, devices in cells.items() if name not in SPEED_CELLS}


def project_netlists(root=ROOT):
    """The netlist of every schematic, which must exist, and the hand-written levels above them."""
    schematics = sorted((root / "xschem").glob("*.sch"))
    if not schematics:
        raise DeviceError(f"{root / 'xschem'}: no schematics")
    paths = [root / "build/xschem" / f"{path.stem}.spice" for path in schematics]
    paths += sorted((root / "spice").glob("*.spice"))
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise DeviceError("no netlist " + " ".join(missing))
    return {str(path.relative_to(root)): path.read_text(errors="replace") for path in paths}


def main():
    try:
        outside = count_outside(project_netlists())
    except (DeviceError, OSError) as error:
        print(f"device bench failed: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)
        return 1
    for name, devices in sorted(outside.items()):
        if devices:
            print(f"# {name}: {len(devices)} lvt nfet ({' '.join(devices)})")
    print(f"# cells read: {len(outside)} besides {' and '.join(SPEED_CELLS)}")
    print(f"lvt_nfet_outside = {sum(len(devices) for devices in outside.values())}")
    print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
