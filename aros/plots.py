# ----------------------------------------------------------------------------
# plots.py  datasheet curves from a sign-off run's own data
# ----------------------------------------------------------------------------
import argparse
import csv
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from aros import channel, logvalues, spicerun, supply_rejection
from aros.logvalues import BenchError

CONFIG = spicerun.ROOT / "signoff" / "aros.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 4.0)
DPI = 100
LEAST_POINTS = 10

# Agreement between a sweep and the figures printed by the same run
REJECTION_TOLERANCE_DB = 0.01
PEAK_TOLERANCE = 0.01

# Datasheet window of the model's square-current run
STEP_WINDOW = (1.0e-3, 2.0e-3)
MODEL_LEAST_HZ = 0.1
GAIN_TOLERANCE = 0.005
STATISTIC_TOLERANCE = 1e-6

STATISTIC = re.compile(r"^(\w+), 3sigma of (\d+) samples$")
UNITS = {"uV": "µV"}


@dataclass
class Curve:
    label: str
    freq: np.ndarray
    magnitude: np.ndarray
    style: dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def load_config(path=CONFIG):
    """Spec rows and benches by name, from a configuration and the files it includes."""
    rows, benches = {}, {}
    pending = [Path(path)]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise BenchError(f"no configuration at {path}")
        data = tomllib.loads(path.read_text())
        rows |= {row["name"]: row for row in data.get("spec", [])}
        benches |= {bench["name"]: bench for bench in data.get("bench", [])}
        include = data.get("include", [])
        pending += [spicerun.ROOT / name for name in ([include] if isinstance(include, str) else include)]
    return rows, benches


def spec_row(rows, name):
    if name not in rows:
        raise BenchError(f"the configuration has no row {name}")
    return rows[name]


def log_figure(path, name):
    """The last value printed under name, as a plain print or a meas result."""
    return logvalues.read(path, [name])[name]


def read_sweep(path, columns):
    """A wrdata sweep: finite numbers, frequency rising from above zero in the first column."""
    path = Path(path)
    if path.is_file() and not path.read_text(errors="replace").strip():
        raise BenchError(f"{path} is empty")
    try:
        data = logvalues.read_table(path, columns)
    except ValueError as error:
        raise BenchError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[0] < LEAST_POINTS:
        raise BenchError(f"{path} holds {data.shape[0]} points, fewer than {LEAST_POINTS}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds nan or inf")
    if data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path} has no rising positive frequency in its first column")
    return data


def read_values(path):
    """Rows of the sign-off's values.csv as (row, where, value)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no values at {path}")
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise BenchError(f"{path} has no row, where and value columns")
        try:
            return [(line["row"], line["where"], float(line["value"])) for line in reader]
        except (TypeError, ValueError) as error:
            raise BenchError(f"{path} holds a value that is not a number: {error}") from None


def statistic_band(values, name):
    """Corner, sample count and the ends mean - 3 sigma and mean + 3 sigma written for a statistic row."""
    found = [(STATISTIC.match(where), value) for row, where, value in values if row == name]
    if len(found) != 2 or not all(match for match, _ in found) or found[0][0].groups() != found[1][0].groups():
        raise BenchError(f"values.csv holds no pair of 3-sigma ends for {name}")
    corner, count = found[0][0][1], int(found[0][0][2])
    return corner, count, (min(found[0][1], found[1][1]), max(found[0][1], found[1][1]))


def three_sigma(values):
    mean, sigma = np.mean(values), np.std(values, ddof=1)
    return mean - 3 * sigma, mean + 3 * sigma


def sample_figures(spec, name, rows, benches, values):
    """The row's figure in every sample folder, checked against the statistic the sign-off wrote."""
    row = spec_row(rows, name)
    bench, figure = row["figure"].split(".", 1)
    if bench not in benches:
        raise BenchError(f"the configuration has no bench {bench}")
    log = "post.log" if "post" in benches[bench] else "run.log"
    corner, count, band = statistic_band(values, name)
    if count != row.get("samples"):
        raise BenchError(f"values.csv counts {count} samples for {name}, the row asks for {row.get('samples')}")

    folders = {}
    for path in (spec / bench).glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{corner}_sample_(\d+)", path.name)
        if match and path.is_dir():
            folders[int(match[1])] = path
    if sorted(folders) != list(range(1, count + 1)):
        raise BenchError(f"{spec / bench} holds samples {sorted(folders)}, not 1 to {count}")
    samples = np.array([log_figure(folders[number] / log, figure) for number in range(1, count + 1)])

    ends = three_sigma(samples)
    if not np.allclose(ends, band, rtol=STATISTIC_TOLERANCE, atol=0):
        raise BenchError(f"{name}: the samples give {ends[0]:.6g} to {ends[1]:.6g}, values.csv holds {band[0]:.6g} to {band[1]:.6g}")
    return samples, band


def frequency(name):
    """A frequency written as in the bench's figure names (100k)."""
    scale = {"k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"(\d+)(k|meg)?", name)
    if not match:
        raise BenchError(f"no frequency in {name}")
    return float(match[1]) * scale.get(match[2], 1.0)


def rejection_sweep(folder):
    """Frequency and the worse phase's input-referred rejection in dB, held against the run's own figures."""
    folder = Path(folder)
    printed = logvalues.read(folder / "post.log", [f"rejection_{phase}_{name}_db" for phase in supply_rejection.PHASES
                                                   for name in supply_rejection.FREQUENCIES])
    freq, phases = None, []
    for phase in supply_rejection.PHASES:
        data = read_sweep(folder / f"rejection_{phase}", 3)
        if freq is None:
            freq = data[:, 0]
        elif data.shape[0] != freq.size or not np.allclose(data[:, 0], freq, rtol=1e-9):
            raise BenchError(f"{folder}: the two phases were swept at different frequencies")
        rejection = np.array([supply_rejection.rejection_db(emf, vdd) for emf, vdd in data[:, 1:]])

        for name in supply_rejection.FREQUENCIES:
            at = np.flatnonzero(np.isclose(freq, frequency(name), rtol=1e-6))
            if at.size != 1:
                raise BenchError(f"{folder / f'rejection_{phase}'} has no point at {name}Hz")
            figure = printed[f"rejection_{phase}_{name}_db"]
            if abs(rejection[at[0]] - figure) > REJECTION_TOLERANCE_DB:
                raise BenchError(f"{folder}: the {phase} sweep gives {rejection[at[0]]:.3f} dB at {name}Hz, the bench printed {figure:.3f} dB")
        phases.append(rejection)
    return freq, np.min(phases, axis=0)


def channel_response(folder, label):
    """The channel's gain from coil EMF to differential output, held against the printed 20 kHz gain."""
    folder = Path(folder)
    printed = logvalues.read(folder / "channel_ac.log", ["gain_ac"])["gain_ac"]
    data = read_sweep(folder / "channel_response", 3)
    freq, gain = data[:, 0], np.hypot(data[:, 1], data[:, 2])
    if not freq[0] <= channel.TONE <= freq[-1] or np.any(gain <= 0):
        raise BenchError(f"{folder / 'channel_response'} does not reach {channel.TONE:g} Hz with a gain above zero")
    at_tone = np.exp(np.interp(np.log(channel.TONE), np.log(freq), np.log(gain)))
    if abs(at_tone / printed - 1) > GAIN_TOLERANCE:
        raise BenchError(f"{folder}: the sweep gives {at_tone:.5g} at {channel.TONE:g} Hz, the bench printed {printed:.5g}")
    return Curve(label, freq, gain)


def model_response(folder, label):
    """The model's gain from coil EMF at the corner, from the model bench's own AC run."""
    data = read_sweep(Path(folder) / "model_ac.data", 3)
    keep = data[:, 0] >= MODEL_LEAST_HZ
    return Curve(label, data[keep, 0], np.hypot(data[keep, 1], data[keep, 2]))


def model_step(folder):
    """Time, rail current about its middle and output of the model's square-current run.

    The output is held against the peak that the same run printed.
    """
    folder = Path(folder)
    printed = log_figure(folder / "command.log", "step_peak_mv")
    path = folder / "model_step"
    data = logvalues.read_table(path, 3)
    time, rail, out = data[:, 0], data[:, 1], data[:, 2]
    if time.size < LEAST_POINTS or not np.all(np.isfinite(data)) or np.any(np.diff(time) <= 0):
        raise BenchError(f"{path} is not a rising time sweep of finite numbers")
    peak = 1e3 * np.max(np.abs(out))
    if abs(peak / printed - 1) > PEAK_TOLERANCE:
        raise BenchError(f"{path}: the data peak at {peak:.4g} mV, the bench printed {printed:.4g} mV")
    return time, rail - (rail.max() + rail.min()) / 2, out


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def new_axes(xlabel, ylabel):
    figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", color="0.9", linewidth=0.6)
    return figure, axes


def rejection_figure(sweeps, limit_db):
    figure, axes = new_axes("Frequency (Hz)", "Input-referred supply rejection (dB)")
    judged = [frequency(name) for name in supply_rejection.FREQUENCIES]
    axes.axvspan(min(judged), max(judged), color="0.94", zorder=0, label="band judged by the row")
    for corner, (freq, rejection) in sweeps.items():
        axes.semilogx(freq, rejection, color=COLOURS.get(corner), label=corner)
    axes.axhline(limit_db, color="black", linestyle="--", linewidth=1, label=f"limit {limit_db:g} dB")
    axes.legend(fontsize=8)
    return figure


def samples_figure(samples, band, limits, unit, ylabel):
    unit = UNITS.get(unit, unit)
    figure, axes = new_axes("Mismatch sample, sorted", f"{ylabel} ({unit})")
    rank = np.arange(1, samples.size + 1)
    axes.plot(rank, np.sort(samples), "o", color="tab:blue", markersize=4, label=f"{samples.size} samples")

    worst = max(abs(band[0]), abs(band[1]))
    axes.axhline(band[0], color="tab:orange", linestyle=":", linewidth=1.2, label=f"mean ± 3σ, |mean| + 3σ = {worst:.3g} {unit}")
    axes.axhline(band[1], color="tab:orange", linestyle=":", linewidth=1.2)

    if limits[0] == -limits[1]:
        label = f"limit ±{limits[1]:g} {unit}"
    else:
        label = f"limits {limits[0]:g} and {limits[1]:g} {unit}"
    axes.axhline(limits[0], color="black", linestyle="--", linewidth=1, label=label)
    axes.axhline(limits[1], color="black", linestyle="--", linewidth=1)
    span = max(abs(limit) for limit in limits)
    axes.set_ylim(-1.25 * span, 1.25 * span)
    axes.set_xlim(0, samples.size + 1)
    axes.legend(fontsize=8, loc="upper left")
    return figure


def response_figure(curves, extra=()):
    """Gain curves in dB; extra curves, such as a model's, are drawn over the transistor ones."""
    figure, axes = new_axes("Frequency (Hz)", "Gain, differential output over coil EMF (dB)")
    for curve in [*curves, *extra]:
        style = {"color": COLOURS.get(curve.label)} | curve.style
        axes.semilogx(curve.freq, 20 * np.log10(curve.magnitude), label=curve.label, **style)
    axes.legend(fontsize=8)
    return figure


# ----------------------------------------------------------------------------
# Datasheet set
# ----------------------------------------------------------------------------
@dataclass
class Run:
    folder: Path
    rows: dict
    benches: dict

    @property
    def spec(self):
        return self.folder / "spec"

    def values(self):
        return read_values(self.spec / "values.csv")


def plot_supply_rejection(run):
    sweeps = {corner: rejection_sweep(run.spec / "supply_rejection" / corner) for corner in CORNERS}
    return rejection_figure(sweeps, spec_row(run.rows, "supply_rejection")["min"])


def plot_pole_zero_match(run):
    row = spec_row(run.rows, "pole_zero_match")
    samples, band = sample_figures(run.spec, "pole_zero_match", run.rows, run.benches, run.values())
    return samples_figure(samples, band, (row["min"], row["max"]), row["unit"], "fz2 against fp1")


def plot_servo_residual_offset(run):
    row = spec_row(run.rows, "servo_residual_offset")
    samples, band = sample_figures(run.spec, "servo_residual_offset", run.rows, run.benches, run.values())
    return samples_figure(samples, band, (row["min"], row["max"]), row["unit"], "Servo residual offset")


def plot_channel_response(run):
    models = [model_response(run.spec / "model" / corner, corner) for corner in CORNERS]
    for curve in models:
        curve.style = {"color": COLOURS[curve.label], "linestyle": "--", "linewidth": 1.0}
        curve.label = f"{curve.label}, model"
    return response_figure([channel_response(run.spec / "channel" / corner, corner) for corner in CORNERS], models)


def plot_model_step(run):
    time, current, out = model_step(run.spec / "model" / "tt")
    keep = (time >= STEP_WINDOW[0]) & (time <= STEP_WINDOW[1])
    figure, axes = new_axes("Time (ms)", "Differential output (mV)")
    axes.plot(1e3 * time[keep], 1e3 * out[keep], color="tab:blue", label="output, model at tt")
    rail = axes.twinx()
    rail.plot(1e3 * time[keep], current[keep], color="0.5", linestyle="--", linewidth=1.0, label="rail current")
    rail.set_ylabel("Rail current (A)")
    lines = axes.get_legend_handles_labels()
    more = rail.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], fontsize=8, loc="upper right")
    return figure


FIGURES = {
    "supply_rejection.png": plot_supply_rejection,
    "pole_zero_match.png": plot_pole_zero_match,
    "servo_residual_offset.png": plot_servo_residual_offset,
    "channel_response.png": plot_channel_response,
    "model_step.png": plot_model_step,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aros.plots")
    parser.add_argument("run", type=Path, help="sign-off output folder, such as build/signoff/aros")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--config", type=Path, default=CONFIG)
    args = parser.parse_args(argv)

    # Every figure is drawn before any is written, so that a failure leaves the old set whole
    try:
        if not (args.run / "spec").is_dir():
            raise BenchError(f"no sign-off run at {args.run} (its spec folder is missing)")
        run = Run(args.run, *load_config(args.config))
        figures = {name: plot(run) for name, plot in FIGURES.items()}
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    args.out.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        figure.savefig(args.out / name, dpi=DPI, metadata={"Software": "aros.plots (make plots)", "Source": str(args.run)})
        print(f"{args.out / name}: {(args.out / name).stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    main()
