# ----------------------------------------------------------------------------
# offset.py  offset bench figures from its operating points
# ----------------------------------------------------------------------------
import math
import os

from aros import budget, logvalues, measure
from aros.logvalues import BenchError

TEST_OFFSET = 10e-3
A1_OFFSET_3SIGMA = 5e-3
OUTPUT_LIMIT = 0.5
PARKED_LIMIT = 20e-3
VREF = 0.70
PHASES = ("crossed", "straight")


def corner():
    return budget.named_corner(os.environ.get("SIGNOFF_CORNER", ""))


def phase_suppression(open_gain, zero, ten):
    """Signed suppression of one phase, no better than the residual left at either operating point.

    The shift from 0 to 10 mV is the figure, signed so that a positive loop reads negative. A channel
    that latches shows almost no shift, so the residual output against the open-loop output also
    bounds the figure, and a latched or clipped operating point fails the row.
    """
    signed = measure.suppression_db(open_gain, TEST_OFFSET, ten - zero)
    residual = max(abs(zero), abs(ten))
    return min(signed, 20 * math.log10(abs(open_gain * TEST_OFFSET) / residual))


def parked(values):
    """Larger distance of the two servo outputs from vref with the servo parked and the test offset applied."""
    distance = max(abs(values["park_p"]), abs(values["park_n"]))
    if not math.isfinite(distance):
        raise BenchError("the parked servo outputs are not finite")
    if distance > PARKED_LIMIT:
        raise BenchError(f"parked servo output is {1e3 * distance:.1f} mV from vref, over {1e3 * PARKED_LIMIT:.0f} mV")
    return distance


def figures(values, where):
    if abs(values["out_open"]) > OUTPUT_LIMIT:
        raise BenchError(f"the open-loop operating point has {values['out_open']:.3f} V across the outputs, over {OUTPUT_LIMIT} V")
    parked_v = parked(values)

    suppression = measure.worst(
        phase_suppression(values["a_open"], values[f"out_zero_{phase}"], values[f"out_ten_{phase}"]) for phase in PHASES)

    # Servo swing for the test offset, measured, plus A1's own from the design equations
    per_side = max(abs(values[f"int_{side}_{phase}"]) for side in "pn" for phase in PHASES)
    need = per_side + budget.servo_swing_a1(budget.at_corner(budget.Design(), where), A1_OFFSET_3SIGMA)
    margin = min(VREF - need, values["vd"] - VREF - need)
    return [("suppression_db", suppression), ("servo_swing_v", need), ("servo_margin_v", margin),
            ("parked_mv", 1e3 * parked_v)]


def run(folder):
    names = ["a_open", "out_open", "vd", "park_p", "park_n"]
    names += [f"{kind}_{phase}" for phase in PHASES
              for kind in ("out_zero", "out_ten", "int_p", "int_n")]
    return figures(logvalues.read(folder / "run.log", names), corner())


if __name__ == "__main__":
    logvalues.main(run)
