"""The core as a node network of its measured blocks, and what follows from it: S21, image rejection, the
trap's net conductance at its resonance, the noise figure, and the trap's elements."""

import numpy as np

from model import decks, noise

RFIN, A, B, RFOUT = range(4)
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
RESONANCE_WINDOW = (6.3e9, 8.3e9)


def place(matrix, block, nodes):
    for row, node in enumerate(nodes):
        for column, other in enumerate(nodes):
            matrix[..., node, other] += block[..., row, column]


def placed_blocks(parameters, trim, code):
    """Every block of the cascade with the nodes it joins, for its admittance and its noise alike."""
    return [
        (parameters.lna, [RFIN, A]),
        (parameters.tank[trim], [A, B]),
        (parameters.pair[code], [A, B]),
        (parameters.detector, [A, B]),
        (parameters.kick, [B]),
        (parameters.buffer, [B, RFOUT]),
    ]


def node_admittance(parameters, trim, code):
    """Admittance matrix over the grid on rfin, a, b and rfout, with the 50 ohm source and load.

    The trap (tank and pair) floats between the LNA's output network at a and the buffer's input at b, and the
    detector and kick load those nodes beside it.
    """
    matrix = np.zeros((len(parameters.frequency), 4, 4), dtype=complex)
    matrix[:, RFIN, RFIN] += 1 / SOURCE_OHMS
    for block, nodes in placed_blocks(parameters, trim, code):
        place(matrix, block.y, nodes)
    matrix[:, RFOUT, RFOUT] += 1 / LOAD_OHMS
    return matrix


def s21(parameters, trim, code):
    """S21 across the grid: twice the rfout voltage for a 1 V source behind 50 ohm."""
    drive = np.zeros(4, dtype=complex)
    drive[RFIN] = 1 / SOURCE_OHMS
    volts = np.linalg.solve(node_admittance(parameters, trim, code), drive)
    return 2 * volts[:, RFOUT]


def db(ratio):
    return 20 * np.log10(abs(ratio))


def rejection_db(parameters, trim, code):
    """S21(5.8 GHz) - S21(7.3 GHz) in dB."""
    gain = s21(parameters, trim, code)
    return float(db(gain[parameters.index(decks.SIGNAL)] / gain[parameters.index(decks.IMAGE)]))


def across(y):
    """Admittance between the two nodes of a two-node network driven in antiphase."""
    return (y[..., 0, 0] - y[..., 0, 1] - y[..., 1, 0] + y[..., 1, 1]) / 4


def trap_admittance(parameters, trim, code):
    """Admittance seen by a current probe from a to b, everything around the trap included."""
    probe = np.zeros(4, dtype=complex)
    probe[A], probe[B] = -1, 1
    volts = np.linalg.solve(node_admittance(parameters, trim, code), probe)
    return 1 / (volts[:, B] - volts[:, A])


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


def trap_conductance(parameters, trim, code):
    """(resonance, net conductance) of the trap in the core."""
    return resonance(parameters.frequency, trap_admittance(parameters, trim, code))


def noise_figure_db(parameters, trim, code):
    """Noise figure at SIGNAL with every block's noise and the source at the circuit's temperature."""
    at = parameters.index(decks.SIGNAL)
    correlation = np.zeros((4, 4), dtype=complex)
    for block, nodes in placed_blocks(parameters, trim, code):
        place(correlation, block.correlation, nodes)
    factor = noise.node_noise_factor(node_admittance(parameters, trim, code)[at], correlation, RFIN, RFOUT,
                                     1 / SOURCE_OHMS, parameters.kelvin)
    return float(noise.factor_db(factor))


def elements(frequency, admittance, centre=decks.IMAGE):
    """L, C and G of a parallel LC with loss fitted to an admittance between two nodes.

    B = omega C - 1 / (omega L) is fitted over the grid, and G is the conductance at centre.
    """
    ratio = np.asarray(frequency) / centre
    omega = 2 * np.pi * centre
    (susceptance_c, susceptance_l), *_ = np.linalg.lstsq(np.column_stack([ratio, -1 / ratio]), admittance.imag,
                                                          rcond=None)
    conductance = np.interp(centre, frequency, admittance.real)
    return float(1 / (omega * susceptance_l)), float(susceptance_c / omega), float(conductance)


def tank_elements(parameters, trim):
    return elements(parameters.frequency, across(parameters.tank[trim].y))


def pair_elements(parameters, code, centre=decks.IMAGE):
    """Conductance and capacitance of the pair across a and b at centre."""
    admittance = across(parameters.pair[code].y)[parameters.index(centre)]
    return float(admittance.real), float(admittance.imag / (2 * np.pi * centre))
