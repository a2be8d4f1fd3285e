#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet plots from the last bench runs
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import read_named  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "img"
SIM = ROOT / "build" / "signoff"


def newest(pattern):
    found = sorted(SIM.glob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"no run matches build/signoff/{pattern}: run the bench first")
    return found[-1]


def tuning_curves():
    table = np.loadtxt(newest("*/spec/vco/typical/vco_curves.txt"), skiprows=1, ndmin=2)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    for band in np.unique(table[:, 0]):
        rows = table[table[:, 0] == band]
        axes.plot(rows[:, 1], rows[:, 2], lw=0.8, color="tab:blue")
    axes.axhspan(3.20, 3.36, color="tab:green", alpha=0.12, label="output range")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Oscillator bands, typical corner (vco bench, schematic)", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(OUT / "tuning_curves.png")


def pump_curves():
    table = np.loadtxt(newest("*/spec/cp/typical/cp_curves.txt"), skiprows=1, ndmin=2)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=True)
    for column, trim in ((2, 0), (4, 32), (6, 63)):
        upper.plot(table[:, 1], table[:, column], lw=0.9, label=f"up, trim {trim}")
        upper.plot(table[:, 1], table[:, column + 1], lw=0.9, ls="--", label=f"down, trim {trim}")
        lower.plot(table[:, 1], table[:, column] - table[:, column + 1], lw=0.9, label=f"trim {trim}")
    upper.set_ylabel("current (uA)")
    upper.legend(fontsize=6, ncol=3)
    lower.set_ylabel("up - down (uA)")
    lower.set_xlabel("pump output (V)")
    upper.set_title("Compensated pump, typical corner (cp bench, extracted pump)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "pump_curves.png")


def pulsed_curves():
    table = np.loadtxt(newest("*/spec/pulse/typical/pulse_curves.txt"), skiprows=1, ndmin=2)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=True)
    for level in np.unique(table[:, 0]):
        rows = table[table[:, 0] == level]
        phase, charge = rows[:, 1], rows[:, 2]
        large = np.abs(phase) >= 0.5
        slope = np.polyfit(phase[large], charge[large], 1)[0]
        upper.plot(phase, charge, lw=0.9, label=f"out {level:.2f} V")
        lower.plot(phase, charge - charge[np.argmin(np.abs(phase))] - slope * phase, lw=0.9)
    upper.set_ylabel("charge per cycle (fC)")
    upper.legend(fontsize=7)
    lower.set_ylabel("off a straight line (fC)")
    lower.set_xlabel("phase error (ns)")
    upper.set_title("PFD and pump under pulses, typical (pulse bench, extracted pump)", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "pulsed_curves.png")


def lock_transient():
    table = read_named(newest("*/spec/loop/typical/settle/settle.txt"))
    time = table["time"] * 1e6
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    axes.plot(time, table["v(xloop.cpout)"], lw=0.5, color="tab:orange", label="pump output")
    axes.plot(time, table["v(vctrl)"], lw=0.8, color="tab:blue", label="vctrl")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Settling run, typical corner, 3.30 GHz (loop bench)", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "lock_transient.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    tuning_curves()
    pump_curves()
    pulsed_curves()
    lock_transient()


if __name__ == "__main__":
    main()
