#!/usr/bin/env python3
import argparse
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LINE = re.compile(r"^code\s+(\d+)\s+f_low\s*=\s*(\S+)\s+f_mid\s*=\s*(\S+)\s+f_high\s*=\s*(\S+)\s+"
                  r"kvco_mhz_v\s*=\s*(\S+)\s*$")


def read_sweep(path):
    codes = {}
    with open(path) as handle:
        for text in handle:
            match = LINE.match(text.strip())
            if not match:
                continue
            code = int(match.group(1))
            try:
                values = [float(match.group(index)) for index in range(2, 6)]
            except ValueError:
                raise SystemExit(f"{path}: unreadable figures for code {code}")
            codes[code] = values
    missing = [code for code in range(64) if code not in codes]
    if missing:
        raise SystemExit(f"{path}: no tuning figures for codes {missing[:8]}{' ...' if len(missing) > 8 else ''}")
    return codes


def main():
    parser = argparse.ArgumentParser(description="Tuning curves of the oscillator's 64 codes from an osc_sweep log")
    parser.add_argument("log", help="run.log of benches/osc_sweep.sp")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the run, V")
    parser.add_argument("--run", default="osc_sweep, tt (1.8 V, 25 C)", help="run named on the plot")
    arguments = parser.parse_args()

    codes = read_sweep(arguments.log)
    window = [0.40, arguments.vdd / 2, arguments.vdd - 0.40]

    # TUNING CURVES
    figure, (curves, gain) = plt.subplots(1, 2, figsize=(7.0, 3.6), dpi=80,
                                          gridspec_kw={"width_ratios": [3, 2]})
    colours = plt.get_cmap("viridis")
    for code in range(64):
        f_low, f_mid, f_high, _ = codes[code]
        curves.plot(window, [f_high, f_mid, f_low], color=colours(code / 63), linewidth=0.8)
    curves.axhspan(2.92, 3.06, color="grey", alpha=0.2, linewidth=0)
    curves.set_xlabel("vctrl (V)")
    curves.set_ylabel("frequency (GHz)")
    curves.set_title("64 codes, 0 at the top", fontsize=9)
    curves.grid(True, linewidth=0.3)

    # KVCO AT THE WINDOW CENTRE
    gain.plot(range(64), [codes[code][3] for code in range(64)], marker=".", linewidth=0.6, markersize=3)
    gain.set_xlabel("code")
    gain.set_ylabel("|Kvco| at vdd/2 (MHz/V)")
    gain.grid(True, linewidth=0.3)

    figure.text(0.01, 0.01, f"{arguments.run}, schematic", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
