# ----------------------------------------------------------------------------
# test_drift.py  transistor drift post
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from aros import drift
from aros.logvalues import BenchError

CASES = Path(__file__).parent / "cases"


def channel(freq):
    """Integrator-like channel gain above fx, a pole at 2 kHz."""
    return 276.0 / (1 + 1j * freq / 2e3)


def write_run(folder, cold_scale, hot_scale, freq=None):
    freq = np.logspace(np.log10(2e3), 5, 41) if freq is None else freq
    for tag, scale in (("cold", cold_scale), ("room", 1.0), ("hot", hot_scale)):
        value = scale * channel(freq)
        np.savetxt(folder / f"drift_{tag}", np.column_stack([freq, value.real, value.imag]))
    lines = []
    for tag in drift.TAGS:
        lines += [f"out_op_{tag} = 2.5e-05", f"r2x_p_{tag} = 0.70", f"r2x_n_{tag} = 0.70"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_drift_signs_and_worst(tmp_path):
    write_run(tmp_path, 1.03, 0.98)
    figures = dict(drift.run(tmp_path))
    assert figures["cold_pct"] == pytest.approx(3.0, abs=1e-6)
    assert figures["hot_pct"] == pytest.approx(-2.0, abs=1e-6)
    assert figures["gain_drift_pct"] == pytest.approx(3.0, abs=1e-6)


def test_drift_worst_in_both_orders(tmp_path):
    write_run(tmp_path, 0.99, 1.05)
    assert dict(drift.run(tmp_path))["gain_drift_pct"] == pytest.approx(5.0, abs=1e-6)
    write_run(tmp_path, 0.95, 1.01)
    assert dict(drift.run(tmp_path))["gain_drift_pct"] == pytest.approx(-5.0, abs=1e-6)


def test_drift_change_only_in_band(tmp_path):
    freq = np.logspace(np.log10(2e3), 5, 41)
    write_run(tmp_path, 1.0, 1.0, freq)
    # a 10 % step below 5 kHz is outside the band
    cold = channel(freq) * np.where(freq < 4e3, 1.1, 1.0)
    np.savetxt(tmp_path / "drift_cold", np.column_stack([freq, cold.real, cold.imag]))
    assert dict(drift.run(tmp_path))["gain_drift_pct"] == pytest.approx(0.0, abs=1e-9)


def test_drift_fails_without_or_with_garbled_input(tmp_path):
    write_run(tmp_path, 1.01, 0.99)
    (tmp_path / "drift_hot").unlink()
    with pytest.raises(BenchError):
        drift.run(tmp_path)
    write_run(tmp_path, 1.01, 0.99)
    (tmp_path / "run.log").write_text("out_op_cold = failed\n")
    with pytest.raises(BenchError):
        drift.run(tmp_path)
    write_run(tmp_path, 1.01, 0.99)
    (tmp_path / "drift_room").write_text("2000 1.0\n")
    with pytest.raises(BenchError):
        drift.run(tmp_path)


def test_drift_sweeps_must_agree(tmp_path):
    write_run(tmp_path, 1.01, 0.99)
    freq = np.logspace(np.log10(2e3), 5, 31)
    value = channel(freq)
    np.savetxt(tmp_path / "drift_hot", np.column_stack([freq, value.real, value.imag]))
    with pytest.raises(BenchError):
        drift.run(tmp_path)


def test_drift_rejects_unbalanced_or_false_operating_point(tmp_path):
    for case in ("drift_unbalanced.log", "drift_false_point.log"):
        write_run(tmp_path, 1.01, 0.99)
        shutil.copy(CASES / case, tmp_path / "run.log")
        with pytest.raises(BenchError):
            drift.run(tmp_path)
