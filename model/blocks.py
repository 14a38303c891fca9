"""The blocks' networks and noise, read from the files that the block decks wrote."""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "benches"))
from sim import SimulationError, read_complex_table, read_table  # noqa: E402

from model import decks, noise, trap  # noqa: E402


@dataclass
class Block:
    """One block's S-parameters across the grid and its short-circuit noise currents at SIGNAL (A^2/Hz)."""
    network: skrf.Network
    correlation: np.ndarray
    noise_parameters: noise.NoiseParameters | None = None

    @property
    def y(self):
        return self.network.y


@dataclass
class ElementBlock:
    """A block rebuilt from its fitted elements over the grid, with its noise currents at SIGNAL."""
    y: np.ndarray
    correlation: np.ndarray


@dataclass
class Parameters:
    """One corner's blocks. Tanks are keyed by (trap, wide, trim) and pairs by code; both traps share the
    pair's data, since they are one drawn cell."""
    frequency: np.ndarray
    kelvin: float
    lna: Block
    stage2: Block
    buffer: Block
    detector: Block
    kick: Block
    tank: dict = field(default_factory=dict)
    pair: dict = field(default_factory=dict)
    tanks: dict = field(default_factory=dict)
    pairs: dict = field(default_factory=dict)

    def trap(self, number, trim, code, wide=False, measured=False):
        """Trap 1 or 2 as the tank and the pair, blocks of the cascade: from their fitted elements, or measured
        as they are.

        A passive tank's noise follows from its admittance. The pair's noise currents are taken as measured,
        since G and C do not describe an active cell's noise.
        """
        key = (number, bool(wide), trim)
        if measured:
            return self.tank[key], self.pair[code]
        tank = self.tanks[key]
        at = self.index(decks.SIGNAL)
        tank_y = tank.y(self.frequency)
        return (ElementBlock(tank_y, noise.passive_correlation(tank_y[at], self.kelvin)),
                ElementBlock(self.pairs[code].y(self.frequency), self.pair[code].correlation))

    def index(self, frequency):
        found = np.nonzero(np.isclose(self.frequency, frequency, rtol=0, atol=1.0))[0]
        if found.size != 1:
            raise SimulationError(f"{frequency / 1e9:g} GHz is not on the model's grid")
        return int(found[0])


def network(path, ports=2):
    """A wrdata table of S_1_1, S_1_2, ... (row by row) as a network on 50 ohm."""
    frequency, columns = read_complex_table(path, ports * ports)
    s = np.stack(columns, axis=-1).reshape(len(frequency), ports, ports)
    if np.any(np.diff(frequency) <= 0):
        raise SimulationError(f"frequencies of {path} do not increase")
    return skrf.Network(frequency=frequency, s=s, z0=50, f_unit="Hz")


def correlation(path, ports=2):
    """A wrdata table of Cy_1_1, Cy_1_2, ... at SIGNAL alone."""
    frequency, columns = read_complex_table(path, ports * ports)
    if frequency.size != 1 or not np.isclose(frequency[0], decks.SIGNAL):
        raise SimulationError(f"{path} should hold the noise currents at {decks.SIGNAL / 1e9:g} GHz alone")
    matrix = np.array([column[0] for column in columns]).reshape(ports, ports)
    if np.any(np.diag(matrix).real < 0) or not np.allclose(matrix, matrix.conj().T, rtol=1e-6, atol=1e-30):
        raise SimulationError(f"{path} is not a correlation matrix")
    return matrix


def noise_factors(folder, name, sources, kelvin):
    """Noise factors of the .noise runs against their source admittances."""
    admittances, factors = [], []
    for index, (ohms, henry) in enumerate(sources):
        table = read_table(Path(folder) / f"{name}_{index}.txt")
        if table.shape != (1, 2) or not np.isclose(table[0, 0], decks.SIGNAL):
            raise SimulationError(f"{name}_{index}.txt should hold one input noise at {decks.SIGNAL / 1e9:g} GHz")
        reactance = 2 * np.pi * decks.SIGNAL * max(henry, decks.SHORTEST_HENRY)
        admittances.append(1 / (ohms + 1j * reactance))
        factors.append(table[0, 1] ** 2 / (4 * noise.BOLTZMANN * kelvin * ohms))
    return np.array(admittances), np.array(factors)


def two_port_noise(folder, name, sources, kelvin, block_network):
    """A block's noise from .noise at several sources: its noise parameters and its noise currents at SIGNAL."""
    admittances, factors = noise_factors(folder, name, sources, kelvin)
    try:
        parameters = noise.fit(admittances, factors)
    except noise.NoiseError as error:
        raise SimulationError(f"{name}: {error}") from error
    at_signal = block_network.y[np.argmin(abs(block_network.f - decks.SIGNAL))]
    return parameters, noise.admittance_correlation(noise.chain_correlation(parameters, kelvin), at_signal)


def temperature(header):
    """Kelvin of a deck header's .temp line."""
    match = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise SimulationError(f"no .temp in {header}")
    return float(match.group(1)) + 273.15


def load(folder, kelvin):
    """Every block's parameters from one run folder."""
    folder = Path(folder)
    lna = network(folder / "lna.txt")
    stage2 = network(folder / "stage2.txt")
    buffer = network(folder / "buffer.txt")
    lna_parameters, lna_noise = two_port_noise(folder, "lna_noise", decks.LNA_SOURCES, kelvin, lna)
    stage2_parameters, stage2_noise = two_port_noise(folder, "stage2_noise", decks.STAGE2_SOURCES, kelvin, stage2)
    buffer_parameters, buffer_noise = two_port_noise(folder, "buffer_noise", decks.BUFFER_SOURCES, kelvin, buffer)
    kick = network(folder / "kick.txt")
    parameters = Parameters(
        frequency=lna.f,
        kelvin=kelvin,
        lna=Block(lna, lna_noise, lna_parameters),
        stage2=Block(stage2, stage2_noise, stage2_parameters),
        buffer=Block(buffer, buffer_noise, buffer_parameters),
        detector=Block(network(folder / "detector.txt"), correlation(folder / "detector_noise.txt")),
        # the spare second port is open beside the kick, so port 1 alone is the block
        kick=Block(kick.subnetwork([0]), correlation(folder / "kick_noise.txt")[:1, :1]),
        tank={key: Block(network(folder / f"{decks.tank_name(*key)}.txt"),
                         correlation(folder / f"{decks.tank_name(*key)}_noise.txt"))
              for key in decks.tank_keys()},
        pair={code: Block(network(folder / f"pair_{code}.txt"), correlation(folder / f"pair_{code}_noise.txt"))
              for code in decks.CODES},
    )
    blocks = [parameters.stage2, parameters.buffer, parameters.detector, parameters.kick,
              *parameters.tank.values(), *parameters.pair.values()]
    for block in blocks:
        if block.network.f.shape != lna.f.shape or not np.allclose(block.network.f, lna.f, rtol=1e-9):
            raise SimulationError("the block decks do not share one frequency grid")
    parameters.index(decks.SIGNAL)
    parameters.index(decks.IMAGE)
    try:
        parameters.tanks = {key: trap.fit_tank(lna.f, block.y) for key, block in parameters.tank.items()}
        parameters.pairs = {code: trap.fit_pair(lna.f, block.y) for code, block in parameters.pair.items()}
    except trap.FitError as error:
        raise SimulationError(f"trap elements: {error}") from error
    return parameters


def build(setup, workers=4):
    """Run every block deck at the setup's corner and read what they wrote."""
    decks.run(setup, workers)
    return load(setup.folder, temperature(setup.header))
