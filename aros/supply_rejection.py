# ----------------------------------------------------------------------------
# supply_rejection.py  input-referred supply rejection from two AC runs
# ----------------------------------------------------------------------------
import math

from aros import logvalues, measure
from aros.logvalues import BenchError

PHASES = ("crossed", "straight")
FREQUENCIES = ("1k", "10k", "100k")
BALANCE_LIMIT = 0.2


def rejection_db(emf_gain, vdd_gain):
    """EMF gain over supply gain to the same output, in dB."""
    if not all(map(math.isfinite, (emf_gain, vdd_gain))) or emf_gain <= 0 or vdd_gain <= 0:
        raise BenchError(f"rejection needs two positive gains, got {emf_gain} and {vdd_gain}")
    return 20 * math.log10(emf_gain / vdd_gain)


def figures(values):
    for phase in PHASES:
        if abs(values[f"out_{phase}"]) > BALANCE_LIMIT:
            raise BenchError(f"{phase} operating point is {values[f'out_{phase}']:.3f} V from balance, so the servo does not hold the offset")
    out = [(f"rejection_{phase}_{freq}_db", rejection_db(values[f"emf_{phase}_{freq}"], values[f"vdd_{phase}_{freq}"]))
           for phase in PHASES for freq in FREQUENCIES]
    return out + [("rejection_db", measure.worst(value for _, value in out))]


def run(folder):
    names = [f"out_{phase}" for phase in PHASES]
    names += [f"{source}_{phase}_{freq}" for source in ("emf", "vdd") for phase in PHASES for freq in FREQUENCIES]
    return figures(logvalues.read(folder / "run.log", names))


if __name__ == "__main__":
    logvalues.main(run)
