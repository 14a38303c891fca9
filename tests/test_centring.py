import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import centring  # noqa: E402

CELLS = """.subckt tank a b trim2 trim1 trim0 shift vss wn=11.35u wshift=1.5u wshift_sw=2u ltank=2n
xln a b coil l={ltank}
xcn a b cap_cmim w={wn} l={wn}
.ends tank
"""

TOP = """.subckt ratnotch_core rfin rfout a b
xtank a b trim_b2 trim_b1 trim_b0 shift_trap1 vss tank wshift=1.5u wshift_sw=2u
xstage2 b c ib_st2 vdd vss stage2
xtank2 c d trim2_bank2 trim1_bank2 trim0_bank2 shift_trap2 vss tank wn=11.41u wshift=7u wshift_sw=16u
.ends ratnotch_core
"""


def instance(text, name):
    return next(line for line in text.splitlines() if line.split()[0] == name)


def value(line, name):
    return float(line.split(f"{name}=")[1].split()[0].rstrip("un"))


def test_mim_of_a_known_square():
    # 10 um square: 150 fF of area and 1.6 fF of edge
    assert centring.mim_ff(10, 10) == pytest.approx(151.6)
    assert centring.square_side(151.6) == pytest.approx(10)


def test_five_ff_added_across_trap_2_only():
    after = centring.detuned_top(TOP, CELLS, 2, 5.0, 0.0)
    added = instance(after, "xcentring")
    assert added.split()[1:3] == ["c", "d"]
    assert centring.mim_ff(value(added, "w"), value(added, "l")) == pytest.approx(5.0, abs=0.01)
    assert instance(after, "xtank") == instance(TOP, "xtank")
    assert instance(after, "xtank2") == instance(TOP, "xtank2")


def test_five_ff_taken_off_trap_2_from_its_own_cn():
    after = instance(centring.detuned_top(TOP, CELLS, 2, -5.0, 0.0), "xtank2")
    assert after.count("wn=") == 1
    assert centring.mim_ff(11.41, 11.41) - centring.mim_ff(value(after, "wn"), value(after, "wn")) == pytest.approx(
        5.0, abs=0.01)
    assert "wshift=7u" in after


def test_five_ff_taken_off_trap_1_from_the_default_cn():
    after = centring.detuned_top(TOP, CELLS, 1, -5.0, 0.0)
    line = instance(after, "xtank")
    assert centring.mim_ff(11.35, 11.35) - centring.mim_ff(value(line, "wn"), value(line, "wn")) == pytest.approx(
        5.0, abs=0.01)
    assert instance(after, "xtank2") == instance(TOP, "xtank2")


@pytest.mark.parametrize("share, expected", [(0.03, 2.06), (-0.03, 1.94)])
def test_coil_scaled_on_one_trap(share, expected):
    after = centring.detuned_top(TOP, CELLS, 1, 0.0, share)
    assert value(instance(after, "xtank"), "ltank") == pytest.approx(expected)
    assert "ltank=" not in instance(after, "xtank2")


def test_missing_or_doubled_trap_fails():
    with pytest.raises(ValueError):
        centring.detuned_top(TOP.replace("xtank2 c d", "xtank2 c e"), CELLS, 2, 5.0, 0.0)
    doubled = TOP.replace(".ends", "xtank3 c d t2 t1 t0 s vss tank\n.ends")
    with pytest.raises(ValueError):
        centring.detuned_top(doubled, CELLS, 2, 5.0, 0.0)


def test_tank_without_defaults_fails():
    with pytest.raises(ValueError):
        centring.detuned_top(TOP, CELLS.replace(".subckt tank", ".subckt bank"), 1, -5.0, 0.0)
    with pytest.raises(ValueError):
        centring.detuned_top(TOP, CELLS.replace(" ltank=2n", ""), 1, 0.0, 0.03)


def test_verdict_needs_both_modes():
    good = {"ir_db": 35.0, "cal_err": False}
    assert centring.verdict({"deep": good, "wide": good})
    assert not centring.verdict({"deep": good, "wide": {"ir_db": 29.0, "cal_err": False}})
    assert not centring.verdict({"deep": {"ir_db": 60.0, "cal_err": True}, "wide": good})
