#!/usr/bin/env python3
"""Draws the datasheet curves from the run folders of a signoff run (make plots)."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import measure  # noqa: E402

RUNS = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tausink/spec"
HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def step_plot():
    figure, (rise, fall) = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for corner in CORNERS:
        table = measure.read_table(os.path.join(RUNS, "step", corner, "step11.txt"))
        t = [x * 1e9 for x in table["time"]]
        current = [i * 1e3 for i in table["iout"]]
        rise.plot([x - 500 for x in t], current, label=corner, linewidth=1)
        fall.plot([x - 2000 for x in t], current, label=corner, linewidth=1)
    rise.set_xlim(-20, 400)
    fall.set_xlim(-20, 400)
    rise.set_title("code 2 to 31")
    fall.set_title("code 31 to 2")
    rise.set_ylabel("I(OUT) / mA")
    for axis in (rise, fall):
        axis.set_xlabel("time after the code edge / ns")
        axis.grid(alpha=0.3)
    rise.legend(fontsize=8)
    figure.suptitle("Step into the bench LED and 20 pF, speed 11 (extracted core, other blocks schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "step.png"), dpi=90)


def codes_plot():
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        table = measure.read_table(os.path.join(RUNS, "codes", corner, "codes.txt"))
        pairs = [(c, (i / (c * measure.LSB_OUT) - 1) * 100) for c, i in zip(table["code"], table["iout"]) if c >= 1]
        axis.plot([c for c, _ in pairs], [e for _, e in pairs], marker=".", label=corner, linewidth=1)
    axis.set_xlabel("code")
    axis.set_ylabel("I(OUT) / (code x 64 uA) - 1 / %")
    axis.set_title("Code error through the bench LED, no mismatch (extracted core, other blocks schematic)", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "codes.png"), dpi=90)


step_plot()
codes_plot()
