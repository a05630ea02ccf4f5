# ----------------------------------------------------------------------------
# test_release.py  settling time after the servo is released
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from aros import release
from aros.logvalues import BenchError


def decay(tau=10e-3, start=1.0, final=0.02, stop=150e-3):
    time = np.linspace(0, stop, 30001)
    value = np.where(time < release.RELEASE, start, final + (start - final) * np.exp(-(time - release.RELEASE) / tau))
    return time, value


def test_exponential_settles_at_tau_ln_ratio():
    seconds, final = release.settling(*decay())
    assert final == pytest.approx(0.02, abs=1e-4)
    assert seconds == pytest.approx(10e-3 * math.log(0.98 / 0.01), rel=2e-3)


def test_negative_step_settles_alike():
    time, value = decay()
    seconds, final = release.settling(time, -value)
    assert final == pytest.approx(-0.02, abs=1e-4)
    assert seconds == pytest.approx(10e-3 * math.log(98), rel=2e-3)


def test_slower_loop_takes_longer():
    fast, _ = release.settling(*decay(tau=5e-3))
    slow, _ = release.settling(*decay(tau=10e-3))
    assert slow == pytest.approx(2 * fast, rel=5e-3)


def test_run_too_short_fails():
    with pytest.raises(BenchError):
        release.settling(*decay(tau=60e-3))


def test_garbled_record_fails(tmp_path):
    time, value = decay()
    value[100] = np.nan
    with pytest.raises(BenchError):
        release.settling(time, value)
    with pytest.raises(BenchError):
        release.settling(time[:5], value[:5])
    with pytest.raises(BenchError):
        release.run(tmp_path)
