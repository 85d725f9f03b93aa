"""Loop-gain margins against loops with known answers"""

import numpy as np
import pytest

from felspar.loopgain import below_unity, loop_gain, margins, ringing_pct, read_ac
from felspar.measure import MeasurementError

FREQ = np.logspace(3, 11, 801)


def poles(freq, dc_gain, *corners):
    gain = dc_gain * np.ones_like(freq, dtype=complex)
    for corner in corners:
        gain /= 1 + 1j * freq / corner
    return gain


def exact_two_pole(dc_gain, first, second):
    """Unity-gain frequency and phase margin of dc_gain/((1+s/w1)(1+s/w2)) by bisection."""
    low, high = first, 1e13
    for _ in range(200):
        middle = np.sqrt(low * high)
        size = dc_gain / np.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2))
        low, high = (middle, high) if size > 1 else (low, middle)
    ugf = np.sqrt(low * high)
    return ugf, 180 - np.degrees(np.arctan(ugf / first) + np.arctan(ugf / second))


def injections(forward, out_impedance, in_impedance):
    """Node voltages and break current of the two injection runs for a driver with
    Thevenin gain -forward and impedance out_impedance into a load in_impedance."""
    returned = 1 / (1 + forward + out_impedance / in_impedance)
    driven = returned - 1
    current = -1 / (1 + out_impedance / ((1 + forward) * in_impedance))
    return driven, returned, current


# margins of known loops

def test_two_pole_margin_and_crossing():
    gain = poles(FREQ, 1000, 1e5, 20e6)
    ugf, pm = exact_two_pole(1000, 1e5, 20e6)
    found = margins(FREQ, gain)
    assert found["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert found["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    assert found["bounded"]


def test_margin_tells_a_factor_of_two():
    narrow = margins(FREQ, poles(FREQ, 1000, 1e5, 20e6))
    wide = margins(FREQ, poles(FREQ, 2000, 1e5, 20e6))
    assert wide["pm_deg"] < narrow["pm_deg"] - 5
    assert wide["ugf_hz"] > 1.2 * narrow["ugf_hz"]


def test_three_pole_gain_margin():
    # three equal poles reach 180 degrees at sqrt(3) times the pole, where the gain is 1/8 of dc
    gain = poles(FREQ, 4, 1e6, 1e6, 1e6)
    found = margins(FREQ, gain)
    assert not found["bounded"]
    assert found["phase_crossing_hz"] == pytest.approx(np.sqrt(3) * 1e6, rel=0.01)
    assert found["gm_db"] == pytest.approx(20 * np.log10(2), abs=0.05)


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="negative feedback"):
        margins(FREQ, -poles(FREQ, 1000, 1e5, 20e6))


def test_no_crossing_fails():
    with pytest.raises(MeasurementError, match="never"):
        margins(FREQ, poles(FREQ, 0.5, 1e5))


def test_two_crossings_fail():
    # a resonant peak lifts the gain back above unity after the first crossing
    resonance = 1 / (1 - (FREQ / 3e9) ** 2 + 1j * FREQ / 3e9 / 50)
    gain = poles(FREQ, 30, 1e7) * resonance
    with pytest.raises(MeasurementError, match="3 times|2 times"):
        margins(FREQ, gain)


@pytest.mark.parametrize("reader, gain", [(margins, poles(FREQ, 1000, 1e5, 20e6)),
                                           (below_unity, -poles(FREQ, 0.5, 5e7))])
def test_garbled_sweep_fails(reader, gain):
    with pytest.raises(MeasurementError):
        reader(FREQ[::-1], gain)
    spoiled = gain.copy()
    spoiled[10] = np.nan
    with pytest.raises(MeasurementError):
        reader(FREQ, spoiled)
    spoiled[10] = np.inf
    with pytest.raises(MeasurementError):
        reader(FREQ, spoiled)
    with pytest.raises(MeasurementError):
        reader(FREQ[:-1], gain)
    with pytest.raises(MeasurementError):
        reader(FREQ[:2], gain[:2])


# loops held below unity gain

def test_positive_feedback_core_below_unity():
    found = below_unity(FREQ, -poles(FREQ, 0.52, 5e7, 2e9))
    assert found["dc"] == pytest.approx(0.52, rel=1e-3)
    assert abs(found["dc_phase_deg"]) == pytest.approx(180, abs=0.1)
    assert found["peak"] == pytest.approx(0.52, rel=1e-3)
    assert below_unity(FREQ, -poles(FREQ, 0.26, 5e7))["dc"] == pytest.approx(0.26, rel=1e-3)


def test_peaking_is_found_above_the_dc_gain():
    # a resonance with Q = 3 at 100 MHz lifts 0.2 to about 0.6
    resonance = 1 / (1 - (FREQ / 1e8) ** 2 + 1j * FREQ / 1e8 / 3)
    found = below_unity(FREQ, -0.2 * resonance)
    assert found["dc"] == pytest.approx(0.2, rel=1e-3)
    assert found["peak"] == pytest.approx(0.6, rel=0.02)
    assert found["peak_hz"] == pytest.approx(1e8, rel=0.05)


def test_loop_reaching_unity_is_refused():
    with pytest.raises(MeasurementError, match="reaches"):
        below_unity(FREQ, -poles(FREQ, 1.5, 5e7))


# combining the two injections

def test_injections_give_the_loaded_return_ratio():
    forward = poles(FREQ, 200, 1e7, 2e9)
    out_impedance = 2e3 / (1 + 1j * FREQ / 5e8)
    in_impedance = 1 / (1 / 5e3 + 2j * np.pi * FREQ * 1e-12)
    expected = forward * in_impedance / (in_impedance + out_impedance)
    found = loop_gain(*injections(forward, out_impedance, in_impedance))
    assert np.allclose(found, expected, rtol=1e-9)

    # the voltage ratio alone is wrong when the load is not much larger than the driver
    driven, returned, _ = injections(forward, out_impedance, in_impedance)
    assert not np.allclose(-driven / returned, expected, rtol=0.1)


def test_swapped_break_sides_are_caught():
    forward = poles(FREQ, 200, 1e7, 2e9)
    driven, returned, current = injections(forward, 2e3, 5e3)
    with pytest.raises(MeasurementError):
        margins(FREQ, loop_gain(returned, driven, current))


# reading the simulator's file and the step check

def test_read_ac_round_trip(tmp_path):
    gain = poles(FREQ, 10, 1e6)
    table = np.column_stack([FREQ, gain.real, FREQ, gain.imag])
    np.savetxt(tmp_path / "loop.dat", table)
    freq, vectors = read_ac(tmp_path / "loop.dat", ["t"])
    assert np.allclose(freq, FREQ)
    assert np.allclose(vectors["t"], gain)


def test_read_ac_refuses_bad_files(tmp_path):
    with pytest.raises(MeasurementError):
        read_ac(tmp_path / "missing.dat", ["t"])
    (tmp_path / "short.dat").write_text("1e3 0.5 1e3\n2e3 0.4 2e3 0.1\n")
    with pytest.raises(MeasurementError):
        read_ac(tmp_path / "short.dat", ["t"])
    (tmp_path / "text.dat").write_text("frequency real\n1 2\n")
    with pytest.raises(MeasurementError):
        read_ac(tmp_path / "text.dat", ["t"])


def test_overshoot_of_a_second_order_step():
    zeta, natural = 0.5, 2 * np.pi * 1e8
    time = np.linspace(0, 200e-9, 20001)
    damped = natural * np.sqrt(1 - zeta**2)
    after = np.clip(time - 10e-9, 0, None)
    wave = 0.2 + 0.05 * (1 - np.exp(-zeta * natural * after)
                         * (np.cos(damped * after) + zeta / np.sqrt(1 - zeta**2) * np.sin(damped * after)))
    expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))
    assert ringing_pct(time, wave, 10e-9) == pytest.approx(expected, rel=0.02)
    assert ringing_pct(time, 0.4 - wave, 10e-9) == pytest.approx(expected, rel=0.02)


def test_ringing_of_a_rejected_pulse():
    time = np.linspace(0, 300e-9, 30001)
    after = np.clip(time - 5e-9, 0, None)
    overdamped = 0.7 + 0.01 * (np.exp(-after / 40e-9) - np.exp(-after / 2e-9))
    assert ringing_pct(time, overdamped, 5e-9) == pytest.approx(0, abs=0.1)
    ringing = 0.7 + 0.01 * np.exp(-after / 40e-9) * np.sin(2 * np.pi * after / 50e-9)
    # the first peak at 12.3 ns and the trough half a cycle later decay by exp(-25/40)
    assert ringing_pct(time, ringing, 5e-9) == pytest.approx(100 * np.exp(-25e-9 / 40e-9), rel=0.03)
