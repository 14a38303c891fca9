#!/usr/bin/env python3
"""The whole IP in one transient: trim by the tester's rule, cold start, calibration, ring-down, idle, tones."""

import argparse
import sys
import time

import numpy as np

import measure
import trim as trimming
from sim import Setup

SETTLE_NS = 30.0       # tones on before the window opens
WINDOW_NS = 20.0       # whole periods of 5.8 and 7.3 GHz
LOCK_LIMIT_NS = 600.0  # the specification's lock time after supply-valid
IDLE_NS = 30.0         # after the lock limit: ring-down ends, idle power, then tones
TONE_DBM = -50.0


def tone_volts(dbm, ohms=50.0):
    """Peak EMF of a source of `ohms` that offers `dbm` to a matched load."""
    return np.sqrt(8 * ohms * 1e-3 * 10 ** (dbm / 10))


def tone_start_ns():
    """Tones start at a fixed time past the lock limit, so the run needs no calibration before it."""
    return trimming.VALID_NS + LOCK_LIMIT_NS + IDLE_NS


def whole_run(setup, trim, dbm=TONE_DBM):
    tones = tone_start_ns()
    stop = tones + SETTLE_NS + WINDOW_NS
    emf = tone_volts(dbm)
    sources = "\n".join([
        f"vsignal rfin_src tone_mid sin(0 {emf:.6g} {trimming.SIGNAL} {tones}n)",
        f"vimage tone_mid 0 sin(0 {emf:.6g} {trimming.IMAGE} {tones}n)",
        "rin rfin_src rfin 50",
    ])
    deck = setup.opening("ratnotch from a cold start", method="trap") + trimming.calibration_circuit(setup, trim, sources) + f"""
.control
save v(rfout) v(cal_done) v(cal_err) v(xip.a) v(xip.b) v(xip.xcore.kick) i(vsupply) i(vsupply_lv) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10p {stop + 1}n 0 10p
wrdata top.txt v(rfout) v(cal_done) v(cal_err) v(xip.a)-v(xip.b) v(xip.xcore.kick) i(vsupply) i(vsupply_lv) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
"""
    trimming.step(f"whole run at trim {trim}: started")
    started = time.monotonic()
    setup.run("top", deck)
    trimming.step(f"whole run at trim {trim}: {time.monotonic() - started:.0f} s")
    return analyse(setup, setup.table("top.txt"), dbm)


def analyse(setup, table, dbm=TONE_DBM):
    valid = trimming.VALID_NS
    tones = tone_start_ns()
    emf = tone_volts(dbm)
    time, rfout, done, error, trap, kick, i_vdd, i_lv = table.T[:8]
    levels = table[-1, 8:13]
    half = 0.5 * setup.vdd_lv
    locked = measure.crossing(time, done, half)
    if locked > (valid + LOCK_LIMIT_NS) * 1e-9:
        raise measure.MeasureError(f"locked at {locked * 1e9:.1f} ns, past the lock limit")
    releases = measure.crossings(time, kick, half, rising=False)
    if not np.any(releases < locked):
        raise measure.MeasureError("no kick before lock")
    kicked = releases[releases < locked][-1]
    ring = measure.ring_time(time, trap, trimming.IMAGE, kicked, tones * 1e-9)
    power = measure.mean_power(time, [-i_vdd, -i_lv], [setup.vdd, setup.vdd_lv], locked + 10e-9, tones * 1e-9)
    start, end = (tones + SETTLE_NS) * 1e-9, (tones + SETTLE_NS + WINDOW_NS) * 1e-9
    signal = measure.tone_amplitude(time, rfout, trimming.SIGNAL, start, end)
    image = measure.tone_amplitude(time, rfout, trimming.IMAGE, start, end)
    return {
        "lock_ns": (locked - valid * 1e-9) * 1e9,
        "ring_ns": ring * 1e9,
        "power_mw": power * 1e3,
        "tran_ir_db": measure.db(signal / image),
        "tran_gain_db": measure.db(signal / (emf / 2)),
        "cal_err": float(error[-1] > half),
        "code": measure.code_from_levels(levels, setup.vdd_lv),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--dbm", type=float, default=TONE_DBM)
    args = parser.parse_args()
    setup = Setup("top" if args.dbm == TONE_DBM else f"top{args.dbm:+.0f}dbm", args.corner)
    trim, _, _ = trimming.choose(setup, recalibrate=False)
    figures = whole_run(setup, trim, args.dbm)
    print(f"trim = {trim}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"top bench failed: {error}", file=sys.stderr)
        sys.exit(1)
