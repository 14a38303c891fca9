#!/usr/bin/env python3
"""Calibration with a steady tone on rfin from power-up: the largest level that leaves the locked code in place.

The search compares one envelope at two instants, so a tone that the trap or the LNA passes adds to both
samples and to the growth between them. The Ports section of the README asks for rfin to be quiet until
cal_done; this run gives the level below which a leak does no harm.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import measure
import trim as trimming
from sim import Setup
from top import tone_volts


def calibrate_with_tone(corner, trim, hertz, dbm):
    """One calibration at a fixed trim, with a tone of `dbm` at `hertz` (None: quiet) through 50 ohm."""
    label = "quiet" if dbm is None else f"{hertz / 1e9:.1f}ghz{dbm:+.0f}dbm"
    setup = Setup(f"tonecal/{hertz / 1e9:.1f}ghz/{label}", corner)
    if dbm is None:
        source = "vin rfin_src 0 0\nrin rfin_src rfin 50"
    else:
        source = f"vin rfin_src 0 sin(0 {tone_volts(dbm):.6g} {hertz})\nrin rfin_src rfin 50"
    deck = setup.opening(f"calibration at trim {trim} with {label} on rfin", **trimming.CALIBRATION) \
        + trimming.calibration_circuit(setup, trim, source)
    result = trimming.calibrate_deck(setup, deck, f"calibrate_{label}")
    return label, result


def largest_level(quiet, tried):
    """The highest level at and below which every tried level locked cleanly at the quiet code.

    None when the lowest level tried already failed to.

    `tried` holds (dbm, calibration) pairs in any order.
    """
    held = None
    for dbm, result in sorted(tried, key=lambda pair: pair[0]):
        if not result["done"] or result["error"] or result["code"] != quiet["code"]:
            break
        held = dbm
    return held


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--trim", type=int, required=True, help="the trim that the rf and top benches chose")
    parser.add_argument("--ghz", type=float, default=7.3)
    parser.add_argument("--dbm", type=float, nargs="+", default=[-70, -60, -50, -44])
    parser.add_argument("-j", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args()
    levels = [None] + sorted(args.dbm)
    with ThreadPoolExecutor(args.j) as pool:
        runs = list(pool.map(lambda dbm: calibrate_with_tone(args.corner, args.trim, args.ghz * 1e9, dbm), levels))
    quiet = runs[0][1]
    if not quiet["done"] or quiet["error"]:
        raise RuntimeError(f"the quiet calibration did not lock cleanly: {quiet}")
    print(f"# corner {args.corner}, trim {args.trim}, tone at {args.ghz} GHz from power-up")
    print("# level             code c_osc done err lock_ns trials")
    for label, result in runs:
        print(f"{label:18s} {result['code']:5d} {result['c_osc']:5d} {int(result['done']):4d} {int(result['error']):3d}"
              f" {result['lock_ns']:7.1f} {measure.trial_steps(result['trials'])}")
    held = largest_level(quiet, zip(levels[1:], (result for _, result in runs[1:])))
    print(f"largest_level_dbm = {'none' if held is None else f'{held:g}'}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"tonecal failed: {error}", file=sys.stderr)
        sys.exit(1)
