# ------------------------------------------------------------------------------
# test_mismatch_split.py    Mismatch kept in one group of the core
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from fretap import mismatch_record, mismatch_split
from fretap.figures import FigureError

# A small extracted core: a cell's Q1 and emitter strip, Riso between vb2 and a
# cell's bypass, the reference's Rs, a replica chain through an unnamed net, a
# bypass MIM, a decap device and a parasitic capacitor
NETLIST = """\
.subckt fretap_core b1_1 x1_1 vline vdd vss
Xcell1_XQ1 x1_1 b1_1 xcell1_e1 vss npn13g2 nx=5
X1 xcell1_e1 vss vss rsil l=18.25u w=3u
X2 vb2 xcell1_bypass vss rppd l=0.66u w=4u
X3 xref_rsource vss vss rppd l=10u w=1u
X4 vb1 net_12_3 vss rppd l=1.46u w=1u
X5 net_12_3 net_15_7 vss rppd l=1.46u w=1u
X6 vb1 vss cap_cmim w=30e-6 l=30e-6
X7 vss xdecap_damp vss vss sg13_hv_nmos w=80u l=2u
C8 xcell1_e1 vss 1f
.ends
"""


def groups():
    lines = NETLIST.split("\n")
    return {lines[index].split()[0]: group
            for index, group in mismatch_split.device_groups(lines).items()}


def test_devices_fall_in_their_groups():
    assert groups() == {"Xcell1_XQ1": "cells", "X1": "cells", "X2": "cells", "X3": "bias",
                        "X4": "bias", "X5": "bias", "X6": "bias", "X7": "other"}


def test_mismatch_kept_in_the_cells_only():
    lines = mismatch_split.keep_mismatch(NETLIST, "cells").split("\n")
    off = {line.split()[0] for line in lines if line.endswith(" mm_ok=0")}
    assert off == {"X3", "X4", "X5", "X6", "X7"}


def test_mismatch_kept_in_the_bias_only():
    lines = mismatch_split.keep_mismatch(NETLIST, "bias").split("\n")
    off = {line.split()[0] for line in lines if line.endswith(" mm_ok=0")}
    assert off == {"Xcell1_XQ1", "X1", "X2", "X7"}
    assert "C8 xcell1_e1 vss 1f" in lines


def test_unknown_or_empty_group_fails():
    with pytest.raises(FigureError):
        mismatch_split.keep_mismatch(NETLIST, "lines")
    with pytest.raises(FigureError, match="no device"):
        mismatch_split.keep_mismatch(".subckt x a\nC1 a 0 1f\n.ends\n", "cells")


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def write_values(path, samples):
    rows = ["row,where,value,unit,netlist"]
    for row, values in samples.items():
        for seed, value in values.items():
            rows.append(f"{row},tt sample {seed},{value},dB,schematic")
    path.write_text("\n".join(rows) + "\n")
    return path


def known_samples(bias_sigma, cells_sigma):
    seeds = range(1, 31)
    rng = np.random.default_rng(3)
    unit = rng.standard_normal(30)
    unit = (unit - unit.mean()) / unit.std(ddof=1)
    return {"s21_all": {s: 19 + np.hypot(bias_sigma, cells_sigma) * u for s, u in zip(seeds, unit)},
            "s21_bias": {s: 19 + bias_sigma * u for s, u in zip(seeds, unit)},
            "s21_cells": {s: 19 + cells_sigma * u for s, u in zip(seeds, unit)}}


def test_record_gives_each_group_its_sigma(tmp_path):
    path = write_values(tmp_path / "values.csv", known_samples(0.1, 0.3))
    samples = mismatch_record.read_samples(str(path))
    assert mismatch_record.spread(samples["s21_bias"])[1] == pytest.approx(0.1)
    assert mismatch_record.spread(samples["s21_cells"])[1] == pytest.approx(0.3)
    text = mismatch_record.page(samples, "values.csv", "make mismatch-split")
    assert "The cells set the larger part" in text
    assert "| cells alone | 30 | 19.000 | 0.3000 |" in text
    assert "| bias alone | 30 | 19.000 | 0.1000 |" in text


def test_record_names_the_bias_when_it_leads(tmp_path):
    path = write_values(tmp_path / "values.csv", known_samples(0.3, 0.1))
    text = mismatch_record.page(mismatch_record.read_samples(str(path)), "v", "c")
    assert "The bias set the larger part" in text


def test_record_needs_the_same_seeds(tmp_path):
    samples = known_samples(0.1, 0.3)
    del samples["s21_bias"][5]
    with pytest.raises(FigureError, match="same seeds"):
        mismatch_record.read_samples(str(write_values(tmp_path / "v.csv", samples)))


def test_record_without_samples_fails(tmp_path):
    samples = known_samples(0.1, 0.3)
    samples["s21_cells"] = {1: 19.0}
    with pytest.raises(FigureError, match="two or more"):
        mismatch_record.read_samples(str(write_values(tmp_path / "v.csv", samples)))


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text("row,where,value\ns21_all,tt sample 1,abc\n")
    with pytest.raises(FigureError):
        mismatch_record.read_samples(str(path))
    assert mismatch_record.run("fretap.mismatch_record", mismatch_record.main,
                               [str(tmp_path / "none.csv")]) != 0
