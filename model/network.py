"""The core as a node network of its measured blocks, and what follows from it: S21, image rejection, each trap's
net conductance at its resonance, the rejection band, the noise figure and the trap's elements."""

from dataclasses import dataclass

import numpy as np

from model import decks, noise

RFIN, A, B, C, D, RFOUT = range(6)
NODES = 6
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
# the code sweep's band, so that the model and the transistors seek the trap's resonance alike
RESONANCE_WINDOW = decks.codesweep.FINE[:2]
TRAP_NODES = {1: (A, B), 2: (C, D)}


class BandError(ValueError):
    pass


@dataclass(frozen=True)
class State:
    """What the pins and the logic set: the trim, trap 1's and trap 2's codes, and the mode (wide high)."""
    trim: int
    code: int
    second: int = 0
    wide: bool = False


def place(matrix, block, nodes):
    for row, node in enumerate(nodes):
        for column, other in enumerate(nodes):
            matrix[..., node, other] += block[..., row, column]


def placed_blocks(parameters, state, measured=False):
    """Every block of the cascade with the nodes it joins, for its admittance and its noise alike.

    The traps enter as their fitted elements, or with measured=True as the block decks' own matrices, which
    stand beside the model as a reference.
    """
    tank_1, pair_1 = parameters.trap(1, state.trim, state.code, state.wide, measured)
    tank_2, pair_2 = parameters.trap(2, state.trim, state.second, state.wide, measured)
    return [
        (parameters.lna, [RFIN, A]),
        (tank_1, [A, B]),
        (pair_1, [A, B]),
        (parameters.detector, [A, B]),
        (parameters.kick, [B]),
        (parameters.stage2, [B, C]),
        (tank_2, [C, D]),
        (pair_2, [C, D]),
        (parameters.buffer, [D, RFOUT]),
    ]


def node_admittance(parameters, state, measured=False):
    """Admittance matrix over the grid on rfin, a, b, c, d and rfout, with the 50 ohm source and load.

    Trap 1 floats between the LNA's output network at a and stage 2's input at b, with the detector and kick
    beside it. Trap 2 floats between stage 2's output at c and the buffer's input at d.
    """
    matrix = np.zeros((len(parameters.frequency), NODES, NODES), dtype=complex)
    matrix[:, RFIN, RFIN] += 1 / SOURCE_OHMS
    for block, nodes in placed_blocks(parameters, state, measured):
        place(matrix, block.y, nodes)
    matrix[:, RFOUT, RFOUT] += 1 / LOAD_OHMS
    return matrix


def s21(parameters, state, measured=False):
    """S21 across the grid: twice the rfout voltage for a 1 V source behind 50 ohm."""
    drive = np.zeros(NODES, dtype=complex)
    drive[RFIN] = 1 / SOURCE_OHMS
    volts = np.linalg.solve(node_admittance(parameters, state, measured), drive)
    return 2 * volts[:, RFOUT]


def db(ratio):
    return 20 * np.log10(abs(ratio))


def rejection_db(parameters, state, measured=False):
    """S21(5.8 GHz) - S21(7.3 GHz) in dB."""
    gain = s21(parameters, state, measured)
    return float(db(gain[parameters.index(decks.SIGNAL)] / gain[parameters.index(decks.IMAGE)]))


def rejection_curve(parameters, state):
    """S21(5.8 GHz) - S21(f) in dB across the grid."""
    gain = s21(parameters, state)
    return db(gain[parameters.index(decks.SIGNAL)] / gain)


def band(frequency, rejection, level, centre=decks.IMAGE):
    """(low, high) edges in Hz of the contiguous band around centre where the rejection is at least level.

    Edges are interpolated between grid points, and both are centre when the centre itself falls short. A side
    that runs into the end of the sweep has no edge there, and gives nan.
    """
    frequency = np.asarray(frequency, dtype=float)
    rejection = np.asarray(rejection, dtype=float)
    if frequency.ndim != 1 or frequency.shape != rejection.shape or frequency.size < 3:
        raise BandError("frequency and rejection must be equal 1-D arrays of 3 or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(rejection))) or np.any(np.diff(frequency) <= 0):
        raise BandError("frequencies must rise and rejections be finite")
    if not frequency[0] < centre < frequency[-1]:
        raise BandError(f"{centre / 1e9:g} GHz is outside the sweep")
    if np.interp(centre, frequency, rejection) < level:
        return centre, centre
    above = rejection >= level
    right = int(np.searchsorted(frequency, centre))
    left = right - 1
    while left >= 0 and above[left]:
        left -= 1
    while right < frequency.size and above[right]:
        right += 1

    def edge(outside, inside):
        if outside < 0 or outside >= frequency.size:
            return float("nan")
        share = (level - rejection[outside]) / (rejection[inside] - rejection[outside])
        return float(frequency[outside] + share * (frequency[inside] - frequency[outside]))

    return edge(left, left + 1), edge(right, right - 1)


def band_mhz(frequency, rejection, level, centre=decks.IMAGE):
    """Width of band(); a band without an edge on either side is an error, not a width."""
    low, high = band(frequency, rejection, level, centre)
    if not (np.isfinite(low) and np.isfinite(high)):
        raise BandError(f"the {level:g} dB band reaches the end of the sweep")
    return (high - low) / 1e6


def across(y):
    """Admittance between the two nodes of a two-node network driven in antiphase."""
    return (y[..., 0, 0] - y[..., 0, 1] - y[..., 1, 0] + y[..., 1, 1]) / 4


def trap_admittance(parameters, state, number=1):
    """Admittance seen by a current probe across trap 1 (a to b) or trap 2 (c to d), everything around it
    included."""
    low, high = TRAP_NODES[number]
    probe = np.zeros(NODES, dtype=complex)
    probe[low], probe[high] = -1, 1
    volts = np.linalg.solve(node_admittance(parameters, state), probe)
    return 1 / (volts[:, high] - volts[:, low])


def resonance(frequency, admittance, window=RESONANCE_WINDOW, centre=decks.IMAGE):
    """Frequency and conductance where the susceptance crosses zero, the crossing nearest centre in window.

    (nan, nan) when the susceptance keeps one sign there.
    """
    inside = (frequency >= window[0]) & (frequency <= window[1])
    frequency, admittance = frequency[inside], admittance[inside]
    turns = np.nonzero(np.diff(np.sign(admittance.imag)) != 0)[0]
    if turns.size == 0:
        return float("nan"), float("nan")
    k = turns[np.argmin(abs(frequency[turns] - centre))]
    share = admittance.imag[k] / (admittance.imag[k] - admittance.imag[k + 1])
    return (float(frequency[k] + share * (frequency[k + 1] - frequency[k])),
            float(admittance.real[k] + share * (admittance.real[k + 1] - admittance.real[k])))


def trap_conductance(parameters, state, number=1):
    """(resonance, net conductance) of one trap in the core."""
    return resonance(parameters.frequency, trap_admittance(parameters, state, number))


def noise_figure_db(parameters, state):
    """Noise figure at SIGNAL through the whole chain, against a source at the standard 290 K.

    Every block's noise is at the circuit's temperature, and so is the source that node_noise_factor adds, so
    its factor is rescaled to the standard source.
    """
    at = parameters.index(decks.SIGNAL)
    correlation = np.zeros((NODES, NODES), dtype=complex)
    for block, nodes in placed_blocks(parameters, state):
        place(correlation, block.correlation, nodes)
    factor = noise.node_noise_factor(node_admittance(parameters, state)[at], correlation, RFIN, RFOUT,
                                     1 / SOURCE_OHMS, parameters.kelvin)
    return float(noise.factor_db(noise.standard_factor(factor, parameters.kelvin)))
