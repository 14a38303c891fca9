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


def clock(time, stop):
    """A 100 MHz clock at 1.2 V with 50 ps edges that stops low at `stop`."""
    phase = np.mod(time, 10e-9)
    wave = np.clip(np.minimum(phase, 5e-9 - phase + 50e-12) / 50e-12, 0.0, 1.0) * 1.2
    return np.where(time < stop, wave, 0.0)


CHANGE = TONES + 30e-9                 # the mode pin rises 10 ns after the deep window
WIDE_TONES = CHANGE + 40e-9


def whole_run(tones=TONES, signal=0.1, image=0.001, tau=1e-9, code=3, lv_ma=1 / 1.2, clock_stop=LOCK - 10e-9,
              code_after=None, logic_stop=LOCK, code_b=5, wide_image=None, tau_1=1e-9, tau_2=2e-9):
    """A run with known figures: lock, a ring of time constant tau, 10 mW idle, and two tones at rfout.

    With wide_image, the tones stop after the deep window, both traps ring from the pin's change at CHANGE with
    time constants tau_1 and tau_2, and the tones start again at WIDE_TONES with that image amplitude."""
    time = np.arange(0, (WIDE_TONES if wide_image is not None else tones) + 51e-9, 2e-12)
    on = (time >= tones) if wide_image is None else ((time >= tones) & (time < tones + 20e-9))
    rfout = on * (signal * np.sin(2 * np.pi * 5.8e9 * (time - tones))
                  + image * np.sin(2 * np.pi * 7.3e9 * (time - tones)))
    trap_2 = np.zeros_like(time)
    done = np.where(time >= LOCK, 1.2, 0.0)
    error = np.zeros_like(time)
    ringing = time >= KICK
    trap = ringing * 8e-3 * np.exp(-(time - KICK) / tau) * np.sin(2 * np.pi * 7.3e9 * (time - KICK))
    if wide_image is not None:
        wide_on = time >= WIDE_TONES
        rfout = rfout + wide_on * (signal * np.sin(2 * np.pi * 5.8e9 * (time - WIDE_TONES))
                                   + wide_image * np.sin(2 * np.pi * 7.3e9 * (time - WIDE_TONES)))
        changed = time >= CHANGE
        ring = lambda decay: changed * 2e-3 * np.exp(-(time - CHANGE) / decay) * np.sin(
            2 * np.pi * 7.3e9 * (time - CHANGE))
        trap = trap + ring(tau_1)
        trap_2 = ring(tau_2)
    kick = np.where((time > KICK - 10e-9) & (time < KICK), 1.2, 0.0)
    i_vdd = np.full_like(time, -6e-3)    # 9 mW from 1.5 V
    i_lv = np.full_like(time, -lv_ma * 1e-3)  # 1 mW from 1.2 V unless told
    after = code if code_after is None else code_after
    bits = [np.where(time < LOCK + 20e-9, 1.2 * ((code >> shift) & 1), 1.2 * ((after >> shift) & 1))
            for shift in (4, 3, 2, 1, 0)]
    # trap 2 holds code 0 until lock
    bits_b = [np.where(time < LOCK, 0.0, 1.2 * ((code_b >> shift) & 1)) for shift in (4, 3, 2, 1, 0)]
    return np.column_stack([time, rfout, done, error, trap, kick, i_vdd, i_lv, *bits, clock(time, clock_stop),
                            clock(time, logic_stop), *bits_b, trap_2])


def test_known_run():
    figures = top.analyse(Setup, whole_run(), TONES)
    assert figures["lock_ns"] == pytest.approx(485.0, abs=0.01)
    assert figures["tran_ir_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["power_mw"] == pytest.approx(10.0, rel=1e-3)
    assert figures["ring_ns"] == pytest.approx(1e9 * 1e-9 * np.log(100), abs=0.3)
    assert figures["code"] == 3
    assert figures["cal_err"] == 0
    assert figures["clk_edges_after_lock"] == 0
    assert figures["logic_clk_edges_after_lock"] == 0
    assert figures["code_changes_after_lock"] == 0
    assert figures["code_b"] == 5
    assert figures["code_b_changes_after_lock"] == 0
    assert figures["idle_lv_ma"] == pytest.approx(1 / 1.2, rel=1e-3)


@pytest.mark.parametrize("tau_1, tau_2", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_known_run_with_a_mode_change(tau_1, tau_2):
    # the deep window keeps 40 dB, the wide one 20 dB; the slower trap's 40 dB fall, 2 ns ln(100), is the figure
    # whichever trap it is
    figures = top.analyse(Setup, whole_run(wide_image=0.01, tau_1=tau_1, tau_2=tau_2), TONES, change=(CHANGE,
                                                                                                    WIDE_TONES))
    assert figures["tran_ir_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["wide_tran_ir_db"] == pytest.approx(20.0, abs=0.1)
    assert figures["wide_tran_gain_db"] == pytest.approx(figures["tran_gain_db"], abs=0.05)
    assert figures["mode_ring_ns"] == pytest.approx(2 * np.log(100), abs=0.3)


def test_a_mode_change_before_the_deep_window_ends_fails():
    with pytest.raises(measure.MeasureError):
        top.analyse(Setup, whole_run(wide_image=0.01), TONES, change=(TONES + 10e-9, WIDE_TONES))


def test_a_one_mode_run_has_no_wide_figures():
    assert not any(name.startswith(("wide_", "mode_")) for name in top.analyse(Setup, whole_run(), TONES))


def test_idle_current_of_the_low_rail():
    figures = top.analyse(Setup, whole_run(lv_ma=0.5), TONES)
    assert figures["idle_lv_ma"] == pytest.approx(0.5, rel=1e-3)
    # 9 mW from vdd and 0.6 mW from vdd_lv
    assert figures["power_mw"] == pytest.approx(9.6, rel=1e-3)


def test_a_clock_that_runs_on_is_counted():
    # the clock stops 30 ns after lock: edges at lock + 5, 15 and 25 ns
    figures = top.analyse(Setup, whole_run(clock_stop=LOCK + 30e-9), TONES)
    assert figures["clk_edges_after_lock"] == 3
    running = top.analyse(Setup, whole_run(clock_stop=1.0), TONES)
    assert running["clk_edges_after_lock"] == pytest.approx(round((TONES + 51e-9 - LOCK) / 10e-9), abs=1)


def test_a_logic_clock_that_runs_on_is_counted_apart_from_the_comparator_clock():
    figures = top.analyse(Setup, whole_run(logic_stop=LOCK + 30e-9), TONES)
    assert figures["logic_clk_edges_after_lock"] == 3
    assert figures["clk_edges_after_lock"] == 0


def test_trap_2_code_is_read_after_lock_msb_first():
    # 6 is 00110: bits swapped end for end would read 12
    assert top.analyse(Setup, whole_run(code_b=6), TONES)["code_b"] == 6
    assert top.analyse(Setup, whole_run(code_b=12), TONES)["code_b"] == 12


def test_a_code_that_moves_after_lock_is_counted():
    # 3 to 4 flips bits 2, 1 and 0
    figures = top.analyse(Setup, whole_run(code_after=4), TONES)
    assert figures["code_changes_after_lock"] == 3
    assert figures["code"] == 4


def test_edges_are_rising_only():
    time = np.arange(0, 100e-9, 1e-11)
    wave = clock(time, 1.0)
    assert top.edges_after(time, wave, 0.6, 0.0) == 10
    assert top.edges_after(time, wave, 0.6, 52e-9) == 4
    assert top.edges_after(time, 1.2 - wave, 0.6, 52e-9) == 5


def test_a_table_without_the_clock_fails():
    with pytest.raises(measure.MeasureError):
        top.analyse(Setup, whole_run()[:, :13], TONES)


def test_a_table_without_trap_2_code_fails():
    with pytest.raises(measure.MeasureError):
        top.analyse(Setup, whole_run()[:, :19], TONES)


def test_a_table_without_trap_2_fails():
    with pytest.raises(measure.MeasureError):
        top.analyse(Setup, whole_run()[:, :20], TONES)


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


def test_the_change_is_read_apart_from_the_tones():
    log = "tones = 5.5e-07\nchange = 5.8e-07\nwide_tones = 6.2e-07\n"
    assert top.printed(log, "change") == pytest.approx(5.8e-7)
    assert top.printed(log, "wide_tones") == pytest.approx(6.2e-7)
    assert top.tone_start(log) == pytest.approx(5.5e-7)


@pytest.mark.parametrize("log", ["tones = 5.5e-07\n", "change = soon\n", "change = 1e-7\nchange = 2e-7\n"])
def test_missing_garbled_or_twice_printed_change_fails(log):
    with pytest.raises(measure.MeasureError):
        top.printed(log, "change")


class FakeSetup:
    def __init__(self, name, corner):
        self.corner = corner


def run_main(monkeypatch, capsys, argv):
    calls = []

    def fake_run(setup, trim, dbm, wide, name, change):
        calls.append((wide, name, change))
        return {"tran_ir_db": 70.0} | ({"wide_tran_ir_db": 50.0} if change else {})

    monkeypatch.setattr(top, "Setup", FakeSetup)
    monkeypatch.setattr(top.trimming, "choose", lambda setup, recalibrate: (3, None, {}))
    monkeypatch.setattr(top, "whole_run", fake_run)
    monkeypatch.setattr(sys, "argv", ["top.py", *argv])
    top.main()
    return calls, capsys.readouterr().out


def test_one_run_changes_the_pin_at_its_corner(monkeypatch, capsys):
    calls, out = run_main(monkeypatch, capsys, ["--corner", "typ", "--wide-at", "typ"])
    assert calls == [(False, "top", True)]
    assert "tran_ir_db = 70\n" in out and "wide_tran_ir_db = 50\n" in out


def test_no_pin_change_at_other_corners(monkeypatch, capsys):
    calls, out = run_main(monkeypatch, capsys, ["--corner", "slow_hot", "--wide-at", "typ"])
    assert calls == [(False, "top", False)]
    assert "wide_" not in out
