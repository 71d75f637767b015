#!/usr/bin/env python3
"""Draws the datasheet curves from the run folders of a signoff run and of the
extra runs named in doc/datasheet.rst (speeds, iv)."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import measure  # noqa: E402

RUNS = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tausink/spec"
SPEEDS = sys.argv[2] if len(sys.argv) > 2 else "build/speeds/spec"
IV = sys.argv[3] if len(sys.argv) > 3 else "build/iv_run/spec"
HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def finish(figure, axes, name, legend=True):
    for axis in axes:
        axis.grid(alpha=0.3)
    if legend:
        axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, f"{name}.png"), dpi=90)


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
    finish(figure, [axis], "codes")


def speeds_plot():
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for speed in (3, 2, 1, 0):
        folder = os.path.join(SPEEDS, "step", f"tt_speed_{speed}.0")
        table = measure.read_table(os.path.join(folder, "step11.txt"))
        t = [x * 1e9 - 500 for x in table["time"]]
        axis.plot(t, [i * 1e3 for i in table["iout"]], label=f"speed {speed >> 1}{speed & 1}", linewidth=1)
    axis.set_xlim(-20, 1000)
    axis.set_xlabel("time after the code edge / ns")
    axis.set_ylabel("I(OUT) / mA")
    axis.set_title("Code 2 to 31 at the four speed settings, tt (extracted core)", fontsize=10)
    finish(figure, [axis], "speeds")


def copy_plot():
    figure, (low, high) = plt.subplots(1, 2, figsize=(9, 3.2), sharey=True)
    for position, corner in enumerate(CORNERS):
        errors = {4: [], 31: []}
        for sample in range(1, 31):
            table = measure.read_table(os.path.join(RUNS, "copy", f"{corner}_sample_{sample}", "copy.txt"))
            for code, current in zip(table["code"], table["iout"]):
                errors[int(code)].append((current / (code * measure.LSB_OUT) - 1) * 100)
        for axis, code in ((low, 4), (high, 31)):
            axis.plot(errors[code], [position] * 30, "|", markersize=12)
    for axis, code in ((low, 4), (high, 31)):
        axis.axvline(-3, color="k", linewidth=0.8)
        axis.axvline(3, color="k", linewidth=0.8)
        axis.set_xlabel(f"copy error at code {code} / %")
        axis.grid(alpha=0.3)
    low.set_yticks(range(len(CORNERS)))
    low.set_yticklabels(CORNERS)
    figure.suptitle("Copy error of the 30 mismatch seeds, OUT at 1.0 V (extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "copy.png"), dpi=90)


def iv_plot():
    table = measure.read_table(os.path.join(IV, "iv", "tt", "iv.txt"))
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(table["vout"], [i * 1e3 for i in table["iout"]], marker=".", linewidth=1)
    axis.set_xlabel("V(OUT) / V")
    axis.set_ylabel("I(OUT) / mA")
    axis.set_title("Output characteristic at code 31, tt (extracted core)", fontsize=10)
    finish(figure, [axis], "iv", legend=False)


def wake_plot():
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        table = measure.read_table(os.path.join(RUNS, "wake", corner, "wake.txt"))
        t = [x * 1e9 - 5000 for x in table["time"]]
        axis.plot(t, [i * 1e3 for i in table["iout"]], label=corner, linewidth=1)
    axis.set_xlim(-100, 1500)
    axis.set_xlabel("time after EN rises / ns")
    axis.set_ylabel("I(OUT) / mA")
    axis.set_title("Wake at code 31 into the bench LED (extracted core)", fontsize=10)
    finish(figure, [axis], "wake")


step_plot()
codes_plot()
copy_plot()
wake_plot()
speeds_plot()
iv_plot()
