#!/usr/bin/env python3
"""One line per run of a bench under signoff sim: the figures that the bench printed, run by run."""

import argparse
import re
import sys
from pathlib import Path

RF_FIGURES = ["trim", "code", "c_osc", "threshold_code", "s21_db", "s11_db", "ir_db", "nf_db", "mu_min", "notch_offset_mhz"]


def printed(log, figures):
    """name = value lines of a bench's output; every figure asked for must be there."""
    found = dict(re.findall(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$", log, re.MULTILINE))
    missing = [name for name in figures if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return {name: f"{float(found[name]):.4g}" for name in figures}


def run_log(folder):
    """A command bench's output, or a deck's."""
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return (folder / name).read_text()
    raise ValueError(f"no log in {folder}")


def order(folder):
    """Corners by name, each nominal run before its samples, samples by number."""
    corner, _, sample = folder.name.partition("_sample_")
    return corner, int(sample or 0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder of the bench's runs, e.g. build/signoff/mismatch/spec/rf")
    parser.add_argument("--figures", nargs="+", default=RF_FIGURES)
    args = parser.parse_args()
    folders = sorted((path for path in args.runs.iterdir() if path.is_dir()), key=order) if args.runs.is_dir() else []
    if not folders:
        sys.exit(f"no runs under {args.runs}")
    print("# " + " ".join(["run"] + args.figures))
    for folder in folders:
        values = printed(run_log(folder), args.figures)
        print(" ".join([folder.name] + [values[name] for name in args.figures]))


if __name__ == "__main__":
    main()
