# ------------------------------------------------------------------------------
# test_model.py    Composition, noise and large-signal figures of the model
# ------------------------------------------------------------------------------
import math
import os
from pathlib import Path

import numpy as np
import pytest

from fretap import blocks, model
from fretap.figures import FigureError

CASES     = os.path.join(os.path.dirname(__file__), "cases")
FREQUENCY = np.array([9e9, 10e9, 11e9])
F_TONE    = 8e9

# Matched pi attenuator of 6.02 dB in 50 ohm: S21 = 0.5, S11 = 0
R_SHUNT  = 150.0
R_SERIES = 37.5


def resistor_placements():
    """A pi attenuator as three blocks, its series arm standing for the core."""
    points = len(FREQUENCY)
    shunt = np.full((points, 1, 1), 1 / R_SHUNT, dtype=complex)
    arm = model.series(np.full(points, 1 / R_SERIES, dtype=complex))
    placements = [(arm, ["in", "out"]), (shunt, ["in"]), (shunt.copy(), ["out"])]
    return placements, ["in", "out"]


def attenuator():
    placements, taps = resistor_placements()
    return model.Amplifier(FREQUENCY, placements, taps), placements


# ------------------------------------------------------------------------------
# Two-port from blocks
# ------------------------------------------------------------------------------
def test_attenuator_gains_and_stability():
    amplifier, _ = attenuator()
    network = amplifier.network()
    s = network.s[amplifier.point(10e9)]

    # The output tee costs well under 0.01 dB at 10 GHz
    assert abs(s[1, 0]) == pytest.approx(0.5, abs=2e-3)
    assert abs(s[0, 0]) < 5e-3
    gt, ga, gp = model.power_gains(s)
    for gain in (gt, ga, gp):
        assert 10 * math.log10(gain) == pytest.approx(-6.02, abs=0.02)

    # K = (1 + |S12 S21|^2) / (2 |S12 S21|) and mu = 1 / |S12 S21|
    k_min, mu_min = model.stability(network, 9e9, 11e9)
    assert k_min == pytest.approx(2.125, abs=0.02)
    assert mu_min == pytest.approx(4.0, abs=0.05)


def test_stability_takes_the_least_in_either_order():
    import skrf
    matched = np.array([[0, 0.5], [0.5, 0]], dtype=complex)
    lossier = np.array([[0, 0.25], [0.25, 0]], dtype=complex)
    for first, second, mu_expected in ((matched, lossier, 4.0), (lossier, matched, 4.0)):
        network = skrf.Network(frequency=skrf.Frequency.from_f([1e9, 2e9], unit="hz"),
                               s=np.array([first, second]), z0=50)
        _, mu_min = model.stability(network, 1e9, 2e9)
        assert mu_min == pytest.approx(mu_expected)


def test_point_must_lie_on_the_sweep():
    amplifier, _ = attenuator()
    with pytest.raises(FigureError):
        amplifier.point(8e9)


def test_kron_reduction_of_a_divider():
    # Two 1 S conductances in series seen from the ends: 0.5 S
    y = np.array([[1, -1, 0], [-1, 2, -1], [0, -1, 1]], dtype=complex)
    reduced = model.kron_reduce(y, [0, 2])
    assert np.allclose(reduced, [[0.5, -0.5], [-0.5, 0.5]])


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def test_attenuator_noise_figure_is_its_loss_at_290_k():
    amplifier, placements = attenuator()
    point = amplifier.point(10e9)
    taps = amplifier.core_taps
    arm = next(y for y, nodes in placements if nodes == taps)
    correlation = model.thermal_correlation(arm[point], 290.0)
    factor = model.amplifier_noise_factor(amplifier, point, placements, correlation, 290.0)
    assert 10 * math.log10(factor) == pytest.approx(6.02, abs=0.03)


def test_hot_attenuator_adds_in_proportion():
    # F = 1 + (L - 1) T / T0
    amplifier, placements = attenuator()
    point = amplifier.point(10e9)
    arm = next(y for y, nodes in placements if nodes == amplifier.core_taps)
    correlation = model.thermal_correlation(arm[point], 580.0)
    factor = model.amplifier_noise_factor(amplifier, point, placements, correlation, 580.0)
    assert factor == pytest.approx(1 + 3 * 2, rel=0.01)


def test_resistor_correlation_is_4kTG():
    correlation = model.thermal_correlation(np.array([[0.02]]), 300.0)
    assert correlation[0, 0].real == pytest.approx(4 * 1.380649e-23 * 300 * 0.02)


def test_tap_noise_correlation_from_ngspice(tmp_path):
    """A noisy 100 ohm at x feeds tap p through a noiseless 50 ohm and tap q
    through 1 pF, so <ip iq*> = 4kTG Y1 Y2* / |G + Y1 + Y2|^2."""
    f_hz = 8e9
    lines = ["* tap noise correlation", "rnoisy x 0 100",
             "rp x p 50 noisy=0", "cq x q 1p"]
    lines += blocks.tap_noise_lines(["p", "q"], f_hz)
    lines += blocks.noise_control(2, f_hz)
    blocks.run_ngspice(lines, "taps", tmp_path)
    measured = blocks.read_noise(tmp_path, 2)

    g, y1, y2 = 1 / 100, 1 / 50, 2j * math.pi * f_hz * 1e-12
    density = 4 * 1.380649e-23 * 300.15 * g / abs(g + y1 + y2) ** 2
    expected = density * np.array([[abs(y1) ** 2, y1 * np.conj(y2)],
                                   [y2 * np.conj(y1), abs(y2) ** 2]])
    assert np.allclose(measured, expected, rtol=0.02, atol=1e-3 * abs(expected).max())
    assert measured[0, 1].imag < 0


def test_cell_pairs_join_taps_of_one_cell():
    taps = ["b1_1", "b1_2", "c2_1", "c2_2", "vline"]
    assert blocks.cell_pairs(taps) == [(0, 2), (1, 3)]
    runs = blocks.noise_pairs(len(taps), blocks.cell_pairs(taps))
    assert len(runs) == 5 + 2 * 2


def test_missing_noise_run_fails(tmp_path):
    with pytest.raises(FigureError):
        blocks.read_noise(tmp_path, 2)


# ------------------------------------------------------------------------------
# Large signal
# ------------------------------------------------------------------------------
def cubic_current(x, g1, g3):
    return g1 * x - g3 * x ** 3


def stepped_cell(levels_dbm, g1, g3, points_per_period=100):
    """Level and load current of a cubic cell driven by the matched source."""
    duration = model.PREROLL + len(levels_dbm) * model.LEVEL_STEP
    count = int(duration * F_TONE * points_per_period)
    time = np.linspace(0.0, duration, count + 1)
    # As in the source's PWL, a level holds up to and including its end
    index = np.clip(np.ceil((time - model.PREROLL) / model.LEVEL_STEP).astype(int) - 1, 0,
                    len(levels_dbm) - 1)
    amplitude = np.array([model.source_amplitude(p) for p in levels_dbm])[index]
    drive = amplitude / 2 * np.sin(2 * math.pi * F_TONE * time)
    return time, amplitude, cubic_current(drive, g1, g3)


def test_cubic_cell_p1db_and_oip3():
    """For x g1 - g3 x^3 the input intercept is 9.64 dB above the input 1 dB
    point, so the output intercept is 10.64 dB above the output P1dB."""
    from fretap.compression import output_p1db
    g1, g3 = 0.2, 0.5
    levels = [-30.0] + list(np.arange(-16.0, 4.0, 1.0))
    time, level, current = stepped_cell(levels, g1, g3)
    transfer = {"c": 50.0}
    powers = model.stepped_powers(time, level, {"c": current}, transfer, F_TONE,
                                  model.PREROLL, model.LEVEL_STEP, model.LEVEL_SETTLE,
                                  len(levels))
    p1db = output_p1db(powers)

    # Analytic: (3/4) g3 A^2 = g1 (1 - 10^-0.05) at the 1 dB input amplitude
    amplitude = math.sqrt((1 - 10 ** (-0.05)) * g1 / (0.75 * g3))
    expected = model.load_dbm(50 * g1 * amplitude * 10 ** (-0.05))
    assert p1db == pytest.approx(expected, abs=0.15)

    # Two tones 20 dB below the input 1 dB point, where the tones themselves
    # compress by 0.03 dB
    f1, f2 = F_TONE - model.TONE_OFFSET, F_TONE + model.TONE_OFFSET
    tone = amplitude * 10 ** (-20 / 20)
    time = np.linspace(0.0, model.TONE_WINDOW, int(model.TONE_WINDOW * 8e9 * 100) + 1)
    drive = tone * (np.sin(2 * math.pi * f1 * time) + np.sin(2 * math.pi * f2 * time))
    currents = {"c": cubic_current(drive, g1, g3)}

    def output_dbm(f_hz):
        from fretap.tone import phasor
        tones = {"c": phasor(time, currents["c"], f_hz, 0.0, model.TONE_WINDOW)}
        return model.load_dbm(model.composed_output(transfer, tones))

    oip3 = model.worst_oip3((output_dbm(f1), output_dbm(2 * f1 - f2)),
                            (output_dbm(f2), output_dbm(2 * f2 - f1)))
    assert oip3 - p1db == pytest.approx(10.64, abs=0.15)


def test_worst_intercept_in_either_order():
    low, high = (0.0, -40.0), (0.0, -30.0)
    assert model.worst_oip3(low, high) == pytest.approx(15.0)
    assert model.worst_oip3(high, low) == pytest.approx(15.0)


def test_product_above_the_tone_fails():
    with pytest.raises(FigureError):
        model.oip3_dbm(-10.0, -5.0)


def test_cells_add_with_their_phases():
    transfer = {"a": 10.0, "b": 10j}
    assert model.composed_output(transfer, {"a": 1.0, "b": 1j}) == pytest.approx(0.0)
    assert abs(model.composed_output(transfer, {"a": 1.0, "b": -1j})) == pytest.approx(20.0)


def test_power_conversions_round_trip():
    assert model.available_dbm(model.source_amplitude(-7.0)) == pytest.approx(-7.0)
    # 1 V peak into 50 ohm is 10 mW
    assert model.load_dbm(1.0) == pytest.approx(10.0)


def test_garbled_record_fails():
    with pytest.raises(FigureError):
        model.read_record(os.path.join(CASES, "model_garbled.txt"), ["c2_1"], {})


def test_record_with_too_few_vectors_fails():
    with pytest.raises(FigureError):
        model.read_record(os.path.join(CASES, "model_short.txt"), ["c2_1", "c2_2"], {})


# ------------------------------------------------------------------------------
# Netlist and run set-up
# ------------------------------------------------------------------------------
def test_amplifier_splits_into_core_and_passives():
    _, parameters, instances = blocks.read_top(os.path.join(os.path.dirname(__file__), "..",
                                                            "spice", "fretap.spice"))
    parts = blocks.split_blocks(instances)
    core = parts[0]
    assert core.ports == ["b1_1", "b1_2", "b1_3", "c2_1", "c2_2", "c2_3", "vline"]
    assert sorted(i.name for i in core.instances) == ["xcore", "xlp1", "xlp2", "xlp3"]
    assert sum(len(block.placements) for block in parts[1:]) == 19
    assert any(line.startswith(".param lbase") for line in parameters)


def test_netlist_without_the_top_fails():
    with pytest.raises(FigureError):
        blocks.read_top(os.path.join(CASES, "model_garbled.txt"))
    with pytest.raises(FigureError):
        blocks.read_top(os.path.join(CASES, "no_such_netlist.spice"))


def test_run_without_the_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(FigureError):
        model.corner_temperature()
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(FigureError):
        model.corner_temperature()


def test_decks_need_the_signoff_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(FigureError):
        blocks.prologue("title", [])


def test_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(FigureError):
        blocks.run_ngspice(["* broken", "rbad a", ".op", ".end"], "broken", tmp_path)


# ------------------------------------------------------------------------------
# Rerun of a stalled large-signal deck
# ------------------------------------------------------------------------------
class _Done:
    def __init__(self, code):
        self.code = code

    def wait(self, timeout=None):
        return self.code


def _fake_start(stall_on):
    """A _start whose decks containing stall_on stop on a time step too small."""
    def start(lines, name, folder):
        deck = Path(folder) / f"{name}.sp"
        log = Path(folder) / f"{name}.log"
        deck.write_text("\n".join(lines) + "\n")
        if any(stall_on in line for line in lines):
            log.write_text("doAnalyses: TRAN:  Timestep too small; time = 3e-15\nError: no simulations run!\n")
            return deck, log, _Done(1)
        log.write_text("No. of Data Rows : 100\n")
        return deck, log, _Done(0)
    return start


def _deck_options(tmp_path, monkeypatch, **options):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    core = blocks.Instance("xcore", ["a", "b", "vdd", "vss"], "fretap_core", "")
    block = blocks.Block("core", [core], ["a", "b"], [])
    lines = blocks.large_signal_deck(block, [], {}, {}, 8e9, [], "dc 0", 1e-9, {}, "out.txt",
                                     **options)
    return [line for line in lines if line.startswith(".options")]


def test_fallback_deck_carries_its_options(tmp_path, monkeypatch):
    assert _deck_options(tmp_path, monkeypatch, options={"reltol": 1e-4, "gmin": 1e-10}) == [
        ".options method=gear reltol=0.0001 gmin=1e-10"]
    assert _deck_options(tmp_path, monkeypatch, options={"reltol": 1e-4, "trtol": 1}) == [
        ".options method=gear reltol=0.0001 trtol=1"]


def test_every_fallback_changes_the_first_deck(tmp_path, monkeypatch):
    first = _deck_options(tmp_path, monkeypatch)
    decks = [_deck_options(tmp_path, monkeypatch, options=options)
             for options in model.FALLBACK_OPTIONS]
    assert first not in decks
    assert len({tuple(deck) for deck in decks}) == len(decks)


def test_first_deck_keeps_the_default_gmin(tmp_path, monkeypatch):
    assert _deck_options(tmp_path, monkeypatch) == [".options method=gear reltol=0.001"]


def test_stalled_deck_is_rerun_with_its_fallback(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "_start", _fake_start("stall"))
    runs = [(["stall"], "stepped"), (["fine"], "two_tone")]
    again = blocks.run_ngspice_together(runs, tmp_path, {"stepped": [["fine at 1e-4"]]})
    assert again == ["stepped"]
    assert "fine at 1e-4" in (tmp_path / "stepped.sp").read_text()


def test_fallbacks_are_tried_in_turn(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "_start", _fake_start("stall"))
    fallbacks = {"stepped": [["stall with gmin"], ["fine with abstol"], ["never reached"]]}
    blocks.run_ngspice_together([(["stall"], "stepped")], tmp_path, fallbacks)
    assert "fine with abstol" in (tmp_path / "stepped.sp").read_text()


def test_fallbacks_that_all_stall_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "_start", _fake_start("stall"))
    fallbacks = {"stepped": [["stall with gmin"], ["stall with abstol"]]}
    with pytest.raises(FigureError, match="after 2 of 2"):
        blocks.run_ngspice_together([(["stall"], "stepped")], tmp_path, fallbacks)


def test_stalled_deck_without_fallback_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "_start", _fake_start("stall"))
    with pytest.raises(FigureError):
        blocks.run_ngspice_together([(["stall"], "stepped")], tmp_path, {"two_tone": [["fine"]]})


def test_fallback_that_stalls_again_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "_start", _fake_start("stall"))
    with pytest.raises(FigureError, match="rerun"):
        blocks.run_ngspice_together([(["stall"], "stepped")], tmp_path, {"stepped": [["stall again"]]})


def test_other_failures_are_not_rerun(tmp_path, monkeypatch):
    def start(lines, name, folder):
        deck, log = Path(folder) / f"{name}.sp", Path(folder) / f"{name}.log"
        log.write_text("Error: unknown subckt\n")
        return deck, log, _Done(1)
    monkeypatch.setattr(blocks, "_start", start)
    with pytest.raises(FigureError):
        blocks.run_ngspice_together([(["x"], "stepped")], tmp_path, {"stepped": [["y"]]})



# ------------------------------------------------------------------------------
# MOS capacitors across the supply
# ------------------------------------------------------------------------------
SUPPLY_NETLIST = """.subckt core a b vdd vss
X1 vss damp vss vss sg13_hv_nmos ad=1p w=80u l=2u
X2 vdd damp vss rppd l=1.5u w=20u
Cw1 net_1 damp 1.3e-15
X3 vss a vss vss sg13_lv_nmos w=4u l=2u
X4 vss quiet vss vss sg13_lv_nmos w=4u l=2u
X5 b quiet vss rppd l=1u w=1u
X6 vdd vdd vdd vdd sg13_lv_pmos w=8u l=1u
X7 b a vss vss sg13_lv_nmos w=4u l=1u
.ends core"""


def test_mos_capacitor_behind_a_rail_resistor_is_left_out():
    kept = blocks.without_supply_capacitors(SUPPLY_NETLIST).split("\n")
    names = [line.split()[0] for line in kept if line and not line.startswith(".")]
    assert names == ["X2", "Cw1", "X3", "X4", "X5", "X7"]


def test_mos_capacitor_on_a_signal_net_stays():
    # X3 hangs on port a and X4 on a net with a resistor to b, so both load a signal
    kept = blocks.without_supply_capacitors(SUPPLY_NETLIST)
    assert "X3 vss a" in kept and "X4 vss quiet" in kept and "X7 b a" in kept
