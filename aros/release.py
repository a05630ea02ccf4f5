# ----------------------------------------------------------------------------
# release.py  settling time after the servo is released
# ----------------------------------------------------------------------------
import numpy as np

from aros import logvalues
from aros.logvalues import BenchError

RELEASE = 1e-3
BAND = 10e-3
TAIL = 0.1


def settling(time, value, release=RELEASE, band=BAND):
    """Time from release until the output stays within band of its final value.

    The final value is the mean of the last tenth of the record, which must itself
    hold within a tenth of the band, or the run was too short to tell.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 10:
        raise BenchError("settling needs two equal 1-D records of at least 10 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError("record holds nan or inf")
    if np.any(np.diff(time) < 0) or not time[0] <= release < time[-1]:
        raise BenchError("release time lies outside the record")
    tail = time >= time[-1] - TAIL * (time[-1] - release)
    final = value[tail].mean()
    if np.ptp(value[tail]) > band / 10:
        raise BenchError(f"output still moves {np.ptp(value[tail]) * 1e3:.2f} mV at the end of the run")
    outside = np.nonzero((time >= release) & (np.abs(value - final) > band))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= time.size:
        raise BenchError("output leaves the band at the end of the run")
    return time[last + 1] - release, final


def run(folder):
    data = logvalues.read_table(folder / "release_out", 2)
    seconds, final = settling(data[:, 0], data[:, 1])
    return [("settling_ms", seconds * 1e3), ("final_mv", final * 1e3)]


if __name__ == "__main__":
    logvalues.main(run)
