#!/usr/bin/env python3
"""Plots a channel run: the input, vout and the values read in the valid windows."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.post import Run  # noqa: E402
from measure.waves import load  # noqa: E402
from measure.post import COLUMNS  # noqa: E402


def main(folder, output):
    path = Path(folder) / "waves.txt"
    waves = load(path, COLUMNS)
    run = Run(path)
    figure, axis = plt.subplots(figsize=(8, 3.6), dpi=100)
    time = waves["time"] * 1e6
    axis.plot(time, waves["stimulus"], color="0.6", lw=0.8, label="input")
    axis.plot(time, waves["vout"], color="tab:blue", lw=0.6, label="vout")
    axis.plot(run.reads * 1e6, run.outputs, "o", ms=3, color="tab:red", label="vout read in valid")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_ylim(waves["vref"].max() - 0.2, waves["vref"].max() + 0.7)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
