import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import run_block  # noqa: E402

CROSSING = """[[corner]]
name = "cross_test"
process = "ff"
vdd = 1.35
temp = 85
res = "bcs"
cap = "wcs"
hbt = "bcs"
params = {vdd_lv = 1.08}
"""


def test_the_specification_corners_alone_without_a_file(monkeypatch):
    monkeypatch.delenv("RATNOTCH_CORNERS", raising=False)
    assert set(run_block.corners()) == {"typ", "slow_hot", "slow_cold", "fast_cold"}


def test_a_crossing_comes_with_its_own_values(monkeypatch, tmp_path):
    (tmp_path / "crossings.toml").write_text(CROSSING)
    monkeypatch.setenv("RATNOTCH_CORNERS", str(tmp_path / "crossings.toml"))
    corners = run_block.corners()
    assert "typ" in corners
    header = run_block.header(corners["cross_test"])
    assert "mos_ff" in header and "res_bcs" in header and "cap_wcs" in header and "hbt_bcs" in header
    assert ".temp 85" in header and ".param vdd=1.35" in header and ".param vdd_lv=1.08" in header


def test_a_crossing_may_not_redefine_a_corner(monkeypatch, tmp_path):
    (tmp_path / "crossings.toml").write_text(CROSSING.replace("cross_test", "typ"))
    monkeypatch.setenv("RATNOTCH_CORNERS", str(tmp_path / "crossings.toml"))
    with pytest.raises(ValueError):
        run_block.corners()


def test_a_missing_corner_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("RATNOTCH_CORNERS", str(tmp_path / "absent.toml"))
    with pytest.raises(FileNotFoundError):
        run_block.corners()
