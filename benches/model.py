#!/usr/bin/env python3
"""The Python model from block decks at one corner, against the transistors at the model's trim and codes."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# the model package goes ahead of this file, which has its name
sys.path.insert(0, str(ROOT))

import codesweep  # noqa: E402
import measure  # noqa: E402
import rf  # noqa: E402
import trim as trimming  # noqa: E402
from sim import Setup, SimulationError  # noqa: E402

from model import blocks, decks, network, search  # noqa: E402

BAND_LEVELS = (30.0, 40.0)


def describe(parameters, model, calibration):
    lna = parameters.lna.noise_parameters
    stage2 = parameters.stage2.noise_parameters
    tank = parameters.tanks[1, False, calibration.trim]
    pair = parameters.pairs[calibration.code]
    trimming.step(f"model: lna Fmin {10 * math.log10(lna.fmin):.2f} dB, Rn {lna.rn:.1f} ohm; "
                  f"stage 2 Fmin {10 * math.log10(stage2.fmin):.2f} dB, Rn {stage2.rn:.1f} ohm; "
                  f"tank 1 at trim {calibration.trim}: {tank.inductance * 1e9:.3f} nH with {tank.resistance:.2f} ohm, "
                  f"{tank.capacitance * 1e15:.1f} fF, {tank.conductance_at(trimming.IMAGE) * 1e3:.3f} mS; "
                  f"pair at code {calibration.code}: {pair.conductance * 1e3:.3f} mS, {pair.capacitance * 1e15:.2f} fF")


def held_circuit(setup, state):
    return trimming.held_code_circuit(setup, state.code, state.trim, code_b=state.second, wide=state.wide)


def noise_figure(setup, state):
    """Noise figure at 5.8 GHz of the held-code core from .noise, as rf takes it."""
    return rf.noise_figure(setup, state.code, state.trim, code_b=state.second, wide=state.wide, name="noise_held")


def rejection(setup, state, name):
    """S21(5.8 GHz) - S21(7.3 GHz) of the held-code core."""
    deck = setup.opening(f"rejection at trim {state.trim}, codes {state.code} and {state.second}") \
        + held_circuit(setup, state) + f"""
vin rfin_src 0 dc 0 ac 1
rin rfin_src rfin 50
rload rfout 0 50
.control
ac lin 3 {trimming.SIGNAL} {2 * trimming.IMAGE - trimming.SIGNAL}
wrdata {name}.txt vm(rfout)
.endc
.end
"""
    (setup.folder / f"{name}.txt").unlink(missing_ok=True)
    setup.run(name, deck)
    table = setup.table(f"{name}.txt")
    return measure.db(table[0, 1] / table[1, 1])


def transistor_band(setup, state):
    """The held-code core's rejection across the band window, as rf measures it."""
    return codesweep.rejection_curve(setup, state.trim, state.code, state.second, wide=state.wide)


def window_band(frequency, rejection, level):
    """Edges in Hz of the band with at least level dB around 7.3 GHz within the band window, where rf takes its
    bands too: a side that runs past the window stops at its end."""
    inside = (frequency >= codesweep.BAND[0]) & (frequency <= codesweep.BAND[1])
    _, low, high = measure.band_width(frequency[inside], rejection[inside], level, trimming.IMAGE)
    return low, high


def band_figures(name, edges):
    """The band's edges and width."""
    low, high = edges
    return {f"{name}_low_ghz": low / 1e9, f"{name}_high_ghz": high / 1e9, f"{name}_mhz": (high - low) / 1e6}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args()
    setup = Setup("model", args.corner)

    parameters = blocks.build(setup, args.jobs)
    model = search.Model(parameters)
    deep, _ = model.choose()
    wide = model.calibrate(deep.trim, wide=True)
    trim = deep.trim
    describe(parameters, model, deep)
    for calibration in (deep, wide):
        mode = "wide" if calibration.wide else "deep"
        trimming.step(f"model, {mode} mode: trim {trim}, threshold {calibration.threshold:.2f}, "
                      f"c_osc {calibration.c_osc}, c_cal {calibration.code}, trap 2 at {calibration.second}, "
                      f"{model.rejection(calibration.state()):.1f} dB")
        if calibration.error:
            trimming.step(f"model, {mode} mode: no code grows at trim {trim}, so the search holds code "
                          f"{calibration.code}")
    threshold_2, _ = model.second_trap(deep)

    trimming.step(f"transistors: rejection, noise and trap 1's code sweep at trim {trim}, codes {deep.code} and "
                  f"{deep.second}; trap 2's code sweep; the wide-mode band at codes {wide.code} and {wide.second}")
    with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        futures = {
            "ir": pool.submit(rejection, setup, deep.state(), "held_deep"),
            "nf": pool.submit(noise_figure, setup, deep.state()),
            "trap1": pool.submit(codesweep.trap_conductance, setup, trim),
            "trap2": pool.submit(codesweep.trap_conductance, setup, trim, 2, deep.code),
            "band": pool.submit(transistor_band, setup, wide.state()),
        }
        found = {key: future.result() for key, future in futures.items()}

    below, above = search.neighbour(deep.code, -1), search.neighbour(deep.code, 1)
    for step, neighbour in ((-1, below), (1, above)):
        if neighbour != deep.code + step:
            trimming.step(f"model: code {deep.code + step} is outside the DAC, so code {neighbour} stands for it")
    _, ir_residual = model.residual(deep)
    deepest = model.deepest(deep)
    notches = {"deep": model.notches(deep), "wide": model.notches(wide)}
    figures = {
        "ir_db": model.rejection(deep.state()),
        "ir_transistor_db": found["ir"],
        "ir_error_db": abs(model.rejection(deep.state()) - found["ir"]),
        "ir_network_db": model.rejection(deep.state(), measured=True),
        "threshold_code": deep.threshold,
        "threshold_transistor_code": search.threshold([found["trap1"][code][1] for code in decks.CODES]),
        "threshold2_code": threshold_2,
        "threshold2_transistor_code": search.threshold([found["trap2"][code][1] for code in decks.CODES]),
        "nf_db": network.noise_figure_db(parameters, deep.state()),
        "nf_transistor_db": found["nf"],
        "ir_cal_minus1_db": model.locked(deep, below),
        "ir_cal_plus1_db": model.locked(deep, above),
        "ir_residual_db": ir_residual,
        "window_codes": model.window(deep),
        "threshold_wide_code": wide.threshold,
        "ir_wide_db": model.rejection(wide.state()),
        "notch1_deep_ghz": notches["deep"][0] / 1e9,
        "notch2_deep_ghz": notches["deep"][1] / 1e9,
        "notch1_wide_ghz": notches["wide"][0] / 1e9,
        "notch2_wide_ghz": notches["wide"][1] / 1e9,
    }
    for calibration in (deep, wide):
        curve = network.rejection_curve(parameters, calibration.state())
        for level in BAND_LEVELS:
            figures |= band_figures(f"band{level:.0f}_{'wide' if calibration.wide else 'deep'}",
                                    window_band(parameters.frequency, curve, level))
    figures |= band_figures("band30_wide_transistor", window_band(*found["band"], 30.0))
    figures["band30_wide_low_error_mhz"] = 1e3 * abs(figures["band30_wide_low_ghz"]
                                                      - figures["band30_wide_transistor_low_ghz"])
    # with no transistor band the row model_band fails for want of its figure, and the other rows are still judged
    band_missing = not figures["band30_wide_transistor_mhz"] > 0
    if not band_missing:
        figures["band_error_pct"] = 100 * abs(figures["band30_wide_mhz"] - figures["band30_wide_transistor_mhz"]) \
            / figures["band30_wide_transistor_mhz"]
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not finite")

    print("trap 2 holds code 0 during the search and trap 1's locked code with the mode's offset after it "
          f"(deep {model.logic.offset_deep:+d}, wide {model.logic.offset_wide:+d}); the residual and the window "
          "move trap 1's code in deep mode with trap 2 following it, and trap 2's threshold is taken with trap 1 "
          "at its locked code")
    print(f"trim = {trim}")
    print(f"code = {deep.code}")
    print(f"code2 = {deep.second}")
    print(f"c_osc = {deep.c_osc}")
    print(f"code_wide = {wide.code}")
    print(f"code2_wide = {wide.second}")
    print(f"c_osc_wide = {wide.c_osc}")
    print(f"deepest_code = {deepest}")
    print(f"residual_code = {deep.code - deepest}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if band_missing:
        print("the transistors have less than 30 dB at 7.3 GHz in wide mode, so band_error_pct is not given")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
