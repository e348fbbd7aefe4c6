# ------------------------------------------------------------------------------
# test_split.py    Model-group shares of the gain spread
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from fretap import split
from fretap.figures import FigureError

CASES = Path(__file__).parent / "cases"
VALUES = CASES / "split_values.csv"


def test_shares_of_the_case():
    values = split.read_values(str(VALUES), "s21")
    slow = split.shares(values, "ss_hot")
    fast = split.shares(values, "ff_cold")
    assert slow["hbt_typ"] == pytest.approx(1.5)
    assert slow["temp_27"] == pytest.approx(1.0)
    assert fast["hbt_typ"] == pytest.approx(-2.0)
    assert fast["res_typ"] == pytest.approx(-1.0)


@pytest.mark.parametrize("ends", [["ss_hot", "ff_cold"], ["ff_cold", "ss_hot"]])
def test_page_in_either_order(ends):
    values = split.read_values(str(VALUES), "s21")
    text = split.page(values, ends, "s21", "dB", "make gain-split", "values.csv")
    assert "spreads 7.00 dB" in text
    hbt = next(line for line in text.splitlines() if line.startswith("| HBT models"))
    expected = {"ss_hot": "+1.50", "ff_cold": "-2.00"}
    assert hbt.split("|")[2].strip() == expected[ends[0]]
    assert hbt.split("|")[3].strip() == expected[ends[1]]


def test_other_rows_are_left_out():
    assert split.read_values(str(VALUES), "mu") == {"ss_hot": 2.0}


def test_missing_group_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("".join(line + "\n" for line in VALUES.read_text().splitlines()
                            if "ff_cold_cap_typ" not in line))
    values = split.read_values(str(path), "s21")
    with pytest.raises(FigureError, match="ff_cold_cap_typ"):
        split.shares(values, "ff_cold")


def test_missing_full_corner_fails():
    values = split.read_values(str(VALUES), "s21")
    with pytest.raises(FigureError, match="tt"):
        split.shares(values, "tt")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace("15.5", "fifteen"))
    with pytest.raises(FigureError):
        split.read_values(str(path), "s21")


def test_missing_file_and_row_fail(tmp_path):
    with pytest.raises(FigureError, match="no such file"):
        split.read_values(str(tmp_path / "values.csv"), "s21")
    with pytest.raises(FigureError, match="no values"):
        split.read_values(str(VALUES), "nf")
