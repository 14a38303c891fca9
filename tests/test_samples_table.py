import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import samples_table  # noqa: E402

FIGURES = samples_table.RF_FIGURES
LOG = "\n".join(f"{name} = {value}" for name, value in zip(FIGURES, range(1, 11))) + "\n"


def test_printed_figures_are_read_by_name():
    values = samples_table.printed("noise\n" + LOG, FIGURES)
    assert values["trim"] == "1" and values["ir_db"] == "7" and values["notch_offset_mhz"] == "10"


def test_a_deck_figure_keeps_its_sign_and_scale():
    values = samples_table.printed("voff_mv = -1.2500000000e+01\nkick_mv = 3.5852500000e+01\n", ["voff_mv", "kick_mv"])
    assert values == {"voff_mv": "-12.5", "kick_mv": "35.85"}


def test_a_missing_figure_fails():
    with pytest.raises(ValueError):
        samples_table.printed(LOG.replace("ir_db = 7\n", ""), FIGURES)


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        samples_table.printed(LOG.replace("ir_db = 7", "ir_db = n/a"), FIGURES)


def test_runs_are_ordered_by_corner_then_sample():
    names = ["typ_sample_10", "typ_sample_2", "typ", "fast_cold_sample_1"]
    ordered = sorted((Path(name) for name in names), key=samples_table.order)
    assert [path.name for path in ordered] == ["fast_cold_sample_1", "typ", "typ_sample_2", "typ_sample_10"]


def test_a_folder_without_a_log_fails(tmp_path):
    with pytest.raises(ValueError):
        samples_table.run_log(tmp_path)
