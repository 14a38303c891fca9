import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim as trimming  # noqa: E402


class Corner:
    vdd_lv = 1.2


def levels(circuit, prefix):
    """Code held on one trap's drivers, from the level of each source (MSB first)."""
    found = {int(bit): float(level) for bit, level in
             re.findall(rf"^v{prefix}(\d) {prefix}_src\d 0 {{(\d)\*vdd_lv}}$", circuit, re.MULTILINE)}
    assert sorted(found) == [0, 1, 2, 3, 4]
    return sum(int(found[bit]) << bit for bit in found)


def test_trap_2_takes_trap_1s_code_by_default():
    circuit = trimming.held_code_circuit(Corner, 19, 3)
    assert levels(circuit, "set") == 19
    assert levels(circuit, "setb") == 19


@pytest.mark.parametrize("code, code_b", [(3, 12), (12, 3), (31, 0)])
def test_codes_of_the_two_traps_apart(code, code_b):
    circuit = trimming.held_code_circuit(Corner, code, 3, code_b=code_b)
    assert levels(circuit, "set") == code
    assert levels(circuit, "setb") == code_b


def test_mode_pin_level():
    assert "vwide wide_src 0 0\n" in trimming.held_code_circuit(Corner, 3, 3)
    assert "vwide wide_src 0 {vdd_lv}\n" in trimming.held_code_circuit(Corner, 3, 3, wide=True)


def test_core_port_list_carries_the_mode_and_trap_2s_code():
    line = next(line for line in trimming.held_code_circuit(Corner, 3, 3).splitlines() if line.startswith("xcore"))
    words = line.split()
    assert words[-1] == "ratnotch_core"
    assert words[1:9] == ["rfin", "rfout", "a", "b", "trim2", "trim1", "trim0", "wide"]
    assert words[9:19] == [f"set{bit}" for bit in (4, 3, 2, 1, 0)] + [f"setb{bit}" for bit in (4, 3, 2, 1, 0)]


def test_calibration_ramps_the_mode_pin_with_the_rail():
    deep = trimming.calibration_circuit(Corner, 3)
    wide = trimming.calibration_circuit(Corner, 3, wide=True)
    assert "vwide wide_src 0 0\n" in deep
    assert f"vwide wide_src 0 pwl(0 0 {trimming.RAMP_NS}n {{vdd_lv}})" in wide
    assert " wide cal_done " in wide


def test_trim_out_of_range_fails():
    with pytest.raises(TypeError):
        trimming.held_code_circuit(Corner, 3, 8)
