import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
# the model package ahead of benches/model.py, which has its name
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))
from model import blocks, decks, network, noise, search, trap  # noqa: E402
from sim import SimulationError  # noqa: E402

CASES = ROOT / "tests/cases"
PEDESTAL, KEEP_Q8 = 7, 92
LOGIC = search.Logic(PEDESTAL, KEEP_Q8)


def floating(admittance):
    """Two-node admittance matrix of one element between the nodes."""
    return np.stack([np.stack([admittance, -admittance], -1), np.stack([-admittance, admittance], -1)], -2)


def lc(frequency, inductance, capacitance, conductance=0.0):
    omega = 2 * np.pi * frequency
    return conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)


# trap

def test_lossless_tank_has_no_admittance_at_its_resonance():
    inductance, capacitance = 2e-9, 240e-15
    centre = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    y = floating(lc(np.array([centre]), inductance, capacitance))
    assert abs(network.across(y)[0]) < 1e-12 * 2 * np.pi * centre * capacitance


def test_resonance_of_a_tank_on_a_grid():
    inductance, capacitance = 2e-9, 240e-15
    frequency = np.linspace(5.8e9, 8.8e9, 601)
    found, conductance = network.resonance(frequency, network.across(floating(lc(frequency, inductance, capacitance))))
    assert found == pytest.approx(1 / (2 * np.pi * np.sqrt(inductance * capacitance)), rel=2e-4)
    assert conductance == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("loss", [1e-3, -0.5e-3])
def test_resonance_keeps_the_sign_of_the_loss(loss):
    frequency = np.linspace(5.8e9, 8.8e9, 601)
    _, conductance = network.resonance(frequency, lc(frequency, 2e-9, 240e-15, loss))
    assert conductance == pytest.approx(loss, rel=1e-9)


def test_no_resonance_in_the_window():
    frequency = np.linspace(5.8e9, 8.8e9, 601)
    found, conductance = network.resonance(frequency, lc(frequency, 2e-9, 100e-15))
    assert np.isnan(found) and np.isnan(conductance)


GRID = np.linspace(5.8e9, 8.8e9, 601)


def coil_tank(frequency, resistance=7.5, inductance=2e-9, capacitance=235e-15, conductance=(-0.15e-3, 0.05e-3)):
    omega = 2 * np.pi * frequency
    x2 = (frequency / 7.3e9) ** 2
    return (1 / (resistance + 1j * omega * inductance) + 1j * omega * capacitance
            + conductance[0] + conductance[1] * x2)


def with_shunts(floating_y, shunt_a, shunt_b):
    y = floating(floating_y)
    y[..., 0, 0] += shunt_a
    y[..., 1, 1] += shunt_b
    return y


def test_tank_elements_from_its_admittance():
    omega = 2 * np.pi * GRID
    shunt_a = 0.2e-3 + 1j * omega * 30e-15
    shunt_b = 0.1e-3 + 1j * omega * 12e-15
    tank = trap.fit_tank(GRID, with_shunts(coil_tank(GRID), shunt_a, shunt_b))
    assert tank.inductance == pytest.approx(2e-9, rel=1e-6)
    assert tank.resistance == pytest.approx(7.5, rel=1e-5)
    assert tank.capacitance == pytest.approx(235e-15, rel=1e-6)
    assert tank.conductance == pytest.approx((-0.15e-3, 0.05e-3), rel=1e-4)
    # unequal shunts, so that a and b swapped would show
    assert tank.shunt_a.capacitance[0] == pytest.approx(30e-15, rel=1e-6)
    assert tank.shunt_b.capacitance[0] == pytest.approx(12e-15, rel=1e-6)
    assert tank.shunt_a.conductance[0] == pytest.approx(0.2e-3, rel=1e-6)
    assert np.allclose(tank.y(GRID), with_shunts(coil_tank(GRID), shunt_a, shunt_b), rtol=1e-6, atol=1e-12)


def test_lossless_tank_resonates_where_its_elements_say():
    tank = trap.fit_tank(GRID, floating(coil_tank(GRID, resistance=0.0, conductance=(0.0, 0.0))))
    assert tank.resonance() == pytest.approx(1 / (2 * np.pi * np.sqrt(2e-9 * 235e-15)), rel=1e-6)
    assert tank.conductance_at(tank.resonance()) == pytest.approx(0.0, abs=1e-7)


def test_pair_elements_at_the_image():
    omega = 2 * np.pi * GRID
    pair = trap.fit_pair(GRID, with_shunts(-0.9e-3 + 1j * omega * 8e-15, 1j * omega * 11e-15, 1j * omega * 13e-15))
    assert pair.conductance == pytest.approx(-0.9e-3, rel=1e-9)
    assert pair.capacitance == pytest.approx(8e-15, rel=1e-9)
    assert pair.shunt_b.capacitance[0] == pytest.approx(13e-15, rel=1e-6)


def test_a_network_that_is_no_tank_fails_the_fit():
    omega = 2 * np.pi * GRID
    # a resonance in series, which L, R, C and G in parallel cannot follow
    series = 1 / (7.5 + 1j * omega * 2e-9 + 1 / (1j * omega * 235e-15))
    with pytest.raises(trap.FitError):
        trap.fit_tank(GRID, floating(series))


@pytest.mark.parametrize("frequency, y", [
    (GRID[:4], floating(coil_tank(GRID[:4]))),
    (GRID, floating(coil_tank(GRID))[:-1]),
    (GRID[::-1], floating(coil_tank(GRID))),
    (GRID, np.where(GRID[:, None, None] > 7e9, np.nan, floating(coil_tank(GRID)))),
])
def test_garbled_trap_data_fails_the_fit(frequency, y):
    with pytest.raises(trap.FitError):
        trap.fit_tank(frequency, y)
    with pytest.raises(trap.FitError):
        trap.fit_pair(frequency, y)


# noise

KELVIN = 290.0


def pi_attenuator(loss_db, ohms=50.0):
    k = 10 ** (loss_db / 20)
    shunt = ohms * (k + 1) / (k - 1)
    series = ohms * (k * k - 1) / (2 * k)
    return np.array([[1 / shunt + 1 / series, -1 / series], [-1 / series, 1 / shunt + 1 / series]], dtype=complex)


def amplifier(transconductance, ohms=50.0):
    return np.array([[1 / ohms, 0], [transconductance, 1 / ohms]], dtype=complex)


def chain_noise_factor(stages):
    """Noise factor of two-ports in cascade between a 50 ohm source and a silent 50 ohm load."""
    count = len(stages) + 1
    y = np.zeros((count, count), dtype=complex)
    correlation = np.zeros((count, count), dtype=complex)
    y[0, 0] += 1 / 50
    y[-1, -1] += 1 / 50
    for index, (matrix, currents) in enumerate(stages):
        nodes = [index, index + 1]
        y[np.ix_(nodes, nodes)] += matrix
        correlation[np.ix_(nodes, nodes)] += currents
    return noise.node_noise_factor(y, correlation, 0, count - 1, 1 / 50, KELVIN)


def test_matched_attenuator_has_its_loss_as_noise_factor():
    y = pi_attenuator(6.0)
    factor = chain_noise_factor([(y, noise.passive_correlation(y, KELVIN))])
    assert factor == pytest.approx(10 ** 0.6, rel=1e-9)


def test_hot_attenuator_against_the_standard_source():
    # a matched 3 dB pad at 358 K: its added noise is (L - 1) 358 K, so F = 1 + (L - 1) 358 / 290 at 290 K
    y = pi_attenuator(3.0)
    hot = 358.15
    stages = [(y, noise.passive_correlation(y, hot))]
    count = 2
    matrix = y + np.diag([1 / 50, 1 / 50])
    factor = noise.node_noise_factor(matrix, stages[0][1], 0, count - 1, 1 / 50, hot)
    assert factor == pytest.approx(10 ** 0.3, rel=1e-9)
    assert noise.standard_factor(factor, hot) == pytest.approx(1 + (10 ** 0.3 - 1) * hot / 290, rel=1e-9)
    # and a cold one reads lower than its loss
    assert noise.standard_factor(10 ** 0.3, 253.15) < 10 ** 0.3


@pytest.mark.parametrize("factor, kelvin", [(0.9, 300.0), (float("nan"), 300.0), (2.0, 0.0)])
def test_standard_factor_of_a_garbled_factor_fails(factor, kelvin):
    with pytest.raises(noise.NoiseError):
        noise.standard_factor(factor, kelvin)


def test_attenuator_noise_parameters_give_its_loss():
    y = pi_attenuator(3.0)
    chain = noise.chain_from_admittance(noise.passive_correlation(y, KELVIN), y)
    parameters = noise.chain_parameters(chain, KELVIN)
    assert parameters.factor(1 / 50) == pytest.approx(10 ** 0.3, rel=1e-9)
    assert parameters.yopt == pytest.approx(1 / 50, rel=1e-9)


def amplifier_stage(fmin, transconductance):
    y = amplifier(transconductance)
    parameters = noise.NoiseParameters(fmin, 20.0, 1 / 50)
    return y, noise.admittance_correlation(noise.chain_correlation(parameters, KELVIN), y)


def test_friis_with_the_attenuator_first():
    attenuator = pi_attenuator(10 * np.log10(2))
    stages = [(attenuator, noise.passive_correlation(attenuator, KELVIN)), amplifier_stage(2.0, 0.4)]
    # F1 + (F2 - 1) / G1 with F1 = 2, G1 = 1/2
    assert chain_noise_factor(stages) == pytest.approx(4.0, rel=1e-9)


def test_friis_with_the_amplifier_first():
    attenuator = pi_attenuator(10 * np.log10(2))
    stages = [amplifier_stage(2.0, 0.4), (attenuator, noise.passive_correlation(attenuator, KELVIN))]
    # available gain of the amplifier from 50 ohm: gm^2 R^2 / 4 = 100
    assert chain_noise_factor(stages) == pytest.approx(2.0 + 1 / 100, rel=1e-9)


def test_noise_parameters_fitted_back():
    known = noise.NoiseParameters(1.6, 11.0, 0.022 + 0.003j)
    admittances = np.array([1 / complex(ohms, 2 * np.pi * 5.8e9 * henry) for ohms, henry in
                            [(50, 0), (25, 0), (100, 0), (50, 1.4e-9), (25, 0.7e-9), (100, 2.7e-9)]])
    fitted = noise.fit(admittances, known.factor(admittances))
    assert fitted.fmin == pytest.approx(1.6, rel=1e-6)
    assert fitted.rn == pytest.approx(11.0, rel=1e-6)
    assert fitted.yopt == pytest.approx(0.022 + 0.003j, rel=1e-6)


def test_noise_factors_of_no_single_two_port_fail():
    admittances = np.array([1 / 50, 1 / 25, 1 / 100, 1 / (50 + 50j), 1 / (100 + 100j)])
    factors = np.array([1.5, 1.5, 3.0, 1.2, 4.0])
    with pytest.raises(noise.NoiseError):
        noise.fit(admittances, factors)


def test_too_few_sources_fail():
    with pytest.raises(noise.NoiseError):
        noise.fit([1 / 50, 1 / 25, 1 / 100], [1.5, 1.6, 1.7])


# search and back-off

@pytest.mark.parametrize("c_osc, c_cal", [(1, 0), (17, 2), (20, 3), (21, 3), (26, 5), (31, 7)])
def test_back_off_against_hand_values(c_osc, c_cal):
    # round((c_osc + 7) 92 / 256) - 7, at least 0
    assert search.back_off(c_osc - 1, PEDESTAL, KEEP_Q8) == c_cal


def test_back_off_holds_the_top_of_the_range():
    assert search.back_off(30, 0, 300) == 31
    assert search.back_off(30, 7, 256) == 31


@pytest.mark.parametrize("threshold", np.arange(0.0, 31.0, 0.25))
def test_search_finds_the_lowest_growing_code(threshold):
    found = search.search(lambda code: code > threshold, PEDESTAL, KEEP_Q8)
    assert found["c_osc"] == int(np.floor(threshold)) + 1
    assert found["code"] == search.back_off(found["c_osc"] - 1, PEDESTAL, KEEP_Q8)
    assert not found["error"]


def test_search_with_no_growing_code_ends_at_the_top_with_an_error():
    assert search.search(lambda code: False, PEDESTAL, KEEP_Q8) == {"code": 31, "c_osc": 32, "error": True}


def test_search_with_every_code_growing_holds_code_zero():
    found = search.search(lambda code: True, PEDESTAL, KEEP_Q8)
    assert found["c_osc"] == 1 and found["code"] == 0 and found["error"]


def test_threshold_where_the_conductance_crosses_zero():
    assert search.threshold(1e-3 - 1e-4 * np.arange(32)) == pytest.approx(10.0, abs=1e-9)
    assert search.threshold(1.25e-3 - 1e-4 * np.arange(32)) == pytest.approx(12.5, abs=1e-9)


def test_threshold_beyond_the_top_is_extrapolated():
    assert search.threshold(4e-3 - 1e-4 * np.arange(32)) == pytest.approx(40.0, abs=1e-9)


def test_rising_conductance_has_no_threshold():
    with pytest.raises(ValueError):
        search.threshold(1e-4 * np.arange(32))


def test_missing_conductance_below_the_threshold_fails():
    values = 1e-3 - 1e-4 * np.arange(32)
    values[4] = np.nan
    with pytest.raises(ValueError):
        search.threshold(values)


def test_residual_codes_with_the_threshold_moved_one_code():
    calibration = search.Calibration(3, 16.77, LOGIC)
    # c_osc 17 gives code 2; 16 gives 1 and 18 gives 2
    assert calibration.code == 2 and calibration.c_osc == 17
    assert list(search.reachable(calibration, 1.0)) == [1, 2]
    calibration = search.Calibration(3, 19.5, LOGIC)
    assert list(search.reachable(calibration, 1.0)) == [2, 3]


def test_residual_at_both_ends_of_the_range():
    assert list(search.reachable(search.Calibration(0, 0.5, LOGIC), 1.0)) == [0]
    top = search.Calibration(0, 30.5, LOGIC)
    assert list(search.reachable(top, 1.0)) == [6, 7, 31]


@pytest.mark.parametrize("values", [[36.0, 39.0, 38.0], [38.0, 39.0, 36.0]])
def test_worst_and_deepest_in_both_orders(values):
    rejection = dict(zip([1, 2, 3], values))
    low = min(rejection, key=rejection.get)
    assert search.worst([1, 2, 3], rejection.get) == (low, 36.0)
    assert search.deepest([1, 2, 3], rejection.get) == 2


def test_neighbour_stays_in_the_range():
    assert search.neighbour(0, -1) == 0
    assert search.neighbour(31, 1) == 31
    assert search.neighbour(5, -1) == 4


def test_logic_constants_from_the_source():
    assert search.logic_constants(CASES / "model_logic_parameters.sv") == search.Logic(5, 100, 0, 0, 0)


def test_trap_2_offsets_from_the_source():
    logic = search.logic_constants(CASES / "model_logic_offsets.sv")
    assert logic == search.Logic(6, 92, 1, -2, 2)
    assert logic.second(10, wide=False) == 11
    assert logic.second(10, wide=True) == 8
    # held within the DAC's range
    assert logic.second(31, wide=False) == 31
    assert logic.second(1, wide=True) == 0


def test_offset_that_is_no_plain_integer_fails():
    with pytest.raises(ValueError):
        search.logic_constants(CASES / "model_logic_offset_garbled.sv")


def test_logic_source_without_the_constants_fails():
    with pytest.raises(ValueError):
        search.logic_constants(CASES / "model_header.spice")


# parameter files

def test_s_parameter_table_in_row_order():
    amplifier_network = blocks.network(CASES / "model_amplifier_sp.txt")
    y = amplifier_network.y[0]
    # (I - S)(I + S)^-1 / 50 with S21 = 2 alone
    assert y[1, 0] == pytest.approx(-0.08)
    assert y[0, 1] == pytest.approx(0.0)
    assert y[0, 0] == pytest.approx(0.02)


def test_missing_parameter_file_fails():
    with pytest.raises(SimulationError):
        blocks.network(CASES / "model_no_such_file.txt")


def test_garbled_parameter_file_fails():
    with pytest.raises(SimulationError):
        blocks.network(CASES / "model_garbled_sp.txt")


def test_parameter_file_with_too_few_ports_fails():
    with pytest.raises(SimulationError):
        blocks.network(CASES / "model_amplifier_sp.txt", ports=3)


def test_noise_currents_must_be_a_correlation_matrix():
    with pytest.raises(SimulationError):
        blocks.correlation(CASES / "model_unphysical_noise.txt")


def test_noise_currents_must_be_at_the_signal():
    with pytest.raises(SimulationError):
        blocks.correlation(CASES / "model_amplifier_sp.txt")


def test_temperature_of_a_header():
    assert blocks.temperature(CASES / "model_header.spice") == pytest.approx(253.15)
    with pytest.raises(SimulationError):
        blocks.temperature(CASES / "model_logic_parameters.sv")


# the two-trap chain on synthetic blocks

GS = 1 / 50


def stage_y(transconductance, input_conductance=GS, output_conductance=GS):
    y = np.array([[input_conductance, 0], [transconductance, output_conductance]], dtype=complex)
    return np.broadcast_to(y, (GRID.size, 2, 2)).copy()


def element(y, correlation=None):
    if correlation is None:
        correlation = np.zeros((y.shape[-1],) * 2, dtype=complex)
    return blocks.ElementBlock(y, correlation)


NO_SHUNT = trap.Shunt((0.0, 0.0), (0.0, 0.0))


def conductance_tank(conductance):
    """A tank that is a plain conductance: a coil too large to count and no capacitance."""
    return trap.Tank(1e3, 0.0, 0.0, (conductance, 0.0), NO_SHUNT, NO_SHUNT)


def lc_tank(resonance, conductance, inductance=2e-9):
    capacitance = 1 / ((2 * np.pi * resonance) ** 2 * inductance)
    return trap.Tank(inductance, 0.0, capacitance, (conductance, 0.0), NO_SHUNT, NO_SHUNT)


def synthetic(tanks, lna=None, stage2=None, buffer=None, pair_step=-1e-3):
    """Parameters of the chain with ideal two-ports, the given tanks by (trap, wide) at every trim, and a pair
    of pair_step siemens per code."""
    pairs = {code: trap.Pair(pair_step * code, 0.0, NO_SHUNT, NO_SHUNT) for code in decks.CODES}
    return blocks.Parameters(
        frequency=GRID, kelvin=KELVIN,
        lna=lna or element(stage_y(0.06)), stage2=stage2 or element(stage_y(0.12)),
        buffer=buffer or element(stage_y(0.04)),
        detector=element(np.zeros((GRID.size, 2, 2), dtype=complex)),
        kick=element(np.zeros((GRID.size, 1, 1), dtype=complex)),
        pair={code: element(None, np.zeros((2, 2), dtype=complex)) for code in decks.CODES},
        tanks={(number, wide, trim): tanks[number, wide] for number, wide, trim in decks.tank_keys()},
        pairs=pairs)


def chain_s21(gm, trap_1, trap_2):
    """Ideal stages with 20 mS at every port, each trap a conductance in series between them.

    Each trap and the next stage's input make a divider after a stage whose output sees 20 mS beside it:
    v_out / v_in = -gm G / (g (g + 2 G)), and the buffer drives 20 mS into the 20 mS load.
    """
    gain = 0.5
    for transconductance, conductance in zip(gm[:2], (trap_1, trap_2)):
        gain *= -transconductance * conductance / (GS * (GS + 2 * conductance))
    return 2 * gain * -gm[2] / (2 * GS)


MODE_TANKS = {(1, False): conductance_tank(30e-3), (1, True): conductance_tank(50e-3),
              (2, False): conductance_tank(10e-3), (2, True): conductance_tank(40e-3)}


def test_cascade_of_ideal_stages_has_its_known_gain():
    parameters = synthetic(MODE_TANKS)
    # pair at code 10 takes 10 mS off trap 1, so trap 1 is 20 mS and trap 2 at code 0 is 10 mS
    gain = network.s21(parameters, network.State(0, 10, 0))
    expected = chain_s21((0.06, 0.12, 0.04), 20e-3, 10e-3)
    assert gain == pytest.approx(np.full(GRID.size, expected), rel=1e-9)
    # the values by hand: 0.5 V at rfin, -0.5 V at b, 0.75 V at d, S21 -1.5
    assert expected == pytest.approx(-1.5, rel=1e-12)


def test_each_trap_takes_its_own_code():
    parameters = synthetic(MODE_TANKS)
    first = network.s21(parameters, network.State(0, 5, 0))[0]
    second = network.s21(parameters, network.State(0, 0, 5))[0]
    assert first == pytest.approx(chain_s21((0.06, 0.12, 0.04), 25e-3, 10e-3), rel=1e-9)
    assert second == pytest.approx(chain_s21((0.06, 0.12, 0.04), 30e-3, 5e-3), rel=1e-9)


@pytest.mark.parametrize("wide, trap_1, trap_2", [(False, 30e-3, 10e-3), (True, 50e-3, 40e-3)])
def test_each_trap_takes_its_tank_of_the_mode(wide, trap_1, trap_2):
    parameters = synthetic(MODE_TANKS)
    gain = network.s21(parameters, network.State(0, 0, 0, wide))[0]
    assert gain == pytest.approx(chain_s21((0.06, 0.12, 0.04), trap_1, trap_2), rel=1e-9)


def test_noise_of_stage_2_enters_through_the_lna_gain():
    # a silent LNA of 80 mS has an available gain of 625 gm^2 = 4 from 50 ohm, and stage 2 at its Yopt adds
    # (F2 - 1) / 4, with the traps as shorts and a silent buffer
    stage2_y = stage_y(0.12)
    stage2_noise = noise.admittance_correlation(
        noise.chain_correlation(noise.NoiseParameters(2.0, 20.0, GS), KELVIN), stage2_y[0])
    shorts = {key: conductance_tank(1e6) for key in MODE_TANKS}
    parameters = synthetic(shorts, lna=element(stage_y(0.08)), stage2=element(stage2_y, stage2_noise))
    assert network.noise_figure_db(parameters, network.State(0, 0, 0)) == pytest.approx(
        10 * np.log10(1.25), abs=1e-6)
    silent = synthetic(shorts, lna=element(stage_y(0.08)))
    assert network.noise_figure_db(silent, network.State(0, 0, 0)) == pytest.approx(0.0, abs=1e-6)


def resonant_chain():
    """Traps that resonate at 7.0 and 7.6 GHz in wide mode and at 7.3 GHz in deep mode, on stages of 1 mS at
    the trap nodes, so that each trap sees 0.5 mS of loop beside it."""
    tanks = {(1, False): lc_tank(7.3e9, 2e-3), (1, True): lc_tank(7.0e9, 2e-3),
             (2, False): lc_tank(7.3e9, 1e-3), (2, True): lc_tank(7.6e9, 1e-3)}
    milli = 1e-3
    return synthetic(tanks, lna=element(stage_y(0.06, GS, milli)), stage2=element(stage_y(0.06, milli, milli)),
                     buffer=element(stage_y(0.04, milli, GS)), pair_step=-0.1e-3)


def test_threshold_of_each_trap_from_its_own_nodes():
    model = search.Model(resonant_chain(), LOGIC)
    # trap 1: 2 mS + 0.5 mS of loop against 0.1 mS a code; trap 2: 1 mS + 0.5 mS
    calibration = model.calibrate(0)
    assert calibration.threshold == pytest.approx(25.0, abs=1e-6)
    threshold_2, trap_2 = model.second_trap(calibration)
    assert threshold_2 == pytest.approx(15.0, abs=1e-6)
    assert trap_2[0][0] == pytest.approx(7.3e9, rel=1e-6)


def test_search_reads_the_deep_state_whatever_the_pin():
    # trap 1's wide tank has 4 mS where the deep one has 2 mS, which would move the threshold from 25 to 45
    # codes; the mode lines hold the deep state until cal_done, so both pins give the deep threshold
    chain = resonant_chain()
    chain.tanks.update({(1, True, trim): lc_tank(7.0e9, 4e-3) for trim in decks.TRIMS})
    model = search.Model(chain, LOGIC)
    deep, wide = model.calibrate(0), model.calibrate(0, wide=True)
    assert deep.threshold == pytest.approx(25.0, abs=1e-6)
    assert wide.threshold == pytest.approx(25.0, abs=1e-6)
    assert (wide.code, wide.wide) == (deep.code, True)


@pytest.mark.parametrize("wide, notches", [(False, (7.3e9, 7.3e9)), (True, (7.0e9, 7.6e9))])
def test_notches_of_both_traps_by_mode(wide, notches):
    model = search.Model(resonant_chain(), LOGIC)
    found = model.notches(model.calibrate(0, wide))
    assert found == pytest.approx(notches, rel=1e-6)


def test_locked_state_takes_trap_2_from_trap_1_with_the_offset():
    calibration = search.Calibration(2, 16.77, search.Logic(PEDESTAL, KEEP_Q8, 1, -1), wide=True)
    assert calibration.code == 2 and calibration.second == 1
    assert calibration.state() == network.State(2, 2, 1, True)
    assert calibration.state(5) == network.State(2, 5, 4, True)


def test_failed_search_leaves_trap_2_at_its_safe_code():
    # a threshold below code 0 makes every code grow, so the verify kick fails
    calibration = search.Calibration(2, -0.5, search.Logic(PEDESTAL, KEEP_Q8, 1, -1, 3))
    assert calibration.error and calibration.code == 0
    assert calibration.state() == network.State(2, 0, 3, False)


@pytest.mark.parametrize("by_trim, chosen", [
    ({0: 10.0, 1: 25.0, 2: 18.0, 3: 12.0, 4: 9.0, 5: 8.0, 6: 7.0, 7: 6.0}, 1),
    ({0: 6.0, 1: 7.0, 2: 8.0, 3: 9.0, 4: 12.0, 5: 18.0, 6: 25.0, 7: 10.0}, 6),
    ({0: 6.0, 1: 25.0, 2: 8.0, 3: 9.0, 4: 12.0, 5: 25.0, 6: 20.0, 7: 10.0}, 1),
])
def test_trim_rule_reads_both_traps_at_code_0_in_deep_mode(by_trim, chosen):
    model = search.Model(None, LOGIC)

    def rejection(state, measured=False):
        # any other state than both traps at code 0 in deep mode reads as no value
        return by_trim[state.trim] if (state.code, state.second, state.wide) == (0, 0, False) else float("nan")

    model.rejection = rejection
    model.calibrate = lambda trim, wide=False: (trim, wide)
    calibration, found = model.choose()
    assert calibration == (chosen, False)
    assert found == by_trim


# rejection band

BAND_GRID = np.linspace(6.3e9, 8.3e9, 401)


def parabola(frequency, centre, width_low, width_high, peak=50.0, level=30.0):
    """A notch of peak dB whose level dB edges sit width_low below and width_high above centre."""
    below = frequency < centre
    scale = np.where(below, width_low, width_high)
    return peak - (peak - level) * ((frequency - centre) / scale) ** 2


def test_band_of_a_notch_of_known_edges():
    rejection = parabola(BAND_GRID, 7.25e9, 120e6, 200e6)
    low, high = network.band(BAND_GRID, rejection, 30.0)
    assert low == pytest.approx(7.13e9, abs=0.5e6)
    assert high == pytest.approx(7.45e9, abs=0.5e6)
    assert network.band_mhz(BAND_GRID, rejection, 30.0) == pytest.approx(320.0, abs=1.0)
    # 40 dB is reached at 1 / sqrt(2) of the 30 dB half-widths
    assert network.band_mhz(BAND_GRID, rejection, 40.0) == pytest.approx(320.0 / np.sqrt(2), abs=1.0)


TWO_NOTCHES = np.maximum(parabola(BAND_GRID, 7.05e9, 150e6, 150e6), parabola(BAND_GRID, 7.55e9, 100e6, 100e6))


@pytest.mark.parametrize("centre, edges", [(7.1e9, (6.9e9, 7.2e9)), (7.5e9, (7.45e9, 7.65e9))])
def test_band_holds_the_notch_around_its_centre_alone(centre, edges):
    # the two notches fall far below 30 dB between 7.2 and 7.45 GHz
    assert network.band(BAND_GRID, TWO_NOTCHES, 30.0, centre=centre) == pytest.approx(edges, abs=0.5e6)


def test_band_across_the_saddle_of_two_notches():
    rejection = np.maximum(parabola(BAND_GRID, 7.2e9, 150e6, 150e6), parabola(BAND_GRID, 7.4e9, 100e6, 100e6))
    # the parabolas meet at 7.32 GHz with 37.2 dB, so the 30 dB band runs from 7.05 to 7.5 GHz
    assert network.band(BAND_GRID, rejection, 30.0) == pytest.approx((7.05e9, 7.5e9), abs=0.5e6)


def test_band_with_the_centre_short_of_the_level_is_empty():
    rejection = parabola(BAND_GRID, 7.0e9, 100e6, 100e6)
    assert network.band_mhz(BAND_GRID, rejection, 30.0) == 0.0


@pytest.mark.parametrize("rejection", [parabola(BAND_GRID, 7.3e9, 2e9, 200e6), parabola(BAND_GRID, 7.3e9, 200e6, 2e9)])
def test_band_that_reaches_the_sweep_end_has_no_width(rejection):
    with pytest.raises(network.BandError):
        network.band_mhz(BAND_GRID, rejection, 30.0)


def test_band_that_reaches_one_end_keeps_its_other_edge():
    low, high = network.band(BAND_GRID, parabola(BAND_GRID, 7.3e9, 150e6, 2e9), 30.0)
    assert low == pytest.approx(7.15e9, abs=0.5e6) and np.isnan(high)
    low, high = network.band(BAND_GRID, parabola(BAND_GRID, 7.3e9, 2e9, 150e6), 30.0)
    assert np.isnan(low) and high == pytest.approx(7.45e9, abs=0.5e6)


@pytest.mark.parametrize("frequency, rejection", [
    (BAND_GRID[::-1], parabola(BAND_GRID, 7.3e9, 100e6, 100e6)),
    (BAND_GRID, parabola(BAND_GRID, 7.3e9, 100e6, 100e6)[:-1]),
    (BAND_GRID, np.where(BAND_GRID > 7.4e9, np.nan, 35.0)),
    (np.linspace(7.4e9, 8.3e9, 181), np.full(181, 35.0)),
])
def test_garbled_band_input_fails(frequency, rejection):
    with pytest.raises(network.BandError):
        network.band(frequency, rejection, 30.0)


# the core's netlist and the stage 2 deck

def test_tanks_read_from_the_core():
    tanks = decks.tank_instances(CASES / "model_core_two_traps.spice")
    assert tanks[1].name == "xtank1" and tanks[2].name == "xtank2"
    assert tanks[1].parameters == (("wcn", "11.37u"), ("woff", "3.1u"))
    assert tanks[2].parameters == (("wcn", "10.2u"), ("woff", "2.5u"))
    assert tanks[2].line({"vss": "0", "shift2": "shift"}) == \
        "xtank2 c d trim_b2 trim_b1 trim_b0 shift 0 tank wcn=10.2u woff=2.5u\n"


def test_wire_loads_on_trap_2_alone():
    loads = decks.wire_loads(("c", "d"), CASES / "model_core_two_traps.spice")
    assert [load.name for load in loads] == ["xw_c", "xw_d", "xw_cd"]


def test_core_without_its_second_tank_fails():
    with pytest.raises(SimulationError):
        decks.tank_instances(CASES / "model_core_one_trap.spice")
    with pytest.raises(SimulationError):
        decks.instance("bias", CASES / "model_core_one_trap.spice")


def test_core_ports_across_continuation_lines():
    assert decks.core_ports(CASES / "model_core_two_traps.spice")[:6] == ["rfin", "rfout", "a", "b", "c", "d"]


@pytest.mark.parametrize("stage2_file", [None, "model_garbled_sp.txt"])
def test_missing_or_garbled_stage_2_output_fails(tmp_path, stage2_file):
    (tmp_path / "lna.txt").write_text((CASES / "model_amplifier_sp.txt").read_text())
    if stage2_file:
        (tmp_path / "stage2.txt").write_text((CASES / stage2_file).read_text())
    with pytest.raises(SimulationError, match="stage2"):
        blocks.load(tmp_path, KELVIN)


def model_bench():
    """benches/model.py by path, since the model package holds its name."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_the_window_band_stops_at_the_window_end():
    # 30 dB from 7.0 GHz upward to the end of a 5.8 to 8.8 GHz grid: the window ends the band at 8.3 GHz
    bench = model_bench()
    frequency = np.linspace(5.8e9, 8.8e9, 601)
    rejection = np.where(frequency >= 7.0e9, 50.0, 10.0)
    low, high = bench.window_band(frequency, rejection, 30.0)
    assert low == pytest.approx(7.0e9, abs=5e6)
    assert high == pytest.approx(8.3e9)


def test_the_window_band_keeps_edges_inside_the_window_in_both_orders():
    bench = model_bench()
    frequency = np.linspace(5.8e9, 8.8e9, 601)
    narrow_low = np.where((frequency >= 7.2e9) & (frequency <= 7.6e9), 50.0, 10.0)
    narrow_high = np.where((frequency >= 7.0e9) & (frequency <= 7.4e9), 50.0, 10.0)
    assert bench.window_band(frequency, narrow_low, 30.0) == pytest.approx((7.2e9, 7.6e9), abs=5e6)
    assert bench.window_band(frequency, narrow_high, 30.0) == pytest.approx((7.0e9, 7.4e9), abs=5e6)


def test_the_window_band_of_a_garbled_curve_fails():
    bench = model_bench()
    frequency = np.linspace(5.8e9, 8.8e9, 601)
    with pytest.raises(Exception):
        bench.window_band(frequency, np.full_like(frequency, np.nan), 30.0)
