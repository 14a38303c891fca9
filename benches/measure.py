"""Figures from simulated waveforms and S-parameters."""

import numpy as np

BOLTZMANN = 1.380649e-23
STANDARD_KELVIN = 290.0


class MeasureError(ValueError):
    pass


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 4:
        raise MeasureError("time and values must be equal 1-D arrays of 4 or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    return time, values


def tone_amplitude(time, values, frequency, start, stop, step=None):
    """Peak amplitude of one tone in [start, stop], by a DFT over a uniform resampling.

    The window should hold whole periods of every tone present, so that they do not leak into each other.
    """
    time, values = _checked(time, values)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start}..{stop} outside the waveform {time[0]}..{time[-1]}")
    step = step or 1 / (frequency * 64)
    grid = np.arange(start, stop, step)
    sampled = np.interp(grid, time, values)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return 2 * abs(np.mean((sampled - sampled.mean()) * phasor))


def envelope(time, values, frequency, start, stop, periods=4):
    """Amplitude at one frequency in consecutive windows of a few periods: (window centres, envelope).

    A lock-in rather than a peak detector, so that clock edges and steps between windows do not count as ring.
    """
    time, values = _checked(time, values)
    width = periods / frequency
    edges = np.arange(start, stop - width, width)
    if edges.size < 2:
        raise MeasureError("window shorter than two lock-in windows")
    grid = np.linspace(0, width, 16 * periods, endpoint=False)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    swing = []
    for edge in edges:
        sampled = np.interp(edge + grid, time, values)
        swing.append(2 * abs(np.mean((sampled - sampled.mean()) * phasor)))
    return edges + width / 2, np.array(swing)


def ring_time(time, values, frequency, kicked, stop, fall_db=40.0):
    """Time from the kick until the envelope stays below its peak by fall_db; inf when it never does."""
    centres, swing = envelope(time, values, frequency, kicked, stop)
    peak = swing.max()
    if peak <= 0:
        raise MeasureError("no ring after the kick")
    limit = peak * 10 ** (-fall_db / 20)
    high = swing > limit
    # a lone window above the limit after the fall is an edge elsewhere on the chip, not ring
    first_low = np.argmin(high)
    lone = np.zeros_like(high)
    lone[1:-1] = high[1:-1] & ~high[:-2] & ~high[2:]
    lone[:first_low] = False
    above = np.nonzero(high & ~lone)[0]
    if not high.any() or above[-1] == swing.size - 1 or not (~high).any():
        return np.inf
    last = above[-1]
    if swing[last + 1] <= 0:
        return centres[last + 1] - kicked
    share = np.log(swing[last] / limit) / np.log(swing[last] / swing[last + 1])
    return centres[last] + share * (centres[last + 1] - centres[last]) - kicked


def crossings(time, values, level, rising=True):
    """Every time that values cross level in the given direction, by linear interpolation."""
    time, values = _checked(time, values)
    sign = 1 if rising else -1
    below = sign * (values - level) < 0
    found = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - values[found]) / (values[found + 1] - values[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def crossing(time, values, level, rising=True, after=0.0):
    """First crossing after `after`."""
    found = crossings(time, values, level, rising)
    found = found[found > after]
    if found.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")
    return found[0]


def mean_power(time, currents, volts, start, stop):
    """Mean power delivered by supplies: sum of volts times the current out of each source's + terminal."""
    total = 0.0
    for current, volt in zip(currents, volts):
        t, i = _checked(time, current)
        mask = (t >= start) & (t <= stop)
        if mask.sum() < 2:
            raise MeasureError("power window holds fewer than two samples")
        total += volt * np.trapezoid(i[mask], t[mask]) / (t[mask][-1] - t[mask][0])
    return total


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor of the output (above 1: unconditionally stable)."""
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def noise_figure_db(input_noise, source_ohms, kelvin):
    """NF against the standard 290 K source, from the input-referred noise density (V/sqrt(Hz)) of a source of
    source_ohms simulated at kelvin, its own noise included."""
    density = np.asarray(input_noise, dtype=float)
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("input noise must be positive and finite")
    if not np.isfinite(kelvin) or kelvin <= 0:
        raise MeasureError("temperature must be positive and finite")
    factor_at_kelvin = density ** 2 / (4 * BOLTZMANN * kelvin * source_ohms)
    return 10 * np.log10(1 + (factor_at_kelvin - 1) * kelvin / STANDARD_KELVIN)


def least_conductance(frequency, admittance, low, high):
    """Least real part of an admittance between low and high, which the sweep must cover."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape or frequency.size < 2:
        raise MeasureError("frequency and admittance must be equal 1-D arrays of 2 or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise MeasureError("non-finite admittance")
    if frequency.min() > low or frequency.max() < high:
        raise MeasureError(f"sweep {frequency.min():g}..{frequency.max():g} Hz does not cover {low:g}..{high:g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    return float(admittance.real[inside].min())


def db(ratio):
    return 20 * np.log10(abs(ratio))


def deepest_setting(rejection_by_setting):
    """The trim or code with the largest S21(5.8) - S21(7.3); the lower one wins a tie."""
    if not rejection_by_setting:
        raise MeasureError("no trims or codes")
    values = dict(rejection_by_setting)
    if any(not np.isfinite(value) for value in values.values()):
        raise MeasureError("non-finite rejection")
    return max(sorted(values), key=lambda setting: values[setting])


def code_from_levels(levels, vdd_lv):
    """A 5-bit code from the voltages of code4..code0 (MSB first); a level between the rails fails."""
    code = 0
    for level in levels:
        if 0.2 * vdd_lv < level < 0.8 * vdd_lv:
            raise MeasureError(f"code bit at {level:.3f} V is not a logic level")
        code = 2 * code + (level >= 0.5 * vdd_lv)
    return code


def iip3_dbm(tone_dbm, fundamentals, products):
    """Input intercept from one two-tone level: the weaker fundamental against the stronger product."""
    if min(fundamentals) <= 0 or min(products) <= 0:
        raise MeasureError("tone amplitudes must be positive")
    fundamental = min(fundamentals)
    product = max(products)
    return tone_dbm + db(fundamental / product) / 2


def trials(codes, verdicts, growth_cycles=3):
    """The search's trials from per-cycle samples (mid-cycle code, and the comparator's latched verdict).

    A trial is a run of cycles at one non-zero code; its verdict is latched in the cycle after its growth.
    Returns [(code, grew)], and the lowest growing code (32 when none grew).
    """
    codes = list(codes)
    verdicts = list(verdicts)
    if len(codes) != len(verdicts):
        raise MeasureError("one verdict per cycle is needed")
    found = []
    cycle = 0
    while cycle < len(codes):
        if codes[cycle] == 0 or (cycle and codes[cycle - 1] == codes[cycle]):
            cycle += 1
            continue
        read = cycle + growth_cycles
        if read >= len(codes):
            raise MeasureError(f"trial at code {codes[cycle]} has no verdict")
        found.append((codes[cycle], bool(verdicts[read])))
        cycle += 1
    growing = [code for code, grew in found if grew]
    return found, min(growing) if growing else 32


def threshold_code(conductances):
    """Lowest code whose net trap conductance is negative, len(conductances) when none is.

    Codes above it may lack a conductance (no resonance in the sweep); a code below it may not.
    """
    values = np.asarray(conductances, dtype=float)
    if values.size == 0:
        raise ValueError("no trap conductance")
    for code, value in enumerate(values):
        if not np.isfinite(value):
            raise ValueError(f"trap conductance missing at code {code}, below any growing code")
        if value < 0:
            return code
    return int(values.size)


def trial_steps(found):
    """Trials as printed in the recorded runs: code, then g (grew) or d (decayed)."""
    return " ".join(f"{code}{'g' if grew else 'd'}" for code, grew in found)


def band_width(frequency, rejection, level, centre):
    """(width, low edge, high edge) in Hz of the contiguous band around centre where rejection >= level.

    Edges are interpolated between samples. A band that reaches the end of the sweep stops there, and a centre
    below the level gives a width of 0 with both edges at the centre.
    """
    frequency = np.asarray(frequency, dtype=float)
    rejection = np.asarray(rejection, dtype=float)
    if frequency.ndim != 1 or frequency.shape != rejection.shape or frequency.size < 3:
        raise MeasureError("frequency and rejection must be equal 1-D arrays of 3 or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(rejection))):
        raise MeasureError("non-finite rejection")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must increase")
    if not frequency[0] <= centre <= frequency[-1]:
        raise MeasureError(f"centre {centre:g} Hz outside the sweep {frequency[0]:g}..{frequency[-1]:g} Hz")
    middle = int(np.argmin(abs(frequency - centre)))
    if rejection[middle] < level:
        return 0.0, float(centre), float(centre)

    def edge(inside, outside):
        share = (rejection[inside] - level) / (rejection[inside] - rejection[outside])
        return float(frequency[inside] + share * (frequency[outside] - frequency[inside]))

    low = middle
    while low > 0 and rejection[low - 1] >= level:
        low -= 1
    high = middle
    while high < frequency.size - 1 and rejection[high + 1] >= level:
        high += 1
    low_edge = float(frequency[0]) if low == 0 else edge(low, low - 1)
    high_edge = float(frequency[-1]) if high == frequency.size - 1 else edge(high, high + 1)
    return high_edge - low_edge, low_edge, high_edge
