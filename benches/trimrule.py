#!/usr/bin/env python3
"""The trim that the tester's rule reads off S21 at code 0, nominal and over mismatch samples, at each corner."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure
import trim as trimming
from sim import ROOT, Setup

EXTRACTED = ROOT / "build/extracted/qcell.spice"


def read_trim(corner, seed, cells):
    setup = Setup("trimrule", corner, seed, cells)
    rejection = trimming.rejection_at_trims(setup, trimming.TRIM_CODE)
    return measure.deepest_setting(rejection), rejection


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--samples", type=int, default=8, help="mismatch seeds 1 to N after the nominal run")
    parser.add_argument("--extracted", action="store_true", help=f"qcell from {EXTRACTED.relative_to(ROOT)}")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()
    if args.extracted and not EXTRACTED.is_file():
        raise FileNotFoundError(f"missing {EXTRACTED}: run signoff extract signoff/qcell.toml qcell")
    cells = {"qcell": EXTRACTED} if args.extracted else None
    runs = [(corner, seed) for corner in args.corners for seed in [None, *range(1, args.samples + 1)]]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda run: read_trim(*run, cells), runs))
    print(f"# run trim rejection_at_code_{trimming.TRIM_CODE}_by_trim_db")
    for (corner, seed), (trim, rejection) in zip(runs, results):
        name = corner if seed is None else f"{corner}_sample_{seed}"
        print(f"{name} {trim} " + " ".join(f"{value:.1f}" for value in rejection.values()))


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"trim rule failed: {error}", file=sys.stderr)
        sys.exit(1)
