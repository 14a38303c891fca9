"""Frequency trim as a production tester chooses it, and the calibration run that follows it.

Hold code 0, which cannot ring, take S21 at 5.8 and 7.3 GHz at all eight trims, keep the trim with the largest
difference, and calibrate there.
"""

import time

import numpy as np

import measure
from sim import COSIM, SimulationError

MIDDLE_TRIM = 3
TRIM_CODE = 0            # the code held while the trim is read off the sweep
CLOCK_NS = 10.0
RAMP_NS = 10.0
VALID_NS = 20.0          # rst_n rises here, between clock edges, 10 ns after the rails reach their value
CAL_STOP_NS = VALID_NS + 610.0   # past the 600 ns limit; the run pauses at lock
LOCK_TAIL_NS = 2.0       # the code pins settle within a buffer delay of cal_done
READ_CYCLES = 4          # a trial's code to its latched verdict: arm, release, two of growth
SIGNAL = 5.8e9
IMAGE = 7.3e9

# Calibration transients take the trapezoidal rule (gear damps the ring) at ngspice's default reltol of 1e-3,
# where the 10 ps step limit binds. Against 1e-4 this gave the same trials, code and lock time in ten runs (typ,
# the other three corners at trim 3 and at their chosen trim, three mismatch samples); at the marginal code the
# envelope over the held sample differed by 1.4 mV at most, against the comparator's offset of about 15 mV. It
# takes about 30 % less CPU. The tones that top.py measures after lock need 1e-4.
CALIBRATION = {"method": "trap", "reltol": 1e-3}
# The step limit stays at 10 ps: at 20 ps the same ten cases took 0.63 to 0.79 of the CPU, but one mismatch
# sample read trial 19 as decaying where 10 ps read it as growing (make steplimit, doc/runs/steplimit_20ps.txt).
STEP_PS = 10


def bits(value):
    return [(value >> shift) & 1 for shift in (2, 1, 0)] if value < 8 else None


def supplies(setup, ramp_ns=RAMP_NS):
    return "\n".join([
        f"vsupply vdd_src 0 pwl(0 0 {ramp_ns}n {{vdd}})",
        "rsupply vdd_src vdd 0.2",
        f"vsupply_lv vdd_lv_src 0 pwl(0 0 {ramp_ns}n {{vdd_lv}})",
        "rsupply_lv vdd_lv_src vdd_lv 0.2",
    ])


def trim_sources(trim, name="trim"):
    return "\n".join(f"v{name}{bit} {name}_src{bit} 0 {{{level}*vdd_lv}}\nr{name}{bit} {name}_src{bit} {name}{bit} 200"
                     for bit, level in zip((2, 1, 0), bits(trim)))


def calibration_circuit(setup, trim, extra="", wide=False, pin=None):
    """The whole IP from a cold start: supplies ramp, clock, rst_n at supply-valid, quiet input, mode pin held
    (or driven by `pin`, the lines of its own source)."""
    return "\n".join([
        f'.model cal_sar_logic d_cosim simulation="{COSIM}" delay=10p',
        supplies(setup),
        f"vclock clk_src 0 pulse(0 {{vdd_lv}} {CLOCK_NS / 2}n 50p 50p {CLOCK_NS / 2 - 0.05}n {CLOCK_NS}n)",
        "rclock clk_src clk 100",
        f"vreset rst_src 0 pwl(0 0 {VALID_NS}n 0 {VALID_NS + 0.1}n {{vdd_lv}})",
        "rreset rst_src rst_n 200",
        trim_sources(trim),
        pin or mode_source(wide, ramp_ns=RAMP_NS),
        extra or "vin rfin_src 0 0\nrin rfin_src rfin 50",
        "rload rfout 0 50",
        "xip rfin rfout clk rst_n trim2 trim1 trim0 wide cal_done cal_err code4 code3 code2 code1 code0"
        " vdd vdd_lv 0 ratnotch",
        "cload_done cal_done 0 10f\ncload_err cal_err 0 10f",
        "",
    ])


def mode_source(wide, ramp_ns=None):
    """The wide pin through 200 ohm, tied to vdd_lv (wide) or to ground (deep); it follows a ramped rail."""
    if not wide:
        return "vwide wide_src 0 0\nrwide wide_src wide 200"
    if ramp_ns is None:
        return "vwide wide_src 0 {vdd_lv}\nrwide wide_src wide 200"
    return f"vwide wide_src 0 pwl(0 0 {ramp_ns}n {{vdd_lv}})\nrwide wide_src wide 200"


def step(text):
    """Progress of a bench that runs for minutes, on stdout where make and signoff show it."""
    print(f"[{time.strftime('%H:%M:%S')}] {text}", flush=True)


def calibrate(setup, trim, name=None, wide=False):
    """Locked code, flags and lock time of one calibration transient, in the mode that the wide pin holds."""
    mode = "wide" if wide else "deep"
    name = name or f"calibrate_trim{trim}" + ("_wide" if wide else "")
    deck = setup.opening(f"calibration at trim {trim}, {mode} mode", **CALIBRATION) \
        + calibration_circuit(setup, trim, wide=wide)
    step(f"calibration at trim {trim}, {mode} mode: started")
    started = time.monotonic()
    result = calibrate_deck(setup, deck, name) | {"trim": trim, "wide": wide}
    step(f"calibration at trim {trim}, {mode} mode: code {result['code']}, c_osc {result['c_osc']}, "
         f"{time.monotonic() - started:.0f} s")
    return result


def calibrate_deck(setup, circuit, name, step_ps=STEP_PS):
    """Run a calibration circuit to CAL_STOP_NS and read its trials, both traps' codes, flags and lock time."""
    if not COSIM.is_file():
        raise SimulationError(f"missing {COSIM}: run make rtl")
    # the run pauses at cal_done and goes on for LOCK_TAIL_NS, so that the code pins have settled
    deck = circuit + f"""
.control
save v(cal_done) v(cal_err) v(code4) v(code3) v(code2) v(code1) v(code0) v(xip.grows) v(xip.setb4) v(xip.setb3) v(xip.setb2) v(xip.setb1) v(xip.setb0)
stop when v(cal_done) > {0.5 * setup.vdd_lv}
tran {step_ps}p {CAL_STOP_NS}n 0 {step_ps}p
let paused = time[length(time) - 1]
if paused < {(CAL_STOP_NS - LOCK_TAIL_NS) * 1e-9}
  let tail_end = paused + {LOCK_TAIL_NS * 1e-9}
  set tail_end = $&tail_end
  delete all
  stop when time > $tail_end
  resume
end
wrdata {name}.txt v(cal_done) v(cal_err) v(code4) v(code3) v(code2) v(code1) v(code0) v(xip.grows) v(xip.setb4) v(xip.setb3) v(xip.setb2) v(xip.setb1) v(xip.setb0)
.endc
.end
"""
    setup.run(name, deck)
    table = setup.transient(f"{name}.txt")
    time, done, error = table[:, 0], table[:, 1], table[:, 2]
    final = table[-1]
    locked = measure.crossing(time, done, 0.5 * setup.vdd_lv) if done[-1] > 0.5 * setup.vdd_lv else float("inf")
    middles = np.arange(CLOCK_NS, min(locked, time[-1]) * 1e9, CLOCK_NS) * 1e-9
    codes = [measure.code_from_levels([np.interp(t, time, table[:, column]) for column in range(3, 8)], setup.vdd_lv)
             for t in middles]
    verdicts = np.interp(middles, time, table[:, 8]) > 0.5 * setup.vdd_lv
    sequence, lowest = measure.trials(codes, verdicts, READ_CYCLES)
    return {
        "trials": sequence,
        "c_osc": lowest,
        "code": measure.code_from_levels(final[3:8], setup.vdd_lv),
        "code_b": measure.code_from_levels(final[9:14], setup.vdd_lv),
        "done": bool(final[1] > 0.5 * setup.vdd_lv),
        "error": bool(final[2] > 0.5 * setup.vdd_lv),
        "lock_ns": (locked - VALID_NS * 1e-9) * 1e9,
    }


def held_code_circuit(setup, code, trim, code_b=None, wide=False):
    """The core as the logic leaves it after lock: the codes on both traps' DAC drivers (trap 2's the same as
    trap 1's unless code_b is given), kick off, hold closed, the comparator's clock gated and the detector's gain
    stages off, the mode pin held."""
    code_b = code if code_b is None else code_b
    lines = [f"vsupply vdd 0 {{vdd}}", f"vsupply_lv vdd_lv 0 {{vdd_lv}}", trim_sources(trim), mode_source(wide)]
    for prefix, value in (("set", code), ("setb", code_b)):
        for bit in (4, 3, 2, 1, 0):
            level = (value >> bit) & 1
            lines.append(f"v{prefix}{bit} {prefix}_src{bit} 0 {{{level}*vdd_lv}}\n"
                         f"r{prefix}{bit} {prefix}_src{bit} {prefix}{bit} 200")
    lines += [
        "vkick set_kick 0 0", "vtrack set_track 0 {vdd_lv}", "vclk set_clk 0 0",
        "vclk_en set_clk_en 0 0", "vdetector set_detector_en 0 0",
        "xcore rfin rfout a b trim2 trim1 trim0 wide set4 set3 set2 set1 set0 setb4 setb3 setb2 setb1 setb0"
        " set_kick set_track set_clk set_clk_en set_detector_en grows vdd vdd_lv 0 ratnotch_core",
        "cload_grows grows 0 5f",
    ]
    return "\n".join(lines) + "\n"


def rejection_at_trims(setup, code, trims=range(8)):
    """S21(5.8 GHz) - S21(7.3 GHz) in dB at each trim, with the code held; one deck steps the trim."""
    trims = list(trims)
    names = {trim: f"held{code}_trim{trim}" for trim in trims}
    for name in names.values():
        (setup.folder / f"{name}.txt").unlink(missing_ok=True)
    control = []
    for trim in trims:
        control += [f"alter vtrim{bit} dc = {level * setup.vdd_lv}" for bit, level in zip((2, 1, 0), bits(trim))]
        control += [f"ac lin 3 {SIGNAL} {2 * IMAGE - SIGNAL}", f"wrdata {names[trim]}.txt vm(rfout)"]
    deck = setup.opening(f"code {code} held, trims {trims[0]} to {trims[-1]}") \
        + held_code_circuit(setup, code, trims[0]) + """
vin rfin_src 0 dc 0 ac 1
rin rfin_src rfin 50
rload rfout 0 50
.control
""" + "\n".join(control) + "\n.endc\n.end\n"
    setup.run(f"held{code}_trims{trims[0]}", deck)
    rejection = {}
    for trim, name in names.items():
        table = setup.table(f"{name}.txt")
        rejection[trim] = measure.db(table[0, 1] / table[1, 1])
    return rejection


def choose(setup, recalibrate=True):
    """The trim rule; returns the chosen trim, its calibration and the rejection at every trim.

    At code 0 the pair carries only its pedestal, so the notch is shallow but sits within a few MHz of where the
    calibrated code puts it. Without recalibrate no calibration runs and None stands for it, for a bench whose
    own transient calibrates at the chosen trim.
    """
    rejection = rejection_at_trims(setup, TRIM_CODE)
    trim = measure.deepest_setting(rejection)
    step(f"trim {trim} chosen at code {TRIM_CODE}: {rejection[trim]:.1f} dB")
    return trim, calibrate(setup, trim) if recalibrate else None, rejection
