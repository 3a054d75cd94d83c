"""Short tests of the model (leanwake/model.py) and of the model bench's reading (leanwake/modelbench.py):
a known square-law tone, known noise and Bessel figures, worst picks in both orders, the chain's corner,
and missing or garbled noise files and simulator output that must fail."""
from pathlib import Path

import numpy as np
import pytest

from leanwake import model, modelbench

CASES = Path(__file__).parent / "cases"


def test_square_law_tone():
    # is = Id0 * Vs^2 / (4 V0^2) = 385 nA * 25e-6 / (4 * 1.444e-3) = 1.6664 nA
    assert model.signal_current(5e-3, 385e-9, 38e-3) == pytest.approx(1.6664e-9, rel=1e-3)
    # the Bessel form meets its small-signal limit: (0.95 * 1 mV)^2 / (4 * 38 mV) = 5.9375 uV
    assert model.shift(1e-3, 38e-3, 0.95) == pytest.approx(5.9375e-6, rel=1e-3)
    assert model.small_signal_shift(1e-3, 38e-3, 0.95) == pytest.approx(5.9375e-6, rel=1e-9)
    # is / gm with gm = Id0 / V0 is the same shift
    assert model.signal_current(1e-3, 385e-9, 38e-3) / (385e-9 / 38e-3) == pytest.approx(1e-6 / (4 * 38e-3))
    # the shift does not depend on the carrier's sign
    assert model.shift(-5e-3, 38e-3) == pytest.approx(model.shift(5e-3, 38e-3))


def test_large_signal_bessel_form():
    # V0 ln I0(1) with I0(1) = 1.2660659: 0.2359 V0, below the square law's 0.25 V0
    assert model.shift(38e-3, 38e-3) == pytest.approx(0.235914 * 38e-3, rel=1e-4)
    assert model.shift(5.0, 0.038) == pytest.approx(0.038 * (5.0 / 0.038 - 0.5 * np.log(2 * np.pi * 5.0 / 0.038)), rel=1e-3)


def test_channel_and_blocker_noise():
    # sqrt(2 q 385 nA) / 10 uA/V = 35.12 nV/rtHz
    assert model.channel_density(385e-9, 10e-6) == pytest.approx(35.12e-9, rel=1e-3)
    # I1(1)/I0(1) = 0.446390; folded: sqrt(2) * 385 nA * 0.44639 * 1.5 nV / 38 mV / 10 uA/V = 0.9594 nV/rtHz
    assert model.bessel_ratio(1.0) == pytest.approx(0.446390, rel=1e-5)
    assert model.blocker_folded_density(385e-9, 10e-6, 38e-3, 38e-3, 1.5e-9) == pytest.approx(0.9594e-9, rel=1e-3)
    assert model.blocker_folded_density(385e-9, 10e-6, 38e-3, 0.0, 1.5e-9) == 0.0


def test_gain_change_under_a_blocker():
    # 1 - 0.44639^2 = 0.80073, -1.930 dB when the node follows the beat; none when it does not
    assert model.gain_change(38e-3, 38e-3, 1.0) == pytest.approx(0.80073, rel=1e-4)
    assert model.db(model.gain_change(38e-3, 38e-3, 1.0)) == pytest.approx(-1.930, abs=1e-3)
    assert model.gain_change(38e-3, 38e-3, 0.0) == 1.0
    assert model.gain_change(38e-3, 38e-3, 0.5) == pytest.approx(1 - 0.25 * 0.44639 ** 2, rel=1e-4)


def test_band_power_of_flat_and_flicker_spectra():
    frequency = np.logspace(0, 6, 25)
    # 10 nV/rtHz from 1 kHz to 101 kHz: 1e-16 * 1e5 = 1e-11 V^2
    assert model.band_power(frequency, np.full(25, 10e-9), 1e3, 101e3) == pytest.approx(1e-11, rel=1e-9)
    # density^2 = 1e-12 / f: 1e-12 * ln(100e3 / 10)
    flicker = np.sqrt(1e-12 / frequency)
    assert model.band_power(frequency, flicker, 10.0, 100e3) == pytest.approx(1e-12 * np.log(1e4), rel=1e-9)
    assert model.band_rms(frequency, np.full(25, 10e-9), 1e3, 101e3) == pytest.approx(np.sqrt(1e-11))


def test_band_outside_the_spectrum_and_bad_spectra_fail():
    frequency = np.logspace(0, 6, 25)
    with pytest.raises(model.ModelError):
        model.band_power(frequency, np.full(25, 1e-9), 0.1, 1e3)
    with pytest.raises(model.ModelError):
        model.band_power(frequency, np.full(25, np.nan), 1.0, 1e3)
    with pytest.raises(model.ModelError):
        model.band_power(frequency[::-1], np.full(25, 1e-9), 1.0, 1e3)
    with pytest.raises(model.ModelError):
        model.band_power(frequency, np.full(24, 1e-9), 1.0, 1e3)


def test_sensitivity_is_the_10_db_point():
    # 30 uV rms: a shift of sqrt(10) * 30 uV = 94.87 uV, so Vs = sqrt(4 * 38 mV * 94.87 uV) = 3.797 mV
    vs = model.sensitivity(30e-6, 38e-3, 1.0)
    assert vs == pytest.approx(3.797e-3, rel=2e-3)
    assert model.shift(vs, 38e-3) == pytest.approx(np.sqrt(10) * 30e-6, rel=1e-9)
    # a pin-to-gate gain of 0.9 needs 1/0.9 more at the pin
    assert model.sensitivity(30e-6, 38e-3, 0.9) == pytest.approx(vs / 0.9, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.sensitivity(0.0, 38e-3, 1.0)


def test_null_spread():
    # 256 decisions at 800 kHz of noise in 100 kHz: 64 independent, so 1.25 * 40 uV / 8
    assert model.null_spread(40e-6, 256, 100e3, 800e3) == pytest.approx(6.25e-6)
    # in 1 MHz every decision is independent: 1.25 * 40 uV / 16
    assert model.null_spread(40e-6, 256, 1e6, 800e3) == pytest.approx(3.125e-6)


def test_worst_picks_in_both_orders():
    assert model.worst({"sinks": 2.0, "flicker": 5.0}) == ("flicker", 5.0)
    assert model.worst({"flicker": 5.0, "sinks": 2.0}) == ("flicker", 5.0)
    assert model.worst({"a": 3.0, "b": 1.0}, larger_is_worse=False) == ("b", 1.0)
    assert model.worst({"b": 1.0, "a": 3.0}, larger_is_worse=False) == ("b", 1.0)
    with pytest.raises(model.ModelError):
        model.worst({})


def test_error_db_in_both_orders():
    # 20 log10(2) either way round
    assert model.error_db(200e-6, 100e-6) == pytest.approx(6.0206, rel=1e-4)
    assert model.error_db(100e-6, 200e-6) == pytest.approx(6.0206, rel=1e-4)
    assert model.error_db(148e-6, 148e-6) == 0.0
    with pytest.raises(model.ModelError):
        model.error_db(150e-6, -10e-6)


def test_inversion_ratio():
    assert model.inversion_ratio(38e-3, 38e-3) == 1.0
    # square law: gm/gm' is twice Id/gm
    assert model.inversion_ratio(0.1, 0.2) == 2.0


def test_slope_and_curvature_of_an_exponential_follower():
    # DET_OUT = -V0 ln(1 + I / Id) as current I is drawn: slope -V0/Id, curvature V0/Id^2, gm/gm' = V0
    draw = np.linspace(-20e-9, 20e-9, 41)
    vout = 0.7 - 38e-3 * np.log(1 + draw / 385e-9)
    slope, curvature = modelbench.slope_and_curvature(draw, vout)
    assert slope == pytest.approx(-38e-3 / 385e-9, rel=2e-3)
    assert curvature == pytest.approx(38e-3 / 385e-9 ** 2, rel=2e-2)
    assert slope ** 2 / curvature == pytest.approx(38e-3, rel=2e-2)


def test_high_pass_corner_of_a_band_pass():
    frequency = np.logspace(-4, 7, 89)
    s = 1j * frequency
    gain = np.abs(400 * (s / 2.0) / (1 + s / 2.0) / (1 + s / 100e3))
    assert modelbench.high_pass(frequency, gain) == pytest.approx(2.0, rel=0.02)
    with pytest.raises(modelbench.BenchError):
        modelbench.high_pass(frequency, np.abs(400 / (1 + s / 100e3)))


def test_noise_file_is_read_and_grouped():
    names, values = modelbench.read_raw(CASES / "model_noise_ok.txt")
    assert names[0] == "frequency" and values.shape == (5, 10)
    groups = {"x20": "detector", "x14": "sinks"}
    frequency, referred = modelbench.referred_groups(names, values, np.full(5, 2.0), groups)
    assert list(frequency) == [1.0, 10.0, 100.0, 1e3, 1e4]
    # each device's white part, halved by a gain of 2; every flicker part in its own row
    assert referred["detector"] == pytest.approx(np.full(5, 20e-9), rel=1e-6)
    assert referred["sinks"] == pytest.approx(np.full(5, 15e-9), rel=1e-9)
    assert referred["bbamp"] == pytest.approx(np.full(5, 10e-9), rel=1e-9)
    assert referred["flicker"] == pytest.approx(200e-9 / np.sqrt(frequency), rel=1e-9)


def test_missing_and_garbled_noise_files_fail(tmp_path):
    for name in ("model_noise_garbled.txt", "model_noise_short.txt", "no_such_file.txt"):
        with pytest.raises(modelbench.BenchError):
            modelbench.read_raw(CASES / name)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(modelbench.BenchError):
        modelbench.read_raw(tmp_path / "empty.txt")


def test_device_paths_of_noise_vectors():
    assert modelbench.device_path("onoise.m.xd.x20.msky130_fd_pr__nfet_01v8_lvt") == ("xd.x20", False)
    assert modelbench.device_path("onoise.m.xd.x20.msky130_fd_pr__nfet_01v8_lvt.1overf") == ("xd.x20", True)
    assert modelbench.device_path("onoise.m.xd.x20.msky130_fd_pr__nfet_01v8_lvt.id") is None
    assert modelbench.device_path("onoise_r.xd.x6.x0.rbody") == ("xd.x6", False)
    assert modelbench.device_path("onoise_r.xd.x6.x0.rbody_1overf") == ("xd.x6", True)
    assert modelbench.device_path("onoise_r.xd.x6.x0.rbody_thermal") is None
    assert modelbench.device_path("onoise_rdd") == ("rdd", False)
    assert modelbench.device_path("onoise_spectrum") is None


BENCH_OUT = """ngspice chatter
id_det = 3.84165E-07
gm_det = 1.00634E-05
gate_gain = 0.966256
"""


def test_bench_output_is_parsed():
    found = modelbench.parse(BENCH_OUT, ("id_det", "gm_det", "gate_gain"))
    assert found == {"id_det": 3.84165e-07, "gm_det": 1.00634e-05, "gate_gain": 0.966256}


def test_missing_empty_or_garbled_bench_output_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.parse(BENCH_OUT, ("id_det", "z_low"))
    # a failed control line leaves the echo empty
    with pytest.raises(modelbench.BenchError):
        modelbench.parse(BENCH_OUT.replace("0.966256", ""), ("gate_gain",))
    with pytest.raises(modelbench.BenchError):
        modelbench.parse(BENCH_OUT.replace("0.966256", "nan"), ("gate_gain",))
    with pytest.raises(modelbench.BenchError):
        modelbench.parse(BENCH_OUT.replace("0.966256", "0.96x"), ("gate_gain",))


def test_followers_are_found_by_their_connections():
    extracted = modelbench.subcircuit(CASES / "model_detpair_extracted.spice", "lw_detpair")
    assert modelbench.followers(extracted, "g1", "det_out") == ["x20", "x32"]
    assert modelbench.followers(extracted, "g2", "rep_out") == ["x22", "x28"]
    groups = modelbench.classify(extracted)
    assert groups["x20"] == "detector" and groups["x14"] == "sinks" and groups["x24"] == "sinks"
    assert groups["x3"] == "gate" and groups["x6"] == "gate"
    schematic = modelbench.subcircuit(CASES / "model_detpair_schematic.spice", "lw_detpair")
    assert modelbench.followers(schematic, "g1", "det_out") == ["xm1d"]
    assert schematic["xm1d"][1] == "sky130_fd_pr__nfet_01v8_lvt"


def test_missing_follower_or_cell_fails(tmp_path):
    extracted = modelbench.subcircuit(CASES / "model_detpair_extracted.spice", "lw_detpair")
    with pytest.raises(modelbench.BenchError):
        modelbench.followers(extracted, "g1", "rep_out")
    with pytest.raises(modelbench.BenchError):
        modelbench.subcircuit(CASES / "model_detpair_extracted.spice", "lw_bbamp")
    with pytest.raises(modelbench.BenchError):
        modelbench.subcircuit(tmp_path / "none.spice", "lw_detpair")


def test_count_average_is_read_from_the_rtl(tmp_path):
    assert modelbench.count_average() >= 150
    (tmp_path / "bad.sv").write_text("module x; endmodule\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.count_average(tmp_path / "bad.sv")
