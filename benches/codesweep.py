#!/usr/bin/env python3
"""Per-code small-signal sweep with the code held: rejection at every trim, the trap's net conductance,
the deepest-notch and threshold codes, the codes with 30 dB and the 30 dB band; then in both modes, with trap 1 at
the code its calibration locks, trap 2's net conductance and rejection by its own code, its threshold and best
code against the code that the logic holds on it."""

import argparse
import sys

import numpy as np

import measure
import trim as trimming
from sim import Setup

CODES = range(32)
MODES = (False, True)   # wide low (deep) and high
# 5 MHz steps; the trap in the core rings down to about 6.3 GHz at the slow corners' middle trim
FINE = (5.9e9, 8.3e9, 481)
# each trap's ends as the deck names them, and the held sources of its code
TRAPS = {1: ("a", "b", "set"), 2: ("xcore.c", "xcore.d", "setb")}
# the notch band is read over 1 GHz either side of the image, since above the notches the rejection stays high
BAND = (6.3e9, 8.3e9, 401)


def code_steps(setup, analysis, name, codes=CODES, prefixes=("set",)):
    """Control lines that set each code on the held drivers of the named traps and run one analysis."""
    lines = []
    for code in codes:
        for prefix in prefixes:
            for bit in range(5):
                lines.append(f"alter v{prefix}{bit} dc = {setup.vdd_lv * ((code >> bit) & 1)}")
        lines += [analysis, f"wrdata {name}_{code}.txt {{vectors}}"]
    return lines


def held_deck(setup, trim, title, sources, analysis, vectors, name, codes=CODES, traps=(1,), other=0, wide=False):
    """A deck that steps the code of the traps named in traps and holds the other trap at code other."""
    prefixes = [TRAPS[trap][2] for trap in traps]
    control = "\n".join(code_steps(setup, analysis, name, codes, prefixes)).replace("{vectors}", vectors)
    code, code_b = (0, other) if traps == (1,) else (other, 0) if traps == (2,) else (0, 0)
    return (setup.opening(title) + trimming.held_code_circuit(setup, code, trim, code_b=code_b, wide=wide) + sources
            + f"\n.control\n{control}\n.endc\n.end\n")


def rejection_by_code(setup, trim, wide=False, traps=(1, 2), other=0):
    """S21(5.8 GHz) - S21(7.3 GHz) in dB by code: of both traps at the same code, or of the one trap in traps with
    the other held at code other."""
    if traps == (1, 2):
        name, title = f"reject_trim{trim}", f"rejection by code at trim {trim}"
    else:
        name = f"reject_trap{traps[0]}_trim{trim}_other{other}"
        title = f"rejection by trap {traps[0]}'s code at trim {trim}"
    name += "_wide" if wide else ""
    sources = "vin rfin_src 0 dc 0 ac 1\nrin rfin_src rfin 50\nrload rfout 0 50\n"
    analysis = f"ac lin 3 {trimming.SIGNAL} {2 * trimming.IMAGE - trimming.SIGNAL}"
    setup.run(name, held_deck(setup, trim, title, sources, analysis, "vm(rfout)", name, traps=traps, other=other,
                              wide=wide))
    return {code: measure.db(table[0, 1] / table[1, 1])
            for code, table in ((code, setup.table(f"{name}_{code}.txt")) for code in CODES)}


def trap_conductance(setup, trim, trap=1, other=0, wide=False):
    """Net conductance across one trap, everything around it included, where its susceptance crosses zero.

    The other trap holds code other: 0 for trap 1, as during the search, and the locked code for trap 2.
    """
    high, low, _ = TRAPS[trap]
    name = f"trap{trap}_trim{trim}" + ("_wide" if wide else "")
    sources = ("vin rfin_src 0 0\nrin rfin_src rfin 50\nrload rfout 0 50\n"
               f"iprobe {high} {low} dc 0 ac 1\n")
    analysis = f"ac lin {FINE[2]} {FINE[0]} {FINE[1]}"
    setup.run(name, held_deck(setup, trim, f"trap {trap} admittance at trim {trim}", sources, analysis,
                              f"v({low})-v({high})", name, traps=(trap,), other=other, wide=wide))
    result = {}
    for code in CODES:
        frequency, (impedance,) = setup.complex_table(f"{name}_{code}.txt", 1)
        admittance = 1 / impedance
        turns = np.nonzero(np.diff(np.sign(admittance.imag)) != 0)[0]
        if turns.size == 0:
            result[code] = (float("nan"), float("nan"))
            continue
        k = turns[np.argmin(abs(frequency[turns] - trimming.IMAGE))]
        share = admittance.imag[k] / (admittance.imag[k] - admittance.imag[k + 1])
        result[code] = (frequency[k] + share * (frequency[k + 1] - frequency[k]),
                        admittance.real[k] + share * (admittance.real[k + 1] - admittance.real[k]))
    return result


def trap_admittance(setup, trim, code, start=5e9, stop=9e9, points=161, code_b=None, trap=1, wide=False):
    """Admittance across one trap at held codes, everything around it included: (frequency, admittance)."""
    high, low, _ = TRAPS[trap]
    name = f"trap{trap}_code{code}_{code if code_b is None else code_b}_trim{trim}" + ("_wide" if wide else "")
    deck = setup.opening(f"trap {trap} admittance at codes {code} and {code_b}, trim {trim}") \
        + trimming.held_code_circuit(setup, code, trim, code_b=code_b, wide=wide) + f"""
vin rfin_src 0 0
rin rfin_src rfin 50
rload rfout 0 50
iprobe {high} {low} dc 0 ac 1
.control
ac lin {points} {start} {stop}
wrdata {name}.txt v({low})-v({high})
.endc
.end
"""
    setup.run(name, deck)
    frequency, (impedance,) = setup.complex_table(f"{name}.txt", 1)
    return frequency, 1 / impedance


def threshold(trap):
    """Small-signal threshold code from trap_conductance's result."""
    return measure.threshold_code([trap[code][1] for code in CODES])


def rejection_curve(setup, trim, code, code_b=None, wide=False, span=BAND):
    """(frequency, S21(5.8 GHz) - S21(f) in dB) over span at held codes."""
    name = f"band_code{code}_{code if code_b is None else code_b}" + ("_wide" if wide else "")
    deck = setup.opening(f"notch band at codes {code} and {code_b}, trim {trim}") \
        + trimming.held_code_circuit(setup, code, trim, code_b=code_b, wide=wide) + f"""
vin rfin_src 0 dc 0 ac 1
rin rfin_src rfin 50
rload rfout 0 50
.control
ac lin 1 {trimming.SIGNAL} {trimming.SIGNAL}
wrdata {name}_signal.txt vm(rfout)
ac lin {span[2]} {span[0]} {span[1]}
wrdata {name}.txt vm(rfout)
.endc
.end
"""
    setup.run(name, deck)
    signal = setup.table(f"{name}_signal.txt")[0, 1]
    frequency, magnitude = setup.table(f"{name}.txt").T
    return frequency, measure.db(signal / magnitude)


def band_30db(setup, trim, code, code_b=None, wide=False):
    """Width in MHz of the band around the image where S21(5.8 GHz) - S21(f) is 30 dB or more."""
    frequency, rejection = rejection_curve(setup, trim, code, code_b, wide)
    return measure.band_width(frequency, rejection, 30.0, trimming.IMAGE)[0] / 1e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--trim", type=int, help="default: the tester's trim rule")
    args = parser.parse_args()
    setup = Setup("codesweep", args.corner)

    table = {trim: rejection_by_code(setup, trim) for trim in range(8)}
    print("rejection in dB, S21(5.8 GHz) - S21(7.3 GHz), code held")
    print("code " + " ".join(f"trim{trim:d}" for trim in range(8)))
    for code in CODES:
        print(f"{code:4d} " + " ".join(f"{table[trim][code]:5.1f}" for trim in range(8)))

    trim = args.trim if args.trim is not None else trimming.choose(setup, recalibrate=False)[0]
    rejection = table[trim]
    trap = trap_conductance(setup, trim)
    print(f"\ntrim {trim}: trap resonance and net conductance by code")
    for code in CODES:
        frequency, conductance = trap[code]
        print(f"{code:4d} {frequency / 1e9:7.3f} GHz {conductance * 1e3:8.3f} mS {rejection[code]:6.1f} dB")

    deepest = max(CODES, key=lambda code: rejection[code])
    print(f"\ntrim = {trim}")
    print(f"deepest_code = {deepest}")
    print(f"deepest_db = {rejection[deepest]:.2f}")
    print(f"codes_30db = {sum(value >= 30 for value in rejection.values())}")
    print(f"band_30db_mhz_deepest = {band_30db(setup, trim, deepest):.0f}")

    # one search serves both modes: it runs in the deep state, and the pin reaches the traps from cal_done on
    calibration = trimming.calibrate(setup, trim)
    print(f"trials = {measure.trial_steps(calibration['trials'])}")
    print(f"c_osc_found = {calibration['c_osc']}")
    print(f"c_cal = {calibration['code']}")
    print(f"rejection_locked_db = {rejection[calibration['code']]:.2f}")

    for wide in MODES:
        mode = "wide" if wide else "deep"
        code = calibration["code"]
        first = trap if not wide else trap_conductance(setup, trim, wide=True)
        second = trap_conductance(setup, trim, trap=2, other=code, wide=wide)
        by_code_b = rejection_by_code(setup, trim, wide, traps=(2,), other=code)
        print(f"\n{mode} mode, trim {trim}: trap 1 locked at {code} (c_osc {calibration['c_osc']}, cal_err "
              f"{int(calibration['error'])}), trap 2 held at {calibration['code_b']}")
        print("code  trap 1 mS (trap 2 at 0)  trap 2 mS (trap 1 locked)  rejection dB by trap 2's code")
        for step in CODES:
            print(f"{step:4d} {first[step][1] * 1e3:12.3f} {second[step][1] * 1e3:22.3f} {by_code_b[step]:24.1f}")
        suffix = "" if not wide else "_wide"
        print(f"threshold_code{suffix} = {threshold(first)}")
        print(f"threshold2_code{suffix} = {threshold(second)}")
        print(f"code{suffix} = {code}")
        print(f"code_b{suffix} = {calibration['code_b']}")
        print(f"best_code_b{suffix} = {measure.deepest_setting(by_code_b)}")
        print(f"band_30db_mhz_locked{suffix} = {band_30db(setup, trim, code, calibration['code_b'], wide):.0f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"code sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
