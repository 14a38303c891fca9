"""Decks for the command benches: models and cells from signoff, or from the kit when run by hand."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import run_block  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COSIM = ROOT / "build/rtl/cal_sar_cosim.so"
LEAF_CELLS = ["coil", "lna", "tank", "qcell", "stage2", "kick", "buffer", "detector", "comparator", "bias"]


class SimulationError(RuntimeError):
    pass


class Setup:
    """Where a bench's decks run, and the model and cell lines that open each deck."""

    def __init__(self, name, corner="typ", seed=None, cells=None):
        """Outside signoff, `seed` draws the kit's mismatch with that seed, and `cells` replaces the schematic of
        the named leaf cells with other netlists (for example the extracted core)."""
        if "SIGNOFF_HEADER" in os.environ:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vdd_lv = float(os.environ["SIGNOFF_VDD_LV"])
            self.environment = dict(os.environ)
        else:
            self.corner = corner
            values = run_block.corners()[corner]
            self.folder = ROOT / "build/benches" / name / (corner if seed is None else f"{corner}_sample_{seed}")
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(run_block.header(values, seed))
            self.netlist = self.folder / "cells.spice"
            sources = {cell: ROOT / f"cells/{cell}.spice" for cell in LEAF_CELLS} | dict(cells or {})
            self.netlist.write_text("".join(Path(sources[cell]).read_text() for cell in LEAF_CELLS))
            (self.folder / ".spiceinit").write_text(run_block.spiceinit())
            self.vdd = values["vdd"]
            self.vdd_lv = values["params"]["vdd_lv"]
            self.environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(self.folder)}
        if not self.netlist.read_text().strip():
            raise SimulationError(f"empty netlist {self.netlist}")
        # the top level; a bench that changes one instance of a cell points this at its own copy
        self.top = ROOT / "cells/ratnotch.spice"

    def opening(self, title, method="gear", reltol=1e-4):
        """Title line, models, cells and the top level.

        Transients of the trap take the trapezoidal rule: gear damps a 7.3 GHz ring by about one DAC code
        at a 5 ps step, which moves the threshold that the calibration finds.
        """
        return "\n".join([
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {STDCELLS}",
            f".include {self.top}",
            f".option method={method} reltol={reltol:g}",
            "",
        ])

    def run(self, name, deck):
        """Run one deck in the bench folder; any error or failed measure raises."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=self.environment,
                              capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        bad = problems(log)
        if done.returncode != 0 or bad:
            raise SimulationError(f"{name}: ngspice exit {done.returncode}: {' | '.join(bad[:5])}")
        return log

    def table(self, name):
        return read_table(self.folder / name)

    def transient(self, name):
        return read_transient(self.folder / name)

    def complex_table(self, name, count):
        return read_complex_table(self.folder / name, count)


def problems(log):
    """Lines of an ngspice log that void a run.

    A singular matrix in an operating point passes only where gmin stepping then completes it: the extracted
    core has nets held by capacitors alone (a resistor's body), which the first Newton step cannot solve.
    """
    lines = log.splitlines()
    found = []
    for index, line in enumerate(lines):
        if re.search(r"\berror\b|timestep too small|failed!", line, re.IGNORECASE) and "errors" not in line.lower():
            found.append(line)
        elif re.search(r"singular matrix", line, re.IGNORECASE):
            following = []
            for later in lines[index + 1:]:
                if re.search(r"singular matrix|Doing analysis|No\. of Data Rows", later, re.IGNORECASE):
                    break
                following.append(later)
            if not any("gmin stepping completed" in later.lower() for later in following):
                found.append(line)
    return found


def read_table(path):
    """A wrdata file as columns: time (or frequency) first, then one column per vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing result {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"unreadable result {path}: {error}") from error
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise SimulationError(f"empty or non-finite result {path}")
    # wrdata repeats the scale before every vector
    return np.column_stack([data[:, 0]] + [data[:, k] for k in range(1, data.shape[1], 2)])


def read_transient(path):
    """A wrdata file of a transient, with the points of one printed instant merged into the last of them.

    Near a hard switching event ngspice can take steps far below the 11 digits that wrdata prints, so
    several points print at one time; a time that goes back is an error.
    """
    table = read_table(path)
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise SimulationError(f"time goes back in {path}")
    return table[np.append(steps > 0, True)]


def read_complex_table(path, count):
    """A wrdata file of `count` complex vectors: (scale, [vector, ...])."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing result {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"unreadable result {path}: {error}") from error
    if data.shape[1] != 3 * count or not np.all(np.isfinite(data)):
        raise SimulationError(f"expected {count} complex vectors in {path}, found {data.shape[1]} columns")
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def measures(log):
    """Values of .meas lines in an ngspice log."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
