# ----------------------------------------------------------------------------
# model_offset.py  output offset of the model fed with measured offsets
# ----------------------------------------------------------------------------
from aros import logvalues, model, spicerun

STAGE = ("a1_offset_mv", "a2_offset_mv")
SERVO = ("residual_uv", "ina_current_pa", "inb_current_pa")

# The chopped step run resolves the servo amplifier's input to about 1 uV,
# and with mismatch its residual moves by as much over the output swing, which
# gave one sample a gain of the wrong sign. The averaged gain is therefore
# taken with the mismatch switched off; the offsets and currents keep it.
NOMINAL_SERVO = {"MC_MM_SWITCH": 0}

# Two chopper periods a window in place of the benches' twenty and three.
# With windows on the chopper edges the period averages agree within 1 nV
# and 0.01 pA, and the output offset moves by 0.1 mV only for about 0.7 uV
# of residual or 0.07 pA of input current.
SHORT_WINDOWS = {"periods": 2}


def offsets(stage, servo):
    """Model parameters in volts and amperes from the stage and servo offset benches."""
    return {"a1_offset": stage["a1_offset_mv"] * 1e-3, "a2_offset": stage["a2_offset_mv"] * 1e-3,
            "servo_residual": servo["residual_uv"] * 1e-6,
            "ina_current": servo["ina_current_pa"] * 1e-12, "inb_current": servo["inb_current_pa"] * 1e-12}


def run(folder):
    stage = logvalues.read(spicerun.run(model.BENCHES / "stage_offset.sp", "stage_offset"), STAGE)
    servo = logvalues.read(spicerun.run(model.BENCHES / "servo_offset.sp", "servo_offset", SHORT_WINDOWS), SERVO)
    params = model.block_parameters(folder, NOMINAL_SERVO | SHORT_WINDOWS, drift=False)["corner"] | offsets(stage, servo)
    log, _, _ = model.response(folder, params, model.corner_temp(), "model_ac")
    output = logvalues.read(log, ["output_offset_mv"])["output_offset_mv"]
    return [("output_offset_mv", output), *stage.items(), *servo.items()]


if __name__ == "__main__":
    logvalues.main(run)
