#!/usr/bin/env python3
"""Kick and ring-down of the trap at the calibrated code, with rfout at 50 ohm, shorted and open."""

import argparse
import sys

import numpy as np

import measure
import trim as trimming
from sim import Setup, SimulationError

# loads on rfout, behind the buffer's on-chip DC block
LOADS = {"50ohm": "50", "short": "1m", "open": "1e12"}
KICK_ON_NS = 5.0
KICK_OFF_NS = 15.0     # one clock cycle of the logic's kick strobe
EDGE_NS = 0.06         # the logic bridge's edge
OBSERVE_NS = 110.0     # after the release
RING_LIMIT_NS = 100.0  # 40 dB fall of the envelope


def kicked_circuit(setup, code, trim, load_ohms):
    """The core with the code held, a quiet 50 ohm source, rfout loaded, and one kick strobe on set_kick."""
    circuit = trimming.held_code_circuit(setup, code, trim)
    held = "vkick set_kick 0 0"
    if held not in circuit:
        raise SimulationError("held_code_circuit no longer ties set_kick with vkick")
    on, off = KICK_ON_NS, KICK_OFF_NS
    strobe = (f"vkick kick_src 0 pwl(0 0 {on}n 0 {on + EDGE_NS}n {{vdd_lv}} {off}n {{vdd_lv}} {off + EDGE_NS}n 0)\n"
              "rkick kick_src set_kick 200")
    return circuit.replace(held, strobe) + f"rin rfin 0 50\nrload rfout 0 {load_ohms}\n"


def ring_down(time, trap, kick, vdd_lv, stop):
    """(ring-down time, envelope peak) after the one falling edge of the kick; inf when the ring does not fall."""
    releases = measure.crossings(time, kick, 0.5 * vdd_lv, rising=False)
    if releases.size != 1:
        raise measure.MeasureError(f"expected one kick release, found {releases.size}")
    kicked = releases[0]
    _, swing = measure.envelope(time, trap, trimming.IMAGE, kicked, stop)
    return measure.ring_time(time, trap, trimming.IMAGE, kicked, stop), float(swing.max())


def decays(ring_seconds):
    return bool(np.isfinite(ring_seconds) and ring_seconds * 1e9 <= RING_LIMIT_NS)


def kick_run(setup, code, trim, load):
    name = f"kick_{load}"
    stop = KICK_OFF_NS + OBSERVE_NS
    deck = setup.opening(f"kick at code {code}, trim {trim}, rfout {load}", method="trap") + kicked_circuit(
        setup, code, trim, LOADS[load]) + f"""
.control
save v(a) v(b) v(xcore.kick)
tran 10p {stop}n 0 10p
wrdata {name}.txt v(a)-v(b) v(xcore.kick)
.endc
.end
"""
    setup.run(name, deck)
    time, trap, kick = setup.table(f"{name}.txt").T
    return ring_down(time, trap, kick, setup.vdd_lv, stop * 1e-9)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--trim", type=int, help="with --code: skip the trim search and calibration")
    parser.add_argument("--code", type=int)
    args = parser.parse_args()
    try:
        setup = Setup("loadkick", args.corner)
        if args.trim is None or args.code is None:
            trim, calibration, _ = trimming.choose(setup)
            code, c_osc = calibration["code"], calibration["c_osc"]
            if calibration["error"] or not calibration["done"]:
                raise SimulationError(f"calibration at trim {trim} ended at code {code} with cal_err or no lock "
                                      f"(c_osc {c_osc}, 32 when no code grew)")
        else:
            trim, code, c_osc = args.trim, args.code, "given"
        failed = False
        for load in LOADS:
            ring, peak = kick_run(setup, code, trim, load)
            passed = decays(ring)
            failed |= not passed
            print(f"{args.corner:<10} {trim:>4} {code:>4} {c_osc:>5}  {load:<6} {ring * 1e9:>8.3g} {peak * 1e3:>8.3g}  "
                  f"{'decays' if passed else 'MISS'}", flush=True)
    except Exception as error:  # noqa: BLE001
        print(f"{args.corner:<10} loadkick bench failed: {error}")
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
