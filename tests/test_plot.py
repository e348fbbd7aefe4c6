# ------------------------------------------------------------------------------
# test_plot.py    Datasheet plots
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from fretap import compression, link, plot
from fretap.figures import FigureError
from fretap.sparam import read_network

CASES = Path(__file__).parent / "cases"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
F_TONE = 8e9
STEP = 1e-9
SETTLE = 0.25e-9


def written_png(path):
    from PIL import Image

    data = path.read_bytes()
    assert data[:8] == PNG_SIGNATURE
    with Image.open(path) as image:
        assert image.size == (640, 360)
        assert image.info["Software"] == "fretap.plot"


def stepped_record(path, levels_dbm, gain_db, cubic, points_per_period=40):
    """wrdata file of a cubic amplifier, out then open-circuit source, a level a step."""
    count = int(len(levels_dbm) * STEP * F_TONE * points_per_period)
    time = np.linspace(0.0, len(levels_dbm) * STEP, count + 1)
    level = np.minimum((time / STEP).astype(int), len(levels_dbm) - 1)
    source = np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(levels_dbm)[level] / 10))
    source = source * np.sin(2 * math.pi * F_TONE * time)
    output = 10 ** (gain_db / 20) * source / 2 - cubic * (source / 2) ** 3
    np.savetxt(path, np.column_stack((time, output, time, source)))


# ------------------------------------------------------------------------------
# Single S-parameter plot
# ------------------------------------------------------------------------------
def test_sparam_plot_writes_a_png(tmp_path):
    output = tmp_path / "pad.png"
    assert plot.run("test", plot.main, ["sparam", str(CASES / "pad.s2p"), str(output)]) == 0
    written_png(output)


def test_missing_file_and_wrong_suffix_fail(tmp_path):
    assert plot.run("test", plot.main, ["sparam", str(tmp_path / "none.s2p"), str(tmp_path / "a.png")]) == 1
    assert plot.run("test", plot.main, ["sparam", str(CASES / "pad.s2p"), str(tmp_path / "a.jpg")]) == 1
    assert not (tmp_path / "a.png").exists()


# ------------------------------------------------------------------------------
# Corners and stability
# ------------------------------------------------------------------------------
def test_corner_curves_come_from_each_file():
    networks = plot.read_networks({"tt": CASES / "plot_gain.s2p", "ss_hot": CASES / "pad.s2p"})
    curves = plot.sparameter_curves(networks)
    frequency, s21, s11, s22 = curves["tt"]
    assert frequency == pytest.approx([0.1, 20, 40])
    assert s21 == pytest.approx([20, 20, 20])
    assert s11 == pytest.approx([-20, -20, -20])
    assert s22 == pytest.approx([-40, -40, -40])
    assert curves["ss_hot"][1] == pytest.approx(-20 * math.log10(2), abs=1e-6)


def test_stability_curves_have_known_k_and_mu():
    networks = plot.read_networks({"tt": CASES / "plot_gain.s2p", "ss_hot": CASES / "pad.s2p"})
    curves = plot.stability_curves(networks)
    # |Delta| = 0.009: K = (1 - 0.01 - 0.0001 + 0.000081) / 0.02, mu = 0.99 / (0.0109 + 0.01)
    frequency, k, mu = curves["tt"]
    assert frequency[0] == pytest.approx(0.1) and frequency[-1] == pytest.approx(40)
    assert k == pytest.approx(49.49905)
    assert mu == pytest.approx(0.99 / 0.0209)
    # Matched 6 dB pad: K = (1 + 1/16) / (2 / 4), mu = 1 / (1/4)
    assert curves["ss_hot"][1] == pytest.approx(2.125)
    assert curves["ss_hot"][2] == pytest.approx(4.0)


def test_corner_and_stability_plots_with_a_model(tmp_path):
    files = [f"tt={CASES / 'plot_gain.s2p'}", f"ss_hot={CASES / 'pad.s2p'}"]
    corners = tmp_path / "corners.png"
    assert plot.run("test", plot.main, ["corners", *files, "--output", str(corners),
                                        "--run", "test case"]) == 0
    written_png(corners)
    stability = tmp_path / "stability.png"
    assert plot.run("test", plot.main, ["stability", *files, "--model", str(CASES / "pad.s2p"),
                                        "--output", str(stability)]) == 0
    written_png(stability)


@pytest.mark.parametrize("files, model", [
    ([("tt", "plot_garbled.s2p")], None),
    ([("tt", "none.s2p")], None),
    ([("tt", "plot_narrow.s2p")], None),
    ([("tt", "plot_gain.s2p")], "plot_narrow.s2p"),
    ([("tt", "plot_gain.s2p")], "none.s2p"),
    ([("tt", "plot_gain.s2p"), ("tt", "pad.s2p")], None),
    ([("", "plot_gain.s2p")], None),
])
def test_bad_two_ports_fail(tmp_path, files, model):
    output = tmp_path / "stability.png"
    argv = ["stability", *[f"{name}={CASES / case}" for name, case in files], "--output", str(output)]
    if model:
        argv += ["--model", str(CASES / model)]
    assert plot.run("test", plot.main, argv) == 1
    assert not output.exists()


@pytest.mark.parametrize("texts", [[], ["plot_gain.s2p"], ["tt="]])
def test_unlabelled_files_fail(texts):
    with pytest.raises(FigureError):
        plot.labelled_paths(texts)


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------
def test_noise_curve_from_a_known_record():
    curves = plot.noise_curves({"tt": CASES / "plot_noise.txt"}, 50)
    frequency, nf = curves["tt"]
    assert frequency == pytest.approx([1, 8, 16])
    # Noise factors 2, 3 and 4 against a 50 ohm source
    assert nf == pytest.approx(10 * np.log10([2, 3, 4]), abs=1e-4)
    assert plot.noise_curves({"tt": CASES / "plot_noise.txt"}, 100)["tt"][1] == pytest.approx(
        10 * np.log10([1.5, 2, 2.5]), abs=1e-4)


@pytest.mark.parametrize("case", ["plot_noise_narrow.txt", "plot_noise_garbled.txt", "none.txt"])
def test_bad_noise_records_fail(tmp_path, case):
    output = tmp_path / "noise.png"
    assert plot.run("test", plot.main, ["noise", f"tt={CASES / 'plot_noise.txt'}",
                                        f"ss_hot={CASES / case}", "--output", str(output)]) == 1
    assert not output.exists()


def test_noise_plot(tmp_path):
    output = tmp_path / "noise.png"
    assert plot.run("test", plot.main, ["noise", f"tt={CASES / 'plot_noise.txt'}",
                                        "--output", str(output)]) == 0
    written_png(output)


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------
def test_model_sweep_and_its_1_db_point():
    sweep = plot.compression_sweep(plot.read_model_sweep(str(CASES / "plot_model_compression.csv")))
    assert sweep.pin_dbm == pytest.approx([-20, -15, -10, -5, 0])
    assert sweep.gain_db == pytest.approx([20, 20, 20, 19.5, 17.5])
    # Compression 0.5 dB at -5 dBm and 2.5 dB at 0 dBm, so 1 dB falls a quarter of the way
    assert sweep.p1db_in_dbm == pytest.approx(-3.75)
    assert sweep.p1db_out_dbm == pytest.approx(15.25)


def test_transistor_sweep_matches_the_compression_figure(tmp_path):
    levels = np.arange(-30, -5, 1.0)
    path = tmp_path / "stepped.txt"
    stepped_record(path, levels, 19.0, 120.0)
    powers = plot.transistor_powers(str(path), F_TONE, 0.0, STEP, SETTLE, 50, 50)
    sweep = plot.compression_sweep(powers)
    assert sweep.pin_dbm == pytest.approx(levels, abs=0.05)
    assert sweep.gain_db[0] == pytest.approx(19.0, abs=0.05)
    assert sweep.p1db_out_dbm == compression.output_p1db(powers)
    assert sweep.p1db_out_dbm - sweep.p1db_in_dbm == pytest.approx(18.0, abs=0.05)


@pytest.mark.parametrize("text", [
    "pin_dbm,pout_dbm\n-20,0\n-10,10\n",
    "pin_dbm,pout_dbm,gain_db\n-20,0,20\n",
    "pin_dbm,pout_dbm,gain_db\n-20,0,20\n-10,x,20\n",
    "pin_dbm,pout_dbm,gain_db\n-20,0,20\n-10,10\n",
])
def test_garbled_model_sweep_fails(tmp_path, text):
    path = tmp_path / "model.csv"
    path.write_text(text)
    with pytest.raises(FigureError):
        plot.read_model_sweep(str(path))


def test_compression_plot_needs_the_model(tmp_path):
    levels = np.arange(-30, -5, 1.0)
    record = tmp_path / "stepped.txt"
    stepped_record(record, levels, 19.0, 120.0)
    output = tmp_path / "compression.png"
    window = ["--freq", "8e9", "--start", "0", "--step", str(STEP), "--settle", str(SETTLE),
              "--output", str(output)]

    assert plot.run("test", plot.main, ["compression", str(record), *window,
                                        "--model", str(tmp_path / "none.csv")]) == 1
    assert plot.run("test", plot.main, ["compression", str(record), *window,
                                        "--model", str(CASES / "plot_model_swapped.csv")]) == 1
    with pytest.raises(SystemExit):
        plot.main(["compression", str(record), *window])
    assert not output.exists()

    assert plot.run("test", plot.main, ["compression", str(record), *window,
                                        "--model", str(CASES / "plot_model_compression.csv")]) == 0
    written_png(output)


def test_networks_read_by_name_keep_their_order():
    networks = plot.read_networks(plot.labelled_paths(
        [f"ff_hot={CASES / 'pad.s2p'}", f"tt={CASES / 'plot_gain.s2p'}"]))
    assert list(networks) == ["ff_hot", "tt"]
    assert networks["tt"].s[0, 1, 0] == read_network(str(CASES / "plot_gain.s2p")).s[0, 1, 0]


# ------------------------------------------------------------------------------
# Eye and group delay
# ------------------------------------------------------------------------------
def source_record(path, periods):
    """wrdata file of the ideal PRBS7 source itself, from its PWL breakpoints."""
    points = np.array(link.pwl_points(link.prbs7()))
    period = 127 * link.BIT_TIME
    time = np.concatenate([points[1:, 0] + period * k for k in range(periods)])
    value = np.tile(points[1:, 1], periods)
    np.savetxt(path, np.column_stack((np.concatenate(([0.0], time)),
                                      np.concatenate(([points[0, 1]], value)))))


def test_eye_curves_of_the_ideal_source(tmp_path):
    path = tmp_path / "source.txt"
    source_record(path, 3)
    response, bits = link.read_record(str(path), 0.5e-9, 0.5e-9 + 2 * 127 * link.BIT_TIME)
    time_ps, traces, opening = plot.eye_curves(response, bits)
    assert opening == pytest.approx(1.0)
    assert time_ps[0] == pytest.approx(-31.25) and time_ps[-1] == pytest.approx(31.25)
    assert traces.shape == (254, time_ps.size)
    centre = traces[:, time_ps.size // 2]
    assert centre == pytest.approx(np.tile(link.prbs7(), 2))


def test_eye_curves_over_a_given_step(tmp_path):
    # The same record read over a step twice its own opens half as far
    path = tmp_path / "source.txt"
    source_record(path, 3)
    response, bits = link.read_record(str(path), 0.5e-9, 0.5e-9 + 2 * 127 * link.BIT_TIME)
    _, traces, opening = plot.eye_curves(response, bits, 2.0)
    assert opening == pytest.approx(0.5)
    assert traces[:, traces.shape[1] // 2] == pytest.approx(np.tile(link.prbs7(), 2))


def test_eye_plot_with_and_without_a_record(tmp_path):
    record = tmp_path / "source.txt"
    source_record(record, 3)
    output = tmp_path / "eye.png"
    s2p = str(CASES / "link_lowpass.s2p")
    assert plot.run("test", plot.main, ["eye", s2p, str(output), "--run", "test case"]) == 0
    written_png(output)
    output.unlink()
    assert plot.run("test", plot.main, ["eye", s2p, str(output), "--record", str(record),
                                        "--start", "0", "--stop", "8e-9"]) == 0
    written_png(output)


@pytest.mark.parametrize("case, options", [
    ("link_swapped.s2p", []),
    ("link_narrow.s2p", []),
    ("link_lowpass.s2p", ["--record", "RECORD"]),
    ("link_lowpass.s2p", ["--start", "0", "--stop", "8e-9"]),
    ("link_lowpass.s2p", ["--record", "RECORD", "--start", "0", "--stop", "3e-9"]),
    ("link_lowpass.s2p", ["--record", "none.txt", "--start", "0", "--stop", "8e-9"]),
])
def test_bad_eye_inputs_fail(tmp_path, case, options):
    record = tmp_path / "source.txt"
    source_record(record, 3)
    options = [str(record) if option == "RECORD" else option for option in options]
    output = tmp_path / "eye.png"
    assert plot.run("test", plot.main, ["eye", str(CASES / case), str(output), *options]) == 1
    assert not output.exists()


def test_group_delay_curves_and_plot(tmp_path):
    networks = plot.read_networks({"tt": CASES / "link_lowpass.s2p", "ss_hot": CASES / "link_flat.s2p"})
    curves = plot.group_delay_curves(networks)
    frequency, delay = curves["tt"]
    assert frequency[0] == pytest.approx(1) and frequency[-1] == pytest.approx(16)
    expected = 1e12 / (2 * math.pi * 7e9) / (1 + (frequency / 7) ** 2)
    assert delay == pytest.approx(expected, abs=0.01)
    assert curves["ss_hot"][1] == pytest.approx(50, abs=0.01)

    output = tmp_path / "group_delay.png"
    files = [f"tt={CASES / 'link_lowpass.s2p'}", f"ss_hot={CASES / 'link_flat.s2p'}"]
    assert plot.run("test", plot.main, ["group-delay", *files, "--output", str(output)]) == 0
    written_png(output)


@pytest.mark.parametrize("case", ["link_swapped.s2p", "link_coarse.s2p", "link_garbled.s2p"])
def test_bad_group_delay_inputs_fail(tmp_path, case):
    output = tmp_path / "group_delay.png"
    files = [f"tt={CASES / 'link_lowpass.s2p'}", f"ss_hot={CASES / case}"]
    assert plot.run("test", plot.main, ["group-delay", *files, "--output", str(output)]) == 1
    assert not output.exists()


# ------------------------------------------------------------------------------
# Supply to output
# ------------------------------------------------------------------------------
def write_supply(path, gain):
    # gain_r and gain_l are drawn, die_l is not
    frequency = np.logspace(7, np.log10(16e9), 60)
    path.write_text("".join(f"{f:.8e} {gain:.8e} 0.0 0.0 {-2 * gain:.8e} 1.0 0.0\n" for f in frequency))
    return path


def test_supply_curves_and_plot(tmp_path):
    low = write_supply(tmp_path / "low.txt", 0.5)
    high = write_supply(tmp_path / "high.txt", 4.0)
    curves = plot.supply_curves({"ss_cold": str(low), "ff_hot": str(high)})
    assert list(curves) == ["ss_cold", "ff_hot"]
    assert np.allclose(curves["ss_cold"][1], -6.0206, atol=1e-3)
    assert np.allclose(curves["ff_hot"][1], 12.0412, atol=1e-3)
    assert np.allclose(curves["ss_cold"][2], 0.0, atol=1e-3)
    assert np.allclose(curves["ff_hot"][2], 18.0618, atol=1e-3)
    output = tmp_path / "supply.png"
    assert plot.run("test", plot.main, ["supply", f"tt={low}", "--output", str(output)]) == 0
    assert output.stat().st_size > 0


def test_bad_supply_record_fails(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("1e8 1.0 0.0 1.0 0.0 1.0 0.0\n1e9 1.0 0.0 1.0 0.0 1.0 0.0\n")
    output = tmp_path / "supply.png"
    assert plot.run("test", plot.main, ["supply", f"tt={short}", "--output", str(output)]) == 1
    assert plot.run("test", plot.main, ["supply", f"tt={tmp_path / 'none.txt'}",
                                        "--output", str(output)]) == 1
