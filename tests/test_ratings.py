# ------------------------------------------------------------------------------
# test_ratings.py    Contact, strap and junction loads
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from fretap import ratings
from fretap.figures import FigureError

CASES = Path(__file__).parent / "cases"
LOADS = CASES / "ratings_loads.txt"
CONTACTS = CASES / "ratings_contacts.csv"
STRAPS = CASES / "ratings_straps.csv"
NETLIST = CASES / "ratings_cell.spice"
BIAS = CASES / "ratings_bias.spice"

# rth of an npn13G2 by hand: 3260 (4 / Nx)^0.9 K/W
RTH_NX1  = 11351.98   # 3260 x 3.482202
RTH_NX5  = 2666.85    # 3260 x 0.818052
RTH_NX10 = 1429.13    # 3260 x 0.438384


def case_emitters(bias=BIAS):
    cell = ratings.read_emitters(str(NETLIST), ("XQ1", "XQ2"))
    replicas = ratings.read_emitters(str(bias), ("XQ1r", "XQ2r"))
    return {"q1": cell["XQ1"], "q2": cell["XQ2"], "q1r": replicas["XQ1r"], "q2r": replicas["XQ2r"]}


def case_figures(loads=LOADS, contacts=CONTACTS, straps=STRAPS, ambient=85.0, bias=BIAS):
    return dict(ratings.figures(ratings.read_loads(str(loads)),
                                ratings.read_contacts(str(contacts)),
                                ratings.read_straps(str(straps)),
                                case_emitters(bias),
                                ambient))


def write_loads(tmp_path, changes):
    lines = []
    for line in LOADS.read_text().splitlines():
        kind, name, cell, value = line.split()
        value = changes.get((kind, name, cell), value)
        lines.append(f"{kind} {name} {cell} {value}")
    path = tmp_path / "loads.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_contact_currents_of_the_case():
    figures = case_figures()
    assert figures["contact_r1_ma"] == pytest.approx(9.0 / 35)
    assert figures["contact_re1_ma"] == pytest.approx(1.8 / 8)
    # Re2's poorer end has 7 cuts
    assert figures["contact_re2_ma"] == pytest.approx(1.9 / 7)
    assert figures["contact_rt_ma"] == pytest.approx(0.03 / 11)
    assert figures["contact_riso_ma"] == pytest.approx(0.03 / 11)
    assert figures["contact_rs_ma"] == pytest.approx(0.0525 / 3)
    assert figures["contact_current_ma"] == pytest.approx(1.9 / 7)


def test_straps_emitters_and_junctions():
    figures = case_figures()
    assert figures["vss_strap_ma_um"] == pytest.approx(9.0)
    assert figures["vdd_strap_ma_um"] == pytest.approx(5.0)
    assert figures["q1_emitter_ma"] == pytest.approx(2.0)
    assert figures["q2_emitter_ma"] == pytest.approx(1.9)
    assert figures["q2_junction_c"] == pytest.approx(85 + 3260 * 0.4 ** 0.9 * 0.020)
    assert figures["q1_junction_c"] == pytest.approx(85 + 3260 * 0.8 ** 0.9 * 0.005)


def test_thermal_resistance_scales_with_emitters():
    assert ratings.thermal_resistance(4) == pytest.approx(3260)
    assert ratings.thermal_resistance(1) == pytest.approx(RTH_NX1, rel=1e-5)
    assert ratings.thermal_resistance(5) == pytest.approx(RTH_NX5, rel=1e-5)
    assert ratings.thermal_resistance(10) == pytest.approx(RTH_NX10, rel=1e-5)
    assert ratings.thermal_resistance(1) > ratings.thermal_resistance(2)
    with pytest.raises(FigureError):
        ratings.thermal_resistance(0)


def test_replica_junctions_of_the_case():
    figures = case_figures()
    assert figures["q1r_junction_c"] == pytest.approx(85 + RTH_NX1 * 2.0e-3, abs=0.01)
    assert figures["q2r_junction_c"] == pytest.approx(85 + RTH_NX1 * 1.5e-3, abs=0.01)
    assert figures["q1r_junction_c"] == pytest.approx(107.70, abs=0.01)
    assert figures["q2r_junction_c"] == pytest.approx(102.03, abs=0.01)

    # Q2 at 20 mW and Nx 10 is the hottest of the case
    assert figures["q2_junction_c"] == pytest.approx(85 + RTH_NX10 * 0.020, abs=0.01)
    assert figures["junction_temp_c"] == pytest.approx(113.58, abs=0.01)


def test_replica_of_ten_emitters(tmp_path, capsys):
    path = tmp_path / "bias.spice"
    path.write_text(BIAS.read_text().replace("e2r vss npn13G2 Nx=1", "e2r vss npn13G2 Nx=10"))
    assert case_emitters(path)["q2r"] == 10
    figures = case_figures(bias=path)
    assert figures["q2r_junction_c"] == pytest.approx(85 + RTH_NX10 * 1.5e-3, abs=0.01)
    assert figures["q1r_junction_c"] == pytest.approx(85 + RTH_NX1 * 2.0e-3, abs=0.01)

    # Each replica takes its own instance's Nx on the command line too
    arguments = [str(LOADS), "--contacts", str(CONTACTS), "--straps", str(STRAPS),
                 "--netlist", str(NETLIST), "--bias-netlist", str(path), "--temp", "85"]
    assert ratings.run("fretap.ratings", ratings.main, arguments) == 0
    out = capsys.readouterr().out
    assert "q1r_junction_c = 107.704" in out
    assert "q2r_junction_c = 87.1437" in out


def test_figure_names_in_order():
    names = list(case_figures())
    assert names[-5:] == ["q1_junction_c", "q2_junction_c", "q1r_junction_c", "q2r_junction_c",
                          "junction_temp_c"]


def test_ambient_moves_junction_one_for_one():
    hot = case_figures(ambient=85.0)
    cold = case_figures(ambient=0.0)
    assert hot["q2_junction_c"] - cold["q2_junction_c"] == pytest.approx(85.0)


# ------------------------------------------------------------------------------
# Worst picks, in both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", ["1", "3"])
def test_worst_cell_found_first_or_last(tmp_path, cell):
    loads = write_loads(tmp_path, {("strip", "re1", cell): "4.0e-3"})
    assert case_figures(loads=loads)["contact_re1_ma"] == pytest.approx(4.0 / 8)


@pytest.mark.parametrize("group, cell, contacts", [("r1", "1", 35), ("rs", "0", 3)])
def test_worst_group_first_or_last(tmp_path, group, cell, contacts):
    loads = write_loads(tmp_path, {("strip", group, cell): "20e-3"})
    assert case_figures(loads=loads)["contact_current_ma"] == pytest.approx(20.0 / contacts)


@pytest.mark.parametrize("name, cell, watts, rth", [
    ("q1", "2", "15.0e-3", RTH_NX5),
    ("q1r", "0", "4.0e-3", RTH_NX1),
    ("q2r", "0", "3.0e-3", RTH_NX1),
])
def test_hottest_junction_first_or_last(tmp_path, name, cell, watts, rth):
    loads = write_loads(tmp_path, {("power", name, cell): watts})
    figures = case_figures(loads=loads)
    expected = 85 + rth * float(watts)
    assert figures[f"{name}_junction_c"] == pytest.approx(expected, abs=0.01)
    assert figures["junction_temp_c"] == pytest.approx(expected, abs=0.01)
    assert figures["junction_temp_c"] > figures["q2_junction_c"] + 5


def test_worse_end_taken_in_either_column(tmp_path):
    path = tmp_path / "contacts.csv"
    path.write_text(CONTACTS.read_text().replace("res_re2,8,7", "res_re2,4,8"))
    assert case_figures(contacts=path)["contact_re2_ma"] == pytest.approx(1.9 / 4)


def test_sign_of_the_current_does_not_matter(tmp_path):
    loads = write_loads(tmp_path, {("strip", "re2", "1"): "-1.9e-3"})
    assert case_figures(loads=loads)["contact_re2_ma"] == pytest.approx(1.9 / 7)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------
def test_missing_contact_table_fails(tmp_path):
    with pytest.raises(FigureError, match="no such file"):
        case_figures(contacts=tmp_path / "contacts.csv")


def test_cell_missing_from_table_fails(tmp_path):
    path = tmp_path / "contacts.csv"
    path.write_text(CONTACTS.read_text().replace("res_rb2r,11,11\n", ""))
    with pytest.raises(FigureError, match="res_rb2r"):
        case_figures(contacts=path)


@pytest.mark.parametrize("row", ["res_re1,0,8", "res_re1,8,x", "res_re1,8,2.5"])
def test_bad_contact_count_fails(tmp_path, row):
    path = tmp_path / "contacts.csv"
    path.write_text(CONTACTS.read_text().replace("res_re1,8,8", row))
    with pytest.raises(FigureError):
        case_figures(contacts=path)


def test_garbled_loads_fail():
    with pytest.raises(FigureError):
        ratings.read_loads(str(CASES / "ratings_garbled.txt"))


def test_missing_group_in_loads_fails(tmp_path):
    path = tmp_path / "loads.txt"
    path.write_text("".join(line + "\n" for line in LOADS.read_text().splitlines()
                            if not line.startswith("strip rb2r")))
    with pytest.raises(FigureError, match="strip rb2r"):
        ratings.read_loads(str(path))


def test_missing_strap_fails(tmp_path):
    path = tmp_path / "straps.csv"
    path.write_text(STRAPS.read_text().replace("vss,TopMetal2,10.000\n", ""))
    with pytest.raises(FigureError, match="vss"):
        case_figures(straps=path)


@pytest.mark.parametrize("name", ["q1r", "q2r"])
def test_missing_replica_power_fails(tmp_path, name):
    path = tmp_path / "loads.txt"
    path.write_text("".join(line + "\n" for line in LOADS.read_text().splitlines()
                            if not line.startswith(f"power {name} ")))
    with pytest.raises(FigureError, match=f"missing power {name}$"):
        ratings.read_loads(str(path))


@pytest.mark.parametrize("instance", ["XQ1r", "XQ2r"])
def test_bias_netlist_without_a_replica_fails(tmp_path, instance):
    path = tmp_path / "bias.spice"
    path.write_text(BIAS.read_text().replace(f"{instance} ", "XQ9 "))
    with pytest.raises(FigureError, match=f"no npn13G2 instance {instance}$"):
        case_figures(bias=path)


def test_missing_bias_netlist_fails(tmp_path):
    with pytest.raises(FigureError, match="no such file"):
        case_figures(bias=tmp_path / "bias.spice")


def test_replica_without_nx_fails():
    emitters = case_emitters()
    del emitters["q2r"]
    with pytest.raises(FigureError, match="no Nx for q2r"):
        ratings.junction_temperatures(ratings.read_loads(str(LOADS)), emitters, 85.0)


def test_netlist_without_q2_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.read_text().replace("XQ2", "XQ9"))
    with pytest.raises(FigureError, match="XQ2"):
        ratings.read_emitters(str(path))


def test_command_line_needs_temperature(capsys):
    arguments = [str(LOADS), "--contacts", str(CONTACTS), "--straps", str(STRAPS),
                 "--netlist", str(NETLIST), "--bias-netlist", str(BIAS), "--temp", ""]
    assert ratings.run("fretap.ratings", ratings.main, arguments) == 1
    arguments[-1] = "85"
    assert ratings.run("fretap.ratings", ratings.main, arguments) == 0
    out = capsys.readouterr().out
    assert "contact_current_ma = 0.271429" in out
    assert "q1r_junction_c = 107.704" in out
    assert "junction_temp_c = 113.583" in out


def test_command_line_needs_the_bias_netlist(capsys):
    arguments = [str(LOADS), "--contacts", str(CONTACTS), "--straps", str(STRAPS),
                 "--netlist", str(NETLIST), "--temp", "85"]
    with pytest.raises(SystemExit):
        ratings.main(arguments)
    assert "--bias-netlist" in capsys.readouterr().err


def test_command_line_swapped_netlists_fail(capsys):
    arguments = [str(LOADS), "--contacts", str(CONTACTS), "--straps", str(STRAPS),
                 "--netlist", str(BIAS), "--bias-netlist", str(NETLIST), "--temp", "85"]
    assert ratings.run("fretap.ratings", ratings.main, arguments) == 1
    assert "no npn13G2 instance XQ1, XQ2" in capsys.readouterr().err
