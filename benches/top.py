#!/usr/bin/env python3
"""The whole IP in one transient: trim by the tester's rule, cold start, calibration, ring-down, idle, tones.

Where the wide mode is read, the same transient then stops the tones, raises the mode pin, times both traps'
ring-down after the change, and takes the tones again in wide mode."""

import argparse
import re
import sys
import time

import numpy as np

import measure
import trim as trimming
from sim import Setup

SETTLE_NS = 10.0       # tones on before the window: 13 time constants of the trap (40 dB in 3.6 ns at most)
WINDOW_NS = 10.0       # one common period of 5.8 and 7.3 GHz and of their products, all on a 0.1 GHz grid
LOCK_LIMIT_NS = 600.0  # the specification's lock time after supply-valid
IDLE_NS = 60.0         # after lock: the verify kick, 40 ns before lock, gets 100 ns to ring down; idle power
IDLE_SKIP_NS = 10.0    # the supplies settle after the last edges of the search
CODE_SETTLE_NS = 2.0   # the code pins follow cal_done within a buffer delay
TONE_DBM = -50.0
TONE_RELTOL = 1e-4     # at 1e-3 the transient rejection reads 8 dB low (doc/failures.md)
QUIET_NS = 10.0        # tones off before the mode pin changes: the traps' tone response falls 40 dB in 3.6 ns
CHANGE_NS = 40.0       # both traps' ring-down after the change is timed within this, before the wide tones
PIN_EDGE_NS = 0.1      # the mode pin's edges
# time, rfout, cal_done, cal_err, a - b, kick, both supplies' currents, code[4:0], comparator clock, logic clock,
# trap 2's code[4:0], c - d
COLUMNS = 21


def tone_volts(dbm, ohms=50.0):
    """Peak EMF of a source of `ohms` that offers `dbm` to a matched load."""
    return np.sqrt(8 * ohms * 1e-3 * 10 ** (dbm / 10))


def whole_run(setup, trim, dbm=TONE_DBM, wide=False, name="top", change=False):
    """One transient from a cold start in the mode that the wide pin holds; the run pauses at lock and starts
    the tones IDLE_NS later. With change, the pin starts low, and after the deep window the tones stop, the pin
    rises QUIET_NS later, and the tones start again CHANGE_NS after that.

    Without a lock the tones would start after the lock limit, and the run goes on to its end.
    """
    limit = (trimming.VALID_NS + LOCK_LIMIT_NS) * 1e-9
    latest = trimming.VALID_NS + LOCK_LIMIT_NS + IDLE_NS
    stop = latest + SETTLE_NS + WINDOW_NS + (QUIET_NS + CHANGE_NS + SETTLE_NS + WINDOW_NS if change else 0.0)
    emf = tone_volts(dbm)
    sources = "\n".join([
        f"vsignal rfin_src tone_mid sin(0 {emf:.6g} {trimming.SIGNAL} {latest}n)",
        f"vimage tone_mid 0 sin(0 {emf:.6g} {trimming.IMAGE} {latest}n)",
        "rin rfin_src rfin 50",
    ])
    # the pin's edge waits past the run's end until the deck moves it
    pin = (f"vwide wide_src 0 pulse(0 {{vdd_lv}} {stop + 10}n {PIN_EDGE_NS}n {PIN_EDGE_NS}n 1 2)\n"
           "rwide wide_src wide 200") if change else None
    # the sources' new delay holds the tones off from the pause until the wide window's start
    then = "" if not change else f"""
  let change = tail_end + {QUIET_NS * 1e-9}
  set change_at = $&change
  echo "change = $change_at"
  alter @vwide[pulse] = [ 0 {setup.vdd_lv} $change_at {PIN_EDGE_NS * 1e-9} {PIN_EDGE_NS * 1e-9} 1 2 ]
  let wide_tones = change + {CHANGE_NS * 1e-9}
  set wide_tones_at = $&wide_tones
  echo "wide_tones = $wide_tones_at"
  alter @vsignal[sin] = [ 0 {emf:.6g} {trimming.SIGNAL} $wide_tones_at ]
  alter @vimage[sin] = [ 0 {emf:.6g} {trimming.IMAGE} $wide_tones_at ]
  let wide_end = wide_tones + {(SETTLE_NS + WINDOW_NS + 1) * 1e-9}
  set wide_end = $&wide_end
  delete all
  stop when time > $wide_end
  resume"""
    deck = setup.opening("ratnotch from a cold start", method="trap", reltol=TONE_RELTOL) \
        + trimming.calibration_circuit(setup, trim, sources, wide, pin=pin) + f"""
.control
save v(rfout) v(cal_done) v(cal_err) v(xip.a) v(xip.b) v(xip.xcore.kick) i(vsupply) i(vsupply_lv) v(code4) v(code3) v(code2) v(code1) v(code0) v(xip.xcore.clk_cmp) v(xip.clk_logic) v(xip.setb4) v(xip.setb3) v(xip.setb2) v(xip.setb1) v(xip.setb0) v(xip.xcore.c) v(xip.xcore.d)
stop when v(cal_done) > {0.5 * setup.vdd_lv}
tran 10p {stop + 1}n 0 10p
let tones = {latest * 1e-9}
let paused = time[length(time) - 1]
if paused < {limit}
  let tones = paused + {IDLE_NS * 1e-9}
end
set tones_at = $&tones
echo "tones = $tones_at"
if paused < {limit}
  let tail_end = tones + {(SETTLE_NS + WINDOW_NS + (0 if change else 1)) * 1e-9}
  set tail_end = $&tail_end
  alter @vsignal[sin] = [ 0 {emf:.6g} {trimming.SIGNAL} $tones_at ]
  alter @vimage[sin] = [ 0 {emf:.6g} {trimming.IMAGE} $tones_at ]
  delete all
  stop when time > $tail_end
  resume{then}
end
wrdata {name}.txt v(rfout) v(cal_done) v(cal_err) v(xip.a)-v(xip.b) v(xip.xcore.kick) i(vsupply) i(vsupply_lv) v(code4) v(code3) v(code2) v(code1) v(code0) v(xip.xcore.clk_cmp) v(xip.clk_logic) v(xip.setb4) v(xip.setb3) v(xip.setb2) v(xip.setb1) v(xip.setb0) v(xip.xcore.c)-v(xip.xcore.d)
.endc
.end
"""
    mode = "deep, then wide" if change else ("wide" if wide else "deep")
    trimming.step(f"whole run at trim {trim}, {mode} mode: started")
    started = time.monotonic()
    log = setup.run(name, deck)
    trimming.step(f"whole run at trim {trim}, {mode} mode: {time.monotonic() - started:.0f} s")
    changed = (printed(log, "change"), printed(log, "wide_tones")) if change else None
    return analyse(setup, setup.transient(f"{name}.txt"), tone_start(log), dbm, changed)


def printed(log, name):
    """A time in seconds that the deck printed once as `name = value`."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError(f"the run printed {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise measure.MeasureError(f"unreadable {name} {found[0]!r}") from None


def tone_start(log):
    """The tones' start in seconds, as the deck printed it."""
    return printed(log, "tones")


def edges_after(time, values, level, start):
    """Rising edges of a clock after `start`."""
    return int(np.count_nonzero(measure.crossings(time, values, level) > start))


def changes_after(time, bits, level, start):
    """Edges in either direction on any of the bits after `start`."""
    return sum(edges_after(time, bit, level, start) + int(np.count_nonzero(
        measure.crossings(time, bit, level, rising=False) > start)) for bit in bits)


def mean_current(time, current, start, stop):
    """Mean of a supply's current (out of its + terminal, so negated) over [start, stop]."""
    return measure.mean_power(time, [-np.asarray(current, dtype=float)], [1.0], start, stop)


def tone_figures(time, rfout, tones, emf):
    """Rejection and gain from the window SETTLE_NS after the tones' start."""
    start, end = tones + SETTLE_NS * 1e-9, tones + (SETTLE_NS + WINDOW_NS) * 1e-9
    signal = measure.tone_amplitude(time, rfout, trimming.SIGNAL, start, end)
    image = measure.tone_amplitude(time, rfout, trimming.IMAGE, start, end)
    return {"tran_ir_db": measure.db(signal / image), "tran_gain_db": measure.db(signal / (emf / 2))}


def analyse(setup, table, tones, dbm=TONE_DBM, change=None):
    """Figures of the whole run; `tones` is the tones' start in seconds, and `change` the pin's change and the
    wide tones' start, or None for a run in one mode."""
    valid = trimming.VALID_NS
    emf = tone_volts(dbm)
    if table.ndim != 2 or table.shape[1] != COLUMNS:
        raise measure.MeasureError(f"expected {COLUMNS} columns in the run's table, found {table.shape}")
    time, rfout, done, error, trap, kick, i_vdd, i_lv = table.T[:8]
    bits = table.T[8:13]
    levels = table[-1, 8:13]
    clock, logic_clock = table[:, 13], table[:, 14]
    bits_b = table.T[15:20]
    half = 0.5 * setup.vdd_lv
    locked = measure.crossing(time, done, half)
    if locked > (valid + LOCK_LIMIT_NS) * 1e-9:
        raise measure.MeasureError(f"locked at {locked * 1e9:.1f} ns, past the lock limit")
    if tones < locked + (IDLE_NS - 0.1) * 1e-9:  # the deck prints the start to five digits
        raise measure.MeasureError(f"tones at {tones * 1e9:.1f} ns, before lock and idle")
    releases = measure.crossings(time, kick, half, rising=False)
    if not np.any(releases < locked):
        raise measure.MeasureError("no kick before lock")
    kicked = releases[releases < locked][-1]
    ring = measure.ring_time(time, trap, trimming.IMAGE, kicked, tones)
    idle = locked + IDLE_SKIP_NS * 1e-9
    power = measure.mean_power(time, [-i_vdd, -i_lv], [setup.vdd, setup.vdd_lv], idle, tones)
    figures = {
        "lock_ns": (locked - valid * 1e-9) * 1e9,
        "ring_ns": ring * 1e9,
        "power_mw": power * 1e3,
        **tone_figures(time, rfout, tones, emf),
        "cal_err": float(error[-1] > half),
        "code": measure.code_from_levels(levels, setup.vdd_lv),
        "code_changes_after_lock": changes_after(time, bits, half, locked + CODE_SETTLE_NS * 1e-9),
        "clk_edges_after_lock": edges_after(time, clock, half, locked),
        "logic_clk_edges_after_lock": edges_after(time, logic_clock, half, locked),
        "code_b": measure.code_from_levels(table[-1, 15:20], setup.vdd_lv),
        "code_b_changes_after_lock": changes_after(time, bits_b, half, locked + CODE_SETTLE_NS * 1e-9),
        "idle_lv_ma": mean_current(time, i_lv, idle, tones) * 1e3,
    }
    if change is not None:
        changed, wide_tones = change
        if changed < tones + (SETTLE_NS + WINDOW_NS) * 1e-9 or wide_tones < changed + (CHANGE_NS - 0.1) * 1e-9:
            raise measure.MeasureError(f"pin change at {changed * 1e9:.1f} ns and wide tones at "
                                       f"{wide_tones * 1e9:.1f} ns, out of order")
        # both traps from the pin's change to the wide tones, the longer of the two
        figures["mode_ring_ns"] = max(measure.ring_time(time, values, trimming.IMAGE, changed, wide_tones)
                                      for values in (trap, table[:, 20])) * 1e9
        figures |= {f"wide_{name}": value for name, value in tone_figures(time, rfout, wide_tones, emf).items()}
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--dbm", type=float, default=TONE_DBM)
    parser.add_argument("--wide", action="store_true", help="wide pin high from power-up")
    parser.add_argument("--wide-at", nargs="*", default=[], metavar="CORNER",
                        help="corners at which the run raises the wide pin after the deep tones and reads them again")
    args = parser.parse_args()
    name = ("top" if args.dbm == TONE_DBM else f"top{args.dbm:+.0f}dbm") + ("_wide" if args.wide else "")
    setup = Setup(name, args.corner)
    trim, _, _ = trimming.choose(setup, recalibrate=False)

    # where the wide mode is read, the same run changes the pin after the deep tones
    change = setup.corner in args.wide_at and not args.wide
    figures = whole_run(setup, trim, args.dbm, args.wide, name, change)
    print(f"trim = {trim}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"top bench failed: {error}", file=sys.stderr)
        sys.exit(1)
