#!/usr/bin/env python3
"""Writes the datasheet's PNG plots from the rf and top runs and the code sweep record (make plots)."""

import argparse
import re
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
SIGNOFF_RUNS = ROOT / "build/signoff/ratnotch/spec"
HAND_RUNS = ROOT / "build/benches"


def run_folder(bench, given):
    """The typical run of a bench: given, else signoff's (extracted qcell), else the hand-run one (schematic)."""
    for folder in ([Path(given)] if given else [SIGNOFF_RUNS / bench / "typ", HAND_RUNS / bench / "typ"]):
        if folder.is_dir():
            return folder
    sys.exit(f"no typical run of {bench}: run make signoff or make {bench}, or name the folder")


def source(folder):
    return "extracted qcell" if "signoff" in folder.parts else "schematic"


def saved(figure, name):
    figure.tight_layout()
    figure.savefig(HERE / name)
    plt.close(figure)


def s_parameter_plot(folder):
    frequency, (s11, s21, _, s22) = sim.read_complex_table(folder / "sp_wide.txt", 4)
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for values, name in ((s21, "S21"), (s11, "S11"), (s22, "S22")):
        axis.plot(frequency / 1e9, measure.db(values), label=name)
    fine, (notch,) = sim.read_complex_table(folder / "sp_notch.txt", 1)
    axis.plot(fine / 1e9, measure.db(notch), color="C0")
    axis.axvline(5.8, color="grey", lw=0.6)
    axis.axvline(7.3, color="grey", lw=0.6)
    axis.set(xscale="log", xlabel="frequency (GHz)", ylabel="dB", ylim=(-50, 25),
             title=f"S-parameters at the locked code, typical, {source(folder)}")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(loc="lower left")
    saved(figure, "sparameters_typ.png")


def noise_plot(folder):
    table = sim.read_table(folder / "noise_sweep.txt")
    temperature = float((folder / "header.spice").read_text().split(".temp")[1].split()[0])
    frequency, density = table[:, 0], table[:, 1]
    figure, axis = plt.subplots(figsize=(6, 3.0), dpi=100)
    axis.plot(frequency / 1e9, measure.noise_figure_db(density, 50.0, temperature + 273.15))
    axis.axvline(5.8, color="grey", lw=0.6)
    axis.set(xlabel="frequency (GHz)", ylabel="NF (dB)", ylim=(0, 10),
             title=f"Noise figure (.noise) at the locked code, typical, {source(folder)}")
    axis.grid(True, lw=0.3)
    saved(figure, "noise_typ.png")


def read_code_sweep(path):
    """Rejection by code and trim from a make codesweep record: (codes, {trim: rejection})."""
    rows = []
    header = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("code trim0"):
            header = line.split()
            continue
        if header and re.match(r"^\s*\d+\s", line):
            rows.append([float(value) for value in line.split()])
        elif header and rows:
            break
    if not header or len(rows) != 32 or any(len(row) != len(header) for row in rows):
        raise ValueError(f"no rejection table of 32 codes in {path}")
    data = np.array(rows)
    return data[:, 0], {int(name[4:]): data[:, column] for column, name in enumerate(header) if column}


def rejection_plot(path):
    codes, rejection = read_code_sweep(path)
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for trim, values in rejection.items():
        axis.plot(codes, values, marker=".", lw=0.8, label=f"trim {trim}")
    axis.axhline(30, color="grey", lw=0.6)
    axis.set(xlabel="DAC code (held)", ylabel="S21(5.8) - S21(7.3) (dB)",
             title="Image rejection against code and trim, typical, schematic")
    axis.grid(True, lw=0.3)
    axis.legend(ncol=4, fontsize=7)
    saved(figure, "rejection_typ.png")


def modes_plot(runs):
    """S21 from 5 to 9 GHz at the locked codes of each corner's rf run, in both modes."""
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for index, folder in enumerate(runs):
        for name, style in (("sp_band.txt", "-"), ("sp_wide_band.txt", "--")):
            frequency, (s21,) = sim.read_complex_table(folder / name, 1)
            label = f"{folder.name}, {'wide' if 'wide' in name else 'deep'}"
            axis.plot(frequency / 1e9, measure.db(s21), style, color=f"C{index}", lw=0.8, label=label)
    axis.axvline(5.8, color="grey", lw=0.6)
    axis.axvline(7.3, color="grey", lw=0.6)
    axis.set(xlabel="frequency (GHz)", ylabel="S21 (dB)", ylim=(-80, 30))
    axis.set_title(f"S21 in deep (solid) and wide (dashed) mode, locked codes, {source(runs[0])}", fontsize=9)
    axis.grid(True, lw=0.3)
    axis.legend(ncol=2, fontsize=6, loc="lower left")
    saved(figure, "s21_modes.png")


def transient_plot(folder):
    table = sim.read_table(folder / "top.txt")
    time, rfout, done, _, trap, kick = table.T[:6]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    upper.plot(time * 1e9, trap * 1e3, lw=0.4)
    upper.set(ylabel="v(a) - v(b) (mV)", title=f"Cold start, calibration and tones, typical, {source(folder)}")
    lower.plot(time * 1e9, done, label="cal_done")
    lower.plot(time * 1e9, kick, label="kick", lw=0.6)
    lower.plot(time * 1e9, rfout * 10 + 0.6, label="rfout x10 + 0.6 V", lw=0.4)
    lower.set(xlabel="time (ns)", ylabel="V")
    lower.legend(loc="upper left", fontsize=7)
    for axis in (upper, lower):
        axis.grid(True, lw=0.3)
    saved(figure, "top_typ.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rf", help="folder of a typical rf run")
    parser.add_argument("--top", help="folder of a typical top run")
    parser.add_argument("--codesweep", default=ROOT / "doc/runs/codesweep_typ.txt")
    args = parser.parse_args()
    rf = run_folder("rf", args.rf)
    s_parameter_plot(rf)
    noise_plot(rf)
    rejection_plot(args.codesweep)
    transient_plot(run_folder("top", args.top))
    corners = [rf.parent / corner for corner in ("typ", "slow_hot", "slow_cold", "fast_cold")]
    modes_plot([folder for folder in corners if (folder / "sp_band.txt").is_file()] or sys.exit(
        f"no rf run with sp_band.txt beside {rf}"))


if __name__ == "__main__":
    main()
