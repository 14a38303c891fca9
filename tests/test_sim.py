import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sim  # noqa: E402


@pytest.fixture
def outside_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    for cell in sim.LEAF_CELLS:
        (tmp_path / "cells").mkdir(exist_ok=True)
        (tmp_path / "cells" / f"{cell}.spice").write_text(f".subckt {cell} a b\n.ends {cell}\n")
    return tmp_path


def test_a_seed_draws_the_mismatch_sections_with_it(outside_signoff):
    setup = sim.Setup("bench", "slow_hot", seed=3)
    header = setup.header.read_text()
    assert ".option seed=3" in header
    assert "mos_ss_mismatch" in header and "hbt_wcs_mismatch" in header
    assert setup.folder.name == "slow_hot_sample_3"


def test_without_a_seed_the_corner_sections_alone(outside_signoff):
    header = sim.Setup("bench", "fast_cold").header.read_text()
    assert "mismatch" not in header and "seed" not in header
    assert "mos_ff" in header and ".temp -20" in header


def test_a_named_cell_comes_from_its_own_netlist(outside_signoff, tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt qcell a b\n* extracted\n.ends qcell\n")
    netlist = sim.Setup("bench", "typ", cells={"qcell": extracted}).netlist.read_text()
    assert "* extracted" in netlist
    assert netlist.count(".subckt qcell") == 1
    assert ".subckt lna" in netlist


def test_a_missing_cell_netlist_fails(outside_signoff, tmp_path):
    with pytest.raises(FileNotFoundError):
        sim.Setup("bench", "typ", cells={"qcell": tmp_path / "missing.spice"})
