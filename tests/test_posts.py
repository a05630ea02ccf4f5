# ----------------------------------------------------------------------------
# test_posts.py  bench post-processing against made-up runs
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from aros import channel, logvalues, offset, poles, stability, stage_gain, startup, supply_rejection
from aros.logvalues import BenchError

TT = offset.budget.named_corner("tt")


# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------
def test_log_values_take_last_and_refuse_missing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("a_open = 3.5e+02\nnoise line\na_open = 3.6e+02\nvd = 1.8\n")
    assert logvalues.read(log, ["a_open", "vd"]) == {"a_open": 360.0, "vd": 1.8}
    with pytest.raises(BenchError):
        logvalues.read(log, ["a_open", "shift"])
    with pytest.raises(BenchError):
        logvalues.read(tmp_path / "none.log", ["a_open"])


def test_table_refuses_missing_file_and_wrong_columns(tmp_path):
    with pytest.raises(BenchError):
        logvalues.read_table(tmp_path / "none", 2)
    path = tmp_path / "table"
    path.write_text("0 1 2\n1e-6 3 4\n")
    assert logvalues.read_table(path, 3)[1, 2] == 4
    with pytest.raises(BenchError):
        logvalues.read_table(path, 2)


def test_log_values_ignore_garbled_number(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("a_open = failed\n")
    with pytest.raises(BenchError):
        logvalues.read(log, ["a_open"])


def test_log_reads_meas_windows_and_refuses_other_tails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("residual_uv         =  -1.270489e+00 from=  1.000000e-04 to=  3.000000e-04\n"
                   "gain = 3.5 volts\n")
    assert logvalues.read(log, ["residual_uv"]) == {"residual_uv": pytest.approx(-1.270489)}
    with pytest.raises(BenchError):
        logvalues.read(log, ["gain"])


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------
def offset_values(**changes):
    values = {"a_open": 350.0, "out_open": 0.001, "vd": 1.8, "park_p": -0.004, "park_n": 0.003}
    for phase, shift in (("crossed", 0.01), ("straight", 0.02)):
        values |= {f"out_zero_{phase}": 0.0, f"out_ten_{phase}": shift,
                   f"int_p_{phase}": -0.2, f"int_n_{phase}": 0.2}
    return values | changes


def test_offset_takes_worse_phase_in_either_order():
    first = dict(offset.figures(offset_values(), TT))
    second = dict(offset.figures(offset_values(out_ten_crossed=0.02, out_ten_straight=0.01), TT))
    # 3.5 V open against 20 mV: 44.86 dB
    assert first["suppression_db"] == pytest.approx(44.86, abs=0.01)
    assert second["suppression_db"] == first["suppression_db"]


def test_offset_swing_adds_a1_offset_to_measured_swing():
    figures = dict(offset.figures(offset_values(), TT))
    # 0.2 V measured plus 5 mV / 2 x 39.75
    assert figures["servo_swing_v"] == pytest.approx(0.2994, abs=1e-4)
    assert figures["servo_margin_v"] == pytest.approx(0.7 - 0.2994, abs=1e-4)


def test_offset_positive_loop_is_negative():
    figures = dict(offset.figures(offset_values(out_ten_crossed=-0.01), TT))
    assert figures["suppression_db"] < -40


def test_offset_parked_takes_larger_side_in_either_order():
    assert dict(offset.figures(offset_values(), TT))["parked_mv"] == pytest.approx(4.0)
    swapped = offset_values(park_p=0.003, park_n=-0.004)
    assert dict(offset.figures(swapped, TT))["parked_mv"] == pytest.approx(4.0)
    assert dict(offset.figures(offset_values(park_p=0.0121, park_n=-0.006), TT))["parked_mv"] == pytest.approx(12.1)


def test_offset_fails_unparked_servo():
    # A wound-up integrator sits near a rail
    with pytest.raises(BenchError, match="parked"):
        offset.figures(offset_values(park_p=-0.696, park_n=0.71), TT)
    with pytest.raises(BenchError):
        offset.figures(offset_values(park_n=0.0201), TT)
    with pytest.raises(BenchError):
        offset.figures(offset_values(park_p=float("nan")), TT)


def test_offset_refuses_missing_parked_point(tmp_path):
    values = offset_values()
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = {value}\n" for name, value in values.items() if name != "park_n"))
    with pytest.raises(BenchError, match="park_n"):
        offset.run(tmp_path)


def test_offset_refuses_clipped_open_loop_point():
    with pytest.raises(BenchError):
        offset.figures(offset_values(out_open=0.6), TT)


def test_offset_latched_channel_fails_the_row():
    # Latched at 1.377 V in both operating points: almost no shift, 5.7 dB left
    latched = offset_values(out_zero_straight=1.377, out_ten_straight=1.3771)
    assert dict(offset.figures(latched, TT))["suppression_db"] == pytest.approx(20 * np.log10(3.5 / 1.3771), abs=0.01)
    clipped = offset_values(out_ten_crossed=-0.51)
    assert dict(offset.figures(clipped, TT))["suppression_db"] < 40


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------
def startup_values(**changes):
    values = {f"cm_{node}_{ramp}": 0.001 for node in startup.NODES for ramp in startup.RAMPS}
    return values | {"bias_fast": 10e-6, "bias_slow": 9e-6} | changes


def test_startup_takes_lower_ramp_in_either_order():
    assert dict(startup.figures(startup_values()))["bias_ua"] == pytest.approx(9.0)
    assert dict(startup.figures(startup_values(bias_fast=9e-6, bias_slow=10e-6)))["bias_ua"] == pytest.approx(9.0)


def test_startup_fails_latched_common_mode():
    with pytest.raises(BenchError, match="v1"):
        startup.figures(startup_values(cm_v1_slow=1.1))


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
def test_channel_gain_error_of_known_tone():
    time = np.linspace(0, 0.7e-3, 70001)
    out = 0.14 * 1.005 * np.cos(2 * np.pi * 20e3 * time - 0.3) + 0.01 * np.cos(2 * np.pi * 100e3 * time)
    assert channel.gain_error_pct(time, out, 14.0) == pytest.approx(0.5, abs=0.01)
    assert channel.gain_error_pct(time, out, 7.0) == pytest.approx(101.0, abs=0.1)


def test_channel_equilibrium_checks(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    where = channel.corner()
    need = channel.budget.servo_swing_test(channel.budget.at_corner(channel.budget.Design(), where), 10e-3)
    assert channel.equilibrium({"out_op": 0.01, "int_op": -need * 1.02}, where) == pytest.approx(0.02)
    with pytest.raises(BenchError):
        channel.equilibrium({"out_op": 0.25, "int_op": need}, where)
    with pytest.raises(BenchError):
        channel.equilibrium({"out_op": 0.0, "int_op": need * 1.1}, where)
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    with pytest.raises(ValueError):
        channel.corner()


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------
def injected_runs(loop, split, mode):
    """The node voltages and source currents that Tian's runs give for a known loop."""
    freq = np.logspace(-3, 9, 241)
    tv = loop + split * (loop + 1)
    ti = loop + (loop + 1) / split
    sign = -1 if mode == "dm" else 1
    load = np.ones_like(loop)
    drive = -tv * load
    into_load = 1 / (1 + ti)
    voltage = (freq, [drive / 2, sign * drive / 2, load / 2, sign * load / 2])
    current = (freq, [-into_load, -sign * into_load])
    return freq, voltage, current


@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_stability_recovers_known_loop(mode):
    freq = np.logspace(-3, 9, 241)
    loop = 1e4 / ((1 + 1j * freq / 10) * (1 + 1j * freq / 1e5))
    _, voltage, current = injected_runs(loop, 0.3, mode)
    got_freq, got = stability.loop_gain(voltage, current, mode)
    assert np.allclose(got, loop)
    assert np.array_equal(got_freq, freq)


def test_stability_refuses_mismatched_sweeps():
    freq = np.logspace(-3, 9, 241)
    loop = 1e4 / (1 + 1j * freq / 10)
    _, voltage, (_, currents) = injected_runs(loop, 0.3, "dm")
    with pytest.raises(BenchError):
        stability.loop_gain(voltage, (freq * 2, currents), "dm")


def write_injections(folder, loops, offset_mv):
    """wrdata files of every probe for the given loop gain per probe and mode."""
    for (probe, mode), loop in loops.items():
        freq, voltage, current = injected_runs(loop, 0.3, mode)
        for kind, (_, columns) in (("v", voltage), ("i", current)):
            data = np.column_stack([freq] + [part for column in columns for part in (column.real, column.imag)])
            np.savetxt(folder / f"stab_{probe}_{mode}_{kind}_{offset_mv}", data)


def test_stability_takes_worse_offset_in_either_order(tmp_path):
    freq = np.logspace(-3, 9, 241)

    def loop(second_pole):
        return 1e4 / ((1 + 1j * freq / 10) * (1 + 1j * freq / second_pole))

    # Unity near 1e5 Hz: a second pole at 1e5 Hz leaves about 52 degrees, at 1e6 Hz about 84
    probes = [(probe, mode) for _, probe, mode in stability.LOOPS]
    for low_mv, high_mv in ((0, 10), (10, 0)):
        folder = tmp_path / f"order_{low_mv}"
        folder.mkdir()
        write_injections(folder, {key: loop(1e6) for key in probes}, high_mv)
        write_injections(folder, {key: loop(1e5) for key in probes}, low_mv)
        figures = dict(stability.margins(folder))
        expected, _, unity = stability.measure.loop_margin(freq, loop(1e5))
        assert figures["pm_servo_loop_deg"] == pytest.approx(expected, abs=1e-6)
        assert 45 < figures["pm_input_diff_deg"] < 60
        assert figures["ugf_servo_loop_hz"] == pytest.approx(unity)


def test_stability_worst_point_picks_lower_margin_and_its_unity():
    assert stability.worst_point([(0, 62.0, 1.0, 3e3), (10, 58.0, -2.0, 4e3)]) == (58.0, 4e3)
    assert stability.worst_point([(0, 58.0, 1.0, 4e3), (10, 62.0, -2.0, 3e3)]) == (58.0, 4e3)


def test_stability_fails_positive_loop_at_either_point():
    with pytest.raises(BenchError, match="10 mV"):
        stability.worst_point([(0, 62.0, 1.0, 3e3), (10, 70.0, 179.0, 4e3)])
    with pytest.raises(BenchError, match="0 mV"):
        stability.worst_point([(0, 62.0, -178.0, 3e3), (10, 70.0, 0.0, 4e3)])
    with pytest.raises(BenchError):
        stability.worst_point([])


def test_stability_refuses_missing_offset_run(tmp_path):
    freq = np.logspace(-3, 9, 241)
    loop = 1e4 / ((1 + 1j * freq / 10) * (1 + 1j * freq / 1e6))
    write_injections(tmp_path, {(probe, mode): loop for _, probe, mode in stability.LOOPS}, 0)
    with pytest.raises(BenchError, match="_10"):
        stability.margins(tmp_path)


def test_stability_reads_wrdata_columns(tmp_path):
    path = tmp_path / "stab"
    path.write_text("1 1 0 2 0\n10 1 0 2 0\n")
    with pytest.raises(BenchError):
        stability.read_columns(path, 4)
    freq, columns = stability.read_columns(path, 2)
    assert list(freq) == [1, 10] and columns[1][0] == 2


# ----------------------------------------------------------------------------
# Poles
# ----------------------------------------------------------------------------
def test_poles_find_pole_and_zero_of_channel_shape():
    freq = np.logspace(3, np.log10(5e6), 200)
    s = 1j * freq
    v1 = 4.0 / ((1 + s / 133e3) * (1 + s / 10e6))
    across = 1 / (1 + s / 2e3)
    branch = across / (1 + s / 135e3)
    fp1, fz2 = poles.pole_and_zero(freq, v1, branch, across)
    assert fp1 == pytest.approx(133e3, rel=1e-4)
    assert fz2 == pytest.approx(135e3, rel=1e-4)
    # Swapped roles give the other sign
    fp1, fz2 = poles.pole_and_zero(freq, 4.0 / ((1 + s / 135e3) * (1 + s / 10e6)), across / (1 + s / 133e3), across)
    assert poles.measure.pole_zero_mismatch_pct(fp1, fz2) == pytest.approx(-1.48, abs=0.01)


def write_poles_run(folder, coil_ohm):
    freq = np.logspace(3, np.log10(5e6), 200)
    s = 1j * freq
    v1 = 4.0 / ((1 + s / 133e3) * (1 + s / 10e6))
    across = 1 / (1 + s / 2e3)
    branch = across / (1 + s / 135e3)
    columns = [freq]
    for value in (v1, branch, across):
        columns += [value.real, value.imag]
    np.savetxt(folder / "poles_ac", np.column_stack(columns))
    (folder / "run.log").write_text(f"coil_ohm = {coil_ohm}\n")


def test_poles_hold_the_coil_at_25c():
    poles.coil_held(20e3)
    # 125 C and -40 C values of the coil
    with pytest.raises(BenchError):
        poles.coil_held(26.8e3)
    with pytest.raises(BenchError):
        poles.coil_held(15.58e3)
    with pytest.raises(BenchError):
        poles.coil_held(float("nan"))


def test_poles_run_reads_coil_and_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    write_poles_run(tmp_path, 2.0e4)
    figures = dict(poles.run(tmp_path))
    assert figures["mismatch_pct"] == pytest.approx(100 * 2 / 133, rel=1e-3)
    # 133 kHz against 1/(2 pi 40 kohm 28.4 pF) = 140.1 kHz
    assert figures["fp1_shift_pct"] == pytest.approx(-5.07, abs=0.01)
    write_poles_run(tmp_path, 2.68e4)
    with pytest.raises(BenchError):
        poles.run(tmp_path)
    (tmp_path / "run.log").write_text("coil_ohm = failed\n")
    with pytest.raises(BenchError):
        poles.run(tmp_path)
    write_poles_run(tmp_path, 2.0e4)
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(ValueError):
        poles.run(tmp_path)


# ----------------------------------------------------------------------------
# Output-stage gain
# ----------------------------------------------------------------------------
def write_stage_gain(folder, rows):
    np.savetxt(folder / "stage_gain_ac", np.array(rows, ndmin=2))


def stage_nodes(gain, noise=70.0):
    vx = 1 / (1 + (1 + gain) / (noise - 1))
    return 1.0, vx, -gain * vx


def test_stage_gain_of_known_amplifier():
    v1, vx, vfb = stage_nodes(7000.0)
    figures = dict(stage_gain.figures(200.0, v1, vx, vfb))
    # Noise gain 70 against A = 7000: 0.99 % low
    assert figures["a2_gain_error_pct"] == pytest.approx(-100 * 70 / 7070, rel=1e-6)
    assert figures["a2_error_vector_pct"] == pytest.approx(100 * 70 / 7070, rel=1e-6)
    assert figures["a2_sum_motion_pct"] == pytest.approx(100 * vx, rel=1e-6)
    low = dict(stage_gain.figures(200.0, *stage_nodes(3500.0)))
    assert low["a2_gain_error_pct"] == pytest.approx(-100 * 70 / 3570, rel=1e-6)


def test_stage_gain_reads_one_frequency(tmp_path):
    v1, vx, vfb = stage_nodes(7000.0)
    write_stage_gain(tmp_path, [200, v1, 0, vx, 0, vfb, 0])
    figures = dict(stage_gain.run(tmp_path))
    assert figures["a2_gain_error_pct"] == pytest.approx(-0.990, abs=1e-3)
    write_stage_gain(tmp_path, [[200, v1, 0, vx, 0, vfb, 0], [400, v1, 0, vx, 0, vfb, 0]])
    with pytest.raises(BenchError):
        stage_gain.run(tmp_path)
    write_stage_gain(tmp_path, [200, v1, 0, vx, 0])
    with pytest.raises(BenchError):
        stage_gain.run(tmp_path)
    (tmp_path / "stage_gain_ac").unlink()
    with pytest.raises(BenchError):
        stage_gain.run(tmp_path)


def test_stage_gain_refuses_dead_stage():
    with pytest.raises(ValueError):
        stage_gain.figures(200.0, 0.0, 0.0, 0.0)
    with pytest.raises(BenchError):
        stage_gain.figures(0.0, *stage_nodes(7000.0))


# ----------------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------------
def rejection_values(**changes):
    values = {"out_crossed": 0.0003, "out_straight": 0.0003}
    for phase in supply_rejection.PHASES:
        for freq in supply_rejection.FREQUENCIES:
            values |= {f"emf_{phase}_{freq}": 270.0, f"vdd_{phase}_{freq}": 2.7e-3}
    return values | changes


def test_rejection_of_known_gains():
    # 270 V/V from the EMF against 2.7 mV/V from the supply: 100 dB
    assert supply_rejection.rejection_db(270.0, 2.7e-3) == pytest.approx(100.0)
    assert supply_rejection.rejection_db(270.0, 5.4e-3) == pytest.approx(100.0 - 6.0206, abs=1e-3)
    # Gains swapped give the other sign
    assert supply_rejection.rejection_db(2.7e-3, 270.0) == pytest.approx(-100.0)


def test_rejection_takes_worst_phase_and_frequency_in_either_order():
    first = dict(supply_rejection.figures(rejection_values(vdd_crossed_10k=2.7e-2)))
    second = dict(supply_rejection.figures(rejection_values(vdd_straight_10k=2.7e-2)))
    assert first["rejection_db"] == pytest.approx(80.0)
    assert second["rejection_db"] == pytest.approx(80.0)
    assert first["rejection_crossed_10k_db"] == pytest.approx(80.0)
    assert first["rejection_straight_10k_db"] == pytest.approx(100.0)
    assert dict(supply_rejection.figures(rejection_values(emf_straight_100k=27.0)))["rejection_db"] == pytest.approx(80.0)


def test_rejection_fails_unbalanced_or_garbled_input(tmp_path):
    with pytest.raises(BenchError, match="balance"):
        supply_rejection.figures(rejection_values(out_straight=1.3))
    with pytest.raises(BenchError):
        supply_rejection.figures(rejection_values(vdd_crossed_1k=0.0))
    with pytest.raises(BenchError):
        supply_rejection.figures(rejection_values(emf_crossed_1k=float("nan")))
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = {value}\n" for name, value in rejection_values().items() if name != "vdd_straight_100k"))
    with pytest.raises(BenchError, match="vdd_straight_100k"):
        supply_rejection.run(tmp_path)
    log.write_text("".join(f"{name} = {value}\n" for name, value in rejection_values().items()))
    assert dict(supply_rejection.run(tmp_path))["rejection_db"] == pytest.approx(100.0)
