#!/usr/bin/env python3
"""Small-signal figures at the calibrated code in both modes: trim by the tester's rule, one calibration, then
S-parameters and noise at the locked codes with the mode pin low and high.

The search runs in the deep state whatever the pin holds, and the pin reaches the traps' mode lines only from
cal_done on, so one calibration gives both modes' codes."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import codesweep
import loadkick
import measure
import trim as trimming
from sim import Setup

# the traps' own margin is taken two codes above the locked one, over the band where they can ring
MARGIN_CODES = 2
TRAP_BAND = (5e9, 9e9)
# the logic's safe code, which it holds on every error path
SAFE_CODE = 0

# trap 2's kick: the project's kick cell at d, its reference from vdd_lv through a kit resistor (about 19 uA,
# as the bias block gives trap 1's kick)
KICK_ON_NS = 5.0
KICK_OFF_NS = 15.0
EDGE_NS = 0.06
OBSERVE_NS = 110.0


def ports(setup, code, trim, code_b=None, wide=False):
    return trimming.held_code_circuit(setup, code, trim, code_b=code_b, wide=wide) + "\n".join([
        "vport1 rfin_port 0 dc 0 ac 1 portnum 1 z0 50",
        "rport1 rfin_port rfin 1m",
        "vport2 rfout_port 0 dc 0 ac 1 portnum 2 z0 50",
        "rport2 rfout_port rfout 1m",
        "",
    ])


def s_parameters(setup, code, trim, name, code_b=None, wide=False):
    """S at 5.8 and 7.3 GHz, across 0.1 to 20 GHz, finely around the notch, and S21 from 5 to 9 GHz for the plots."""
    mode = "wide" if wide else "deep"
    deck = setup.opening(f"S-parameters at code {code}, trim {trim}, {mode} mode") \
        + ports(setup, code, trim, code_b, wide) + f"""
.control
sp lin 3 {trimming.SIGNAL} {2 * trimming.IMAGE - trimming.SIGNAL}
wrdata {name}_spot.txt S_1_1 S_2_1 S_1_2 S_2_2
sp dec 40 0.1e9 20e9
wrdata {name}_wide.txt S_1_1 S_2_1 S_1_2 S_2_2
sp lin 201 6.3e9 8.3e9
wrdata {name}_notch.txt S_2_1
sp lin 161 5e9 9e9
wrdata {name}_band.txt S_2_1
.endc
.end
"""
    setup.run(name, deck)
    _, spot = setup.complex_table(f"{name}_spot.txt", 4)
    frequency_wide, wide_sweep = setup.complex_table(f"{name}_wide.txt", 4)
    frequency, (notch,) = setup.complex_table(f"{name}_notch.txt", 1)
    return {
        "s21_db": measure.db(spot[1][0]),
        "s11_db": measure.db(spot[0][0]),
        "s22_db": measure.db(spot[3][0]),
        "ir_db": measure.db(spot[1][0] / spot[1][1]),
        "mu_min": float(np.min(measure.mu(*wide_sweep))),
        "mu_min_rf": float(np.min(measure.mu(*wide_sweep)[frequency_wide >= 1e9])),
        "notch_offset_mhz": (frequency[np.argmin(abs(notch))] - trimming.IMAGE) / 1e6,
    }


def noise_figure(setup, code, trim, code_b=None, wide=False, name="noise"):
    deck = setup.opening(f"noise at code {code}, trim {trim}") \
        + trimming.held_code_circuit(setup, code, trim, code_b=code_b, wide=wide) + f"""
vsource rfin_src 0 dc 0 ac 1
rsource rfin_src rfin 50
rload rfout 0 50 noisy=0
.control
noise v(rfout) vsource lin 1 {trimming.SIGNAL} {trimming.SIGNAL}
setplot noise1
wrdata {name}.txt inoise_spectrum
destroy all
noise v(rfout) vsource lin 31 5e9 8e9
setplot noise1
wrdata {name}_sweep.txt inoise_spectrum
.endc
.end
"""
    setup.run(name, deck)
    density = setup.table(f"{name}.txt")[0, 1]
    temperature = float(setup.header.read_text().split(".temp")[1].split()[0])
    return measure.noise_figure_db(density, 50.0, temperature + 273.15)


def trap_margin(setup, code, trim, code_b=None, trap=1, wide=False):
    """Least net conductance across one trap over TRAP_BAND, in S; below zero the trap can oscillate."""
    frequency, admittance = codesweep.trap_admittance(setup, trim, code, *TRAP_BAND, code_b=code_b, trap=trap,
                                                      wide=wide)
    return measure.least_conductance(frequency, admittance, *TRAP_BAND)


def bands(setup, code, trim, wide, code_b=None):
    """30 and 40 dB bands around the image at held codes, in MHz, with the 30 dB band's edges in GHz."""
    frequency, rejection = codesweep.rejection_curve(setup, trim, code, code_b=code_b, wide=wide)
    width30, low30, high30 = measure.band_width(frequency, rejection, 30.0, trimming.IMAGE)
    width40 = measure.band_width(frequency, rejection, 40.0, trimming.IMAGE)[0]
    return width30 / 1e6, width40 / 1e6, low30 / 1e9, high30 / 1e9


def trap2_ring(setup, code, trim, wide=False, code_b=None):
    """Ring-down time of trap 2 by 40 dB after a kick at d, both traps at their held codes, in s."""
    on, off = KICK_ON_NS, KICK_OFF_NS
    stop = off + OBSERVE_NS
    name = "trap2_kick" + ("_wide" if wide else "")
    deck = setup.opening(f"trap 2 kick at code {code}, trim {trim}", method="trap") \
        + trimming.held_code_circuit(setup, code, trim, code_b=code_b, wide=wide) + f"""
rin rfin 0 50
rload rfout 0 50
* kick strobe through a kit buffer, as the core drives its own kick
vkick2 kick2_src 0 pwl(0 0 {on}n 0 {on + EDGE_NS}n {{vdd_lv}} {off}n {{vdd_lv}} {off + EDGE_NS}n 0)
rkick2 kick2_src kick2_in 200
xdrive_kick2 kick2 kick2_in vdd_lv 0 sg13g2_buf_1
xkick2 xcore.d kick2 kick2_ref vdd_lv 0 kick
xref_kick2 vdd_lv kick2_ref 0 rppd w=0.5u l=60u
.control
save v(xcore.c) v(xcore.d) v(kick2)
tran 10p {stop}n 0 10p
wrdata {name}.txt v(xcore.c)-v(xcore.d) v(kick2)
.endc
.end
"""
    setup.run(name, deck)
    time, trap, kick = setup.table(f"{name}.txt").T
    ring, _ = loadkick.ring_down(time, trap, kick, setup.vdd_lv, stop * 1e-9)
    return ring


def mode_figures(setup, code, trim, wide, code_b):
    """S-parameters, noise and mu at the locked codes and with both codes two steps above them, the bands, and
    trap 2's margin at its held code + 2 and its ring-down."""
    suffix = "_wide" if wide else ""
    figures = s_parameters(setup, code, trim, f"sp{suffix}", code_b=code_b, wide=wide)
    figures["nf_db"] = noise_figure(setup, code, trim, code_b=code_b, wide=wide, name=f"noise{suffix}")
    for step in (1, 2):
        if code + step <= 31:
            figures[f"mu_min_plus{step}"] = s_parameters(setup, code + step, trim, f"sp{suffix}_plus{step}",
                                                         code_b=min(code_b + step, 31), wide=wide)["mu_min"]
    figures["band30_mhz"], figures["band40_mhz"], figures["band30_low_ghz"], figures["band30_high_ghz"] = bands(
        setup, code, trim, wide, code_b)
    figures["trap2_margin_ms"] = trap_margin(setup, code, trim, code_b=min(code_b + MARGIN_CODES, 31), trap=2,
                                             wide=wide) * 1e3
    figures["ring2_ns"] = trap2_ring(setup, code, trim, wide, code_b) * 1e9
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args()
    setup = Setup("rf", args.corner)
    trim, _, _ = trimming.choose(setup, recalibrate=False)
    # the search runs in the deep state whatever the pin holds; top.py raises the pin after lock in its own run
    calibration = trimming.calibrate(setup, trim)
    code, code_b = calibration["code"], calibration["code_b"]

    # the two modes' figures at the same held codes, side by side where the cores allow
    workers = min(2, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(workers) as pool:
        deep, wide = pool.map(lambda wide_pin: mode_figures(setup, code, trim, wide_pin, code_b), (False, True))
    # trap 1's margin, as trap 2's, takes the worse of the two modes
    deep["trap_margin_ms"] = min(trap_margin(setup, min(code + MARGIN_CODES, 31), trim, code_b=code_b, wide=wide_pin)
                                 for wide_pin in (False, True)) * 1e3
    deep["safe_margin_ms"] = min(trap_margin(setup, SAFE_CODE, trim, trap=trap) for trap in (1, 2)) * 1e3

    # trap 2's rows hold in both modes
    deep["trap2_margin_ms"] = min(deep["trap2_margin_ms"], wide["trap2_margin_ms"])
    deep["ring2_ns"] = max(deep["ring2_ns"], wide["ring2_ns"])

    print(f"trim = {trim}")
    print(f"code = {code}")
    print(f"code_b = {code_b}")
    print(f"c_osc = {calibration['c_osc']}")
    threshold = codesweep.threshold(codesweep.trap_conductance(setup, trim))
    print(f"threshold_code = {threshold}")
    print(f"search_error_codes = {calibration['c_osc'] - threshold}")
    print(f"cal_err = {int(calibration['error'])}")
    for name in ("s21_db", "s11_db", "s22_db", "ir_db", "mu_min", "notch_offset_mhz", "nf_db", "mu_min_plus1",
                 "mu_min_plus2", "mu_min_rf", "trap_margin_ms", "trap2_margin_ms", "safe_margin_ms", "ring2_ns"):
        if name in deep:
            print(f"{name} = {deep[name]:.4g}")
    print(f"band30_deep_mhz = {deep['band30_mhz']:.4g}")
    print(f"band40_deep_mhz = {deep['band40_mhz']:.4g}")
    print(f"band30_deep_low_ghz = {deep['band30_low_ghz']:.4g}")
    print(f"band30_deep_high_ghz = {deep['band30_high_ghz']:.4g}")
    print(f"band30_wide_mhz = {wide['band30_mhz']:.4g}")
    print(f"band40_wide_mhz = {wide['band40_mhz']:.4g}")
    print(f"band30_wide_low_ghz = {wide['band30_low_ghz']:.4g}")
    print(f"band30_wide_high_ghz = {wide['band30_high_ghz']:.4g}")
    mu_wide = min(wide[name] for name in ("mu_min", "mu_min_plus1", "mu_min_plus2") if name in wide)
    for name, value in (("s21_wide_db", wide["s21_db"]), ("s11_wide_db", wide["s11_db"]),
                        ("ir_wide_db", wide["ir_db"]), ("nf_wide_db", wide["nf_db"]), ("mu_min_wide", mu_wide),
                        ("notch_offset_wide_mhz", wide["notch_offset_mhz"])):
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"rf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
