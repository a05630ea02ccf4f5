# ----------------------------------------------------------------------------
# stage_gain.py  A2's closed-loop gain against R4/R2
# ----------------------------------------------------------------------------
from aros import logvalues, measure
from aros.logvalues import BenchError


def figures(freq, v1, vx, vfb):
    """Gain error in magnitude (signed) and as a vector, and the summing node's motion, in %."""
    if freq <= 0:
        raise BenchError(f"stage gain taken at {freq:g} Hz")
    error = measure.inverting_gain_error(v1, vx, vfb)
    return [("a2_gain_error_pct", 100 * (abs(1 + error) - 1)),
            ("a2_error_vector_pct", 100 * abs(error)),
            ("a2_sum_motion_pct", 100 * abs(vx / v1))]


def run(folder):
    data = logvalues.read_table(folder / "stage_gain_ac", 7)
    if data.shape[0] != 1:
        raise BenchError(f"stage_gain_ac holds {data.shape[0]} frequencies, not one")
    row = data[0]
    v1, vx, vfb = (row[k] + 1j * row[k + 1] for k in (1, 3, 5))
    return figures(row[0], v1, vx, vfb)


if __name__ == "__main__":
    logvalues.main(run)
