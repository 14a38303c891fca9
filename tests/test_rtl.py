import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rtl  # noqa: E402
from sim import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def log(name):
    return (CASES / name).read_text()


def test_two_failures_read_two():
    cases, failures = rtl.read_log(log("rtl_two_failures.log"), "failures")
    assert failures == 2
    assert len(cases) == 5
    assert [name for verdict, name, _ in cases if verdict == "FAIL"] == ["threshold_21", "growing_verify_at_code0"]


def test_reset_unknowns_are_read():
    cases, unknowns = rtl.read_log(log("rtl_reset_unknowns.log"), "unknowns")
    assert unknowns == 9
    assert [verdict for verdict, _, _ in cases] == ["PASS", "FAIL", "PASS"]


@pytest.mark.parametrize("name", ["rtl_truncated.log", "rtl_summary_missing.log", "rtl_summary_garbled.log"])
def test_a_log_without_a_clean_summary_raises(name):
    with pytest.raises(SimulationError):
        rtl.read_log(log(name), "failures")


def test_an_empty_log_raises():
    with pytest.raises(SimulationError):
        rtl.read_log("", "failures")


@pytest.mark.parametrize("summary", ["failures = 1", "failures = 4", "failures = 0"])
def test_a_summary_that_disagrees_with_the_fail_lines_raises(summary):
    text = log("rtl_two_failures.log").replace("failures = 2", summary)
    with pytest.raises(SimulationError):
        rtl.read_log(text, "failures")


def test_unknowns_without_a_fail_line_raise():
    text = log("rtl_reset_unknowns.log").replace("FAIL search_grows_driven", "PASS search_grows_driven")
    with pytest.raises(SimulationError):
        rtl.read_log(text, "unknowns")


def test_a_missing_case_line_raises():
    lines = log("rtl_two_failures.log").splitlines()
    text = "\n".join(line for line in lines if not line.startswith("PASS stuck_high"))
    with pytest.raises(SimulationError):
        rtl.read_log(text, "failures")


def test_a_stray_line_raises():
    text = log("rtl_two_failures.log").replace("failures = 2", "ran 4 cases of 5\nfailures = 2")
    with pytest.raises(SimulationError):
        rtl.read_log(text, "failures")


def test_the_other_summary_name_raises():
    with pytest.raises(SimulationError):
        rtl.read_log(log("rtl_two_failures.log"), "unknowns")
