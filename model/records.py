#!/usr/bin/env python3
"""Records of the model at one corner: the trap's elements, the search's residual over the code range, and the
rejection band at the chosen trim and code."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, decks, network, search  # noqa: E402
from sim import Setup  # noqa: E402

BAND_STEP_MHZ = 20
BAND_SPAN_MHZ = 600
DEEP_DB = 30.0


def tank_table(parameters):
    print("tank alone by trim, fitted to Y = 1 / (R + j omega L) + j omega C + G0 + G2 (f / 7.3 GHz)^2")
    print("trim  L_nH  R_ohm   C_fF  G0_mS  G2_mS  G_7.3GHz_mS  f0_GHz")
    for trim in decks.TRIMS:
        tank = parameters.tanks[trim]
        print(f"{trim:4d} {tank.inductance * 1e9:5.3f} {tank.resistance:6.3f} {tank.capacitance * 1e15:6.1f} "
              f"{tank.conductance[0] * 1e3:6.3f} {tank.conductance[1] * 1e3:6.3f} "
              f"{tank.conductance_at(decks.IMAGE) * 1e3:12.3f} {tank.resonance() / 1e9:7.3f}")


def code_table(parameters, model, calibration):
    print(f"\npair alone and the trap in the core by code, trim {calibration.trim}")
    print("code  pair_mS  pair_fF  resonance_GHz  net_mS  rejection_db")
    for code in decks.CODES:
        pair = parameters.pairs[code]
        frequency, net = calibration.trap[code]
        print(f"{code:4d} {pair.conductance * 1e3:8.3f} {pair.capacitance * 1e15:8.2f} {frequency / 1e9:14.3f} "
              f"{net * 1e3:7.3f} {model.rejection(calibration.trim, code):13.1f}")


def residual_table(model, calibration, deepest):
    """The search against a threshold anywhere in the code range; each row is one span of threshold."""
    print(f"\nsearch against the threshold, trim {calibration.trim}, deepest code {deepest}")
    print("threshold_from  threshold_to  c_osc  c_cal  residual_code  rejection_db  model")
    for c_osc in range(1, search.TOP_CODE + 2):
        start = c_osc - 1
        found = search.search(lambda code, moved=start + 0.5: code > moved, *calibration.constants)
        end = f"{c_osc:12d}" if c_osc <= search.TOP_CODE else f"{'none':>12s}"
        here = start <= calibration.threshold < c_osc or (c_osc > search.TOP_CODE and calibration.threshold >= start)
        print(f"{start:14d} {end}  {found['c_osc']:5d}  {found['code']:5d}  {found['code'] - deepest:13d}  "
              f"{model.rejection(calibration.trim, found['code']):12.1f}  {'yes' if here else 'no'}")


def band_table(parameters, calibration):
    gain = network.s21(parameters, calibration.trim, calibration.code)
    rejection = network.db(gain[parameters.index(decks.SIGNAL)] / gain)
    low, high = network.RESONANCE_WINDOW
    window = (parameters.frequency >= low) & (parameters.frequency <= high)
    deep = window & (rejection >= DEEP_DB)
    width = (parameters.frequency[deep].max() - parameters.frequency[deep].min()) / 1e6 if deep.any() else 0.0
    print(f"\nrejection S21(5.8 GHz) - S21(f) around the image, trim {calibration.trim}, code {calibration.code}")
    print(f"band_30db_mhz = {width:.0f}")
    print("offset_mhz  rejection_db")
    for offset in range(-BAND_SPAN_MHZ, BAND_SPAN_MHZ + 1, BAND_STEP_MHZ):
        frequency = decks.IMAGE + offset * 1e6
        print(f"{offset:10d}  {np.interp(frequency, parameters.frequency, rejection):12.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="ngspice runs at once")
    args = parser.parse_args()
    setup = Setup("model", args.corner)
    parameters = blocks.build(setup, args.jobs)
    model = search.Model(parameters)
    calibration, by_trim = model.choose()
    deepest = model.deepest(calibration.trim)
    print(f"corner = {args.corner}")
    print(f"trim = {calibration.trim}")
    print(f"code = {calibration.code}")
    print(f"c_osc = {calibration.c_osc}")
    print(f"threshold_code = {calibration.threshold:.2f}")
    print(f"deepest_code = {deepest}")
    print(f"ir_db = {model.rejection(calibration.trim, calibration.code):.1f}")
    print(f"nf_db = {network.noise_figure_db(parameters, calibration.trim, calibration.code):.2f}")
    print("rejection by trim at code 0: "
          + " ".join(f"{trim}:{value:.1f}" for trim, value in by_trim.items()))
    print()
    tank_table(parameters)
    code_table(parameters, model, calibration)
    residual_table(model, calibration, deepest)
    band_table(parameters, calibration)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"model records failed: {error}", file=sys.stderr)
        sys.exit(1)
