"""The calibration logic's search and back-off on the model's trap, the tester's trim rule, and the residual of
the search when the threshold moves."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "benches"))
import measure  # noqa: E402
import trim as trimming  # noqa: E402

from model import decks, network  # noqa: E402

LOGIC = ROOT / "rtl/cal_sar.sv"
TOP_CODE = 31


@dataclass(frozen=True)
class Logic:
    """The search's constants: its pedestal and keep factor, trap 2's offset from trap 1's code by mode, and
    trap 2's code after a failed search."""
    pedestal: int
    keep_q8: int
    offset_deep: int = 0
    offset_wide: int = 0
    safe_code: int = 0

    def search(self, grows):
        return search(grows, self.pedestal, self.keep_q8)

    def second(self, code, wide):
        """Trap 2's code after lock: trap 1's with the mode's offset, held within the DAC's range."""
        return neighbour(code, self.offset_wide if wide else self.offset_deep)


def logic_constants(path=LOGIC):
    """The search's constants as the logic's source sets them; an offset that it does not set is 0."""
    text = Path(path).read_text()

    def parameter(name):
        match = re.search(rf"parameter\s+(?:int\s+)?(?:unsigned\s+|signed\s+)?{name}\s*=\s*(-?\d+)\b", text)
        if match:
            return int(match.group(1))
        if re.search(rf"\b{name}\s*=", text):
            raise ValueError(f"{name} in {path} is not a plain integer parameter")
        return None

    pedestal, keep_q8 = parameter("PEDESTAL"), parameter("KEEP_Q8")
    if pedestal is None or keep_q8 is None:
        raise ValueError(f"no parameter PEDESTAL or KEEP_Q8 in {path}")
    return Logic(pedestal, keep_q8, parameter("OFFSET_DEEP") or 0, parameter("OFFSET_WIDE") or 0,
                 parameter("SAFE_CODE") or 0)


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
    """The logic's result at one trim and mode for a trap 1 whose threshold is known, and its result when that
    moves. Trap 2 takes trap 1's code with the mode's offset after lock."""

    def __init__(self, trim, threshold_code, logic, wide=False, trap=None):
        self.trim = trim
        self.threshold = threshold_code
        self.logic = logic
        self.wide = wide
        self.trap = trap or {}
        nominal = self.at(0.0)
        self.code, self.c_osc, self.error = nominal["code"], nominal["c_osc"], nominal["error"]
        self.second = logic.safe_code if self.error else logic.second(self.code, wide)

    def at(self, shift):
        """The search with the threshold moved by shift codes."""
        moved = self.threshold + shift
        return self.logic.search(lambda code: code > moved)

    def state(self, code=None):
        """The pins and codes after lock, with trap 1 at code (the locked state unless given)."""
        if code is None:
            return network.State(self.trim, self.code, self.second, self.wide)
        return network.State(self.trim, code, self.logic.second(code, self.wide), self.wide)


def calibrate(parameters, trim, logic, wide=False):
    """The model's calibration at one trim for the mode that the pin selects after lock, from trap 1's net
    conductance at every code while trap 2 holds code 0 and the mode lines hold the deep state, as they do during
    the search whatever the pin holds."""
    trap = {code: network.trap_conductance(parameters, network.State(trim, code, 0, False)) for code in decks.CODES}
    return Calibration(trim, threshold([trap[code][1] for code in decks.CODES]), logic, wide, trap)


class Model:
    """Rejection by trim, codes and mode, the trim rule and the search on one corner's parameters."""

    def __init__(self, parameters, logic=None):
        self.parameters = parameters
        self.logic = logic or logic_constants()
        self._rejection = {}

    def rejection(self, state, measured=False):
        """Rejection of the model, or with measured=True of the block decks' own matrices for reference."""
        if (state, measured) not in self._rejection:
            self._rejection[state, measured] = network.rejection_db(self.parameters, state, measured)
        return self._rejection[state, measured]

    def calibrate(self, trim, wide=False):
        return calibrate(self.parameters, trim, self.logic, wide)

    def choose(self):
        """The tester's rule: both traps at code 0 in deep mode, keep the trim with the largest rejection, and
        calibrate there."""
        by_trim = {trim: self.rejection(network.State(trim, trimming.TRIM_CODE, trimming.TRIM_CODE))
                   for trim in decks.TRIMS}
        return self.calibrate(measure.deepest_setting(by_trim)), by_trim

    def locked(self, calibration, code):
        """Rejection with trap 1 held at code and trap 2 following it as after lock."""
        return self.rejection(calibration.state(code))

    def deepest(self, calibration):
        return deepest(decks.CODES, lambda code: self.locked(calibration, code))

    def window(self, calibration, level=30.0):
        """Codes of trap 1, trap 2 following, with at least level dB."""
        return sum(self.locked(calibration, code) >= level for code in decks.CODES)

    def residual(self, calibration, shift=1.0):
        """(code, rejection) of the worst code that the search holds when the threshold moves by up to shift
        either way."""
        return worst(reachable(calibration, shift), lambda code: self.locked(calibration, code))

    def second_trap(self, calibration):
        """Trap 2's threshold code and its net conductance by code, with trap 1 at its locked code."""
        trap = {code: network.trap_conductance(self.parameters, network.State(
            calibration.trim, calibration.code, code, calibration.wide), 2) for code in decks.CODES}
        return threshold([trap[code][1] for code in decks.CODES]), trap

    def notches(self, calibration):
        """Resonances of trap 1's and trap 2's net admittance after lock, in Hz."""
        state = calibration.state()
        return tuple(network.trap_conductance(self.parameters, state, number)[0] for number in (1, 2))

    def band(self, calibration, level):
        """Edges of the band around 7.3 GHz with at least level dB after lock, nan where it runs off the grid."""
        curve = network.rejection_curve(self.parameters, calibration.state())
        return network.band(self.parameters.frequency, curve, level)


def reachable(calibration, shift):
    """Codes that the search holds with the threshold anywhere within shift of its own, in rising order.

    The search's result changes only where the threshold crosses a whole code, so one threshold inside each
    whole code that the range touches covers it.
    """
    low = math.floor(calibration.threshold - shift)
    high = math.floor(calibration.threshold + shift)
    codes = {calibration.logic.search(lambda code, moved=whole + 0.5: code > moved)["code"]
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
    """A code step away, held within the DAC's range as the logic's back-off holds it."""
    return min(max(code + step, 0), TOP_CODE)
