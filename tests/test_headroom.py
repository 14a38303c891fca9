import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import headroom  # noqa: E402


def test_a_low_reference_moves_the_threshold_by_the_known_amount():
    # 20 codes over a pedestal of 5: the tail at threshold is 25 steps, which a reference at 0.8 reaches at 26.25
    assert headroom.moved_threshold(20.0, 5.0, 0.8) == pytest.approx(26.25)
    assert headroom.moved_threshold(20.0, 5.0, 1.0) == pytest.approx(20.0)
    # half the reference needs twice the tail in steps: 45, not 40 or 12.5
    assert headroom.moved_threshold(20.0, 5.0, 0.5) == pytest.approx(45.0)
    # a high reference brings it down
    assert headroom.moved_threshold(20.0, 5.0, 1.25) == pytest.approx(15.0)


def test_a_scale_out_of_range_fails():
    with pytest.raises(ValueError):
        headroom.moved_threshold(20.0, 5.0, 0.0)
    with pytest.raises(ValueError):
        headroom.moved_threshold(20.0, 5.0, -0.2)


def test_the_spread_is_relative_to_the_mean():
    units = [9.0, 11.0] * 4
    assert headroom.spread(units) == pytest.approx(0.1069, rel=1e-3)
    assert headroom.spread([2 * unit for unit in units]) == pytest.approx(0.1069, rel=1e-3)


def test_too_few_samples_fail():
    with pytest.raises(ValueError):
        headroom.spread([1.0, 1.1, 0.9])


def test_the_worst_corner_is_found_in_either_order():
    near = {"corner": "slow_hot", "margin": 2.5}
    far = {"corner": "typ", "margin": 6.0}
    assert headroom.worst([near, far])["corner"] == "slow_hot"
    assert headroom.worst([far, near])["corner"] == "slow_hot"


def test_missing_and_garbled_figures_fail():
    with pytest.raises(ValueError):
        headroom.printed("unit_ua = 6.5\n", ["unit_ua", "pedestal_steps"])
    with pytest.raises(ValueError):
        headroom.printed("unit_ua = 6.5\npedestal_steps = nan?\n", ["unit_ua", "pedestal_steps"])


def write_runs(root, corner, units, threshold=21.6):
    qcell = root / "qcell"
    model = root / "model"
    (qcell / corner).mkdir(parents=True)
    (qcell / corner / "run.log").write_text("unit_ua = 6.5\npedestal_steps = 6.5\n")
    for number, unit in enumerate(units, start=1):
        (qcell / f"{corner}_sample_{number}").mkdir()
        (qcell / f"{corner}_sample_{number}" / "run.log").write_text(f"noise\nunit_ua = {unit}\n")
    (model / corner).mkdir(parents=True)
    (model / corner / "command.log").write_text(f"trim = 1\nthreshold_code = {threshold}\n")
    return qcell, model


def test_a_corner_line_from_runs(tmp_path):
    qcell, model = write_runs(tmp_path, "slow_cold", [6.0, 7.0] * 5)
    line = headroom.corner_line("slow_cold", qcell, model)
    sigma = headroom.spread([6.0, 7.0] * 5)
    assert line["sigma_pct"] == pytest.approx(100 * sigma)
    assert line["low_code"] == pytest.approx((21.6 + 6.5) / (1 - 3 * sigma) - 6.5)
    assert line["trim"] == 1


def test_a_sample_without_its_figure_fails(tmp_path):
    qcell, model = write_runs(tmp_path, "typ", [6.0, 7.0] * 5)
    (qcell / "typ_sample_3" / "run.log").write_text("Error: The operating point could not be simulated\n")
    with pytest.raises(ValueError):
        headroom.corner_line("typ", qcell, model)


def test_a_missing_model_run_fails(tmp_path):
    qcell, model = write_runs(tmp_path, "typ", [6.0, 7.0] * 5)
    (model / "typ" / "command.log").unlink()
    with pytest.raises(ValueError):
        headroom.corner_line("typ", qcell, model)
