import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loadkick  # noqa: E402
import measure  # noqa: E402

VDD_LV = 1.2
RELEASE = 15e-9
STOP = 125e-9


def waveforms(time_constant, amplitude=5e-3, kicks=1):
    time = np.arange(0, STOP, 5e-12)
    kick = np.where((time > 5e-9) & (time < RELEASE), VDD_LV, 0.0)
    if kicks == 0:
        kick[:] = 0.0
    elif kicks == 2:
        kick[(time > 40e-9) & (time < 50e-9)] = VDD_LV
    after = np.clip(time - RELEASE, 0, None)
    trap = amplitude * np.exp(-after / time_constant) * np.sin(2 * np.pi * 7.3e9 * after) * (time > RELEASE)
    return time, trap, kick


@pytest.mark.parametrize("time_constant", [5e-9, 10e-9])
def test_ring_down_of_a_decaying_ring(time_constant):
    ring, peak = loadkick.ring_down(*waveforms(time_constant), VDD_LV, STOP)
    # 40 dB of an exponential envelope
    assert ring == pytest.approx(time_constant * np.log(100), rel=0.12)
    assert peak == pytest.approx(5e-3, rel=0.1)
    assert loadkick.decays(ring)


def test_a_growing_ring_does_not_decay():
    ring, _ = loadkick.ring_down(*waveforms(-40e-9), VDD_LV, STOP)
    assert ring == np.inf and not loadkick.decays(ring)


def test_a_slow_decay_misses_the_limit():
    time, trap, kick = waveforms(30e-9)
    longer = np.arange(0, 250e-9, 5e-12)
    after = np.clip(longer - RELEASE, 0, None)
    trap = 5e-3 * np.exp(-after / 30e-9) * np.sin(2 * np.pi * 7.3e9 * after) * (longer > RELEASE)
    kick = np.interp(longer, time, kick)
    ring, _ = loadkick.ring_down(longer, trap, kick, VDD_LV, 250e-9)
    assert ring == pytest.approx(30e-9 * np.log(100), rel=0.12)
    assert not loadkick.decays(ring)


def test_a_missing_or_repeated_release_fails():
    with pytest.raises(measure.MeasureError):
        loadkick.ring_down(*waveforms(5e-9, kicks=0), VDD_LV, STOP)
    with pytest.raises(measure.MeasureError):
        loadkick.ring_down(*waveforms(5e-9, kicks=2), VDD_LV, STOP)


def test_garbled_samples_fail():
    time, trap, kick = waveforms(5e-9)
    trap[100] = np.nan
    with pytest.raises(measure.MeasureError):
        loadkick.ring_down(time, trap, kick, VDD_LV, STOP)
