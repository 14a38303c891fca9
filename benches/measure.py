"""Figures from simulated waveforms and S-parameters."""

import numpy as np

BOLTZMANN = 1.380649e-23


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


def envelope(time, values, period, start, stop):
    """Half the peak-to-peak swing in consecutive windows of one period: (window centres, envelope)."""
    time, values = _checked(time, values)
    edges = np.arange(start, stop - period / 2, period)
    if edges.size < 2:
        raise MeasureError("window shorter than two periods")
    grid = np.linspace(0, period, 33)
    swing = np.array([np.ptp(np.interp(edge + grid, time, values)) / 2 for edge in edges])
    return edges + period / 2, swing


def ring_time(time, values, period, kicked, stop, fall_db=40.0):
    """Time from the kick until the envelope stays below its peak by fall_db; inf when it never does."""
    centres, swing = envelope(time, values, period, kicked, stop)
    peak = swing.max()
    if peak <= 0:
        raise MeasureError("no ring after the kick")
    limit = peak * 10 ** (-fall_db / 20)
    above = np.nonzero(swing > limit)[0]
    if above[-1] == swing.size - 1:
        return np.inf
    return centres[above[-1] + 1] - kicked


def crossing(time, values, level, rising=True, after=0.0):
    """First time after `after` that values cross level in the given direction, by linear interpolation."""
    time, values = _checked(time, values)
    sign = 1 if rising else -1
    below = sign * (values - level) < 0
    for k in np.nonzero(below[:-1] & ~below[1:] & (time[1:] > after))[0]:
        fraction = (level - values[k]) / (values[k + 1] - values[k])
        return time[k] + fraction * (time[k + 1] - time[k])
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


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
    """NF from the input-referred noise density (V/sqrt(Hz)) of a source of source_ohms, its own noise included."""
    density = np.asarray(input_noise, dtype=float)
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("input noise must be positive and finite")
    return 10 * np.log10(density ** 2 / (4 * BOLTZMANN * kelvin * source_ohms))


def db(ratio):
    return 20 * np.log10(abs(ratio))


def best_trim(rejection_by_trim):
    """The trim with the largest S21(5.8) - S21(7.3); the lower trim wins a tie."""
    if not rejection_by_trim:
        raise MeasureError("no trims")
    values = dict(rejection_by_trim)
    if any(not np.isfinite(value) for value in values.values()):
        raise MeasureError("non-finite rejection")
    return max(sorted(values), key=lambda trim: values[trim])


def code_from_levels(levels, vdd_lv):
    """A 5-bit code from the voltages of code4..code0 (MSB first); a level between the rails fails."""
    code = 0
    for level in levels:
        if 0.2 * vdd_lv < level < 0.8 * vdd_lv:
            raise MeasureError(f"code bit at {level:.3f} V is not a logic level")
        code = 2 * code + (level >= 0.5 * vdd_lv)
    return code
