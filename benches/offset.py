#!/usr/bin/env python3
"""The comparator's deliberate offset with mismatch, at every corner of the specification.

Runs the comparator block deck (benches/blocks/comparator.sp: slow ramp against a held node loaded like the
detector's hold capacitor, so its own kickback is in the figure) with the kit's mismatch sections and a fixed
seed per sample. The offset must stay between two bounds at every corner and sample:

- above LOW_MV, so that a quiet or decaying trap reads "decays": the hold switch leaves the held node 1.4 mV
  below the live envelope at typical (benches/blocks/detector.sp, inject), taken with a margin of 3.6 mV;
- below HIGH_MV, so that a code above threshold still reads "grows": the envelope rises 53 mV for a 20 mV
  trap swing at typical (detector deck, rise20), and three quarters of it are kept.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import run_block  # noqa: E402

DECK = ROOT / "benches/blocks/comparator.sp"
LOW_MV = 5.0
HIGH_MV = 40.0


def figure(output, name):
    """One printed value of the deck; a missing or garbled line fails."""
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    if not match:
        raise RuntimeError(f"{name} not printed")
    return float(match.group(1))


def judge(offsets):
    """Lowest and highest offset of a corner's samples, and whether both lie within the bounds."""
    if not offsets:
        raise RuntimeError("no samples")
    low, high = min(offsets), max(offsets)
    return low, high, LOW_MV <= low and high <= HIGH_MV


def sample(corner, seed):
    folder = ROOT / "build/blocks/offset" / f"{corner}_seed{seed}"
    passed, output = run_block.run(DECK, corner, folder, seed)
    if not passed:
        raise RuntimeError(f"comparator deck failed at {corner}, seed {seed}: see {folder}/run.log")
    return corner, seed, figure(output, "voff_mv"), figure(output, "kick_mv")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--samples", type=int, default=8)
    parser.add_argument("--corners", default=",".join(run_block.corners()))
    parser.add_argument("-j", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args()
    jobs = [(corner, seed) for corner in args.corners.split(",") for seed in range(1, args.samples + 1)]
    with ThreadPoolExecutor(args.j) as pool:
        results = list(pool.map(lambda job: sample(*job), jobs))
    print(f"# comparator offset with mismatch, seeds 1 to {args.samples}; bounds {LOW_MV} to {HIGH_MV} mV")
    print("# corner      offsets_mv (seed 1 first)                       min_mv max_mv kick_max_mv")
    failed = False
    for corner in args.corners.split(","):
        rows = [r for r in results if r[0] == corner]
        offsets = [r[2] for r in rows]
        kicks = [r[3] for r in rows]
        low, high, within = judge(offsets)
        failed |= not within
        print(f"{corner:10s} {' '.join(f'{v:5.1f}' for v in offsets)}  {low:6.1f} {high:6.1f} {max(kicks):6.1f}")
    everything = [r[2] for r in results]
    print(f"offset_min_mv = {min(everything):.1f}")
    print(f"offset_max_mv = {max(everything):.1f}")
    print(f"within_bounds = {'no' if failed else 'yes'}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # noqa: BLE001
        print(f"offset check failed: {error}", file=sys.stderr)
        sys.exit(1)
