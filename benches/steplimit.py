#!/usr/bin/env python3
"""The calibration transient's step limit: trials, codes, flags and lock time at 10 ps and at a longer limit,
with each run's CPU time, in the ten cases that the reltol check used (typ; the other three corners at their
chosen trim and at trim 3; three mismatch samples at typ), on the schematic."""

import argparse
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor

import measure
import trim as trimming
from sim import Setup

REFERENCE_PS = 10
FIXED_TRIM = 3
# (corner, seed, trim): None for the trim that the tester's rule chooses
CASES = [("typ", None, None), ("slow_hot", None, None), ("slow_cold", None, None), ("fast_cold", None, None),
         ("slow_hot", None, FIXED_TRIM), ("slow_cold", None, FIXED_TRIM), ("fast_cold", None, FIXED_TRIM),
         ("typ", 1, None), ("typ", 2, None), ("typ", 3, None)]


def label(corner, seed, trim):
    return (corner if seed is None else f"{corner}_sample_{seed}") + ("" if trim is None else f"_trim{trim}")


def run(case):
    """One calibration transient in a process of its own, so that its children's CPU time is its own."""
    corner, seed, fixed, step_ps = case
    setup = Setup(f"steplimit_{step_ps}ps" + ("" if fixed is None else f"_trim{fixed}"), corner, seed)
    trim = fixed if fixed is not None else measure.deepest_setting(
        trimming.rejection_at_trims(setup, trimming.TRIM_CODE))
    deck = setup.opening(f"calibration at trim {trim}, {step_ps} ps step limit", **trimming.CALIBRATION) \
        + trimming.calibration_circuit(setup, trim)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = trimming.calibrate_deck(setup, deck, f"calibrate_trim{trim}", step_ps=step_ps)
    return trim, result, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before


def same(reference, trial):
    """Same trials, codes and flags, and the lock within one reference step."""
    keys = ("trials", "c_osc", "code", "code_b", "done", "error")
    return all(reference[key] == trial[key] for key in keys) and \
        abs(reference["lock_ns"] - trial["lock_ns"]) <= REFERENCE_PS * 1e-3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-ps", type=int, default=20, help="the step limit tried against 10 ps")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()
    runs = [(*case, step) for case in CASES for step in (REFERENCE_PS, args.step_ps)]
    with ProcessPoolExecutor(max_workers=args.jobs, max_tasks_per_child=1) as pool:
        results = dict(zip(runs, pool.map(run, runs)))
    print(f"# case trim | {REFERENCE_PS} ps: c_osc code code_b cal_err lock_ns cpu_s | {args.step_ps} ps: the same "
          f"| cpu ratio verdict")
    changed = 0
    for case in CASES:
        (trim, reference, cpu_reference), (_, trial, cpu_trial) = (results[(*case, step)]
                                                                    for step in (REFERENCE_PS, args.step_ps))
        verdict = "same" if same(reference, trial) else "changed"
        changed += verdict == "changed"
        columns = [f"{result['c_osc']} {result['code']} {result['code_b']} {int(result['error'])} "
                   f"{result['lock_ns']:.3f} {cpu:.0f}" for result, cpu in ((reference, cpu_reference),
                                                                          (trial, cpu_trial))]
        print(f"{label(*case)} {trim} | {columns[0]} | {columns[1]} | {cpu_trial / cpu_reference:.3f} {verdict}")
        if verdict == "changed":
            print(f"  trials {measure.trial_steps(reference['trials'])} against "
                  f"{measure.trial_steps(trial['trials'])}")
    print(f"changed = {changed}")
    return 1 if changed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # noqa: BLE001
        print(f"step limit sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
