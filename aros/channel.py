# ----------------------------------------------------------------------------
# channel.py  channel bench figures: gain error and servo equilibrium
# ----------------------------------------------------------------------------
import os

from aros import budget, logvalues, measure, spicerun
from aros.logvalues import BenchError

TONE = 20e3
EMF_AMPLITUDE = 10e-3
TEST_OFFSET = 10e-3
# The 2 kHz low-pass's start-up transient leaves about 0.02 % in the
# amplitude after 0.1 ms
WINDOW_START = 0.1e-3
PERIODS = 8
BALANCE_LIMIT = 0.2
SERVO_TOLERANCE = 0.05
BENCHES = spicerun.ROOT / "benches"


def corner():
    return budget.named_corner(os.environ.get("SIGNOFF_CORNER", ""))


def equilibrium(values, where):
    """Fail unless the operating point sits at the servo's equilibrium for the test offset."""
    if abs(values["out_op"]) > BALANCE_LIMIT:
        raise BenchError(f"operating point is {values['out_op']:.3f} V from balance")
    need = budget.servo_swing_test(budget.at_corner(budget.Design(), where), TEST_OFFSET)
    error = abs(values["int_op"]) / need - 1
    if abs(error) > SERVO_TOLERANCE:
        raise BenchError(f"Vint is {abs(values['int_op']):.4f} V per side against {need:.4f} V needed, {100 * error:+.1f} %")
    return error


def gain_error_pct(time, out_diff, gain_ac):
    amplitude, _, _ = measure.tone(time, out_diff, TONE, WINDOW_START, PERIODS)
    return 100 * (amplitude / EMF_AMPLITUDE / gain_ac - 1)


def run(folder):
    values = logvalues.read(spicerun.run(BENCHES / "channel_ac.sp", "channel_ac"), ["out_op", "int_op", "gain_ac"])
    servo_error = equilibrium(values, corner())
    spicerun.run(BENCHES / "channel_tran.sp", "channel_tran")
    data = logvalues.read_table(folder / "channel_tran", 2)
    return [("gain_error_pct", gain_error_pct(data[:, 0], data[:, 1], values["gain_ac"])),
            ("servo_equilibrium_pct", 100 * servo_error)]


if __name__ == "__main__":
    logvalues.main(run)
