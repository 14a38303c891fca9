#!/usr/bin/env python3
"""Records of the model at one corner: the traps' elements, both modes after lock, the search's residual over
the code range, and the rejection bands at the chosen trim."""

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
BAND_LEVELS = (30.0, 40.0)


def tank_table(parameters):
    print("tanks alone by trap, mode and trim, fitted to Y = 1 / (R + j omega L) + j omega C + G0 + G2 (f / 7.3 GHz)^2")
    print("trap  mode  trim  L_nH  R_ohm   C_fF  G0_mS  G2_mS  G_7.3GHz_mS  f0_GHz")
    for number, wide, trim in decks.tank_keys():
        tank = parameters.tanks[number, wide, trim]
        print(f"{number:4d} {decks.mode_name(wide):>5s} {trim:5d} {tank.inductance * 1e9:5.3f} {tank.resistance:6.3f} "
              f"{tank.capacitance * 1e15:6.1f} {tank.conductance[0] * 1e3:6.3f} {tank.conductance[1] * 1e3:6.3f} "
              f"{tank.conductance_at(decks.IMAGE) * 1e3:12.3f} {tank.resonance() / 1e9:7.3f}")


def mode_summary(model, calibration):
    mode = decks.mode_name(calibration.wide)
    state = calibration.state()
    threshold_2, _ = model.second_trap(calibration)
    notch_1, notch_2 = model.notches(calibration)
    print(f"{mode}: code = {calibration.code}, code2 = {calibration.second}, c_osc = {calibration.c_osc}, "
          f"threshold_code = {calibration.threshold:.2f}, threshold2_code = {threshold_2:.2f}")
    print(f"{mode}: ir_db = {model.rejection(state):.1f}, "
          f"nf_db = {network.noise_figure_db(model.parameters, state):.2f}, "
          f"notch1_ghz = {notch_1 / 1e9:.3f}, notch2_ghz = {notch_2 / 1e9:.3f}, "
          + ", ".join(band_text(level, model.band(calibration, level)) for level in BAND_LEVELS))


def band_text(level, edges):
    """A band's edges and width, with a side that runs off the model's grid written as such."""
    low, high = (f"{edge / 1e9:.3f}" if np.isfinite(edge) else "beyond the grid" for edge in edges)
    width = f"{(edges[1] - edges[0]) / 1e6:.0f} MHz" if np.all(np.isfinite(edges)) else "no width"
    return f"band{level:.0f} from {low} to {high} GHz ({width})"


def code_table(parameters, model, calibration):
    threshold_2, trap_2 = model.second_trap(calibration)
    print(f"\npair alone and both traps in the core by trap 1's code, trim {calibration.trim}, "
          f"{decks.mode_name(calibration.wide)} mode; trap 2 at code 0 for trap 1's column and at trap 1's locked code "
          "for its own, the rejection with trap 2 following trap 1")
    print("code  pair_mS  pair_fF  trap1_GHz  trap1_mS  trap2_GHz  trap2_mS  rejection_db")
    for code in decks.CODES:
        pair = parameters.pairs[code]
        frequency, net = calibration.trap[code]
        frequency_2, net_2 = trap_2[code]
        print(f"{code:4d} {pair.conductance * 1e3:8.3f} {pair.capacitance * 1e15:8.2f} {frequency / 1e9:10.3f} "
              f"{net * 1e3:9.3f} {frequency_2 / 1e9:10.3f} {net_2 * 1e3:9.3f} "
              f"{model.locked(calibration, code):13.1f}")


def residual_table(model, calibration, deepest):
    """The search against a threshold anywhere in the code range; each row is one span of threshold."""
    print(f"\nsearch against the threshold, trim {calibration.trim}, {decks.mode_name(calibration.wide)} mode, "
          f"deepest code {deepest}")
    print("threshold_from  threshold_to  c_osc  c_cal  code2  residual_code  rejection_db  model")
    for c_osc in range(1, search.TOP_CODE + 2):
        start = c_osc - 1
        found = calibration.logic.search(lambda code, moved=start + 0.5: code > moved)
        end = f"{c_osc:12d}" if c_osc <= search.TOP_CODE else f"{'none':>12s}"
        here = start <= calibration.threshold < c_osc or (c_osc > search.TOP_CODE and calibration.threshold >= start)
        print(f"{start:14d} {end}  {found['c_osc']:5d}  {found['code']:5d}  "
              f"{calibration.logic.second(found['code'], calibration.wide):5d}  {found['code'] - deepest:13d}  "
              f"{model.locked(calibration, found['code']):12.1f}  {'yes' if here else 'no'}")


def band_table(model, calibrations):
    curves = [network.rejection_curve(model.parameters, calibration.state()) for calibration in calibrations]
    print(f"\nrejection S21(5.8 GHz) - S21(f) around the image after lock, trim {calibrations[0].trim}")
    print("offset_mhz  " + "  ".join(f"{decks.mode_name(calibration.wide)}_db" for calibration in calibrations))
    for offset in range(-BAND_SPAN_MHZ, BAND_SPAN_MHZ + 1, BAND_STEP_MHZ):
        frequency = decks.IMAGE + offset * 1e6
        print(f"{offset:10d}  " + "  ".join(f"{np.interp(frequency, model.parameters.frequency, curve):7.1f}"
                                           for curve in curves))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args()
    setup = Setup("model", args.corner)
    parameters = blocks.build(setup, args.jobs)
    model = search.Model(parameters)
    deep, by_trim = model.choose()
    wide = model.calibrate(deep.trim, wide=True)
    deepest = model.deepest(deep)
    print(f"corner = {args.corner}")
    print(f"trim = {deep.trim}")
    print("rejection by trim, both traps at code 0, deep mode: "
          + " ".join(f"{trim}:{value:.1f}" for trim, value in by_trim.items()))
    print(f"trap 2 holds code 0 during the search and then trap 1's code with an offset of "
          f"{model.logic.offset_deep:+d} (deep) or {model.logic.offset_wide:+d} (wide)")
    for calibration in (deep, wide):
        mode_summary(model, calibration)
    print(f"deep: deepest_code = {deepest}, residual_db = {model.residual(deep)[1]:.1f}, "
          f"window_codes = {model.window(deep)}")
    print()
    tank_table(parameters)
    for calibration in (deep, wide):
        code_table(parameters, model, calibration)
    residual_table(model, deep, deepest)
    band_table(model, (deep, wide))


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"model records failed: {error}", file=sys.stderr)
        sys.exit(1)
