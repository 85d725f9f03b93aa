"""Datasheet curve helpers against known answers"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from felspar.curves import envelope, fit_recursion, printed, recursion, window_average, worst_in_band
from felspar.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


def decay(first, second, count, constant, kick=1.0):
    outputs = [0.0, kick]
    for _ in range(count - 2):
        outputs.append((first + second) * outputs[-1] - first * second * outputs[-2] + constant)
    return np.array(outputs)


# recursion through the test-mode steps

def test_recursion_runs_forward():
    values = recursion(0.5, 0.25, (0.0, 1.0), 0.1, 4)
    assert values == pytest.approx([0.0, 1.0, 0.75 + 0.1, 0.75 * 0.85 - 0.125 + 0.1], abs=1e-12)


@pytest.mark.parametrize("constant", [0.013, -0.013])
def test_fit_recursion_passes_through_a_known_decay(constant):
    outputs = decay(0.375, 0.667, 9, constant, kick=0.2)
    model, found = fit_recursion(outputs, 0.375, 0.667)
    assert model == pytest.approx(outputs, abs=1e-12)
    assert found == pytest.approx(constant, abs=1e-12)


def test_fit_recursion_misses_with_wrong_coefficients():
    outputs = decay(0.375, 0.667, 9, 0.0, kick=0.2)
    model, _ = fit_recursion(outputs, 0.1875, 0.667)
    assert np.abs(model - outputs).max() > 5e-3


def test_fit_recursion_refuses_short_or_broken_input():
    with pytest.raises(MeasurementError):
        fit_recursion([0.0, 1.0, 0.5], 0.375, 0.667)
    with pytest.raises(MeasurementError):
        fit_recursion([0.0, 1.0, np.nan, 0.5, 0.4], 0.375, 0.667)


# worst S11 in band

def test_worst_in_band_keeps_to_the_band():
    freq = np.linspace(2.0e9, 2.8e9, 81)
    level = -20 + 10 * (freq - 2.0e9) / 0.8e9
    worst_freq, worst = worst_in_band(freq, level, 2.3e9, 2.5e9)
    assert worst_freq == pytest.approx(2.5e9)
    assert worst == pytest.approx(-13.75, abs=1e-9)


def test_worst_in_band_needs_a_point_in_band():
    with pytest.raises(MeasurementError):
        worst_in_band([2.0e9, 2.1e9], [-10.0, -11.0], 2.3e9, 2.5e9)


# envelope and running average of a long trace

def test_envelope_of_a_ramp():
    time = np.sort(np.random.default_rng(3).uniform(0, 1e-6, 5000))
    time[0], time[-1] = 0.0, 1e-6
    centres, low, high = envelope(time, 2 * time, 10)
    edges = np.linspace(0, 1e-6, 11)
    assert centres == pytest.approx((edges[:-1] + edges[1:]) / 2, abs=1e-18)
    assert low == pytest.approx(2 * edges[:-1], abs=1e-15)
    assert high == pytest.approx(2 * edges[1:], abs=1e-15)


def test_envelope_of_a_ripple():
    time = np.linspace(0, 1e-6, 100001)
    _, low, high = envelope(time, 0.4 + 0.01 * np.sin(2 * np.pi * 100e6 * time), 20)
    assert low == pytest.approx(0.39, abs=1e-6)
    assert high == pytest.approx(0.41, abs=1e-6)


def test_envelope_refuses_an_empty_trace():
    with pytest.raises(MeasurementError):
        envelope([0.0], [1.0], 10)


def test_window_average_of_a_ramp_on_uneven_steps():
    time = np.sort(np.random.default_rng(4).uniform(0, 1e-6, 3000))
    time[0], time[-1] = 0.0, 1e-6
    starts = np.array([0.0, 0.3e-6, 0.98e-6])
    assert window_average(time, 3 * time, starts, 20e-9) == pytest.approx(3 * (starts + 10e-9), rel=1e-12)


def test_window_average_removes_whole_ripple_cycles():
    time = np.linspace(0, 1e-6, 20001)
    value = 1.05 + 0.04 * np.sin(2 * np.pi * 100e6 * time) + 0.02 * np.sin(2 * np.pi * 50e6 * time)
    assert window_average(time, value, [0.5e-6, 0.97e-6], 20e-9) == pytest.approx(1.05, abs=1e-6)


def test_window_average_stays_on_the_trace():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        window_average(time, time, [0.99e-6], 20e-9)


# logs and run folders

def test_printed_takes_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("s11_db = -12.5\nnoise\ns11_db = -13.1147\n")
    assert printed(log, "s11_db") == pytest.approx(-13.1147)


def test_printed_refuses_missing_or_garbled_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("s11_db = nan\nother = 1\n")
    with pytest.raises(MeasurementError):
        printed(log, "s11_db")
    with pytest.raises(MeasurementError):
        printed(log, "vcm_settled")
    with pytest.raises(MeasurementError):
        printed(tmp_path / "absent.log", "s11_db")


def curves(*arguments):
    return subprocess.run([sys.executable, "-m", "felspar.curves", *arguments], cwd=ROOT, capture_output=True,
                          text=True)


@pytest.mark.parametrize("kind", ["s11", "wake", "tmode"])
def test_missing_run_folder_fails(kind, tmp_path):
    result = curves(kind, str(tmp_path / "absent"), str(tmp_path / "out.png"))
    assert result.returncode != 0
    assert "no run folder" in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_missing_data_file_fails(tmp_path):
    result = curves("tmode", str(tmp_path), str(tmp_path / "out.png"))
    assert result.returncode != 0
    assert "tmode.dat" in result.stderr


def test_garbled_data_file_fails(tmp_path):
    result = curves("s11", f"{CASES}/s11_garbled", str(tmp_path / "out.png"))
    assert result.returncode != 0
    assert "s11.dat" in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_unknown_kind_fails(tmp_path):
    result = curves("noise", str(tmp_path), str(tmp_path / "out.png"))
    assert result.returncode != 0
    assert "usage" in result.stderr


def s11_run(folder, printed_db):
    folder.mkdir()
    freq = np.linspace(2.0e9, 2.8e9, 81)
    np.savetxt(folder / "s11.dat", np.column_stack([freq, -20 + 10 * (freq - 2.0e9) / 0.8e9]))
    (folder / "run.log").write_text(f"s11_db = {printed_db}\n")
    return folder


def test_s11_curve_is_drawn(tmp_path):
    result = curves("s11", str(s11_run(tmp_path / "tt", -13.75)), str(tmp_path / "s11.png"))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "s11.png").stat().st_size > 0


def test_s11_curve_refuses_a_sweep_that_disagrees_with_the_figure(tmp_path):
    result = curves("s11", str(s11_run(tmp_path / "tt", -13.5)), str(tmp_path / "s11.png"))
    assert result.returncode != 0
    assert "s11_db" in result.stderr
