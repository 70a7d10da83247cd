#!/usr/bin/env python3
"""Plots f against code from tune bench runs: plot_tuning.py OUT.png CORNER=RUN_FOLDER[@CODE_START_S] ..."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lucai import bench_tune, measure  # noqa: E402


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for pair in argv[1:]:
        corner, folder = pair.split("=", 1)
        folder, _, start = folder.partition("@")
        start = float(start) if start else bench_tune.CODE_START_S
        data = measure.read_wrdata(Path(folder) / "tune.dat")
        f = bench_tune.code_frequencies(data["time"], data["v(yp)"] - data["v(yn)"], start=start)
        axes.plot(range(32), f / 1e6, marker="o", markersize=3, label=corner)
    axes.axhline(660, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(540, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(600, color="black", linewidth=0.6)
    axes.set_xlabel("code")
    axes.set_ylabel("f (MHz), extracted core, transient")
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[0])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
