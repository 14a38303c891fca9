#!/usr/bin/env python3
"""The DAC's headroom with its reference 3 sigma low, corner by corner.

The pair's threshold is a tail current, set by the trap's loss. The DAC gives the tail
    I(k) = u (k + p)
at code k, with u the unit step and p the pedestal in steps, both from the one reference. A reference
low by the factor s scales u and leaves p, so the threshold code T moves to the code k' with
    s u (k' + p) = u (T + p),    k' = (T + p) / s - p.
T comes from the model bench (the code where the pair's conductance meets the trap's loss, at the model's
trim), u and p from the qcell deck with the bias block, and the sigma of u from that deck's mismatch samples.
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

from samples_table import order, run_log

LAST_CODE = 31
MARGIN_CODES = 2
SIGMAS = 3.0


def printed(log, names):
    """name = value lines of a bench's output; every name asked for must be there, as a number."""
    found = dict(re.findall(r"^([a-z_0-9]+) = (\S+)\s*$", log, re.MULTILINE))
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"not printed: {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ValueError(f"not a number: {name} = {found[name]}") from None
    return values


def moved_threshold(threshold, pedestal, scale):
    """Threshold code with the reference scaled by scale (k' = (T + p) / s - p)."""
    if not 0.0 < scale <= 2.0:
        raise ValueError(f"reference scale {scale} out of range")
    return (threshold + pedestal) / scale - pedestal


def spread(units):
    """Relative sigma of the unit step over the samples (sample standard deviation over the mean)."""
    if len(units) < 8:
        raise ValueError(f"{len(units)} samples are too few for a sigma")
    return statistics.stdev(units) / statistics.mean(units)


def sample_units(folder, corner):
    """The unit step of every mismatch sample of one corner; a sample without it fails."""
    runs = sorted(folder.glob(f"{corner}_sample_*"), key=order)
    if not runs:
        raise ValueError(f"no mismatch samples of {corner} under {folder}")
    return [printed(run_log(run), ["unit_ua"])["unit_ua"] for run in runs]


def corner_line(corner, qcell, model):
    nominal = printed(run_log(qcell / corner), ["unit_ua", "pedestal_steps"])
    chosen = printed(run_log(model / corner), ["trim", "threshold_code"])
    sigma = spread(sample_units(qcell, corner))
    low = moved_threshold(chosen["threshold_code"], nominal["pedestal_steps"], 1.0 - SIGMAS * sigma)
    return {"corner": corner, "trim": int(chosen["trim"]), "threshold": chosen["threshold_code"],
            "pedestal": nominal["pedestal_steps"], "unit_ua": nominal["unit_ua"], "sigma_pct": 100 * sigma,
            "low_code": low, "margin": LAST_CODE - low}


def worst(lines):
    """The corner whose moved threshold comes nearest the last code."""
    return min(lines, key=lambda line: line["margin"])


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--qcell", type=Path, required=True, help="runs of the qcell deck, e.g. build/signoff/headroom/spec/qcell")
    parser.add_argument("--model", type=Path, required=True, help="runs of the model bench, e.g. build/signoff/headroom_model/spec/model")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args()
    try:
        lines = [corner_line(corner, args.qcell, args.model) for corner in args.corners]
    except ValueError as error:
        sys.exit(f"headroom: {error}")
    print(f"# corner trim threshold pedestal_steps unit_ua sigma_pct code_at_{SIGMAS:g}_sigma_low margin_to_{LAST_CODE}")
    for line in lines:
        print(f"{line['corner']} {line['trim']} {line['threshold']:.2f} {line['pedestal']:.2f} {line['unit_ua']:.3f} "
              f"{line['sigma_pct']:.2f} {line['low_code']:.2f} {line['margin']:.2f}")
    least = worst(lines)
    verdict = "met" if least["margin"] >= MARGIN_CODES else "missed"
    print(f"worst {least['corner']}: {least['margin']:.2f} codes below code {LAST_CODE}, at least {MARGIN_CODES}: {verdict}")
    if verdict != "met":
        sys.exit(1)


if __name__ == "__main__":
    main()
