import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rtl  # noqa: E402
from sim import SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
FAULTS = ROOT / "tests/faults"
RESET = ["wrong_locks", "unknowns"]


def log(name):
    return (CASES / name).read_text()


def test_two_failures_read_two():
    cases, summaries = rtl.read_log(log("rtl_two_failures.log"), ["failures"])
    assert summaries == {"failures": 2}
    assert len(cases) == 5
    assert [name for verdict, name, _ in cases if verdict == "FAIL"] == ["threshold_21", "growing_verify_at_code0"]


def test_reset_unknowns_are_read():
    cases, summaries = rtl.read_log(log("rtl_reset_unknowns.log"), RESET)
    assert summaries == {"wrong_locks": 0, "unknowns": 9}
    assert [verdict for verdict, _, _ in cases] == ["PASS", "FAIL", "PASS"]


@pytest.mark.parametrize("name", ["rtl_truncated.log", "rtl_summary_missing.log", "rtl_summary_garbled.log"])
def test_a_log_without_a_clean_summary_raises(name):
    with pytest.raises(SimulationError):
        rtl.read_log(log(name), ["failures"])


def test_an_empty_log_raises():
    with pytest.raises(SimulationError):
        rtl.read_log("", ["failures"])


@pytest.mark.parametrize("summary", ["failures = 1", "failures = 4", "failures = 0"])
def test_a_summary_that_disagrees_with_the_fail_lines_raises(summary):
    text = log("rtl_two_failures.log").replace("failures = 2", summary)
    with pytest.raises(SimulationError):
        rtl.read_log(text, ["failures"])


def test_unknowns_without_a_fail_line_raise():
    text = log("rtl_reset_unknowns.log").replace("FAIL search_grows_driven", "PASS search_grows_driven")
    with pytest.raises(SimulationError):
        rtl.read_log(text, RESET)


def test_a_missing_case_line_raises():
    lines = log("rtl_two_failures.log").splitlines()
    text = "\n".join(line for line in lines if not line.startswith("PASS stuck_high"))
    with pytest.raises(SimulationError):
        rtl.read_log(text, ["failures"])


def test_a_stray_line_raises():
    text = log("rtl_two_failures.log").replace("failures = 2", "ran 4 cases of 5\nfailures = 2")
    with pytest.raises(SimulationError):
        rtl.read_log(text, ["failures"])


def test_the_other_summary_name_raises():
    with pytest.raises(SimulationError):
        rtl.read_log(log("rtl_two_failures.log"), RESET)


def test_a_wrong_lock_alone_is_read():
    text = log("rtl_reset_unknowns.log").replace("9 unknown", "0 unknown").replace(
        "wrong_locks = 0\nunknowns = 9", "wrong_locks = 1\nunknowns = 0")
    _, summaries = rtl.read_log(text, RESET)
    assert summaries == {"wrong_locks": 1, "unknowns": 0}


@pytest.mark.parametrize("order", [["unknowns", "wrong_locks"], ["wrong_locks"]])
def test_reset_summaries_out_of_order_or_short_raise(order):
    with pytest.raises(SimulationError):
        rtl.read_log(log("rtl_reset_unknowns.log"), order)


# Slips in the logic, each a deliberate-bug patch, and the figure of the Icarus benches that must catch it.
# A slip that the benches miss stays here as an expected failure with its reason.
SLIPS = {
    "cal_sar_keep_97": "bench_failures",
    "cal_sar_pedestal_4": "bench_failures",
    "cal_sar_code_at_release": "bench_failures",
    "cal_sar_done_low_on_error": "bench_failures",
    "cal_sar_track_open_locked": "bench_failures",
    "cal_sar_verify_wrap": "bench_failures",
    "cal_sar_error_code_31": "bench_failures",
    "cal_sar_code_b_early": "bench_failures",
    "cal_sar_offset_swapped": "bench_failures",
    "cal_sar_logic_clock_free": "bench_failures",
    "cal_sar_logic_clock_unreset": "reset_wrong_locks",
    "cal_sar_verdict_due_unreset": "reset_unknowns",
    "cal_sar_cal_code_unreset": "reset_unknowns",
}
MISSED = {}


def patched_copy(tmp_path, slip):
    root = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", root / "rtl")
    patch = FAULTS / f"{slip}.patch"
    done = subprocess.run(["patch", "-p1", "--batch", "--silent", "--no-backup-if-mismatch", "-i", str(patch)],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, f"{patch.name} does not apply: {done.stdout}{done.stderr}"
    assert (root / "rtl/cal_sar.sv").read_text() != (ROOT / "rtl/cal_sar.sv").read_text()
    return root


def test_the_design_passes_both_benches(tmp_path):
    figures, _ = rtl.run_all(tmp_path)
    assert figures == {"bench_failures": 0, "reset_wrong_locks": 0, "reset_unknowns": 0}


@pytest.mark.parametrize("slip", [
    pytest.param(name, marks=pytest.mark.xfail(reason=MISSED[name], strict=True)) if name in MISSED else name
    for name in SLIPS])
def test_a_slip_is_caught(tmp_path, slip):
    figures, _ = rtl.run_all(tmp_path / "run", root=patched_copy(tmp_path, slip))
    assert figures[SLIPS[slip]] > 0


def test_every_logic_patch_is_listed():
    assert {path.stem for path in FAULTS.glob("cal_sar_*.patch")} == set(SLIPS)
