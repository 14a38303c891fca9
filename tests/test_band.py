import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

FREQUENCY = np.linspace(6.3e9, 8.3e9, 401)


def v_notch(centre=7.3e9, depth=60.0, slope_db_per_ghz=100.0):
    return depth - slope_db_per_ghz * abs(FREQUENCY - centre) / 1e9


def test_band_of_a_v_shaped_notch():
    # 60 dB at the centre falling 100 dB/GHz: 30 dB at +-300 MHz, 40 dB at +-200 MHz
    width, low, high = measure.band_width(FREQUENCY, v_notch(), 30.0, 7.3e9)
    assert width == pytest.approx(600e6, rel=1e-3)
    assert low == pytest.approx(7.0e9, rel=1e-4)
    assert high == pytest.approx(7.6e9, rel=1e-4)
    assert measure.band_width(FREQUENCY, v_notch(), 40.0, 7.3e9)[0] == pytest.approx(400e6, rel=1e-3)


def test_band_edges_follow_an_offset_notch():
    width, low, high = measure.band_width(FREQUENCY, v_notch(centre=7.4e9), 30.0, 7.3e9)
    assert width == pytest.approx(600e6, rel=1e-3)
    assert low == pytest.approx(7.1e9, rel=1e-4)
    assert high == pytest.approx(7.7e9, rel=1e-4)


def test_band_keeps_to_the_run_around_the_centre():
    # a second deep region below a gap of 20 dB is not part of the band
    rejection = np.where(FREQUENCY < 6.8e9, 50.0, v_notch())
    width, low, _ = measure.band_width(FREQUENCY, rejection, 30.0, 7.3e9)
    assert width == pytest.approx(600e6, rel=1e-3)
    assert low == pytest.approx(7.0e9, rel=1e-4)


def test_band_stops_at_the_end_of_the_sweep():
    rejection = np.where(FREQUENCY > 7.3e9, 60.0, v_notch())
    width, low, high = measure.band_width(FREQUENCY, rejection, 30.0, 7.3e9)
    assert high == FREQUENCY[-1]
    assert width == pytest.approx(FREQUENCY[-1] - 7.0e9, rel=1e-4)


def test_shallow_centre_gives_no_band():
    assert measure.band_width(FREQUENCY, v_notch(depth=25.0), 30.0, 7.3e9) == (0.0, 7.3e9, 7.3e9)


@pytest.mark.parametrize("frequency, rejection, centre", [
    (FREQUENCY, v_notch()[:-1], 7.3e9),
    (FREQUENCY, np.where(FREQUENCY > 7.5e9, np.nan, v_notch()), 7.3e9),
    (FREQUENCY[::-1], v_notch(), 7.3e9),
    (FREQUENCY, v_notch(), 9e9),
    (FREQUENCY[:2], v_notch()[:2], 6.4e9),
])
def test_garbled_input_fails(frequency, rejection, centre):
    with pytest.raises(measure.MeasureError):
        measure.band_width(frequency, rejection, 30.0, centre)
