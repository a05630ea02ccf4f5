# ----------------------------------------------------------------------------
# model.py  Verilog-A channel model against the transistor channel
# ----------------------------------------------------------------------------
import math
import os

import numpy as np

from aros import logvalues, measure, spicerun
from aros.logvalues import BenchError

BENCHES = spicerun.ROOT / "benches"

# Temperatures of the drift figure, by the tags that the decks print
DRIFT = {"cold": -40.0, "room": 25.0, "hot": 125.0}
TAGS = ("corner", *DRIFT)

PASSIVES = ("r1p", "r1n", "c1p", "c1n", "r2p", "r2n", "r3p", "r3n", "c3p", "c3n", "r4p", "r4n",
            "rs_ap", "rs_an", "rs_bn", "rs_bp", "rfb_p", "rfb_n", "cint_p", "cint_n")
SERVO_WINDOWS = ("input_high", "output_high", "current_a_high", "current_b_high",
                 "input_low", "output_low", "current_a_low", "current_b_low")

# Bands: one pole holds up to 200 kHz for both amplifiers; the high-pass fit
# reaches below the servo's zero near 1 mHz
AMPLIFIER_BAND = (1.0, 200e3)
CROSSOVER_BAND = (200.0, 20e3)
HIGHPASS_BAND = (1e-5, 20e3)
GAIN_BAND = (5e3, 50e3)

# The model is linear, so its response holds no offset; model_offset sets these
NO_OFFSETS = {"a1_offset": 0.0, "a2_offset": 0.0, "servo_residual": 0.0, "ina_current": 0.0, "inb_current": 0.0}


def corner_temp():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is not set: run this through the sign-off tool") from None


# ----------------------------------------------------------------------------
# Parameters from the block runs
# ----------------------------------------------------------------------------
def passives(log, tags=TAGS):
    """Resistors and capacitors per temperature tag; every one must be positive."""
    values = logvalues.read(log, [f"{name}_{tag}" for tag in tags for name in PASSIVES])
    bad = [name for name, value in values.items() if not (math.isfinite(value) and value > 0)]
    if bad:
        raise BenchError(f"passives read non-positive: {', '.join(bad)}")
    return {tag: {name: values[f"{name}_{tag}"] for name in PASSIVES} for tag in tags}


def amplifiers(data):
    """A1's and A2's DC gain and gain-bandwidth from the chain's input and output pairs."""
    freq = data[:, 0]
    a1 = (data[:, 3] + 1j * data[:, 4]) / (data[:, 1] + 1j * data[:, 2])
    a2 = (data[:, 7] + 1j * data[:, 8]) / (data[:, 5] + 1j * data[:, 6])
    a1_gain, a1_unity = measure.single_pole(freq, a1, AMPLIFIER_BAND)
    a2_gain, a2_unity = measure.single_pole(freq, a2, AMPLIFIER_BAND)
    return {"a1_gain": a1_gain, "a1_unity": a1_unity, "a2_gain": a2_gain, "a2_unity": a2_unity}


def servo(values):
    """Averaged gain and differential input conductance of the chopped servo amplifier.

    Both come from the step between the two windows, so that the residual
    offset and the pumped currents drop out. The currents run into ina and
    into inb; half their difference is the differential input current.
    """
    def current(window):
        return (values[f"current_a_{window}"] - values[f"current_b_{window}"]) / 2

    step_in = values["input_low"] - values["input_high"]
    step_out = values["output_low"] - values["output_high"]
    step_current = current("low") - current("high")
    if not all(map(math.isfinite, (step_in, step_out, step_current))) or step_in == 0 or step_out == 0:
        raise BenchError("servo windows show no step")
    gain = -step_out / step_in
    if gain <= 0:
        raise BenchError(f"servo amplifier does not invert its input (gain {gain:.3g})")
    return {"servo_gain": gain, "servo_input_g": step_current / step_in}


def block_parameters(folder, servo_params=None, drift=True):
    """Every model parameter except the offsets, per temperature tag.

    The servo's averaged gain comes from one chopped run at the corner; it
    sets the channel below a few hertz and leaves the drift band alone.
    servo_params go to that run's deck. Without drift only the corner's own
    temperature is run.
    """
    tags = TAGS if drift else TAGS[:1]
    passes = None if drift else {"drift": 0}
    table = passives(spicerun.run(BENCHES / "model_passives.sp", "model_passives", passes), tags)
    spicerun.run(BENCHES / "model_gain.sp", "model_gain", passes)
    for tag in tags:
        table[tag] |= amplifiers(logvalues.read_table(folder / f"model_gain_{tag}", 9))
    chopped = servo(logvalues.read(spicerun.run(BENCHES / "model_servo.sp", "model_servo", servo_params), SERVO_WINDOWS))
    for tag in tags:
        table[tag] |= chopped
    return table


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def response(folder, params, celsius, name):
    """The model's complex response from the coil EMF at the coil temperature given."""
    log = spicerun.run(BENCHES / "model_ac.sp", name, params | {"celsius": celsius})
    data = logvalues.read_table(folder / "model_ac", 3)
    (folder / "model_ac").replace(folder / f"{name}.data")
    return log, data[:, 0], data[:, 1] + 1j * data[:, 2]


def expected_corners(params):
    """fz, fhp and fx from the design equations, as the fit's starting point."""
    r1 = (params["r1p"] + params["r1n"]) / 2
    rfb = (params["rfb_p"] + params["rfb_n"]) / 2
    rs = (params["rs_ap"] + params["rs_an"] + params["rs_bn"] + params["rs_bp"]) / 4
    cint = (params["cint_p"] + params["cint_n"]) / 2
    fhp = r1 / (2 * math.pi * rfb * rs * cint)
    loading = 1 / (1 + max(params["servo_input_g"], 0) * rs)
    loop = params["servo_gain"] * loading / 2 * r1 / rfb
    fx = 1 / (2 * math.pi * (params["r4p"] + params["r3p"]) * params["c3p"])
    return fhp / (1 + loop), fhp, fx


def figures(table, model, channel, drift):
    """Figures from the parameters, the model's and the transistors' responses and the drift runs."""
    corner = table["corner"]
    freq, values = model
    fhp, loop = measure.highpass_corner(freq, values, HIGHPASS_BAND, expected_corners(corner))
    guess = expected_corners(corner)[2]
    fx_model = measure.crossover_hz(freq, values, CROSSOVER_BAND, guess)
    fx_channel = measure.crossover_hz(*channel, CROSSOVER_BAND, guess)
    band = measure.band_gain_error_pct(freq, values, *channel, GAIN_BAND)
    drift_freq, by_tag = drift
    changes = measure.gain_drift_pct(drift_freq, [by_tag["cold"], by_tag["hot"]], by_tag["room"], GAIN_BAND)
    return [
        ("fhp_hz", fhp),
        ("fx_error_pct", 100 * (fx_model / fx_channel - 1)),
        ("band_gain_error_pct", band),
        ("gain_drift_pct", changes),
        ("fx_model_hz", fx_model),
        ("fx_channel_hz", fx_channel),
        ("servo_loop_gain_db", 20 * math.log10(loop)),
        ("servo_gain_db", 20 * math.log10(corner["servo_gain"])),
        ("servo_input_ns", 1e9 * corner["servo_input_g"]),
        ("a1_gain_db", 20 * math.log10(corner["a1_gain"])),
        ("a1_unity_mhz", corner["a1_unity"] / 1e6),
        ("a2_gain_db", 20 * math.log10(corner["a2_gain"])),
        ("a2_unity_mhz", corner["a2_unity"] / 1e6),
    ]


def run(folder):
    table = {tag: params | NO_OFFSETS for tag, params in block_parameters(folder).items()}
    _, *model = response(folder, table["corner"], corner_temp(), "model_ac")
    drift = {}
    for tag, celsius in DRIFT.items():
        _, drift_freq, drift[tag] = response(folder, table[tag], celsius, f"model_ac_{tag}")
    spicerun.run(BENCHES / "model_channel.sp", "model_channel")
    data = logvalues.read_table(folder / "model_channel", 3)
    channel = (data[:, 0], data[:, 1] + 1j * data[:, 2])
    results = figures(table, tuple(model), channel, (drift_freq, drift))

    # Square rail current for the datasheet, no row
    spicerun.run(BENCHES / "model_step.sp", "model_step", table["corner"] | {"celsius": corner_temp()})
    step = logvalues.read_table(folder / "model_step", 3)
    return results + [("step_peak_mv", 1e3 * float(np.max(np.abs(step[:, 2]))))]


if __name__ == "__main__":
    logvalues.main(run)
