# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the measurements
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from aros import measure
from aros.measure import MeasureError


# ----------------------------------------------------------------------------
# Tone
# ----------------------------------------------------------------------------
def uneven_time(stop, count, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0], np.cumsum(steps)]) * stop / steps.sum()


def test_tone_amplitude_phase_and_mean():
    time = uneven_time(1e-3, 40000)
    value = 0.3 * np.cos(2 * np.pi * 20e3 * time + 0.4) + 0.7 + 0.05 * np.cos(2 * np.pi * 100e3 * time)
    amplitude, phase, mean = measure.tone(time, value, 20e3, 0.2e-3, 10)
    assert amplitude == pytest.approx(0.3, rel=2e-3)
    assert phase == pytest.approx(0.4, abs=3e-3)
    assert mean == pytest.approx(0.7, abs=1e-3)


def test_tone_sign_of_phase():
    time = np.linspace(0, 1e-3, 20001)
    _, lead, _ = measure.tone(time, np.sin(2 * np.pi * 10e3 * time), 10e3, 0, 5)
    assert lead == pytest.approx(-np.pi / 2, abs=1e-3)


@pytest.mark.parametrize("time, value", [
    (np.linspace(0, 1e-3, 100), np.full(99, 1.0)),
    (np.linspace(0, 1e-3, 100), np.where(np.arange(100) == 5, np.nan, 1.0)),
    (np.linspace(0, 1e-3, 100)[::-1], np.ones(100)),
    ([], []),
])
def test_tone_refuses_garbled_records(time, value):
    with pytest.raises(MeasureError):
        measure.tone(time, value, 10e3, 0, 2)


def test_tone_takes_repeated_breakpoints():
    time = np.linspace(0, 1e-3, 20001)
    time = np.sort(np.concatenate([time, time[::500]]))
    _, _, mean = measure.tone(time, 2 + np.cos(2 * np.pi * 10e3 * time), 10e3, 0, 5)
    assert mean == pytest.approx(2, abs=1e-6)


def test_tone_refuses_window_past_record():
    time = np.linspace(0, 1e-3, 1000)
    with pytest.raises(MeasureError):
        measure.tone(time, np.ones_like(time), 10e3, 0.5e-3, 10)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
def two_pole_loop(freq, gain, first, second):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def test_margin_of_two_pole_loop():
    freq = np.logspace(-3, 9, 2000)
    loop = two_pole_loop(freq, 1e4, 100.0, 1e6)
    margin, dc_phase, unity = measure.loop_margin(freq, loop)
    # Unity near sqrt(1e4 * 100 * 1e6) less the second pole's share
    expected_unity = 786e3
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(expected_unity / 1e6)), abs=0.5)
    assert dc_phase == pytest.approx(0, abs=0.1)


def test_margin_flags_positive_loop_by_dc_phase():
    freq = np.logspace(-3, 9, 2000)
    _, dc_phase, _ = measure.loop_margin(freq, -two_pole_loop(freq, 1e4, 100.0, 1e6))
    assert abs(dc_phase) == pytest.approx(180, abs=0.1)


def test_margin_takes_worst_of_two_crossings_in_either_order():
    freq = np.logspace(-2, 6, 8000)
    s = 1j * freq
    # A notch at 100 takes the gain below 1 and back: three crossings with different margins
    notch = (s ** 2 + s * 100 / 100 + 1e4) / (s ** 2 + s * 100 / 0.1 + 1e4)
    loop = 1e4 / (1 + s / 1) * notch
    margin, _, unity = measure.loop_margin(freq, loop)
    low = measure.loop_margin(freq[freq < 300], loop[freq < 300])[0]
    high = measure.loop_margin(freq[freq > 300], loop[freq > 300])[0]
    assert margin == pytest.approx(min(low, high), abs=1e-9)
    assert low != pytest.approx(high, abs=1)
    assert measure.worst([low, high]) == measure.worst([high, low]) == min(low, high)


def test_margin_refuses_loop_without_crossing():
    freq = np.logspace(0, 6, 100)
    with pytest.raises(MeasureError):
        measure.loop_margin(freq, np.full(freq.shape, 0.5 + 0j))


def test_margin_refuses_garbled_frequency():
    freq = np.logspace(0, 6, 100)
    loop = two_pole_loop(freq, 1e3, 10, 1e5)
    with pytest.raises(MeasureError):
        measure.loop_margin(freq[::-1], loop)
    with pytest.raises(MeasureError):
        measure.loop_margin(freq, np.where(freq > 1e3, np.nan, loop))


def test_middlebrook_recovers_loop_from_both_injections():
    loop = np.array([100.0, 3 - 4j, -0.5 + 0.2j])
    for split in (0.1, 1.0, 7.0):
        tv = loop + split * (loop + 1)
        ti = loop + (loop + 1) / split
        assert np.allclose(measure.middlebrook(tv, ti), loop)
    # An ideal break, where one injection alone is exact
    assert np.allclose(measure.middlebrook(loop, np.full(3, 1e12)), loop, rtol=1e-6)


# ----------------------------------------------------------------------------
# Poles and zeros
# ----------------------------------------------------------------------------
def test_fit_finds_pole_and_zero():
    freq = np.logspace(2, 7, 300)
    s = 1j * freq
    response = -69 * (1 + s / 147e3) / ((1 + s / 2.0e3) * (1 + s / 5e6))
    gain, zeros, poles = measure.fit_response(freq, response, 1, 2, [-50, 100e3, 1e3, 1e7])
    assert gain == pytest.approx(-69, rel=1e-6)
    assert zeros[0] == pytest.approx(147e3, rel=1e-6)
    assert poles == pytest.approx([2.0e3, 5e6], rel=1e-6)


def test_fit_refuses_wrong_model():
    freq = np.logspace(2, 7, 300)
    s = 1j * freq
    response = 1 / ((1 + s / 1e4) * (1 + s / 2e4) * (1 + s / 3e4))
    with pytest.raises(MeasureError):
        measure.fit_response(freq, response, 0, 1, [1, 1e4])


def test_mismatch_sign_and_scale():
    assert measure.pole_zero_mismatch_pct(140e3, 142.8e3) == pytest.approx(2.0)
    assert measure.pole_zero_mismatch_pct(142.8e3, 140e3) == pytest.approx(-1.96, abs=0.01)
    with pytest.raises(MeasureError):
        measure.pole_zero_mismatch_pct(0, 140e3)


# ----------------------------------------------------------------------------
# Closed-loop gain of an inverting stage
# ----------------------------------------------------------------------------
def inverting_stage(gain, r2=40e3, zf=2.76e6, v1=1.0):
    """Node voltages of R2 into an amplifier of gain -gain with feedback Zf."""
    vx = v1 / (1 + (1 + gain) * r2 / zf)
    return v1, vx, -gain * vx


def test_gain_error_of_finite_amplifier():
    # Noise gain 70 against A = 1000 and 7000
    assert measure.inverting_gain_error(*inverting_stage(1000.0)) == pytest.approx(-70 / 1070)
    assert measure.inverting_gain_error(*inverting_stage(7000.0)) == pytest.approx(-70 / 7070)
    assert measure.inverting_gain_error(*inverting_stage(500.0)) == pytest.approx(-70 / 570)


def test_gain_error_with_complex_feedback_and_gain():
    zf = 1 / (1 / 2.76e6 + 1 / (41.8e3 + 1 / (2j * math.pi * 200 * 28.4e-12)))
    gain = 2e4 / (1 + 1j * 200 / 250)
    noise = 1 + zf / 40e3
    error = measure.inverting_gain_error(*inverting_stage(gain, zf=zf))
    assert error == pytest.approx(-noise / (noise + gain))
    # Noise gain 69.3 against |A| = 15600 at 200 Hz
    assert abs(error) == pytest.approx(0.00444, abs=5e-5)


def test_gain_error_sign_follows_summing_node():
    v1, vx, vfb = inverting_stage(1000.0)
    # A summing node read with the wrong polarity makes a low gain read high
    assert measure.inverting_gain_error(v1, -vx, vfb) == pytest.approx(0.066, abs=0.001)


def test_gain_error_refuses_undriven_or_garbled_nodes():
    with pytest.raises(MeasureError):
        measure.inverting_gain_error(0.0, 0.0, 0.0)
    with pytest.raises(MeasureError):
        measure.inverting_gain_error(1.0, 0.5, 0.5)
    with pytest.raises(MeasureError):
        measure.inverting_gain_error(1.0, float("nan"), -69.0)


# ----------------------------------------------------------------------------
# Suppression
# ----------------------------------------------------------------------------
def test_suppression_of_negative_loop():
    # 354 x 10 mV open, 20 mV left: 45 dB
    assert measure.suppression_db(354.0, 10e-3, 20e-3) == pytest.approx(44.96, abs=0.01)
    assert measure.suppression_db(-354.0, 10e-3, -20e-3) == pytest.approx(44.96, abs=0.01)


def test_suppression_of_positive_loop_is_negative():
    assert measure.suppression_db(354.0, 10e-3, -20e-3) == pytest.approx(-44.96, abs=0.01)


def test_suppression_refuses_missing_figures():
    with pytest.raises(MeasureError):
        measure.suppression_db(354.0, 10e-3, 0.0)
    with pytest.raises(MeasureError):
        measure.suppression_db(float("nan"), 10e-3, 1e-3)


def test_worst_refuses_empty_or_nan():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([50.0, float("nan")])
