#!/usr/bin/env python3
"""Trimmed and calibrated image rejection in both modes with one trap detuned: 5 fF added across it or taken off
its CN, or its coil 3 % larger or smaller (the coils' own tolerance and their leads' inductance)."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import rf
import trim as trimming
from sim import Setup

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
SHIFT_FF = 5.0
COIL_SHARE = 0.03
LIMIT_DB = 30.0
# each trap's tank instance in ratnotch_core, by its ends
TRAPS = {1: "a b", 2: "c d"}
# (name, folder tag, capacitance moved in fF, coil's relative change)
CASES = [("+5 fF", "plus5ff", SHIFT_FF, 0.0), ("-5 fF", "minus5ff", -SHIFT_FF, 0.0),
         ("LN +3%", "coil_plus3", 0.0, COIL_SHARE), ("LN -3%", "coil_minus3", 0.0, -COIL_SHARE)]

# the kit's typical MIM capacitance per area and per edge length, in fF/um2 and fF/um
MIM_AREA = 1.5
MIM_EDGE = 0.04

TANK_DEFAULTS = re.compile(r"^\.subckt tank .*$", re.MULTILINE)


def mim_ff(width, length):
    return MIM_AREA * width * length + MIM_EDGE * 2 * (width + length)


def square_side(capacitance_ff):
    """Side in um of a square MIM capacitor of the given capacitance."""
    return (-4 * MIM_EDGE + np.sqrt((4 * MIM_EDGE) ** 2 + 4 * MIM_AREA * capacitance_ff)) / (2 * MIM_AREA)


def parameter(line, name, defaults):
    """A parameter's value in um or nH as the instance line gives it, or else the subckt's default."""
    for text in (line, defaults):
        found = re.search(rf"\b{name}=([0-9.]+)([un])\b", text)
        if found:
            return float(found.group(1))
    raise ValueError(f"no {name} on the tank or its subckt")


def detuned_top(top, cells, trap, shift_ff, coil_share):
    """The top level with one trap detuned: a MIM across its ends to add capacitance, a smaller CN to take it off,
    or its coil scaled. The other trap is left as drawn."""
    pattern = re.compile(rf"^(xtank\w* {TRAPS[trap]} [^\n]* tank)([^\n]*)$", re.MULTILINE)
    found = list(pattern.finditer(top))
    if len(found) != 1:
        raise ValueError(f"trap {trap}: expected one tank instance across {TRAPS[trap]}, found {len(found)}")
    defaults = TANK_DEFAULTS.search(cells)
    if not defaults:
        raise ValueError("no tank subckt in the cells")
    line = found[0].group(0)
    head, tail = found[0].groups()
    if shift_ff > 0:
        side = square_side(shift_ff)
        extra = f"\nxcentring {TRAPS[trap]} cap_cmim w={side:.4f}u l={side:.4f}u"
        changed = line + extra
    elif shift_ff < 0:
        width = parameter(line, "wn", defaults.group(0))
        side = square_side(mim_ff(width, width) + shift_ff)
        changed = head + re.sub(r"\s*\bwn=[0-9.]+u", "", tail) + f" wn={side:.4f}u"
    else:
        inductance = parameter(line, "ltank", defaults.group(0))
        changed = head + re.sub(r"\s*\bltank=[0-9.]+n", "", tail) + f" ltank={inductance * (1 + coil_share):.4f}n"
    return top[:found[0].start()] + changed + top[found[0].end():]


def run(corner, trap, case):
    label, tag, shift_ff, coil_share = case
    setup = Setup(f"centring_trap{trap}_{tag}", corner)
    top = setup.folder / "ratnotch_detuned.spice"
    top.write_text(detuned_top(setup.top.read_text(), setup.netlist.read_text(), trap, shift_ff, coil_share))
    setup.top = top
    trim, _, _ = trimming.choose(setup, recalibrate=False)
    result = {"corner": corner, "trap": trap, "case": label, "trim": trim}
    # one search serves both modes: it runs in the deep state, and the pin reaches the traps from cal_done on
    calibration = trimming.calibrate(setup, trim)
    for wide in (False, True):
        mode = "wide" if wide else "deep"
        figures = rf.s_parameters(setup, calibration["code"], trim, f"sp_{mode}", code_b=calibration["code_b"],
                                  wide=wide)
        result[mode] = {"code": calibration["code"], "code_b": calibration["code_b"],
                        "c_osc": calibration["c_osc"], "cal_err": calibration["error"], **figures}
    return result


def verdict(result):
    return all(result[mode]["ir_db"] >= LIMIT_DB and not result[mode]["cal_err"] for mode in ("deep", "wide"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()
    runs = [(corner, trap, case) for corner in args.corners for trap in TRAPS for case in CASES]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda item: run(*item), runs))

    print(f"# one trap detuned at a time ({SHIFT_FF:g} fF either way, or its coil {COIL_SHARE:.0%} either way), then "
          "the tester's trim rule and a calibration in each mode")
    print("# corner    trap  case    trim | deep: code code_b c_osc err ir_db s21_db notch_mhz"
          " | wide: code code_b c_osc err ir_db s21_db notch_mhz | verdict")
    missed = 0
    for result in results:
        passed = verdict(result)
        missed += not passed
        cells = []
        for mode in ("deep", "wide"):
            m = result[mode]
            cells.append(f"{m['code']:4d} {m['code_b']:6d} {m['c_osc']:5d} {int(m['cal_err']):3d} {m['ir_db']:5.1f} "
                         f"{m['s21_db']:6.1f} {m['notch_offset_mhz']:+9.0f}")
        print(f"{result['corner']:10s} {result['trap']:4d}  {result['case']:7s} {result['trim']:4d} | "
              f"{cells[0]} | {cells[1]} | {'pass' if passed else 'MISS'}")
    print(f"missed = {missed}")
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # noqa: BLE001
        print(f"centring failed: {error}", file=sys.stderr)
        sys.exit(1)
