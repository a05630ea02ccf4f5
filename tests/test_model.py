# ----------------------------------------------------------------------------
# test_model.py  model bench measurements against made-up runs
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from aros import measure, model, model_offset
from aros.logvalues import BenchError
from aros.measure import MeasureError


def sweep(start, stop, per_decade=40):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)


def channel(freq, fz=2e-3, fhp=14.0, fx=1950.0, gain=270.0):
    jf = 1j * freq
    return gain * fhp / fz * (1 + jf / fz) / ((1 + jf / fhp) * (1 + jf / fx)) * fz / fhp


# ----------------------------------------------------------------------------
# Amplifier gain
# ----------------------------------------------------------------------------
def test_single_pole_gain_and_bandwidth():
    freq = sweep(1, 1e6)
    gain, unity = measure.single_pole(freq, 1200 / (1 + 1j * freq / 9e3), (1, 200e3))
    assert gain == pytest.approx(1200, rel=1e-6)
    assert unity == pytest.approx(10.8e6, rel=1e-6)


def test_single_pole_refuses_inverted_or_garbled_gain():
    freq = sweep(1, 1e6)
    with pytest.raises(MeasureError):
        measure.single_pole(freq, -1200 / (1 + 1j * freq / 9e3), (1, 200e3))
    with pytest.raises(MeasureError):
        measure.single_pole(freq, np.where(freq > 100, np.nan, 1.0), (1, 200e3))
    with pytest.raises(MeasureError):
        measure.single_pole(freq[freq < 1e4], np.ones(np.count_nonzero(freq < 1e4)), (1, 200e3))


# ----------------------------------------------------------------------------
# Crossover and high-pass corner
# ----------------------------------------------------------------------------
def test_crossover_ignores_servo_lead():
    freq = sweep(100, 100e3)
    assert measure.crossover_hz(freq, channel(freq), (200, 20e3), 1000) == pytest.approx(1950, rel=1e-6)
    assert measure.crossover_hz(freq, channel(freq, fx=3900), (200, 20e3), 2000) == pytest.approx(3900, rel=1e-6)


def test_crossover_refuses_response_without_crossover():
    freq = sweep(100, 100e3)
    with pytest.raises(MeasureError):
        measure.crossover_hz(freq, channel(freq, fx=80e3), (200, 20e3), 2000)
    with pytest.raises(MeasureError):
        measure.crossover_hz(freq[freq > 300], channel(freq[freq > 300]), (200, 20e3), 2000)


def test_highpass_corner_and_loop_gain():
    freq = sweep(1e-5, 100e3)
    fhp, loop = measure.highpass_corner(freq, channel(freq), (1e-5, 20e3), [0.01, 10, 1000])
    assert fhp == pytest.approx(14, rel=1e-6)
    assert loop == pytest.approx(14 / 2e-3 - 1, rel=1e-4)
    fhp, _ = measure.highpass_corner(freq, channel(freq, fhp=28, fz=4e-3), (1e-5, 20e3), [0.01, 10, 1000])
    assert fhp == pytest.approx(28, rel=1e-6)


def test_highpass_corner_refuses_short_sweep():
    freq = sweep(1, 20e3)
    with pytest.raises(MeasureError):
        measure.highpass_corner(freq, channel(freq), (1e-5, 20e3), [0.01, 10, 1000])


# ----------------------------------------------------------------------------
# Gain in the band and its drift
# ----------------------------------------------------------------------------
def test_band_error_is_worst_by_size_and_signed_either_way():
    freq = sweep(1e3, 100e3)
    reference = channel(freq)
    # 1 % low up to 10 kHz, 2 % high from 20 kHz
    share = np.where(freq < 10e3, -0.01, np.where(freq > 20e3, 0.02, 0))
    high = reference * (1 + share)
    assert measure.band_gain_error_pct(freq, high, freq, reference, (5e3, 50e3)) == pytest.approx(2, abs=1e-6)
    assert measure.band_gain_error_pct(freq, reference, freq, high, (5e3, 50e3)) == pytest.approx(-1.9608, abs=1e-4)
    low = reference * (1 - share)
    assert measure.band_gain_error_pct(freq, low, freq, reference, (5e3, 50e3)) == pytest.approx(-2, abs=1e-6)


def test_band_error_interpolates_a_finer_sweep():
    coarse, fine = sweep(100, 100e3, 10), sweep(1e-3, 100e3, 40)
    error = measure.band_gain_error_pct(fine, 1.03 * channel(fine), coarse, channel(coarse), (5e3, 50e3))
    assert error == pytest.approx(3, abs=1e-3)


def test_band_error_refuses_short_response():
    freq = sweep(1e3, 100e3)
    with pytest.raises(MeasureError):
        measure.band_gain_error_pct(freq[freq < 20e3], channel(freq[freq < 20e3]), freq, channel(freq), (5e3, 50e3))


def test_drift_takes_larger_change_in_either_order():
    freq = sweep(1e3, 100e3)
    room = channel(freq)
    cold, hot = 1.03 * room, 0.95 * room
    assert measure.gain_drift_pct(freq, [cold, hot], room, (5e3, 50e3)) == pytest.approx(5, abs=1e-9)
    assert measure.gain_drift_pct(freq, [hot, cold], room, (5e3, 50e3)) == pytest.approx(5, abs=1e-9)
    assert measure.gain_drift_pct(freq, [1.08 * room, hot], room, (5e3, 50e3)) == pytest.approx(8, abs=1e-9)


def test_drift_refuses_nothing_to_compare_or_garbled():
    freq = sweep(1e3, 100e3)
    with pytest.raises(MeasureError):
        measure.gain_drift_pct(freq, [], channel(freq), (5e3, 50e3))
    with pytest.raises(MeasureError):
        measure.gain_drift_pct(freq, [np.full(freq.size, np.nan)], channel(freq), (5e3, 50e3))


# ----------------------------------------------------------------------------
# Block parameters
# ----------------------------------------------------------------------------
def test_servo_gain_and_conductance_from_step():
    values = {"input_high": -2e-6, "output_high": 0.4, "current_a_high": 0.1e-12, "current_b_high": -0.1e-12,
              "input_low": 2e-6, "output_low": -0.4, "current_a_low": 0.3e-12, "current_b_low": -0.14e-12}
    servo = model.servo(values)
    assert servo["servo_gain"] == pytest.approx(2e5)
    assert servo["servo_input_g"] == pytest.approx(0.12e-12 / 4e-6)
    swapped = values | {"current_a_low": 0.14e-12, "current_b_low": -0.3e-12}
    assert model.servo(swapped)["servo_input_g"] == pytest.approx(0.12e-12 / 4e-6)


def test_servo_refuses_no_step_or_no_inversion():
    values = {"input_high": -2e-6, "output_high": 0.4, "current_a_high": 0.1e-12, "current_b_high": -0.1e-12,
              "input_low": -2e-6, "output_low": -0.4, "current_a_low": 0.2e-12, "current_b_low": -0.2e-12}
    with pytest.raises(BenchError):
        model.servo(values)
    with pytest.raises(BenchError):
        model.servo(values | {"input_low": -4e-6})


def passives_log(path, **changes):
    lines = []
    for tag in model.TAGS:
        for name in model.PASSIVES:
            value = 28.4e-12 if name[0] == "c" else 40e3
            lines.append(f"{name}_{tag} = {changes.get(f'{name}_{tag}', value)}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_passives_by_tag(tmp_path):
    table = model.passives(passives_log(tmp_path / "run.log", r4p_hot=2.9e6))
    assert set(table) == set(model.TAGS)
    assert table["hot"]["r4p"] == 2.9e6
    assert table["room"]["c3n"] == 28.4e-12


def test_passives_of_one_tag_alone(tmp_path):
    lines = passives_log(tmp_path / "all.log", r1p_corner=41e3).read_text().splitlines()
    log = tmp_path / "run.log"
    log.write_text("\n".join(line for line in lines if line.split()[0].endswith("_corner")) + "\n")
    table = model.passives(log, ("corner",))
    assert set(table) == {"corner"}
    assert table["corner"]["r1p"] == 41e3
    with pytest.raises(BenchError):
        model.passives(log)


def test_passives_refuse_missing_or_negative(tmp_path):
    log = passives_log(tmp_path / "run.log", rs_ap_cold=-2e7)
    with pytest.raises(BenchError):
        model.passives(log)
    log.write_text(log.read_text().replace("cint_n_room", "cint_x_room"))
    with pytest.raises(BenchError):
        model.passives(log)


def test_amplifiers_from_chain_table():
    freq = sweep(1, 1e6)
    a1_in, a2_in = 1e-3 * np.ones_like(freq), 2e-3 * np.ones_like(freq)
    a1_out = a1_in * 1200 / (1 + 1j * freq / 9e3)
    a2_out = a2_in * 4e4 / (1 + 1j * freq / 125)
    columns = [freq]
    for value in (a1_in, a1_out, a2_in, a2_out):
        columns += [np.real(value), np.imag(value)]
    found = model.amplifiers(np.column_stack(columns))
    assert found["a1_gain"] == pytest.approx(1200, rel=1e-6)
    assert found["a1_unity"] == pytest.approx(10.8e6, rel=1e-6)
    assert found["a2_gain"] == pytest.approx(4e4, rel=1e-6)
    assert found["a2_unity"] == pytest.approx(5e6, rel=1e-6)


def test_offsets_in_model_units():
    params = model_offset.offsets({"a1_offset_mv": 1.5, "a2_offset_mv": -0.5},
                                  {"residual_uv": 4.0, "ina_current_pa": 2.0, "inb_current_pa": -1.0})
    assert params == pytest.approx({"a1_offset": 1.5e-3, "a2_offset": -0.5e-3, "servo_residual": 4e-6,
                                    "ina_current": 2e-12, "inb_current": -1e-12})


# ----------------------------------------------------------------------------
# Figures from the responses
# ----------------------------------------------------------------------------
def table(**changes):
    params = {name: (28.4e-12 if name[0] == "c" else 40e3) for name in model.PASSIVES}
    params |= {"r4p": 2.76e6, "r4n": 2.76e6, "rs_ap": 20e6, "rs_an": 20e6, "rs_bn": 20e6, "rs_bp": 20e6,
               "rfb_p": 310e3, "rfb_n": 310e3, "cint_p": 73.4e-12, "cint_n": 73.4e-12,
               "a1_gain": 1200, "a1_unity": 10e6, "a2_gain": 4e4, "a2_unity": 5e6,
               "servo_gain": 1e5, "servo_input_g": 3e-8}
    return {tag: params | changes for tag in model.TAGS}


def test_figures_compare_model_with_transistors():
    freq, coarse = sweep(1e-5, 100e3), sweep(100, 100e3)
    drift = (freq, {"cold": 0.8 * channel(freq), "room": channel(freq), "hot": 1.25 * channel(freq)})
    found = dict(model.figures(table(), (freq, channel(freq)), (coarse, channel(coarse, fx=1930)), drift))
    assert found["fhp_hz"] == pytest.approx(14, rel=1e-6)
    assert found["fx_error_pct"] == pytest.approx(100 * (1950 / 1930 - 1), rel=1e-5)
    assert found["gain_drift_pct"] == pytest.approx(25, rel=1e-6)
    assert found["servo_loop_gain_db"] == pytest.approx(20 * np.log10(14 / 2e-3 - 1), abs=1e-3)

