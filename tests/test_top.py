import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import top  # noqa: E402
import trim  # noqa: E402


class Setup:
    vdd = 1.5
    vdd_lv = 1.2


LOCK = (trim.VALID_NS + 485) * 1e-9   # cal_done rises here, 485 ns after supply-valid
KICK = LOCK - 40e-9                   # the verify kick's release
TONES = LOCK + 60e-9


def whole_run(tones=TONES, signal=0.1, image=0.001, tau=1e-9, code=3):
    """A run with known figures: lock, a ring of time constant tau, 10 mW idle, and two tones at rfout."""
    time = np.arange(0, tones + 51e-9, 2e-12)
    on = time >= tones
    rfout = on * (signal * np.sin(2 * np.pi * 5.8e9 * (time - tones))
                  + image * np.sin(2 * np.pi * 7.3e9 * (time - tones)))
    done = np.where(time >= LOCK, 1.2, 0.0)
    error = np.zeros_like(time)
    ringing = time >= KICK
    trap = ringing * 8e-3 * np.exp(-(time - KICK) / tau) * np.sin(2 * np.pi * 7.3e9 * (time - KICK))
    kick = np.where((time > KICK - 10e-9) & (time < KICK), 1.2, 0.0)
    i_vdd = np.full_like(time, -6e-3)    # 9 mW from 1.5 V
    i_lv = np.full_like(time, -1e-3 / 1.2)   # 1 mW from 1.2 V
    bits = [np.full_like(time, 1.2 * ((code >> shift) & 1)) for shift in (4, 3, 2, 1, 0)]
    return np.column_stack([time, rfout, done, error, trap, kick, i_vdd, i_lv, *bits])


def test_known_run():
    figures = top.analyse(Setup, whole_run(), TONES)
    assert figures["lock_ns"] == pytest.approx(485.0, abs=0.01)
    assert figures["tran_ir_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["power_mw"] == pytest.approx(10.0, rel=1e-3)
    assert figures["ring_ns"] == pytest.approx(1e9 * 1e-9 * np.log(100), abs=0.3)
    assert figures["code"] == 3
    assert figures["cal_err"] == 0


def test_image_above_signal_reads_negative():
    figures = top.analyse(Setup, whole_run(signal=0.001, image=0.1), TONES)
    assert figures["tran_ir_db"] == pytest.approx(-40.0, abs=0.1)


def test_tones_before_lock_and_idle_fail():
    with pytest.raises(measure.MeasureError):
        top.analyse(Setup, whole_run(tones=LOCK + 20e-9), LOCK + 20e-9)


def test_tones_start_from_the_log():
    assert top.tone_start("Note: x\ntones = 5.5523E-07\n") == pytest.approx(5.5523e-7)


@pytest.mark.parametrize("log", ["no start here\n", "tones = 5.5e-07\ntones = 5.6e-07\n", "tones = five\n"])
def test_missing_twice_or_garbled_start_fails(log):
    with pytest.raises(measure.MeasureError):
        top.tone_start(log)
