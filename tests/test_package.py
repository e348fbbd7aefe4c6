# ------------------------------------------------------------------------------
# test_package.py    Ground-inductance limit of the package sweep
# ------------------------------------------------------------------------------
import os

import pytest

from fretap.figures import FigureError
from fretap.package import ground_limit, inductance, main, read_sweep

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def point(ripple, mu):
    return {"ripple_package": ripple, "mu_package": mu}


# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------
def test_limit_stops_at_first_failing_step():
    # 30 pH misses the ripple; 40 pH holds again but lies beyond the first miss
    sweep = read_sweep(case("package_sweep.csv"))
    assert ground_limit(sweep["tt"]) == pytest.approx(20e-12)


def test_limit_is_the_smallest_step_when_only_it_holds():
    sweep = read_sweep(case("package_sweep.csv"))
    assert ground_limit(sweep["ff_hot"]) == pytest.approx(1e-18)


def test_limit_reads_mu_at_one_as_a_miss():
    points = {10e-12: point(1.0, 1.5), 20e-12: point(1.5, 1.0)}
    assert ground_limit(points) == pytest.approx(10e-12)


def test_limit_order_of_points_does_not_matter():
    forward = {10e-12: point(1.0, 1.5), 20e-12: point(2.5, 1.5)}
    backward = {20e-12: point(2.5, 1.5), 10e-12: point(1.0, 1.5)}
    assert ground_limit(forward) == ground_limit(backward) == pytest.approx(10e-12)


def test_limit_none_when_the_first_step_fails():
    assert ground_limit({0.0: point(2.1, 1.5), 10e-12: point(1.0, 1.5)}) is None


def test_inductance_units():
    assert inductance("10p", "x") == pytest.approx(10e-12)
    assert inductance("0.5n", "x") == pytest.approx(0.5e-9)
    with pytest.raises(FigureError):
        inductance("ten", "x")


# ------------------------------------------------------------------------------
# Page and bad input
# ------------------------------------------------------------------------------
def test_page_gives_the_least_limit_over_corners(tmp_path):
    output = tmp_path / "package.md"
    main([case("package_sweep.csv"), "--command", "make package", "--output", str(output)])
    text = output.read_text()
    assert "The limit over the corners swept is 0.001 pH." in text
    assert "Limit at tt: 20 pH." in text
    assert "| tt | 30 | 2.40 | 1.050 | no |" in text


@pytest.mark.parametrize("name", ["package_garbled.csv", "package_no_mu.csv", "no_such_file.csv"])
def test_bad_input_fails(name):
    with pytest.raises(FigureError):
        read_sweep(case(name))
