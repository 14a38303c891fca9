import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tonecal  # noqa: E402

QUIET = {"code": 3, "done": True, "error": False}


def locked(code, done=True, error=False):
    return {"code": code, "done": done, "error": error}


def test_largest_level_that_keeps_the_code():
    tried = [(-70, locked(3)), (-60, locked(3)), (-50, locked(3)), (-44, locked(4))]
    assert tonecal.largest_level(QUIET, tried) == -50


def test_order_of_the_levels_does_not_matter():
    tried = [(-44, locked(4)), (-50, locked(3)), (-70, locked(3)), (-60, locked(3))]
    assert tonecal.largest_level(QUIET, tried) == -50


def test_a_level_above_a_failed_one_does_not_count():
    tried = [(-70, locked(3)), (-60, locked(2)), (-50, locked(3))]
    assert tonecal.largest_level(QUIET, tried) == -70


def test_a_flag_fails_the_level_even_at_the_quiet_code():
    assert tonecal.largest_level(QUIET, [(-70, locked(3, error=True))]) is None
    assert tonecal.largest_level(QUIET, [(-70, locked(3, done=False))]) is None
    assert tonecal.largest_level(QUIET, [(-70, locked(3)), (-60, locked(3, error=True))]) == -70
