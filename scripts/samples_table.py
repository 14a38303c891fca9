#!/usr/bin/env python3
"""One line per run of a bench under signoff sim: the figures that the bench printed, sample by sample."""

import argparse
import re
import sys
from pathlib import Path

FIGURES = ["trim", "code", "c_osc", "s21_db", "s11_db", "ir_db", "nf_db", "mu_min", "notch_offset_mhz"]


def printed(log):
    """name = value lines of a bench's output; every figure asked for must be there."""
    found = dict(re.findall(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$", log, re.MULTILINE))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder of the bench's runs, e.g. build/signoff/mismatch/spec/rf")
    args = parser.parse_args()
    folders = sorted(args.runs.glob("*/command.log"), key=lambda p: (len(p.parent.name), p.parent.name))
    if not folders:
        sys.exit(f"no runs under {args.runs}")
    print("# " + " ".join(["run"] + FIGURES))
    for log in folders:
        values = printed(log.read_text())
        print(" ".join([log.parent.name] + [values[name] for name in FIGURES]))


if __name__ == "__main__":
    main()
