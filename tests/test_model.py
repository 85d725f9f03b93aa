"""Tests of the model's parameter extraction, its runs and the records' measurements"""

import numpy as np
import pytest

from felspar import model, records
from felspar.measure import MeasurementError

IDEAL = model.Parameters(GM=10e-3, A_SAT=1e3, C_P=1e-18, R_OUT=1e12, R_SW=1e-3, C_X=6e-12, C_R1=10e-12,
                         C_R2=10e-12, C_B=20e-12, G_SF=1.0)


def test_saturation_amplitude_recovers_the_limiter():
    amplitude, knee = 0.1, 0.2
    large = 10e-3 / np.sqrt(1 + (amplitude / knee)**2)
    assert model.saturation_amplitude(10e-3, large, amplitude) == pytest.approx(knee, rel=1e-9)


def test_saturation_amplitude_of_an_expanding_stage_is_no_compression():
    assert model.saturation_amplitude(10e-3, 11e-3, 0.1) == model.NO_COMPRESSION
    assert model.saturation_amplitude(11e-3, 10e-3, 0.1) < 1


def test_saturation_amplitude_refuses_a_zero():
    with pytest.raises(MeasurementError):
        model.saturation_amplitude(10e-3, 0.0, 0.1)


def test_differential_capacitance_of_a_capacitor_behind_a_switch():
    freq, capacitance, resistance = 100e3, 10e-12, 400.0
    voltage = resistance + 1 / (2j * np.pi * freq * capacitance)
    assert model.differential_capacitance(voltage, freq) == pytest.approx(capacitance, rel=1e-4)
    with pytest.raises(MeasurementError):
        model.differential_capacitance(0, freq)


def test_current_share_divides_against_r_out_and_c_p():
    parameters = model.Parameters(GM=10e-3, A_SAT=1.0, C_P=100e-15, R_OUT=5e3, R_SW=200.0, C_X=6e-12,
                                  C_R1=10e-12, C_R2=10e-12, C_B=20e-12, G_SF=0.9)
    expected = 1 / abs(1 + 200 / 5e3 + 2j * np.pi * 2.4e9 * 100e-15 * 200)
    assert parameters.current_share == pytest.approx(expected, rel=1e-12)
    assert 0.9 < parameters.current_share < 0.95


def test_parameters_round_trip_and_refuse_a_missing_or_garbled_one(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, IDEAL, "a test")
    assert vars(model.read_parameters(path)) == pytest.approx(vars(IDEAL), rel=1e-6)
    text = path.read_text()
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("C_B")))
    with pytest.raises(MeasurementError):
        model.read_parameters(path)
    path.write_text(text.replace("C_B = ", "C_B : "))
    with pytest.raises(MeasurementError):
        model.read_parameters(path)
    with pytest.raises(MeasurementError):
        model.read_parameters(tmp_path / "none.txt")


def test_read_run_reads_both_series_and_refuses_garbage(tmp_path):
    path = tmp_path / "run.out"
    path.write_text("ck 0.3 0.0\nsmp 1.3 1e-3\nck 10.3 2e-3\nsmp 21.3 3e-3\n")
    run = model.read_run(path)
    assert run["smp"][0] == pytest.approx([1.3e-9, 21.3e-9])
    assert run["ck"][1] == pytest.approx([0.0, 2e-3])
    path.write_text("ck 0.3 0.0\nck 10.3 nonsense\n")
    with pytest.raises(MeasurementError):
        model.read_run(path)
    with pytest.raises(MeasurementError):
        model.read_run(tmp_path / "none.out")


def test_tone_fit_needs_no_whole_number_of_cycles():
    time = np.arange(137) * 10e-9
    value = 0.25 * np.cos(2 * np.pi * 3.3e6 * time + 0.7)
    assert records.tone_fit(time, value, 3.3e6) == pytest.approx(0.25, rel=1e-9)
    assert records.tone_fit(time, 2 * value, 3.3e6) == pytest.approx(0.5, rel=1e-9)
    assert records.tone_fit(time, value, 9.1e6) < 0.05


def test_tone_fit_refuses_nyquist_and_a_short_record():
    time = np.arange(64) * 10e-9
    with pytest.raises(MeasurementError):
        records.tone_fit(time, np.cos(np.pi * np.arange(64)), 50e6)
    with pytest.raises(MeasurementError):
        records.tone_fit(time[:4], time[:4], 1e6)


def test_folded_frequency():
    assert records.folded(125e6, 100e6) == pytest.approx(25e6)
    assert records.folded(60e6, 100e6) == pytest.approx(40e6)
    assert records.folded(12.5e6, 100e6) == pytest.approx(12.5e6)


def test_test_mode_recovers_the_capacitor_ratios(tmp_path):
    first, second = records.test_mode_poles(IDEAL, tmp_path, "ideal")
    assert first == pytest.approx(6 / 16, abs=1e-3)
    assert second == pytest.approx(20 / 30, abs=1e-3)


def test_test_mode_follows_a_smaller_buffer_capacitor(tmp_path):
    smaller = model.Parameters(**{**vars(IDEAL), "C_B": 15e-12})
    first, second = records.test_mode_poles(smaller, tmp_path, "smaller")
    assert first == pytest.approx(6 / 16, abs=1e-3)
    assert second == pytest.approx(15 / 25, abs=1e-3)


def test_band_gain_is_the_model_gain_at_the_lo_and_follows_g_m():
    freq = np.array([2.3e9, 2.4e9, 2.5e9])
    flat = records.band_gain(freq, np.array([10.0, 10.0, 10.0]), IDEAL, 12.0)
    assert flat[1] == pytest.approx(12.0)
    assert flat[0] - flat[2] == pytest.approx(20 * np.log10(2.5 / 2.3), abs=1e-6)
    rising = records.band_gain(freq, np.array([5.0, 10.0, 20.0]), IDEAL, 12.0)
    assert rising[2] - flat[2] == pytest.approx(20 * np.log10(2), abs=1e-6)
    with pytest.raises(MeasurementError):
        records.band_gain(freq, np.array([10.0, 0.0, 10.0]), IDEAL, 12.0)
