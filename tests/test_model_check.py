# ------------------------------------------------------------------------------
# test_model_check.py    Model against the transistor benches
# ------------------------------------------------------------------------------
import os

import numpy as np
import pytest

from fretap import model_check
from fretap.figures import FigureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def network(gain_db, frequency):
    import skrf
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (np.asarray(gain_db) / 20)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def test_figures_read_by_name():
    figures = model_check.read_figures(os.path.join(CASES, "model_check_model.log"))
    assert figures["s21_10g_db_model"] == pytest.approx(18.26)
    assert figures["p1db_8g_dbm"] == pytest.approx(8.15)
    assert len(figures) == 4


def test_garbled_figure_fails():
    with pytest.raises(FigureError):
        model_check.read_figures(os.path.join(CASES, "model_check_garbled.log"))


def test_missing_log_fails():
    with pytest.raises(FigureError):
        model_check.read_figures(os.path.join(CASES, "no_such.log"))


def test_missing_figure_fails():
    with pytest.raises(FigureError):
        model_check.figure({"a": 1.0}, "b", "log")


def test_band_difference_is_the_largest():
    frequency = np.linspace(0.1e9, 40e9, 400)
    flat = network(np.full(400, 18.0), frequency)
    tilted = network(18.0 + (frequency > 12e9) * 2.0 - (frequency < 2e9) * 0.5, frequency)
    assert model_check.band_difference_db(tilted, flat, 1e9, 16e9) == pytest.approx(2.0)
    assert model_check.band_difference_db(flat, tilted, 1e9, 16e9) == pytest.approx(2.0)


def test_worst_difference_in_either_order():
    first = ("tt", [("nf", 5.8, 5.9, -0.1)])
    second = ("ss_hot", [("nf", 7.0, 7.6, -0.6)])
    assert model_check.worst([first, second], "nf") == ("ss_hot", pytest.approx(-0.6))
    assert model_check.worst([second, first], "nf") == ("ss_hot", pytest.approx(-0.6))


def test_misses_past_tolerance_only():
    results = [("tt", [("p1db", 8.0, 6.5, 1.5), ("nf", 5.8, 5.7, 0.1)]),
               ("ff_hot", [("s21", 20.0, 21.2, -1.2)])]
    assert model_check.misses(results) == [("tt", "p1db", 1.5), ("ff_hot", "s21", -1.2)]
    text = model_check.page(results + [("ss_cold", [("s21_band", float("nan"), float("nan"), 0.3)])],
                            "signoff sim")
    assert "Misses: 2." in text
