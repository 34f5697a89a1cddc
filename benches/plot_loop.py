#!/usr/bin/env python3
"""Plots of the settling run's vctrl and phase error, and of a transistor-run waveform."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from dropinsynth import measure  # noqa: E402
from settling import SETTLING_VECTORS  # noqa: E402
from transistor import TRANSISTOR_VECTORS  # noqa: E402


def settling_plot(folder, label, output, vdd):
    data = measure.read_wrdata(folder / "settling.txt", SETTLING_VECTORS)
    reference = measure.crossings(*data["v(ref)"], vdd / 2, "rise")
    divided = measure.crossings(*data["v(fdiv)"], vdd / 2, "rise")
    errors = measure.phase_errors(reference, divided)
    time, vctrl = data["v(vctrl)"]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(time * 1e6, vctrl, lw=0.6)
    top.set_ylabel("vctrl (V)")
    bottom.plot(divided[:len(errors)] * 1e6, errors * 1e12, ".", ms=1.5, label="transistor PFD and pump")
    step = folder / "model_step.txt"
    if step.exists():
        modelled = np.loadtxt(step)
        bottom.plot(modelled[:, 0] * 1e6, modelled[:, 1] * 1e12, ".", ms=1.0, color="C3", label="model, same step")
        bottom.legend(fontsize=7, loc="upper right")
    bottom.axhline(1000, color="gray", lw=0.5, ls="--")
    bottom.axhline(-1000, color="gray", lw=0.5, ls="--")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"Settling run, N = 30.25 ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def transistor_plot(folder, label, output, vdd):
    names = ["v(ref)", "v(fdiv)", "pump_current"]
    data = measure.read_wrdata(folder / "transistor.txt", TRANSISTOR_VECTORS)
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    for axis, name, unit, scale in zip(axes, names, ["V", "V", "uA"], [1, 1, 1e6]):
        time, value = data[name]
        axis.plot(time * 1e9, value * scale, lw=0.6)
        axis.set_ylabel(f"{name.replace('pump_current', 'pump')} ({unit})", fontsize=8)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"Transistor run, N = 30 ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("settling", type=Path, help="the settling bench's run folder")
    parser.add_argument("transistor", type=Path, help="the transistor bench's run folder")
    parser.add_argument("--label", required=True, help="the run that made the data, printed on each plot")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()
    settling_plot(args.settling, args.label, ROOT / "doc" / "loop_settling.png", args.vdd)
    transistor_plot(args.transistor, args.label, ROOT / "doc" / "loop_transistor.png", args.vdd)


if __name__ == "__main__":
    main()
