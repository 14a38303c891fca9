import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import samples_table  # noqa: E402

LOG = "\n".join(f"{name} = {value}" for name, value in zip(samples_table.FIGURES, range(1, 10))) + "\n"


def test_printed_figures_are_read_by_name():
    values = samples_table.printed("noise\n" + LOG)
    assert values["trim"] == "1" and values["ir_db"] == "6" and values["notch_offset_mhz"] == "9"


def test_a_missing_figure_fails():
    with pytest.raises(ValueError):
        samples_table.printed(LOG.replace("ir_db = 6\n", ""))


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        samples_table.printed(LOG.replace("ir_db = 6", "ir_db = n/a"))
