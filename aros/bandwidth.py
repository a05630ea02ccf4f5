# ----------------------------------------------------------------------------
# bandwidth.py  coil-path current bandwidth from the channel's AC response
# ----------------------------------------------------------------------------
import numpy as np

from aros import logvalues
from aros.logvalues import BenchError

REFERENCE = 20e3
DROP = 10 ** (-3 / 20)
BALANCE_LIMIT = 0.2


def current_bandwidth(freq, response):
    """(bandwidth in Hz, peaking in dB): where |H| f first falls 3 dB below its 20 kHz value above it."""
    freq, gain = np.asarray(freq, float), np.abs(np.asarray(response, complex))
    if freq.ndim != 1 or freq.size != gain.size or freq.size < 3:
        raise BenchError("bandwidth needs one frequency for each response point")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))) or np.any(np.diff(freq) <= 0):
        raise BenchError("response holds nan or inf, or its frequency does not rise")
    if not freq[0] < REFERENCE < freq[-1]:
        raise BenchError(f"response from {freq[0]:g} to {freq[-1]:g} Hz does not hold {REFERENCE:g} Hz")
    current = np.log(gain * freq)
    level = np.interp(np.log(REFERENCE), np.log(freq), current)
    above = freq > REFERENCE
    below = np.nonzero(above & (current < level + np.log(DROP)))[0]
    if below.size == 0:
        raise BenchError(f"|H| f stays within 3 dB of its 20 kHz value up to {freq[-1]:g} Hz")
    index = below[0]
    # log-log interpolation between the last point above the line and the first below it
    target = level + np.log(DROP)
    share = (current[index - 1] - target) / (current[index - 1] - current[index])
    corner = np.exp(np.log(freq[index - 1]) + share * (np.log(freq[index]) - np.log(freq[index - 1])))
    peaking = 20 / np.log(10) * (np.max(current[above & (freq <= corner)], initial=level) - level)
    return corner, peaking


def run(folder):
    out_op = logvalues.read(folder / "run.log", ["out_op"])["out_op"]
    if abs(out_op) > BALANCE_LIMIT:
        raise BenchError(f"operating point is {out_op:.3f} V from balance, so the servo does not hold the offset")
    data = logvalues.read_table(folder / "bandwidth_ac", 3)
    corner, peaking = current_bandwidth(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return [("current_bw_mhz", corner / 1e6), ("peaking_db", peaking)]


if __name__ == "__main__":
    logvalues.main(run)
