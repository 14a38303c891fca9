#!/usr/bin/env python3
"""Two-tone intercept at 5.8 GHz on transistors, at the trimmed and calibrated code."""

import argparse
import sys

import measure
import trim as trimming
from sim import Setup
from top import tone_volts

TONE_DBM = -30.0
LOW, HIGH = 5.79e9, 5.81e9
SETTLE_NS = 30.0
WINDOW_NS = 50.0       # whole periods of the 20 MHz spacing


def two_tones(setup, code, trim):
    emf = tone_volts(TONE_DBM)
    stop = SETTLE_NS + WINDOW_NS
    deck = setup.opening(f"two tones at code {code}, trim {trim}") + trimming.held_code_circuit(setup, code, trim) + f"""
vlow rfin_src tone_mid sin(0 {emf:.6g} {LOW})
vhigh tone_mid 0 sin(0 {emf:.6g} {HIGH})
rsource rfin_src rfin 50
rload rfout 0 50
.control
save v(rfout)
tran 5p {stop}n 0 5p
wrdata iip3.txt v(rfout)
.endc
.end
"""
    setup.run("iip3", deck)
    time, rfout = setup.table("iip3.txt").T
    start, end = SETTLE_NS * 1e-9, stop * 1e-9
    spacing = HIGH - LOW
    amplitude = lambda frequency: measure.tone_amplitude(time, rfout, frequency, start, end, step=1 / (64 * HIGH))
    fundamentals = [amplitude(LOW), amplitude(HIGH)]
    products = [amplitude(LOW - spacing), amplitude(HIGH + spacing)]
    return measure.iip3_dbm(TONE_DBM, fundamentals, products)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args()
    setup = Setup("iip3", args.corner)
    trim, calibration, _ = trimming.choose(setup)
    print(f"trim = {trim}")
    print(f"code = {calibration['code']}")
    print(f"c_osc = {calibration['c_osc']}")
    print(f"iip3_dbm = {two_tones(setup, calibration['code'], trim):.4g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"iip3 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
