import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import offset  # noqa: E402

PRINTED = """Circuit: comparator block bench
voff_mv = 2.3500000000e+01
kick_mv = 1.1433000000e+01
"""


def test_printed_offset_is_read():
    assert offset.figure(PRINTED, "voff_mv") == pytest.approx(23.5)
    assert offset.figure(PRINTED, "kick_mv") == pytest.approx(11.433)


def test_negative_offset_keeps_its_sign():
    assert offset.figure("voff_mv = -1.2e+01\n", "voff_mv") == pytest.approx(-12.0)


def test_missing_or_garbled_figure_fails():
    with pytest.raises(RuntimeError):
        offset.figure("kick_mv = 1.1e+01\n", "voff_mv")
    with pytest.raises(RuntimeError):
        offset.figure("voff_mv = nan mV\n", "voff_mv")


def test_bounds_pick_the_worst_in_either_order():
    assert offset.judge([12.0, 30.0]) == (12.0, 30.0, True)
    assert offset.judge([30.0, 12.0]) == (12.0, 30.0, True)
    assert offset.judge([2.5, 20.0])[2] is False
    assert offset.judge([20.0, 2.5])[2] is False
    assert offset.judge([20.0, 45.0])[2] is False
    assert offset.judge([45.0, 20.0])[2] is False


def test_a_sign_swapped_offset_fails():
    assert offset.judge([-23.5, 20.0])[2] is False


def test_no_samples_fail():
    with pytest.raises(RuntimeError):
        offset.judge([])
