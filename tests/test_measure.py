"""Measurement code against signals with known answers"""

import numpy as np
import pytest

from felspar import conv, tmode
from felspar.shape import response
from felspar.measure import (MeasurementError, bin_amplitude, gain_db, held_samples, iir_coefficients,
                             read_table, read_wrdata, tone)

CASES = "tests/cases"


def uneven_time(start, stop, count, seed):
    """Sorted time points with random steps, as a simulator gives."""
    generator = np.random.default_rng(seed)
    inner = np.sort(generator.uniform(start, stop, count - 2))
    return np.concatenate(([start], inner, [stop]))


# coherent tone

def test_tone_amplitude_and_phase():
    freq, amplitude, phase = 2.4015625e9, 0.3, 0.7
    time = uneven_time(0, 0.7e-6, 200000, seed=11)
    value = amplitude * np.cos(2 * np.pi * freq * time + phase) + 0.05
    found = tone(time, value, freq, 0.05e-6, 0.05e-6 + 0.64e-6)
    assert abs(found) == pytest.approx(amplitude, rel=2e-3)
    assert np.angle(found) == pytest.approx(phase, abs=5e-3)


def test_tone_ignores_other_bins():
    freq = 100e6
    time = uneven_time(0, 1e-6, 40000, seed=12)
    value = 0.2 * np.sin(2 * np.pi * freq * time) + 0.5 * np.sin(2 * np.pi * 3 * freq * time)
    assert abs(tone(time, value, freq, 0, 1e-6)) == pytest.approx(0.2, rel=2e-3)
    assert abs(tone(time, value, 3 * freq, 0, 1e-6)) == pytest.approx(0.5, rel=5e-3)


def test_tone_refuses_partial_cycles_and_short_traces():
    time = np.linspace(0, 1e-6, 10000)
    value = np.sin(2 * np.pi * 100e6 * time)
    with pytest.raises(MeasurementError):
        tone(time, value, 100e6, 0, 0.555e-6)
    with pytest.raises(MeasurementError):
        tone(time, value, 100e6, 0.5e-6, 1.5e-6)


# held output samples

def strobe_trace(period, high, edge, count):
    """A strobe that rises at k*period and falls at k*period + high, with linear edges."""
    points, levels = [0.0], [0.0]
    for k in range(count):
        rise = k * period + period / 4
        for moment, level in ((rise, 0), (rise + edge, 1.8), (rise + high, 1.8), (rise + high + edge, 0)):
            points.append(moment)
            levels.append(level)
    return np.array(points), np.array(levels)


def test_held_samples_take_falling_edges():
    strobe_time, strobe = strobe_trace(20e-9, 5e-9, 0.1e-9, 10)
    time = np.linspace(0, 220e-9, 22001)
    held = time * 1e6  # a ramp, so each sample tells its own moment
    moments, values = held_samples(time, held, strobe_time, strobe, 0.9, 0, 4, settle=1e-9)
    falls = np.array([k * 20e-9 + 5e-9 + 5e-9 + 0.05e-9 for k in range(4)])
    assert moments == pytest.approx(falls + 1e-9, abs=1e-12)
    assert values == pytest.approx((falls + 1e-9) * 1e6, abs=1e-6)


def test_held_samples_need_enough_edges():
    strobe_time, strobe = strobe_trace(20e-9, 5e-9, 0.1e-9, 3)
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError):
        held_samples(time, time, strobe_time, strobe, 0.9, 0, 5)


# DFT bin and gain

def test_bin_amplitude():
    k = np.arange(32)
    samples = 0.04 * np.cos(2 * np.pi * k / 32 - 1.1) + 0.6 + 0.01 * np.cos(2 * np.pi * 5 * k / 32)
    assert bin_amplitude(samples) == pytest.approx(0.04, rel=1e-9)
    assert bin_amplitude(samples, 5) == pytest.approx(0.01, rel=1e-9)
    with pytest.raises(MeasurementError):
        bin_amplitude([0.1, np.nan, 0.2, 0.3])


def test_gain_db_order():
    assert gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert gain_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(MeasurementError):
        gain_db(1.0, 0.0)


# a1 and a2 recovery

def decay(first, second, count, offset=0.0, kick=1.0):
    outputs = [0.0, kick]
    for _ in range(count - 2):
        outputs.append((first + second) * outputs[-1] - first * second * outputs[-2] + offset)
    return np.array(outputs)


@pytest.mark.parametrize("first, second", [(0.375, 0.667), (0.667, 0.375)])
def test_iir_coefficients_both_orders(first, second):
    outputs = decay(first, second, 8, offset=0.013)
    low, high = iir_coefficients(outputs)
    assert (low, high) == pytest.approx((0.375, 0.667), abs=1e-9)


def test_iir_coefficients_catch_factor_of_two():
    low, high = iir_coefficients(decay(0.1875, 0.667, 8))
    assert low == pytest.approx(0.1875, abs=1e-9)
    assert high == pytest.approx(0.667, abs=1e-9)


def test_iir_coefficients_refuse_bad_input():
    with pytest.raises(MeasurementError):
        iir_coefficients([0.0, 0.1, 0.2])
    with pytest.raises(MeasurementError):
        iir_coefficients([0.0, 1.0, np.nan, 0.3, 0.2, 0.1])
    with pytest.raises(MeasurementError):
        iir_coefficients(np.ones(8))
    oscillating = [0.0, 1.0, 0.0, -1.0, 0.0, 1.0, 0.0, -1.0]
    with pytest.raises(MeasurementError):
        iir_coefficients(oscillating)


# wrdata files and the conv figures

def test_read_wrdata_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.dat", ["a", "b"])
    with pytest.raises(MeasurementError):
        read_wrdata(f"{CASES}/conv_garbled.dat", ["a", "b"])
    with pytest.raises(MeasurementError):
        read_wrdata(f"{CASES}/conv_short_row.dat", ["a", "b"])


def write_run(path, rf_tones, if_tones, stop, drift=0.0):
    """A conv.dat with known RF tones at the pins ({bin: amplitude}), a held output that carries
    the IF tones ({bin: amplitude}), and the strobe."""
    path.parent.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, stop, 4e-12)
    rf = sum(amplitude * np.sin(2 * np.pi * conv.TONES[k] * time) for k, amplitude in rf_tones.items())
    strobe = np.where((time % 20e-9) < 5e-9, 1.8, 0.0)
    moment = np.floor(time / 20e-9) * 20e-9
    held = 0.3 + drift * moment
    for k, amplitude in if_tones.items():
        held = held + amplitude * np.cos(2 * np.pi * k * 50e6 / 32 * moment)
    np.savetxt(path, np.column_stack([time, rf, time, held, time, strobe]), fmt="%.9e")


def step_level(time, before, first, second):
    """A level that steps from before to first at the level step and to second between the large windows."""
    boundary = conv.LARGE_STARTS[1] - 0.5 / conv.SAMPLE_RATE
    return np.where(time < conv.STEP, before, np.where(time < boundary, first, second))


def write_conv(folder, rf_amplitude, gains, shape=(0.30, 0.667), drift=0.0, phase_error=0.0):
    """The run from enable: three small tones through a known filter shape, then the first tone ten
    times larger from the step, with the gains (small, first large window, second large window).
    The probe file beside it carries known stage swings, X's common mode and the two sources."""
    run = folder / "woken"
    run.mkdir(parents=True, exist_ok=True)
    time = np.arange(conv.SMALL_START - 10e-9, conv.STEP_STOP, 5e-12)
    after = np.clip(time - conv.STEP, 0, None)
    tone_emf = rf_amplitude * np.sin(2 * np.pi * conv.RF * time)
    step_emf = np.where(time >= conv.STEP, 9 * rf_amplitude * np.sin(2 * np.pi * conv.RF * after + phase_error), 0.0)

    # RF and held output
    rf = tone_emf + step_emf + sum(rf_amplitude * np.sin(2 * np.pi * conv.TONES[k] * time) for k in (4, 8))
    strobe = np.where((time % 20e-9) < 5e-9, 1.8, 0.0)
    moment = np.floor(time / 20e-9) * 20e-9
    relative = {k: response(k * 50e6 / 32, *shape) / response(50e6 / 32, *shape) for k in conv.TONES}
    held = 0.3 + drift * moment
    held = held + step_level(moment, *(np.array(gains) * rf_amplitude * (1, 10, 10))) * np.cos(
        2 * np.pi * 50e6 / 32 * moment)
    for k in (4, 8):
        held = held + gains[0] * rf_amplitude * relative[k] * np.cos(2 * np.pi * k * 50e6 / 32 * moment)
    np.savetxt(run / "conv.dat", np.column_stack([time, rf, time, held, time, strobe]), fmt="%.9e")

    # stages at the carrier, X at the IF as well, and X's common mode with a spike just after the step
    carrier = np.sin(2 * np.pi * conv.RF * time + 0.4)
    stages = {"a_out": step_level(time, 0.02, 0.15, 0.16) * carrier,
              "b_gate": step_level(time, 0.01, 0.07, 0.08) * carrier,
              "gm": step_level(time, 0.005, 0.04, 0.05) * carrier,
              "x": 0.003 * carrier + step_level(time, 0.02, 0.2, 0.25) * np.cos(2 * np.pi * conv.IF * time)}
    x_cm = 0.002 * np.sin(2 * np.pi * conv.LO * time)
    x_cm = x_cm + 0.2 * np.exp(-((time - conv.STEP - 20e-9) / 2e-9) ** 2)
    x_cm = x_cm + 0.035 * np.exp(-((time - 2.0e-6) / 5e-9) ** 2)
    columns = {"time": time, **stages, "x_cm": x_cm, "tone_emf": tone_emf, "step_emf": step_emf}
    np.savetxt(run / "probes.dat", np.column_stack(list(columns.values())), fmt="%.9e",
               header=" ".join(columns), comments="")


def conv_figures(folder, capsys):
    conv.main(folder)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


@pytest.mark.parametrize("first, second", [(2.4, 2.7), (2.7, 2.4)])
def test_conv_main_prints_gain_drop_and_shape(tmp_path, capsys, first, second):
    write_conv(tmp_path, 4e-3, (3.0, first, second))
    printed = conv_figures(tmp_path, capsys)
    assert printed["gain_db"] == pytest.approx(20 * np.log10(3.0), abs=0.02)
    assert printed["rf_large_first_mv"] == pytest.approx(40, rel=0.01)
    assert printed["rf_large_mv"] == pytest.approx(40, rel=0.01)
    assert printed["gain_large_first_db"] == pytest.approx(20 * np.log10(first), abs=0.02)
    assert printed["gain_large_db"] == pytest.approx(20 * np.log10(second), abs=0.02)
    assert printed["drop_first_db"] == pytest.approx(20 * np.log10(3.0 / first), abs=0.03)
    assert printed["drop_db"] == pytest.approx(20 * np.log10(3.0 / second), abs=0.03)
    assert printed["a1_run"] == pytest.approx(0.30, abs=0.01)
    assert printed["a2_run"] == pytest.approx(0.667, abs=0.01)
    for name in ("resid_small_mv", "resid_large_first_mv", "resid_large_mv"):
        assert printed[name] < 0.01


def test_conv_main_prints_the_step_and_the_stages(tmp_path, capsys):
    write_conv(tmp_path, 4e-3, (3.0, 2.4, 2.7))
    printed = conv_figures(tmp_path, capsys)
    assert printed["step_phase_deg"] == pytest.approx(0.0, abs=0.01)
    assert printed["emf_large_mv"] == pytest.approx(40, rel=0.01)
    assert printed["swing_a_out_mv"] == pytest.approx(160, rel=0.01)
    assert printed["swing_b_gate_mv"] == pytest.approx(80, rel=0.01)
    assert printed["swing_gm_mv"] == pytest.approx(50, rel=0.01)
    assert printed["swing_x_mv"] == pytest.approx(3, rel=0.02)
    assert printed["swing_x_if_mv"] == pytest.approx(250, rel=0.01)
    assert printed["x_cm_small_mv"] == pytest.approx(2, rel=0.01)
    assert printed["x_cm_large_mv"] == pytest.approx(37, rel=0.01)


def test_conv_main_refuses_a_step_out_of_phase(tmp_path, capsys):
    write_conv(tmp_path, 4e-3, (3.0, 2.4, 2.7), phase_error=np.radians(2.0))
    with pytest.raises(MeasurementError):
        conv.main(tmp_path)
    assert "step_phase_deg = 2.0" in capsys.readouterr().out


def test_conv_main_shows_a_drifting_window(tmp_path, capsys):
    # 160 mV/us over the 0.64 us window leaves tens of mV around a sine fit
    write_conv(tmp_path, 4e-3, (3.0, 2.4, 2.7), drift=0.16e6)
    printed = conv_figures(tmp_path, capsys)
    for name in ("resid_small_mv", "resid_large_first_mv", "resid_large_mv"):
        assert printed[name] > 10


def test_conv_main_fails_without_data(tmp_path):
    with pytest.raises(MeasurementError):
        conv.main(tmp_path)


def test_conv_main_needs_the_probes(tmp_path):
    write_conv(tmp_path, 4e-3, (3.0, 2.4, 2.7))
    (tmp_path / "woken/probes.dat").unlink()
    with pytest.raises(MeasurementError):
        conv.main(tmp_path)


def test_read_table_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.dat", ["time"])
    with pytest.raises(MeasurementError):
        read_table(f"{CASES}/conv_probes_garbled.dat", ["time", "x_cm"])
    with pytest.raises(MeasurementError):
        read_table(f"{CASES}/conv_probes_no_header.dat", ["time", "x_cm"])
    table = read_table(f"{CASES}/conv_probes_short.dat", ["time", "x_cm"])
    assert table["x_cm"] == pytest.approx([2e-3, 3e-3])
    with pytest.raises(MeasurementError):
        read_table(f"{CASES}/conv_probes_short.dat", ["time", "x_cm", "step_emf"])


# tmode figures

def write_tmode(path, first, second, leak=0.0):
    """A tmode.dat whose output steps through a known decay, one level per tester period from the
    third, after the start period and the period of the test charge, and an X that holds each
    level, losing a share leak of it by the end of the period."""
    time = np.arange(0, 11.6e-6, 2e-9)
    clock = np.where(((time - 0.5e-6) % 1e-6 < 0.5e-6) & (time >= 0.5e-6), 1.8, 0.0)
    levels = decay(first, second, 12, offset=2e-3, kick=0.05)
    # the output moves in the H window, just after each rising edge
    period = np.floor((time - 1.5e-6 - 5e-9) / 1e-6).astype(int)
    output = np.where(period >= 0, levels[np.clip(period, 0, 11)], 0.0) + 0.01
    into = ((time - 0.5e-6 - 5e-9) % 1e-6) / 1e-6
    x = 2 * output * (1 - leak * into)
    np.savetxt(path, np.column_stack([time, output, time, clock, time, x]), fmt="%.9e")


def tmode_figures(folder, capsys):
    tmode.main(folder)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


@pytest.mark.parametrize("first, second", [(0.375, 0.667), (0.667, 0.375)])
def test_tmode_main_recovers_coefficients(tmp_path, capsys, first, second):
    write_tmode(tmp_path / "tmode.dat", first, second)
    printed = tmode_figures(tmp_path, capsys)
    assert printed["a1"] == pytest.approx(0.375, abs=2e-4)
    assert printed["a2"] == pytest.approx(0.667, abs=2e-4)
    assert printed["x_droop_pct"] == pytest.approx(0.0, abs=1e-3)


def test_tmode_main_prints_the_droop_of_x(tmp_path, capsys):
    write_tmode(tmp_path / "tmode.dat", 0.375, 0.667, leak=0.02)
    assert tmode_figures(tmp_path, capsys)["x_droop_pct"] == pytest.approx(2.0 * 0.88, abs=0.05)


def test_tmode_main_needs_enough_periods(tmp_path):
    time = np.arange(0, 3e-6, 2e-9)
    clock = np.where((time % 1e-6) < 0.5e-6, 1.8, 0.0)
    np.savetxt(tmp_path / "tmode.dat", np.column_stack([time, time, time, clock, time, time]))
    with pytest.raises(MeasurementError):
        tmode.main(tmp_path)


def test_tmode_main_needs_the_x_trace(tmp_path):
    write_tmode(tmp_path / "full.dat", 0.375, 0.667)
    table = np.loadtxt(tmp_path / "full.dat")
    np.savetxt(tmp_path / "tmode.dat", table[:, :4])
    with pytest.raises(MeasurementError):
        tmode.main(tmp_path)


def test_conv_single_prints_the_lone_tone(tmp_path, capsys):
    write_run(tmp_path / "woken/conv.dat", {1: 4e-3}, {1: 8e-3}, 1.7e-6)
    conv.single(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["gain_alone_db"]) == pytest.approx(20 * np.log10(2.0), abs=0.02)
