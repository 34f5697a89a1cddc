#!/usr/bin/env python3
"""Frequency at the window centre of every eighth code, for the table of what extraction moved."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model_osc  # noqa: E402
from corner import BenchError, Corner, run_deck  # noqa: E402

CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]


def centre_frequencies(points, vdd, codes=CODES):
    """Each code's tuning curve, read at the window centre."""
    count = len(model_osc.levels(vdd))
    found = {}
    for code in codes:
        rows = [points[(code, index)] for index in range(count)]
        curve = model_osc.curve([volts for _, volts, _ in rows], [hertz for hertz, _, _ in rows])
        found[code] = float(curve(vdd / 2))
    return found


def main():
    parser = argparse.ArgumentParser(description="Centre frequency of every eighth code at one corner")
    parser.add_argument("--standalone", metavar="CORNER", help="run outside signoff (tt only)")
    arguments = parser.parse_args()
    try:
        corner = Corner(arguments.standalone, bench="shift")
        state = model_osc.calibration(corner)
        text = run_deck(corner, "shift_sweep", model_osc.sweep_deck(corner, state, CODES), minutes=20)
        found = centre_frequencies(model_osc.read_points(text, CODES), corner.vdd)
    except (BenchError, ValueError, KeyError) as error:
        print(f"shift: {error}", file=sys.stderr)
        return 1
    for code, frequency in found.items():
        print(f"centre_code{code}_ghz = {frequency / 1e9:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
