#!/usr/bin/env python3
"""Fail a leaf netlist that is not one .subckt of its cell or that has a pin left unconnected."""
import re
import sys
from pathlib import Path


def problems(text, cell):
    found = []
    heads = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    if heads != [cell]:
        found.append(f"expected one .subckt {cell}, found {heads or 'none'}")
    if not re.search(r"(?im)^\.ends\b", text):
        found.append("no .ends")
    # xschem names a net that has no label net1, net2 ...: a pin that touches no label
    unnamed = sorted(set(re.findall(r"(?<![\w.])net\d+\b", text)))
    if unnamed:
        found.append("unlabelled nets " + " ".join(unnamed))
    return found


if __name__ == "__main__":
    path, cell = Path(sys.argv[1]), sys.argv[2]
    if not path.is_file():
        sys.exit(f"{path}: no netlist")
    errors = problems(path.read_text(), cell)
    for error in errors:
        print(f"{path}: {error}", file=sys.stderr)
    sys.exit(1 if errors else 0)
