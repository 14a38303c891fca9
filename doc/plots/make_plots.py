#!/usr/bin/env python3
"""Writes the datasheet's PNG plots from the typical rf and top runs under build/benches (make plots)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import sim  # noqa: E402

HERE = Path(__file__).resolve().parent


def s21_plot(folder):
    frequency, (s11, s21, _, s22) = sim.read_complex_table(folder / "sp_wide.txt", 4)
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for values, name in ((s21, "S21"), (s11, "S11"), (s22, "S22")):
        axis.plot(frequency / 1e9, measure.db(values), label=name)
    fine, (notch,) = sim.read_complex_table(folder / "sp_notch.txt", 1)
    axis.plot(fine / 1e9, measure.db(notch), color="C0")
    axis.axvline(5.8, color="grey", lw=0.6)
    axis.axvline(7.3, color="grey", lw=0.6)
    axis.set(xscale="log", xlabel="frequency (GHz)", ylabel="dB", ylim=(-50, 25),
             title="S-parameters at the locked code, typical, schematic")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(HERE / "sparameters_typ.png")


def transient_plot(folder):
    table = sim.read_table(folder / "top.txt")
    time, rfout, done, _, trap, kick = table.T[:6]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    upper.plot(time * 1e9, trap * 1e3, lw=0.4)
    upper.set(ylabel="v(a) - v(b) (mV)", title="Cold start, calibration and tones, typical, schematic")
    lower.plot(time * 1e9, done, label="cal_done")
    lower.plot(time * 1e9, kick, label="kick", lw=0.6)
    lower.plot(time * 1e9, rfout * 10 + 0.6, label="rfout x10 + 0.6 V", lw=0.4)
    lower.set(xlabel="time (ns)", ylabel="V")
    lower.legend(loc="upper left", fontsize=7)
    for axis in (upper, lower):
        axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "top_typ.png")


if __name__ == "__main__":
    s21_plot(ROOT / "build/benches/rf/typ")
    transient_plot(ROOT / "build/benches/top/typ")
