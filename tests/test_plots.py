# ----------------------------------------------------------------------------
# test_plots.py  datasheet plot readers against made-up runs
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from aros import plots
from aros.logvalues import BenchError

ROWS = {"pole_zero_match": {"name": "pole_zero_match", "figure": "poles.mismatch_pct", "samples": 3, "min": -2, "max": 2, "unit": "%"},
        "servo_residual_offset": {"name": "servo_residual_offset", "figure": "servo_offset.residual_uv", "samples": 3,
                                  "min": -100, "max": 100, "unit": "uV"}}
BENCHES = {"poles": {"name": "poles", "post": "python3 -m aros.poles"}, "servo_offset": {"name": "servo_offset"}}
SWEEP = np.logspace(1, 6, 51)


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f'{row},"{where}",{value},%,schematic\n' for row, where, value in rows))
    return path


# ----------------------------------------------------------------------------
# Logs, tables and values.csv
# ----------------------------------------------------------------------------
def test_log_figure_reads_prints_and_meas_results(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("mismatch_pct = 0.5\nresidual_uv         =  4.5e-02 from=  1.0e-04 to=  3.0e-04\nmismatch_pct = -0.25\n")
    assert plots.log_figure(log, "mismatch_pct") == -0.25
    assert plots.log_figure(log, "residual_uv") == 0.045


def test_log_figure_refuses_failed_and_missing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("residual_uv = failed\n")
    with pytest.raises(BenchError):
        plots.log_figure(log, "residual_uv")
    with pytest.raises(BenchError):
        plots.log_figure(tmp_path / "none.log", "residual_uv")


def test_sweep_gives_its_columns(tmp_path):
    path = tmp_path / "sweep"
    np.savetxt(path, np.column_stack([SWEEP, 2 * SWEEP, np.full(SWEEP.size, 3.0)]))
    data = plots.read_sweep(path, 3)
    assert data.shape == (51, 3)
    assert data[10, 0] == pytest.approx(100.0)
    assert data[10, 1] == pytest.approx(200.0)


@pytest.mark.parametrize("text", ["",
                                  "1 2 3\nnan 1 2\n",
                                  "".join(f"{f} 1 failed\n" for f in SWEEP),
                                  "".join(f"{f} 1 2\n" for f in SWEEP[::-1]),
                                  "".join(f"{f} 1 2\n" for f in SWEEP[:5]),
                                  "".join(f"{f} 1\n" for f in SWEEP)])
def test_sweep_refuses_garbled_short_or_falling(tmp_path, text):
    path = tmp_path / "sweep"
    path.write_text(text)
    with pytest.raises(BenchError):
        plots.read_sweep(path, 3)


def test_sweep_refuses_missing_file(tmp_path):
    with pytest.raises(BenchError):
        plots.read_sweep(tmp_path / "none", 3)


def test_statistic_band_in_either_order(tmp_path):
    where = "tt, 3sigma of 30 samples"
    rows = [("supply_rejection", "tt", 116.8), ("pole_zero_match", where, 0.56), ("pole_zero_match", where, -0.61)]
    values = plots.read_values(write_values(tmp_path / "values.csv", rows))
    assert plots.statistic_band(values, "pole_zero_match") == ("tt", 30, (-0.61, 0.56))
    values = plots.read_values(write_values(tmp_path / "values.csv", [rows[0], rows[2], rows[1]]))
    assert plots.statistic_band(values, "pole_zero_match") == ("tt", 30, (-0.61, 0.56))


def test_statistic_band_refuses_one_end(tmp_path):
    values = plots.read_values(write_values(tmp_path / "values.csv", [("pole_zero_match", "tt, 3sigma of 30 samples", 0.56)]))
    with pytest.raises(BenchError):
        plots.statistic_band(values, "pole_zero_match")


def test_values_refuse_missing_or_garbled(tmp_path):
    with pytest.raises(BenchError):
        plots.read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where\npole_zero_match,tt\n")
    with pytest.raises(BenchError):
        plots.read_values(path)
    write_values(path, [("pole_zero_match", "tt", "n/a")])
    with pytest.raises(BenchError):
        plots.read_values(path)


# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------
def sample_run(tmp_path, bench, log, lines):
    for number, line in enumerate(lines, 1):
        folder = tmp_path / bench / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / log).write_text(line)


def test_samples_come_in_sample_order_and_match_the_statistic(tmp_path):
    sample_run(tmp_path, "poles", "post.log", ["mismatch_pct = 0.1\n", "mismatch_pct = 0.4\n", "mismatch_pct = -0.2\n"])
    # mean 0.1, sigma 0.3: ends -0.8 and 1.0
    values = [("pole_zero_match", "tt, 3sigma of 3 samples", 1.0), ("pole_zero_match", "tt, 3sigma of 3 samples", -0.8)]
    samples, band = plots.sample_figures(tmp_path, "pole_zero_match", ROWS, BENCHES, values)
    assert samples == pytest.approx([0.1, 0.4, -0.2])
    assert band == (-0.8, 1.0)


def test_samples_of_a_deck_bench_come_from_its_meas_results(tmp_path):
    sample_run(tmp_path, "servo_offset", "run.log", [f"residual_uv = {value} from= 1e-4 to= 3e-4\n" for value in (10, 40, -20)])
    values = [("servo_residual_offset", "tt, 3sigma of 3 samples", 100.0), ("servo_residual_offset", "tt, 3sigma of 3 samples", -80.0)]
    samples, _ = plots.sample_figures(tmp_path, "servo_residual_offset", ROWS, BENCHES, values)
    assert samples == pytest.approx([10, 40, -20])


def test_samples_refuse_another_statistic(tmp_path):
    sample_run(tmp_path, "poles", "post.log", ["mismatch_pct = 0.1\n", "mismatch_pct = 0.4\n", "mismatch_pct = -0.2\n"])
    # sigma halved
    values = [("pole_zero_match", "tt, 3sigma of 3 samples", 0.55), ("pole_zero_match", "tt, 3sigma of 3 samples", -0.35)]
    with pytest.raises(BenchError):
        plots.sample_figures(tmp_path, "pole_zero_match", ROWS, BENCHES, values)


def test_samples_refuse_a_gap_or_a_wrong_count(tmp_path):
    sample_run(tmp_path, "poles", "post.log", ["mismatch_pct = 0.1\n", "mismatch_pct = 0.4\n", "mismatch_pct = -0.2\n"])
    values = [("pole_zero_match", "tt, 3sigma of 3 samples", 1.0), ("pole_zero_match", "tt, 3sigma of 3 samples", -0.8)]
    (tmp_path / "poles" / "tt_sample_2" / "post.log").unlink()
    with pytest.raises(BenchError):
        plots.sample_figures(tmp_path, "pole_zero_match", ROWS, BENCHES, values)
    (tmp_path / "poles" / "tt_sample_2").rename(tmp_path / "poles" / "tt_sample_4")
    with pytest.raises(BenchError):
        plots.sample_figures(tmp_path, "pole_zero_match", ROWS, BENCHES, values)
    values = [(row, "tt, 3sigma of 30 samples", value) for row, _, value in values]
    with pytest.raises(BenchError):
        plots.sample_figures(tmp_path, "pole_zero_match", ROWS, BENCHES, values)


# ----------------------------------------------------------------------------
# Supply rejection sweep
# ----------------------------------------------------------------------------
def rejection_run(folder, vdd_crossed, vdd_straight, printed=None):
    folder.mkdir(parents=True, exist_ok=True)
    emf = np.full(SWEEP.size, 100.0)
    for phase, vdd in (("crossed", vdd_crossed), ("straight", vdd_straight)):
        np.savetxt(folder / f"rejection_{phase}", np.column_stack([SWEEP, emf, vdd]))
    if printed is None:
        printed = {}
        for phase, vdd in (("crossed", vdd_crossed), ("straight", vdd_straight)):
            for name, freq in (("1k", 1e3), ("10k", 1e4), ("100k", 1e5)):
                printed[f"rejection_{phase}_{name}_db"] = 20 * np.log10(100 / vdd[np.argmin(abs(SWEEP - freq))])
    (folder / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in printed.items()))
    return folder


def test_rejection_takes_worse_phase_in_either_order(tmp_path):
    # crossed 120 dB below 1 kHz and 140 dB above; straight the other way round
    low = SWEEP < 1e3
    first = np.where(low, 1e-4, 1e-5)
    second = np.where(low, 1e-5, 1e-4)
    freq, rejection = plots.rejection_sweep(rejection_run(tmp_path / "a", first, second))
    assert freq == pytest.approx(SWEEP)
    assert rejection == pytest.approx(np.full(SWEEP.size, 120.0))
    _, rejection = plots.rejection_sweep(rejection_run(tmp_path / "b", second, first))
    assert rejection == pytest.approx(np.full(SWEEP.size, 120.0))


def test_rejection_refuses_a_sweep_unlike_the_printed_figures(tmp_path):
    vdd = np.full(SWEEP.size, 1e-4)
    printed = {f"rejection_{phase}_{name}_db": 120.0 for phase in ("crossed", "straight") for name in ("1k", "10k", "100k")}
    printed["rejection_straight_10k_db"] = 114.0
    with pytest.raises(BenchError):
        plots.rejection_sweep(rejection_run(tmp_path, vdd, vdd, printed))


def test_rejection_refuses_a_missing_phase(tmp_path):
    vdd = np.full(SWEEP.size, 1e-4)
    folder = rejection_run(tmp_path, vdd, vdd)
    (folder / "rejection_straight").unlink()
    with pytest.raises(BenchError):
        plots.rejection_sweep(folder)


def test_frequency_names():
    assert plots.frequency("1k") == 1e3
    assert plots.frequency("100k") == 1e5
    assert plots.frequency("2meg") == 2e6
    with pytest.raises(BenchError):
        plots.frequency("fast")


# ----------------------------------------------------------------------------
# Channel response
# ----------------------------------------------------------------------------
def channel_run(folder, gain_ac):
    folder.mkdir(parents=True, exist_ok=True)
    # integrator, 100 at 1 kHz
    response = 1e5 / (1j * SWEEP)
    np.savetxt(folder / "channel_response", np.column_stack([SWEEP, response.real, response.imag]))
    (folder / "channel_ac.log").write_text(f"out_op = 1e-4\ngain_ac = {gain_ac:.10e}\n")
    return folder


def test_channel_response_is_the_magnitude(tmp_path):
    curve = plots.channel_response(channel_run(tmp_path, 5.0), "tt")
    assert curve.label == "tt"
    assert curve.magnitude[20] == pytest.approx(100.0)
    assert curve.magnitude[-1] == pytest.approx(0.1)


def test_channel_response_refuses_another_printed_gain(tmp_path):
    with pytest.raises(BenchError):
        plots.channel_response(channel_run(tmp_path, 10.0), "tt")


def test_extra_curves_are_drawn():
    curve = plots.Curve("tt", SWEEP, 1e5 / SWEEP)
    model = plots.Curve("model tt", SWEEP, 2e5 / SWEEP, {"linestyle": "--"})
    figure = plots.response_figure([curve], extra=[model])
    lines = figure.axes[0].get_lines()
    assert [line.get_label() for line in lines] == ["tt", "model tt"]
    assert lines[1].get_ydata()[0] - lines[0].get_ydata()[0] == pytest.approx(6.02, abs=0.01)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def test_command_fails_without_a_run_and_writes_nothing(tmp_path):
    with pytest.raises(SystemExit) as exit:
        plots.main([str(tmp_path / "none"), "--out", str(tmp_path / "plots")])
    assert exit.value.code == 1
    assert not (tmp_path / "plots").exists()


def test_command_fails_on_a_partial_run_and_writes_nothing(tmp_path):
    vdd = np.full(SWEEP.size, 1e-4)
    for corner in plots.CORNERS:
        rejection_run(tmp_path / "run" / "spec" / "supply_rejection" / corner, vdd, vdd)
    with pytest.raises(SystemExit) as exit:
        plots.main([str(tmp_path / "run"), "--out", str(tmp_path / "plots")])
    assert exit.value.code == 1
    assert not (tmp_path / "plots").exists()


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def write_step(folder, printed_mv, sign=1):
    """A 2 A square rail current from 0, and an output that decays after each edge."""
    time = np.linspace(0, 1e-3, 2001)
    rail = np.where((time >= 11e-6) & (time < 511e-6), 2.0, 0.0)
    out = sign * 30e-3 * (np.exp(-(time - 11e-6) / 80e-6) * (time >= 11e-6) * (time < 510e-6)
                          - np.exp(-(time - 511e-6) / 80e-6) * (time >= 511e-6))
    np.savetxt(folder / "model_step", np.column_stack([time, rail, out]))
    (folder / "command.log").write_text(f"fhp_hz = 13.4\nstep_peak_mv = {printed_mv}\n")


def test_model_step_centres_the_rail_current(tmp_path):
    write_step(tmp_path, 30.0)
    time, current, out = plots.model_step(tmp_path)
    assert current.max() == pytest.approx(1.0) and current.min() == pytest.approx(-1.0)
    assert current[np.searchsorted(time, 300e-6)] > 0 > current[np.searchsorted(time, 800e-6)]
    assert np.max(np.abs(out)) == pytest.approx(30e-3, rel=1e-3)


def test_model_step_holds_the_printed_peak(tmp_path):
    write_step(tmp_path, 15.0)
    with pytest.raises(BenchError):
        plots.model_step(tmp_path)


def test_model_step_refuses_missing_and_garbled_data(tmp_path):
    with pytest.raises(BenchError):
        plots.model_step(tmp_path)
    write_step(tmp_path, 30.0)
    (tmp_path / "model_step").write_text("0 1\n1 nan\n")
    with pytest.raises(BenchError):
        plots.model_step(tmp_path)


def test_model_response_keeps_the_plotted_band(tmp_path):
    freq = np.logspace(-5, 5, 41)
    np.savetxt(tmp_path / "model_ac.data", np.column_stack([freq, 3 * np.ones_like(freq), 4 * np.ones_like(freq)]))
    curve = plots.model_response(tmp_path, "tt")
    assert curve.freq[0] >= plots.MODEL_LEAST_HZ
    assert np.allclose(curve.magnitude, 5.0)
    (tmp_path / "model_ac.data").write_text("garbled\n")
    with pytest.raises((BenchError, ValueError)):
        plots.model_response(tmp_path, "tt")
