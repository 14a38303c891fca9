#!/usr/bin/env python3
"""Every block's shortest bench at the crossings of the specification's ranges, in one table of verdicts."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CROSSINGS = ROOT / "benches/crossings.toml"
IMAGE_GHZ = 7.3
KELVIN = 273.15
# the bias block's outputs in uA at 27 C; the reference is PTAT, so each scales with absolute temperature
BIAS_DESIGN_UA = {"ib_lna": 140.0, "ib_buf": 50.0, "ib_dac": 37.0, "ib_det": 20.0, "ib_kick": 20.0}

# bench: (deck, or None for the rf command bench), most expensive first
BENCHES = {
    "rf": None,
    "notch": "benches/blocks/notch.sp",
    "comparator": "benches/comparator.sp",
    "kick": "benches/blocks/kick.sp",
    "detector": "benches/blocks/detector.sp",
    "lna": "benches/blocks/lna.sp",
    "bias": "benches/blocks/bias.sp",
    "startup": "benches/bias.sp",
    "buffer": "benches/blocks/buffer.sp",
}

# bench: [(figure, least, most, target as printed)]
TARGETS = {
    "rf": [
        ("s21_db", 10, None, ">= 10 dB"),
        ("s11_db", None, -10, "<= -10 dB"),
        ("ir_db", 30, None, ">= 30 dB"),
        ("nf_db", None, 5, "<= 5 dB"),
        ("mu_min", 1, None, ">= 1"),
        ("mu_min_plus1", 1, None, ">= 1"),
        ("mu_min_plus2", 1, None, ">= 1"),
        ("cal_err", None, 0, "0"),
    ],
    "notch": [
        ("notch_lowest_ghz", None, IMAGE_GHZ + 0.06, "<= 7.36 GHz"),
        ("notch_highest_ghz", IMAGE_GHZ - 0.06, None, ">= 7.24 GHz"),
        ("threshold_code", 1, 31, "1 to 31"),
    ],
    "comparator": [("voff_mv", 5, 40, "5 to 40 mV")],
    "kick": [("swing_mv", None, 8, "<= 8 mV")],
    "detector": [("gainf_db_7g3", 20, None, ">= 20 dB")],
    # gain to A at the trim that the rf bench chose (tester_trim)
    "lna": [("gain_a_db_5g8", 18, 24, "18 to 24 dB"), ("ilna_ma", 3, 5, "3 to 5 mA")],
    "bias": [(f"{name}_ptat", 0.8, 1.2, "0.8 to 1.2") for name in BIAS_DESIGN_UA]
    + [("start_ns_fast", None, 80, "<= 80 ns"), ("start_ns_slow", None, 80, "<= 80 ns")],
    "startup": [("start_ns_fast", None, 80, "<= 80 ns"), ("start_ns_slow", None, 80, "<= 80 ns")],
    "buffer": [("s22_db_5g8", None, 0, "< 0 dB")]
    + [(f"g_min_{load}_ms", 0, None, "> 0 mS") for load in ("50ohm", "short", "open", "1nh", "0p5pf", "lc")],
}
# bounds that must not be met with equality
STRICT = {("buffer", "s22_db_5g8"), *(("buffer", f"g_min_{load}_ms") for load in ("50ohm", "short", "open", "1nh", "0p5pf", "lc"))}


class ReadError(ValueError):
    pass


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ReadError(f"non-finite figure {text}")
    return value


def scalars(log):
    """name = value lines, from print and meas; a name printed twice keeps every value in order."""
    found = {}
    for name, value in re.findall(r"^([A-Za-z_][\w().\[\]-]*)\s*=\s*([-+0-9.eE]+|nan|inf)\b", log, re.MULTILINE):
        found.setdefault(name.lower(), []).append(number(value))
    return found


def once(found, name):
    if name not in found:
        raise ReadError(f"{name} not printed")
    return found[name][-1]


def tables(log):
    """Vectors printed as ngspice tables: one {column name: values by index} per table."""
    found = []
    lines = log.splitlines()
    for index, line in enumerate(lines):
        heading = line.split()
        if len(heading) < 2 or heading[0] != "Index":
            continue
        rows = []
        for row in lines[index + 1:]:
            cells = row.split()
            if cells and set(row.strip()) == {"-"}:
                continue
            if not cells or not cells[0].isdigit() or len(cells) != len(heading):
                break
            rows.append([number(cell) for cell in cells])
        found.append({name.lower(): [row[column] for row in rows] for column, name in enumerate(heading[1:], start=1)})
    return found


def at_frequency(log, name, hertz):
    """One point of a printed vector, from the table that holds it with its frequency."""
    for table in tables(log):
        if name in table and "frequency" in table:
            for frequency, value in zip(table["frequency"], table[name]):
                if abs(frequency - hertz) < 1e6:
                    return value
            raise ReadError(f"{name} has no point at {hertz / 1e9:g} GHz")
    raise ReadError(f"{name} not printed")


def echoed(log, word):
    """Lines echoed as 'word N key value key value ...': {N: {key: value}}."""
    found = {}
    for line in log.splitlines():
        cells = line.split()
        if len(cells) < 4 or cells[0] != word or len(cells) % 2:
            continue
        found[int(cells[1])] = {key: number(value) for key, value in zip(cells[2::2], cells[3::2])}
    return found


def read_rf(log, corner):
    found = scalars(log)
    names = ["trim", "code", "c_osc", "threshold_code", "cal_err", "s21_db", "s11_db", "s22_db", "ir_db", "nf_db",
             "mu_min", "mu_min_plus1", "mu_min_plus2", "notch_offset_mhz"]
    return {name: once(found, name) for name in names if name in found}


def read_notch(log, corner):
    trims = echoed(log, "trim")
    codes = echoed(log, "code")
    figures = {}
    if trims:
        notches = [trims[trim]["fnotch"] / 1e9 for trim in sorted(trims)]
        figures["notch_lowest_ghz"] = min(notches)
        figures["notch_highest_ghz"] = max(notches)
    if codes:
        figures["threshold_code"] = threshold_code([codes[code]["gab"] for code in sorted(codes)])
        figures["gab_code0_ms"] = codes[min(codes)]["gab"] * 1e3
    for code, grown in sorted(echoed(log, "grow").items()):
        figures[f"grow_code{code}_early_mv"] = grown["early"] * 1e3
        figures[f"grow_code{code}_late_mv"] = grown["late"] * 1e3
    return figures


def threshold_code(conductances):
    """First code at which the trap's conductance is negative; the count of codes when none is."""
    values = [number(value) for value in conductances]
    if not values:
        raise ReadError("no code sweep")
    return next((code for code, value in enumerate(values) if value < 0), len(values))


def read_comparator(log, corner):
    found = scalars(log)
    return {name: once(found, name) for name in ("voff_mv", "kick_mv", "delay_ps", "outlow") if name in found}


def read_kick(log, corner):
    trials = echoed(log, "trial")
    figures = {}
    if trials:
        figures["swing_mv"] = max(trial["swing"] for trial in trials.values()) * 1e3
        figures["ikick_ua"] = max(trial["ikick"] for trial in trials.values()) * 1e6
        figures["sink_v"] = max(trial["sink"] for trial in trials.values())
    for code, trial in sorted(trials.items()):
        figures[f"final_code{code}_uv"] = trial["final"] * 1e6
    return figures


def read_detector(log, corner):
    found = scalars(log)
    figures = {}
    for name in ("gain1", "gain2", "gain3", "gainf"):
        try:
            figures[f"{name}_db_7g3"] = at_frequency(log, f"db({name})", 7.3e9)
        except ReadError:
            pass
    for name in ("rise20", "rise8", "inject", "droop", "inject2"):
        if name in found:
            figures[f"{name}_mv"] = once(found, name)
    return figures


def read_lna(log, corner):
    found = scalars(log)
    figures = {}
    if "ilna" in found:
        figures["ilna_ma"] = once(found, "ilna") * 1e3
    if "icc" in found:
        figures["icc_ma"] = once(found, "icc") * 1e3
    for name in ("vbc_q1", "s11_db_5g8", "s21_db_5g8", "s21_db_7g3", "gain_max"):
        if name in found:
            figures[name] = once(found, name)
    # the gain to A at every trim; tester_trim keeps the one at the rf bench's trim
    for trim, values in echoed(log, "trim").items():
        figures[f"gain_a_db_5g8_trim{trim}"] = values["gain_a"]
    try:
        figures["nf_db_5g8"] = at_frequency(log, "nf_db", 5.8e9)
    except ReadError:
        pass
    return figures


def read_bias(log, corner):
    found = scalars(log)
    figures = {}
    scale = (corner["temp"] + KELVIN) / (27 + KELVIN)
    for name, design in BIAS_DESIGN_UA.items():
        probe = f"i(vm{name[3:]})"
        if probe in found:
            current = once(found, probe) * 1e6
            figures[f"{name}_ua"] = current
            figures[f"{name}_ptat"] = current / (design * scale)
    for name in ("p_mw", "start_ns_fast", "start_ns_slow"):
        if name in found:
            figures[name] = once(found, name)
    return figures


def read_startup(log, corner):
    starts = scalars(log).get("start_ns", [])
    if len(starts) > 2:
        raise ReadError("start_ns printed more than twice")
    return dict(zip(("start_ns_fast", "start_ns_slow"), starts))


def read_buffer(log, corner):
    found = scalars(log)
    figures = {}
    for name in ("mu_min", "s22_db_5g8", "s21_db_5g8"):
        if name in found:
            figures[name] = once(found, name)
    if "icc" in found:
        figures["icc_ma"] = once(found, "icc") * 1e3
    # meas and print both write g_min for each of the three loads
    resistive = [float(value) for value in re.findall(r"^g_min\s+=\s+(\S+)\s+at=", log, re.MULTILINE)]
    for load, value in zip(("50ohm", "short", "open"), resistive):
        figures[f"g_min_{load}_ms"] = number(value) * 1e3
    for load in ("1nh", "0p5pf", "lc"):
        if f"g_min_{load}" in found:
            figures[f"g_min_{load}_ms"] = once(found, f"g_min_{load}") * 1e3
    return figures


def tester_trim(results, names):
    """The LNA's gain to A at the trim that the rf bench chose at each crossing, judged again.

    The trap in series from A to B isolates A more as the trim lowers the notch, so the gain to A moves by
    about 9 dB across the trims; at a fixed trim a corner that the tester trims elsewhere would read 5 dB low.
    """
    for name in names:
        lna, rf = results.get(("lna", name)), results.get(("rf", name))
        if lna is None:
            continue
        trim = rf["figures"].get("trim") if rf else None
        figures = {key: value for key, value in lna["figures"].items() if not key.startswith("gain_a_db_5g8_trim")}
        if trim is not None and f"gain_a_db_5g8_trim{int(trim)}" in lna["figures"]:
            figures["gain_a_db_5g8"] = lna["figures"][f"gain_a_db_5g8_trim{int(trim)}"]
            figures["gain_a_trim"] = trim
        verdicts = [lna["verdicts"][0]] + judge("lna", figures)
        results["lna", name] = lna | {"figures": figures, "verdicts": verdicts}


READERS = {"rf": read_rf, "notch": read_notch, "comparator": read_comparator, "kick": read_kick,
           "detector": read_detector, "lna": read_lna, "bias": read_bias, "startup": read_startup,
           "buffer": read_buffer}


def judge(bench, figures):
    """[(figure, value or None, target, passed)] for every target of the bench; a missing figure fails."""
    verdicts = []
    for name, least, most, target in TARGETS[bench]:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            verdicts.append((name, None, target, False))
            continue
        strict = (bench, name) in STRICT
        low = least is None or (value > least if strict else value >= least)
        high = most is None or (value < most if strict else value <= most)
        verdicts.append((name, value, target, low and high))
    return verdicts


def failure_reason(returncode, log):
    """Why a run failed, or None when it ran clean."""
    bad = [line.strip() for line in log.splitlines()
           if re.search(r"\berror\b|timestep too small|bench failed|traceback", line, re.IGNORECASE)
           and "errors" not in line.lower()]
    if returncode == 0 and not bad:
        return None
    first = bad[0] if bad else "no message"
    return f"exit {returncode}: {first[:110]}"


def run(bench, corner_name, folder, python):
    """One bench at one crossing; returns its output, exit code and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = BENCHES[bench]
    if deck is None:
        command = [python, str(ROOT / "benches/rf.py"), "--corner", corner_name]
    else:
        command = [python, str(ROOT / "scripts/run_block.py"), str(ROOT / deck), "--corner", corner_name,
                   "--folder", str(folder)]
    environment = os.environ | {"RATNOTCH_CORNERS": str(CROSSINGS)}
    output = folder / "output.log"
    with output.open("w") as sink:
        # a deck's runner repeats ngspice's stdout, which run.log holds with its stderr
        stdout = sink if deck is None else subprocess.DEVNULL
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=stdout, stderr=subprocess.STDOUT)
        # wait4 rather than wait: its usage includes ngspice, which the child has reaped
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = output.read_text()
    if deck is not None and (folder / "run.log").is_file():
        log += (folder / "run.log").read_text()
    return log, process.returncode, usage.ru_utime + usage.ru_stime


def evaluate(bench, corner, log, returncode):
    """The bench's figures and verdicts at one crossing, with the run's own verdict first."""
    reason = failure_reason(returncode, log)
    try:
        figures = READERS[bench](log, corner)
    except ReadError as error:
        figures = {}
        reason = reason or f"unreadable output: {error}"
    return figures, [("run", None, "clean exit", reason is None)] + judge(bench, figures), reason


def cell(value, passed=None):
    text = "missing" if value is None else f"{value:.4g}"
    if passed is None:
        return text
    return f"{text} {'ok' if passed else 'MISS'}"


def table(corners, results, command):
    """The crossings table: one row per figure, one column per crossing, a verdict where a target applies."""
    names = list(corners)
    width = max(24, *(len(name) + 2 for name in names))
    lines = [f"# generated by {command} (scripts/crossings.py, crossings of benches/crossings.toml), schematic",
             "# ok or MISS against the block's target; a run that failed or printed no figure is a MISS", "#"]
    for name in names:
        corner = corners[name]
        lines.append(f"# {name}: {corner['process']}, vdd {corner['vdd']} V, vdd_lv {corner['params']['vdd_lv']} V, "
                     f"{corner['temp']} C, res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}, "
                     f"hbt {corner.get('hbt', 'typ')}")
    lines += ["", f"{'bench':<11}{'figure':<26}{'target':<14}" + "".join(f"{name:<{width}}" for name in names)]
    misses, reasons, seconds = [], [], 0.0
    for bench in BENCHES:
        judged = {name: results[bench, name] for name in names if (bench, name) in results}
        if not judged:
            continue
        rows = {}
        for name, result in judged.items():
            seconds += result["cpu"]
            for figure, value, target, passed in result["verdicts"]:
                rows.setdefault(figure, {"target": target})[name] = (value, passed)
                if not passed:
                    shown = result["reason"] if figure == "run" else cell(value)
                    misses.append(f"{bench} at {name}: {figure} {shown} against {target}")
            for figure, value in result["figures"].items():
                rows.setdefault(figure, {"target": ""}).setdefault(name, (value, None))
            if result["reason"]:
                reasons.append(f"{bench} at {name}: {result['reason']}")
        for figure, row in rows.items():
            texts = []
            for name in names:
                if figure == "run":
                    passed = row.get(name, (None, False))[1]
                    texts.append("ok" if passed else "FAIL")
                elif name in row:
                    texts.append(cell(*row[name]))
                else:
                    texts.append("missing MISS" if row["target"] else "-")
            lines.append(f"{bench:<11}{figure:<26}{row['target']:<14}" + "".join(f"{text:<{width}}" for text in texts))
        lines.append("")
    lines.append("Misses" if misses else "Misses: none")
    lines += [f"  {miss}" for miss in misses]
    if reasons:
        lines += ["", "Failed runs"] + [f"  {reason}" for reason in reasons]
    lines += ["", f"CPU time of all runs: {seconds / 60:.1f} min"]
    return "\n".join(lines) + "\n", misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--table", type=Path, default=ROOT / "doc/runs/crossings.txt")
    parser.add_argument("--out", type=Path, default=ROOT / "build/crossings", help="run folders")
    parser.add_argument("--only", nargs="+", choices=list(BENCHES), help="some benches, while working")
    parser.add_argument("--python", default=sys.executable)
    args = parser.parse_args()
    corners = {corner["name"]: corner for corner in tomllib.loads(CROSSINGS.read_text())["corner"]}
    benches = [bench for bench in BENCHES if not args.only or bench in args.only]
    jobs = [(bench, name) for bench in benches for name in corners]

    def one(job):
        bench, name = job
        started = time.monotonic()
        log, returncode, cpu = run(bench, name, args.out / name / bench, args.python)
        figures, verdicts, reason = evaluate(bench, corners[name], log, returncode)
        print(f"{bench} at {name}: {'ok' if all(v[3] for v in verdicts) else 'MISS'} "
              f"({time.monotonic() - started:.0f} s, {cpu:.0f} s CPU)", flush=True)
        return job, {"figures": figures, "verdicts": verdicts, "reason": reason, "cpu": cpu}

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = dict(pool.map(one, jobs))
    tester_trim(results, corners)
    command = "make crossings" if not args.only else f"scripts/crossings.py --only {' '.join(args.only)}"
    text, misses = table(corners, results, command)
    args.table.parent.mkdir(parents=True, exist_ok=True)
    args.table.write_text(text)
    sys.stdout.write(text)
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
