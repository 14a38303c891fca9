"""The calibration logic's search and back-off on the model's trap, the tester's trim rule, and the residual of
the search when the threshold moves."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "benches"))
import measure  # noqa: E402
import trim as trimming  # noqa: E402

from model import decks, network  # noqa: E402

LOGIC = ROOT / "rtl/cal_sar.sv"
TOP_CODE = 31


def logic_constants(path=LOGIC):
    """PEDESTAL and KEEP_Q8 as the logic's source sets them."""
    text = Path(path).read_text()
    found = {}
    for name in ("PEDESTAL", "KEEP_Q8"):
        match = re.search(rf"parameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise ValueError(f"no parameter {name} in {path}")
        found[name] = int(match.group(1))
    return found["PEDESTAL"], found["KEEP_Q8"]


def back_off(decays_at, pedestal, keep_q8):
    """c_cal = round((c_osc + p)(1 - k)) - p with c_osc = decays_at + 1, in the logic's integer arithmetic."""
    level = ((decays_at + 1 + pedestal) * keep_q8 + 128) >> 8
    if level <= pedestal:
        return 0
    return min(level - pedestal, TOP_CODE)


def search(grows, pedestal, keep_q8):
    """The successive-approximation search, MSB first, then the back-off and the verify kick.

    grows(code) is the comparator's verdict. Returns the held code, c_osc (32 when no code grows) and the error
    flag.
    """
    found = 0
    for bit in range(4, -1, -1):
        trial = found | (1 << bit)
        if not grows(trial):
            found = trial
    if found == TOP_CODE:
        return {"code": TOP_CODE, "c_osc": TOP_CODE + 1, "error": True}
    code = back_off(found, pedestal, keep_q8)
    if grows(code):
        return {"code": max(code - 1, 0), "c_osc": found + 1, "error": True}
    return {"code": code, "c_osc": found + 1, "error": False}


def threshold(conductances):
    """Continuous code where the net trap conductance crosses zero, from the codes on either side.

    Beyond either end of the range it is extrapolated from the two end codes.
    """
    values = np.asarray(conductances, dtype=float)
    if values.size < 2:
        raise ValueError("two or more codes are needed")
    negative = np.nonzero(values < 0)[0]
    first = int(negative[0]) if negative.size else values.size
    if not np.all(np.isfinite(values[:max(first, 2)])):
        raise ValueError("trap conductance missing below the threshold")
    low = min(max(first - 1, 0), values.size - 2)
    step = values[low + 1] - values[low]
    if not np.isfinite(step) or step >= 0:
        raise ValueError(f"trap conductance does not fall through zero near code {low}")
    return float(low - values[low] / step)


class Calibration:
    """The logic's result at one trim for a trap whose threshold is known, and its result when that moves."""

    def __init__(self, trim, threshold_code, constants, trap=None):
        self.trim = trim
        self.threshold = threshold_code
        self.constants = constants
        self.trap = trap or {}
        nominal = self.at(0.0)
        self.code, self.c_osc, self.error = nominal["code"], nominal["c_osc"], nominal["error"]

    def at(self, shift):
        """The search with the threshold moved by shift codes."""
        moved = self.threshold + shift
        return search(lambda code: code > moved, *self.constants)


def calibrate(parameters, trim, constants):
    """The model's calibration at one trim, from the trap's net conductance at every code."""
    trap = {code: network.trap_conductance(parameters, trim, code) for code in decks.CODES}
    return Calibration(trim, threshold([trap[code][1] for code in decks.CODES]), constants, trap)


class Model:
    """Rejection by trim and code, the trim rule and the search on one corner's parameters."""

    def __init__(self, parameters, constants=None):
        self.parameters = parameters
        self.constants = constants or logic_constants()
        self._rejection = {}

    def rejection(self, trim, code, measured=False):
        """Rejection of the model, or with measured=True of the block decks' own matrices for reference."""
        if (trim, code, measured) not in self._rejection:
            self._rejection[trim, code, measured] = network.rejection_db(self.parameters, trim, code, measured)
        return self._rejection[trim, code, measured]

    def calibrate(self, trim):
        return calibrate(self.parameters, trim, self.constants)

    def choose(self):
        """The tester's rule: hold code 0, keep the trim with the largest rejection, and calibrate there."""
        by_trim = {trim: self.rejection(trim, trimming.TRIM_CODE) for trim in decks.TRIMS}
        return self.calibrate(measure.best_trim(by_trim)), by_trim

    def deepest(self, trim):
        return deepest(decks.CODES, lambda code: self.rejection(trim, code))

    def residual(self, calibration, shift=1.0):
        """(code, rejection) of the worst code that the search holds when the threshold moves by up to shift
        either way."""
        return worst(reachable(calibration, shift), lambda code: self.rejection(calibration.trim, code))


def reachable(calibration, shift):
    """Codes that the search holds with the threshold anywhere within shift of its own, in rising order.

    The search's result changes only where the threshold crosses a whole code, so one threshold inside each
    whole code that the range touches covers it.
    """
    low = math.floor(calibration.threshold - shift)
    high = math.floor(calibration.threshold + shift)
    codes = {search(lambda code, moved=whole + 0.5: code > moved, *calibration.constants)["code"]
             for whole in range(low, high + 1)}
    return sorted(codes)


def deepest(codes, rejection):
    """The code with the deepest notch; the lower code wins a tie."""
    codes = list(codes)
    values = {code: rejection(code) for code in codes}
    if not codes or not all(math.isfinite(value) for value in values.values()):
        raise ValueError("no codes, or a non-finite rejection")
    return max(codes, key=lambda code: values[code])


def worst(codes, rejection):
    """(code, rejection) of the least rejection among codes; the lower code wins a tie."""
    codes = list(codes)
    if not codes:
        raise ValueError("no codes")
    values = {code: rejection(code) for code in codes}
    if not all(math.isfinite(value) for value in values.values()):
        raise ValueError("non-finite rejection")
    code = min(codes, key=lambda c: values[c])
    return code, values[code]


def neighbour(code, step):
    """A code one step away, held within the DAC's range as the logic's back-off holds it."""
    return min(max(code + step, 0), TOP_CODE)
