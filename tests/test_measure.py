import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import sim  # noqa: E402


def two_tones(first=0.3, second=0.01, stop=40e-9):
    time = np.arange(0, stop, 1e-12)
    values = first * np.sin(2 * np.pi * 5.8e9 * time) + second * np.cos(2 * np.pi * 7.3e9 * time + 0.4) + 0.7
    return time, values


def test_tone_amplitudes_of_two_tones():
    time, values = two_tones()
    assert measure.tone_amplitude(time, values, 5.8e9, 10e-9, 30e-9) == pytest.approx(0.3, rel=0.01)
    assert measure.tone_amplitude(time, values, 7.3e9, 10e-9, 30e-9) == pytest.approx(0.01, rel=0.02)


def test_tone_amplitudes_in_the_other_order():
    time, values = two_tones(first=0.01, second=0.3)
    assert measure.tone_amplitude(time, values, 5.8e9, 10e-9, 30e-9) == pytest.approx(0.01, rel=0.02)
    assert measure.tone_amplitude(time, values, 7.3e9, 10e-9, 30e-9) == pytest.approx(0.3, rel=0.01)


def test_tone_window_outside_waveform_fails():
    time, values = two_tones(stop=20e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, values, 5.8e9, 10e-9, 30e-9)


def test_garbled_waveform_fails():
    time, values = two_tones(stop=5e-9)
    values[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, values, 5.8e9, 1e-9, 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time[::-1], values, 5.8e9, 1e-9, 4e-9)


def decaying_ring(tau, kicked=10e-9, stop=120e-9, amplitude=8e-3):
    time = np.arange(0, stop, 2e-12)
    after = np.clip(time - kicked, 0, None)
    values = np.where(time >= kicked, amplitude * np.exp(-after / tau) * np.sin(2 * np.pi * 7.3e9 * after), 0.0)
    return time, values + 1.5


def test_ring_time_of_a_known_decay():
    time, values = decaying_ring(tau=5e-9)
    found = measure.ring_time(time, values, 7.3e9, 10e-9, 120e-9)
    assert found == pytest.approx(5e-9 * np.log(100), abs=0.6e-9)


def test_ring_time_follows_the_slower_decay():
    fast = measure.ring_time(*decaying_ring(tau=2e-9), 7.3e9, 10e-9, 120e-9)
    slow = measure.ring_time(*decaying_ring(tau=8e-9), 7.3e9, 10e-9, 120e-9)
    assert slow > 3.5 * fast


def test_ring_time_ignores_a_step():
    time, values = decaying_ring(tau=3e-9)
    values = values + np.where(time > 60e-9, 0.02, 0.0)
    assert measure.ring_time(time, values, 7.3e9, 10e-9, 120e-9) == pytest.approx(3e-9 * np.log(100), abs=0.6e-9)


def test_ring_time_counts_a_second_ring():
    time, values = decaying_ring(tau=3e-9)
    late = np.clip(time - 50e-9, 0, None)
    values = values + np.where(time > 50e-9, 4e-3 * np.exp(-late / 3e-9) * np.sin(2 * np.pi * 7.3e9 * late), 0.0)
    assert measure.ring_time(time, values, 7.3e9, 10e-9, 120e-9) > 50e-9


def test_growing_ring_never_settles():
    time, values = decaying_ring(tau=-20e-9, stop=60e-9)
    assert measure.ring_time(time, values, 7.3e9, 10e-9, 60e-9) == np.inf


def test_crossing_direction():
    time = np.linspace(0, 10e-9, 101)
    values = np.where(time < 5e-9, time / 5e-9, 2 - time / 5e-9) * 1.2
    assert measure.crossing(time, values, 0.6) == pytest.approx(2.5e-9, rel=1e-3)
    assert measure.crossing(time, values, 0.6, rising=False) == pytest.approx(7.5e-9, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, values, 0.6, after=3e-9)


def test_mean_power_of_two_rails():
    time = np.linspace(0, 100e-9, 1001)
    power = measure.mean_power(time, [np.full_like(time, 2e-3), np.full_like(time, 1e-3)], [1.5, 1.2], 10e-9, 90e-9)
    assert power == pytest.approx(4.2e-3, rel=1e-6)


def test_mu_in_both_orientations():
    assert measure.mu(0.0, 0.1, 2.0, 0.5) == pytest.approx(1 / 0.7, rel=1e-9)
    assert measure.mu(0.5, 0.1, 2.0, 0.0) == pytest.approx(2.5, rel=1e-9)
    assert measure.mu(0.0, 0.0, 2.0, 1.2) < 1


def test_noise_figure_of_a_noise_doubling_amplifier():
    kelvin = 290.0
    density = np.sqrt(2 * 4 * measure.BOLTZMANN * kelvin * 50)
    assert measure.noise_figure_db(density, 50, kelvin) == pytest.approx(3.0103, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(-density, 50, kelvin)


def test_noise_figure_is_referred_to_290_kelvin():
    # noise factor 2 at the simulated temperature: F = 1 + (2 - 1) T / 290
    hot = 358.15
    density = np.sqrt(2 * 4 * measure.BOLTZMANN * hot * 50)
    assert measure.noise_figure_db(density, 50, hot) == pytest.approx(10 * np.log10(1 + hot / 290), abs=1e-3)
    assert measure.noise_figure_db(density, 50, hot) == pytest.approx(3.4929, abs=1e-3)
    cold = 253.15
    density = np.sqrt(2 * 4 * measure.BOLTZMANN * cold * 50)
    assert measure.noise_figure_db(density, 50, cold) == pytest.approx(2.7252, abs=1e-3)


def test_noise_figure_needs_a_temperature():
    density = np.sqrt(2 * 4 * measure.BOLTZMANN * 290 * 50)
    for kelvin in (0.0, -20.0, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.noise_figure_db(density, 50, kelvin)


def test_least_conductance_in_the_band():
    frequency = np.linspace(4e9, 10e9, 7)
    admittance = np.array([-5, 3, 2, 1.5, 4, 6, -8], dtype=float) * 1e-3 + 1j * 1e-3
    assert measure.least_conductance(frequency, admittance, 5e9, 9e9) == pytest.approx(1.5e-3)
    assert measure.least_conductance(frequency, admittance[::-1], 5e9, 9e9) == pytest.approx(1.5e-3)
    swapped = admittance.copy()
    swapped[[2, 3]] = swapped[[3, 2]]
    swapped[4] = -0.4e-3
    assert measure.least_conductance(frequency, swapped, 5e9, 9e9) == pytest.approx(-0.4e-3)


def test_least_conductance_needs_the_whole_band():
    frequency = np.linspace(6e9, 9e9, 4)
    admittance = np.full(4, 1e-3 + 0j)
    with pytest.raises(measure.MeasureError):
        measure.least_conductance(frequency, admittance, 5e9, 9e9)
    garbled = np.linspace(5e9, 9e9, 4)
    with pytest.raises(measure.MeasureError):
        measure.least_conductance(garbled, np.array([1e-3, np.nan, 1e-3, 1e-3]), 5e9, 9e9)
    with pytest.raises(measure.MeasureError):
        measure.least_conductance(garbled, admittance[:3], 5e9, 9e9)


def test_deepest_setting_in_both_orders():
    assert measure.deepest_setting({3: 25.0, 4: 38.0, 5: 31.0}) == 4
    assert measure.deepest_setting({5: 38.0, 4: 25.0, 3: 31.0}) == 5
    with pytest.raises(measure.MeasureError):
        measure.deepest_setting({})
    with pytest.raises(measure.MeasureError):
        measure.deepest_setting({4: float("nan")})


def test_code_from_levels():
    assert measure.code_from_levels([1.2, 0.0, 0.0, 0.0, 1.19], 1.2) == 17
    assert measure.code_from_levels([0.0, 1.2, 1.2, 0.01, 0.0], 1.2) == 12
    with pytest.raises(measure.MeasureError):
        measure.code_from_levels([1.2, 0.6, 0.0, 0.0, 0.0], 1.2)


def test_wrdata_tables(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1 3 1 4\n")
    assert sim.read_table(good).tolist() == [[0, 1, 2], [1, 3, 4]]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1 x 1 4\n")
    with pytest.raises(sim.SimulationError):
        sim.read_table(garbled)
    with pytest.raises(sim.SimulationError):
        sim.read_table(tmp_path / "missing.txt")


def test_transient_tables_merge_one_printed_instant(tmp_path):
    repeated = tmp_path / "repeated.txt"
    repeated.write_text("0 1 0 2\n4.8e-07 3 4.8e-07 4\n4.8e-07 5 4.8e-07 6\n5e-07 7 5e-07 8\n")
    assert sim.read_transient(repeated).tolist() == [[0, 1, 2], [4.8e-07, 5, 6], [5e-07, 7, 8]]
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("0 1 0 2\n5e-07 3 5e-07 4\n4.8e-07 5 4.8e-07 6\n")
    with pytest.raises(sim.SimulationError):
        sim.read_transient(backwards)
    with pytest.raises(sim.SimulationError):
        sim.read_transient(tmp_path / "missing.txt")


def test_complex_wrdata_tables(tmp_path):
    good = tmp_path / "s.txt"
    good.write_text("1e9 0.5 -0.1 1e9 2 0\n2e9 0.4 0.2 2e9 -1 3\n")
    scale, (first, second) = sim.read_complex_table(good, 2)
    assert scale.tolist() == [1e9, 2e9]
    assert first.tolist() == [0.5 - 0.1j, 0.4 + 0.2j]
    assert second.tolist() == [2, -1 + 3j]
    with pytest.raises(sim.SimulationError):
        sim.read_complex_table(good, 3)


def test_iip3_from_known_tones():
    # 60 dB between fundamental and product at -30 dBm puts the intercept 30 dB higher
    assert measure.iip3_dbm(-30, [1.0, 1.0], [1e-3, 1e-3]) == pytest.approx(0.0)
    assert measure.iip3_dbm(-30, [1.0, 0.5], [1e-3, 2e-3]) == pytest.approx(-30 + 20 * np.log10(250) / 2)
    assert measure.iip3_dbm(-30, [0.5, 1.0], [2e-3, 1e-3]) == pytest.approx(-30 + 20 * np.log10(250) / 2)
    with pytest.raises(measure.MeasureError):
        measure.iip3_dbm(-30, [1.0, 1.0], [0.0, 1e-3])


def search_cycles(threshold):
    """Per-cycle code and verdict of the search against a tank that grows from `threshold` up."""
    codes = [0] * 12
    found = 0
    for bit in (16, 8, 4, 2, 1):
        trial = found | bit
        codes += [0, 0, trial, trial, trial]
        found = found if trial >= threshold else trial
    codes += [0, 0, 0]
    # each verdict is latched in the cycle after the trial's last growth cycle
    verdicts = [0] * len(codes)
    for start in [k for k in range(len(codes)) if codes[k] and codes[k - 1] != codes[k]]:
        verdicts[start + 3] = int(codes[start] >= threshold)
    return codes, verdicts


def test_trials_find_the_lowest_growing_code():
    for threshold in (1, 11, 16, 17, 31):
        codes, verdicts = search_cycles(threshold)
        sequence, lowest = measure.trials(codes, verdicts)
        assert lowest == threshold
        assert len(sequence) == 5


def test_trials_with_no_growing_code():
    codes, verdicts = search_cycles(40)
    sequence, lowest = measure.trials(codes, verdicts)
    assert lowest == 32
    assert [code for code, _ in sequence] == [16, 24, 28, 30, 31]


def test_trials_without_verdicts_fail():
    codes, verdicts = search_cycles(11)
    with pytest.raises(measure.MeasureError):
        measure.trials(codes, verdicts[:-4])
    with pytest.raises(measure.MeasureError):
        measure.trials(codes[:-3], verdicts[:-3])


def test_trial_steps_print_code_and_verdict():
    assert measure.trial_steps([(16, True), (8, False), (12, True)]) == "16g 8d 12g"
    assert measure.trial_steps([]) == ""


def test_threshold_code_is_the_first_negative_conductance():
    conductances = [1.4e-3, 0.9e-3, 0.2e-3, -0.05e-3, -0.3e-3]
    assert measure.threshold_code(conductances) == 3
    assert measure.threshold_code([-value for value in conductances]) == 0


def test_threshold_code_when_no_code_grows():
    assert measure.threshold_code([1e-3, 0.5e-3, 0.1e-3]) == 3


def test_threshold_code_ignores_codes_above_it():
    assert measure.threshold_code([1e-3, -0.1e-3, float("nan")]) == 1


def test_threshold_code_with_a_missing_code_fails():
    with pytest.raises(ValueError):
        measure.threshold_code([1e-3, float("nan"), -1e-3])
    with pytest.raises(ValueError):
        measure.threshold_code([])


RECOVERED = """Warning: singular matrix:  check node x.n1

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 3
"""


def test_singular_matrix_that_gmin_stepping_completes_passes():
    assert sim.problems(RECOVERED) == []


def test_singular_matrix_left_unsolved_voids_the_run():
    log = RECOVERED.replace("Note: Dynamic gmin stepping completed\n", "")
    assert sim.problems(log) == ["Warning: singular matrix:  check node x.n1"]
    assert sim.problems("Warning: singular matrix:  check node x.n1\n") != []


def test_errors_void_a_run():
    assert sim.problems("Error: no such vector v(x)\n") == ["Error: no such vector v(x)"]
    assert sim.problems("doAnalyses: TRAN:  Timestep too small\n") != []
