# ----------------------------------------------------------------------------
# measure.py  AROS waveform and frequency-response measurements
# ----------------------------------------------------------------------------
import math

import numpy as np
from scipy import optimize


class MeasureError(ValueError):
    pass


def _clean(*arrays, least=2):
    out = []
    for array in arrays:
        array = np.asarray(array)
        if array.ndim != 1 or array.size < least:
            raise MeasureError(f"need a 1-D record of at least {least} points, got shape {array.shape}")
        if not np.all(np.isfinite(array)):
            raise MeasureError("record holds nan or inf")
        out.append(array)
    if len({array.size for array in out}) != 1:
        raise MeasureError("records differ in length")
    return out


# ----------------------------------------------------------------------------
# Tone amplitude
# ----------------------------------------------------------------------------
def tone(time, value, freq, start, periods, points_per_period=200):
    """Amplitude, phase (rad, of a cosine) and mean of one tone over whole periods from start."""
    time, value = _clean(time, value)
    if freq <= 0 or periods < 1:
        raise MeasureError("tone needs a positive frequency and at least one period")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    # ngspice repeats a time point at each breakpoint; keep the last value
    keep = np.append(np.diff(time) > 0, True)
    time, value = time[keep], value[keep]
    stop = start + periods / freq
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    grid = start + np.arange(int(periods * points_per_period)) / (freq * points_per_period)
    sample = np.interp(grid, time, value)
    angle = 2 * math.pi * freq * grid
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(grid)])
    (a, b, mean), *_ = np.linalg.lstsq(basis, sample, rcond=None)
    return math.hypot(a, b), math.atan2(-b, a), mean


# ----------------------------------------------------------------------------
# Loop gain and phase margin
# ----------------------------------------------------------------------------
def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage-injection and current-injection return ratios."""
    tv, ti = np.asarray(voltage_ratio, complex), np.asarray(current_ratio, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def loop_margin(freq, loop):
    """(phase margin in degrees, phase at the lowest frequency in degrees, unity-gain frequency).

    The phase is unwrapped from the lowest frequency. Where the magnitude crosses 1 more than once,
    the worst margin is taken. A loop that never crosses 1 is an error.
    """
    freq, loop = _clean(freq, loop, least=3)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not rise")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    dc_phase = phase[0]
    # Each branch of the unwrapped phase is taken about 0 at DC.
    phase -= 360 * round(dc_phase / 360)
    magnitude = np.log10(np.abs(loop))
    crossings = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0) | (magnitude[:-1] < 0) & (magnitude[1:] >= 0))[0]
    if crossings.size == 0:
        raise MeasureError("loop gain never crosses unity")
    margins = []
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_f = np.log10(freq[index]) + share * (np.log10(freq[index + 1]) - np.log10(freq[index]))
        at = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180 + at, 10 ** log_f))
    margin, unity = min(margins)
    return margin, dc_phase - 360 * round(dc_phase / 360), unity


# ----------------------------------------------------------------------------
# Pole and zero extraction
# ----------------------------------------------------------------------------
def fit_response(freq, response, zeros, poles, guess):
    """Fit K * prod(1 + jf/fz) / prod(1 + jf/fp) to a complex response.

    guess holds K, then the zero and pole frequencies. Returns (K, zeros, poles), each frequency in Hz.
    """
    freq, response = _clean(freq, response, least=zeros + poles + 3)
    if len(guess) != 1 + zeros + poles or min(np.real(guess[1:]), default=1) <= 0:
        raise MeasureError("guess needs a gain and a positive frequency for every zero and pole")

    def model(params):
        gain, corners = params[0], np.exp(params[1:])
        jf = 1j * freq
        value = np.full(freq.shape, gain, complex)
        for corner in corners[:zeros]:
            value *= 1 + jf / corner
        for corner in corners[zeros:]:
            value /= 1 + jf / corner
        return value

    def residual(params):
        ratio = model(params) / response
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    start = np.concatenate([[float(np.real(guess[0]))], np.log(np.asarray(guess[1:], float))])
    result = optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success or np.max(np.abs(result.fun)) > 0.05:
        raise MeasureError(f"response does not fit {zeros} zero(s) and {poles} pole(s): worst error {np.max(np.abs(result.fun)):.3g}")
    corners = np.exp(result.x[1:])
    return result.x[0], list(corners[:zeros]), sorted(corners[zeros:])


def pole_zero_mismatch_pct(pole, zero):
    """fz2 against fp1, in percent of fp1."""
    if not (pole > 0 and zero > 0):
        raise MeasureError("pole and zero must be positive frequencies")
    return 100 * (zero - pole) / pole


# ----------------------------------------------------------------------------
# Closed-loop gain of an inverting stage
# ----------------------------------------------------------------------------
def inverting_gain_error(v1, vx, vfb):
    """Closed-loop gain against -Zf/R input to feedback node, as a complex ratio less one.

    v1 drives R2 into the summing node vx, and Zf returns from vfb. The currents
    through R2 and Zf are equal, so the ideal gain -Zf/R2 is -(vx - vfb)/(v1 - vx).
    """
    v1, vx, vfb = (complex(value) for value in (v1, vx, vfb))
    if not all(map(np.isfinite, (v1, vx, vfb))):
        raise MeasureError("gain error needs finite node voltages")
    if v1 == 0 or v1 == vx or vx == vfb:
        raise MeasureError("gain error needs a driven stage with current through R2 and Zf")
    ideal = -(vx - vfb) / (v1 - vx)
    return (vfb / v1) / ideal - 1


# ----------------------------------------------------------------------------
# Offset suppression
# ----------------------------------------------------------------------------
def suppression_db(open_gain, offset, output_shift):
    """20 log10(A_open * offset / dVout), negative where the residual has the other sign.

    A negative feedback loop leaves a residual of the open-loop sign; a positive one turns it over.
    """
    if not all(map(math.isfinite, (open_gain, offset, output_shift))):
        raise MeasureError("suppression needs finite numbers")
    if open_gain == 0 or offset == 0 or output_shift == 0:
        raise MeasureError("suppression needs a non-zero gain, offset and output shift")
    open_shift = open_gain * offset
    value = 20 * math.log10(abs(open_shift / output_shift))
    return value if open_shift * output_shift > 0 else -value


def worst(values):
    """The lowest of several figures (margins, suppressions); an empty or non-finite set is an error."""
    values = list(values)
    if not values or not all(map(math.isfinite, values)):
        raise MeasureError(f"cannot take the worst of {values}")
    return min(values)


# ----------------------------------------------------------------------------
# Amplifier and channel responses
# ----------------------------------------------------------------------------
def _in_band(freq, response, band, least):
    freq, response = _clean(freq, response, least=least)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not rise")
    if freq[0] > band[0] * (1 + 1e-9) or freq[-1] < band[1] * (1 - 1e-9):
        raise MeasureError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {band[0]:g} to {band[1]:g} Hz")
    keep = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if np.count_nonzero(keep) < least:
        raise MeasureError(f"fewer than {least} points from {band[0]:g} to {band[1]:g} Hz")
    return freq[keep], np.asarray(response, complex)[keep]


def single_pole(freq, gain, band):
    """(DC gain, gain-bandwidth product in Hz) of an open-loop gain fitted in band as one pole."""
    freq, gain = _in_band(freq, gain, band, 6)
    dc = abs(gain[0])
    product = float(np.median((np.abs(gain) * freq)[freq.size // 2:]))
    value, _, poles = fit_response(freq, gain, 0, 1, [dc, product / dc])
    if value <= 0:
        raise MeasureError("open-loop gain has the wrong sign at DC")
    return value, value * poles[0]


def crossover_hz(freq, response, band, guess):
    """fx: the pole of K jf / (jf + fl) / (1 + jf/fx) fitted to the response in band.

    The servo's high-pass is fitted along, so that its phase lead does not
    move fx. Dividing by jf turns the model into two plain poles.
    """
    freq, response = _in_band(freq, response, band, 8)
    low = guess / 100
    scaled = response / (1j * freq)
    _, _, poles = fit_response(freq, scaled, 0, 2, [np.real(scaled[0] * (1 + 1j * freq[0] / low)), low, guess])
    if not band[0] < poles[1] < band[1]:
        raise MeasureError(f"crossover {poles[1]:g} Hz lies outside {band[0]:g} to {band[1]:g} Hz")
    return poles[1]


def highpass_corner(freq, response, band, guess):
    """(fhp, T(0)) of the averaged servo loop in K (1 + jf/fz) / ((1 + jf/fhp)(1 + jf/fx)).

    guess holds fz, fhp and fx. The servo's closed loop puts its zero at
    fz = fhp / (1 + T(0)), so the sweep must reach well below fz.
    """
    freq, response = _in_band(freq, response, band, 12)
    _, zeros, poles = fit_response(freq, response, 1, 2, [np.real(response[0]), *guess])
    fhp, fz = poles[0], zeros[0]
    if not (freq[0] < fz < fhp < freq[-1]):
        raise MeasureError(f"zero {fz:g} Hz and pole {fhp:g} Hz do not lie in order inside the sweep")
    return fhp, fhp / fz - 1


def _magnitude_at(freq, response, points):
    freq, response = _clean(freq, response, least=2)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not rise")
    if points[0] < freq[0] * (1 - 1e-9) or points[-1] > freq[-1] * (1 + 1e-9):
        raise MeasureError("response does not cover the frequencies asked for")
    return np.exp(np.interp(np.log(points), np.log(freq), np.log(np.abs(response))))


def band_gain_error_pct(freq, response, reference_freq, reference, band):
    """Gain against a reference in percent at the reference's points in band, worst by size, signed."""
    points, expected = _in_band(reference_freq, reference, band, 2)
    error = 100 * (_magnitude_at(freq, response, points) / np.abs(expected) - 1)
    return float(error[np.argmax(np.abs(error))])


def gain_drift_pct(freq, responses, reference, band):
    """Largest gain change in percent of any response against the reference, in band."""
    if not responses:
        raise MeasureError("no response to compare")
    points, expected = _in_band(freq, reference, band, 2)
    worst = 0.0
    for response in responses:
        change = np.abs(_magnitude_at(freq, response, points) / np.abs(expected) - 1)
        worst = max(worst, float(np.max(change)))
    return 100 * worst
