#!/usr/bin/env python3
"""The calibration logic in Icarus: the self-checking bench around the behavioural trap, and the reset test."""

import os
import re
import subprocess
import sys

from sim import ROOT, SimulationError

DESIGN = ["rtl/cal_sar.sv"]
# top module: its own sources, and its summary lines in order with the figure each one gives
RUNS = {
    "cal_sar_tb": (["rtl/tb/trap_model.sv", "rtl/tb/clock_gate.sv", "rtl/tb/cal_sar_tb.sv"],
                   {"failures": "bench_failures"}),
    "cal_sar_reset_tb": (["rtl/tb/trap_model.sv", "rtl/tb/clock_gate.sv", "rtl/tb/cal_sar_reset_tb.sv"],
                         {"wrong_locks": "reset_wrong_locks", "unknowns": "reset_unknowns"}),
}
DECLARED = re.compile(r"cases = (\d+)")
CASE = re.compile(r"(PASS|FAIL) (\w+): (\S.*)")
# Each bench takes a few seconds, so a minute means a wait that never ends.
TIMEOUT_S = 60
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


def read_log(text, totals):
    """The case lines of a bench log, as (verdict, name, what it saw), and its summary lines as {name: number}.

    The bench declares its cases first and ends with one "NAME = N" line for each name in `totals`, in that
    order. Any other line, a case count that differs from the declared one, or summaries that disagree with the
    FAIL lines void the run, because a bench that stopped half-way must not read as passing. A "failures" total
    must equal the FAIL lines; other totals count bits or cases, so only their being zero is checked.
    """
    totals = list(totals)
    declared, summaries, cases = None, {}, []
    for line in text.splitlines():
        line = line.rstrip()
        if not line or FINISH.fullmatch(line):
            continue
        expected = totals[len(summaries)] if len(summaries) < len(totals) else None
        summary_line = re.fullmatch(rf"{re.escape(expected)} = (\d+)", line) if expected else None
        if not summaries and declared is None and (match := DECLARED.fullmatch(line)):
            declared = int(match.group(1))
        elif not summaries and declared is not None and (match := CASE.fullmatch(line)):
            cases.append(match.groups())
        elif declared is not None and summary_line:
            summaries[expected] = int(summary_line.group(1))
        else:
            raise SimulationError(f"unparsed line: {line!r}")

    if declared is None:
        raise SimulationError("no declared case count")
    if len(summaries) != len(totals):
        missing = ", ".join(name for name in totals if name not in summaries)
        raise SimulationError(f"no {missing} line after {len(cases)} of {declared} cases")
    if len(cases) != declared:
        raise SimulationError(f"{len(cases)} case lines for {declared} declared cases")
    names = [name for _, name, _ in cases]
    if len(set(names)) != len(names):
        raise SimulationError("a case name appears twice")
    failed = sum(verdict == "FAIL" for verdict, _, _ in cases)
    if (sum(summaries.values()) == 0) != (failed == 0):
        raise SimulationError(f"{summaries} against {failed} FAIL lines")
    if summaries.get("failures", failed) != failed:
        raise SimulationError(f"failures = {summaries['failures']} against {failed} FAIL lines")
    return cases, summaries


def tool(command, folder, log_name):
    """Run iverilog or vvp in the run folder with its output in a log. A missing tool, a non-zero exit or a run
    past TIMEOUT_S raises."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{command[0]} ran past {TIMEOUT_S} s for {log_name}") from error
    except OSError as error:
        raise SimulationError(f"{command[0]}: {error}") from error
    log = done.stdout + done.stderr
    (folder / log_name).write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{command[0]} exit {done.returncode} for {log_name}: {log.strip()[-400:]}")
    return log


def simulate(folder, top, sources, root=ROOT):
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)
    paths = [str(root / source) for source in DESIGN + sources]
    tool(["iverilog", "-g2012", "-s", top, "-o", str(program)] + paths, folder, f"{top}_compile.log")
    return tool(["vvp", "-n", str(program)], folder, f"{top}.log")


def run_all(folder, root=ROOT):
    """Both benches on the sources under `root`: {figure: value}, and the case lines as (top, verdict, name, seen)."""
    folder.mkdir(parents=True, exist_ok=True)
    figures, lines = {}, []
    for top, (sources, totals) in RUNS.items():
        cases, summaries = read_log(simulate(folder, top, sources, root), totals)
        for name, figure in totals.items():
            figures[figure] = summaries[name]
        lines += [(top, verdict, name, seen) for verdict, name, seen in cases]
    return figures, lines


def main():
    folder = ROOT / "build/rtl_bench"
    if "SIGNOFF_DIR" in os.environ:
        folder = ROOT / os.environ["SIGNOFF_DIR"]
    try:
        figures, lines = run_all(folder)
    except SimulationError as error:
        print(f"rtl bench failed: {error}")
        return 1
    for top, verdict, name, seen in lines:
        print(f"{top} {verdict} {name}: {seen}", flush=True)
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
