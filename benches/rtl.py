#!/usr/bin/env python3
"""The calibration logic in Icarus: the self-checking bench around the behavioural trap, and the reset test."""

import os
import re
import subprocess
import sys

from sim import ROOT, SimulationError

DESIGN = ["rtl/cal_sar.sv"]
# figure: top module, its own sources, the name of its summary line
RUNS = {
    "bench_failures": ("cal_sar_tb", ["rtl/tb/trap_model.sv", "rtl/tb/cal_sar_tb.sv"], "failures"),
    "reset_unknowns": ("cal_sar_reset_tb", ["rtl/tb/cal_sar_reset_tb.sv"], "unknowns"),
}
DECLARED = re.compile(r"cases = (\d+)")
CASE = re.compile(r"(PASS|FAIL) (\w+): (\S.*)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


def read_log(text, total):
    """The case lines of a bench log, as (verdict, name, what it saw), and the number on its summary line.

    The bench declares its cases first and ends with "TOTAL = N". Any other line, a case count that differs
    from the declared one, or a summary that disagrees with the FAIL lines voids the run, because a bench
    that stopped half-way must not read as passing.
    """
    summary_line = re.compile(rf"{re.escape(total)} = (\d+)")
    declared, summary, cases = None, None, []
    for line in text.splitlines():
        line = line.rstrip()
        if not line or FINISH.fullmatch(line):
            continue
        if summary is None and declared is None and (match := DECLARED.fullmatch(line)):
            declared = int(match.group(1))
        elif summary is None and declared is not None and (match := CASE.fullmatch(line)):
            cases.append(match.groups())
        elif summary is None and declared is not None and (match := summary_line.fullmatch(line)):
            summary = int(match.group(1))
        else:
            raise SimulationError(f"unparsed line: {line!r}")

    if declared is None:
        raise SimulationError("no declared case count")
    if summary is None:
        raise SimulationError(f"no {total} line after {len(cases)} of {declared} cases")
    if len(cases) != declared:
        raise SimulationError(f"{len(cases)} case lines for {declared} declared cases")
    names = [name for _, name, _ in cases]
    if len(set(names)) != len(names):
        raise SimulationError("a case name appears twice")
    failed = sum(verdict == "FAIL" for verdict, _, _ in cases)
    if (summary == 0) != (failed == 0) or (total == "failures" and summary != failed):
        raise SimulationError(f"{total} = {summary} against {failed} FAIL lines")
    return cases, summary


def tool(command, folder, log_name):
    """Run iverilog or vvp in the run folder with its output in a log. A missing tool or a non-zero exit raises."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"{command[0]}: {error}") from error
    log = done.stdout + done.stderr
    (folder / log_name).write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{command[0]} exit {done.returncode} for {log_name}: {log.strip()[-400:]}")
    return log


def simulate(folder, top, sources):
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)
    paths = [str(ROOT / source) for source in DESIGN + sources]
    tool(["iverilog", "-g2012", "-s", top, "-o", str(program)] + paths, folder, f"{top}_compile.log")
    return tool(["vvp", "-n", str(program)], folder, f"{top}.log")


def main():
    folder = ROOT / "build/rtl_bench"
    if "SIGNOFF_DIR" in os.environ:
        folder = ROOT / os.environ["SIGNOFF_DIR"]
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for figure, (top, sources, total) in RUNS.items():
            cases, figures[figure] = read_log(simulate(folder, top, sources), total)
            for verdict, name, seen in cases:
                print(f"{top} {verdict} {name}: {seen}", flush=True)
    except SimulationError as error:
        print(f"rtl bench failed: {error}")
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
