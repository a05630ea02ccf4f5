# ----------------------------------------------------------------------------
# poles.py  fp1 and fz2 from the channel's small-signal response
# ----------------------------------------------------------------------------
import math
import os

from aros import budget, logvalues, measure
from aros.logvalues import BenchError

# Fit band: above the servo corner, below A2's closed-loop poles
BAND = (10e3, 1e6)

# The specification takes the match with the coil at 25 C
COIL_TEMP = 25.0
COIL_TOLERANCE = 1e-4


def coil_held(resistance):
    """Fail unless the coil resistor reads its 25 C value, whatever the corner's temperature."""
    expected = budget.coil_resistance(budget.Design(), COIL_TEMP)
    if not math.isfinite(resistance) or abs(resistance / expected - 1) > COIL_TOLERANCE:
        raise BenchError(f"coil resistor reads {resistance:g} ohm, not its 25 C value of {expected:g} ohm")


def pole_and_zero(freq, v1, branch, across):
    """fp1 from V1 against the EMF (two real poles), fz2 from the R3-C3 branch (one pole)."""
    band = (freq >= BAND[0]) & (freq <= BAND[1])
    guess = budget.fp1(budget.Design())
    _, _, poles = measure.fit_response(freq[band], v1[band], 0, 2, [v1[band][0], guess, 10e6])
    share = branch[band] / across[band]
    _, _, corner = measure.fit_response(freq[band], share, 0, 1, [share[0], guess])
    return poles[0], corner[0]


def run(folder):
    coil_held(logvalues.read(folder / "run.log", ["coil_ohm"])["coil_ohm"])
    data = logvalues.read_table(folder / "poles_ac", 7)
    freq = data[:, 0]
    v1, branch, across = (data[:, k] + 1j * data[:, k + 1] for k in (1, 3, 5))
    fp1, fz2 = pole_and_zero(freq, v1, branch, across)
    # Shift against R1 C1 moved to the corner's resistor and MIM values
    corner = budget.named_corner(os.environ.get("SIGNOFF_CORNER", ""))
    nominal = budget.fp1(budget.at_corner(budget.Design(), corner))
    return [("mismatch_pct", measure.pole_zero_mismatch_pct(fp1, fz2)),
            ("fp1_khz", fp1 / 1e3), ("fz2_khz", fz2 / 1e3),
            ("fp1_shift_pct", 100 * (fp1 / nominal - 1))]


if __name__ == "__main__":
    logvalues.main(run)
