#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_plot.py  phase noise by source from a model bench run
# ----------------------------------------------------------------------------
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][0] != "frequency_hz":
        raise ValueError(f"{path}: not a phase_noise.csv of the model bench")
    names = rows[0][1:]
    data = np.array(rows[1:], dtype=float)
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser(description="plot the model bench's phase noise by source")
    parser.add_argument("csv", help="phase_noise.csv in the bench's run folder")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", default=str(ROOT / "doc/img/phase_noise_sources.png"))
    args = parser.parse_args()
    f, sources = read(args.csv)
    total = sum(sources.values())
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=90)
    for name, density in sources.items():
        axes.semilogx(f, 10 * np.log10(np.maximum(density / 2, 1e-30)), linewidth=1, label=name)
    axes.semilogx(f, 10 * np.log10(total / 2), color="black", linewidth=1.6, label="sum (estimate)")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -80)
    axes.set_xlim(f[0], f[-1])
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    if args.title:
        axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"noise plot failed: {error}", file=sys.stderr)
        sys.exit(1)
