# ----------------------------------------------------------------------------
# test_stage_benches.py  noise, bandwidth and headroom figures
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from aros import bandwidth, headroom, noise, spicerun
from aros.logvalues import BenchError

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Noise contributors
# ----------------------------------------------------------------------------
def test_noise_ranks_devices_referred_to_the_input():
    values = noise.densities(CASES / "noise_20k")
    top = noise.ranked(values)
    # gain 110.45: 0.8 uV out is 7.243 nV in, 0.64 of 1.22 pV2 is 52.5 %
    assert [device for device, *_ in top[:4]] == ["m.xdut.xin.xminp", "m.xdut.xin.xmloadn", "r.xcoil.r_coil", "r_load"]
    assert top[0][1] == pytest.approx(7.243, abs=0.002)
    assert top[0][2] == pytest.approx(52.46, abs=0.02)
    assert top[1][1] == pytest.approx(5.432, abs=0.002)
    assert len(top) == 5


def test_noise_takes_larger_device_in_either_order():
    values = noise.densities(CASES / "noise_20k")
    swapped = dict(reversed(list(values.items())))
    assert noise.ranked(swapped)[0][0] == noise.ranked(values)[0][0] == "m.xdut.xin.xminp"


def test_noise_refuses_generators_that_miss_the_total(tmp_path):
    values = noise.densities(CASES / "noise_20k")
    values["onoise_spectrum"] *= 2
    with pytest.raises(BenchError, match="output noise power"):
        noise.ranked(values)


def test_noise_refuses_missing_and_garbled_summary(tmp_path):
    with pytest.raises(BenchError):
        noise.densities(tmp_path / "noise_20k")
    garbled = tmp_path / "noise_20k"
    garbled.write_text((CASES / "noise_20k").read_text().replace("= 4.000000e-07", "= nan", 1))
    with pytest.raises(BenchError, match="unparsed"):
        noise.densities(garbled)
    short = tmp_path / "short"
    short.write_text("frequency = 2e4\nonoise_spectrum = 1e-6\n")
    with pytest.raises(BenchError, match="inoise_spectrum"):
        noise.densities(short)


# ----------------------------------------------------------------------------
# Current bandwidth
# ----------------------------------------------------------------------------
def integrator_with_pole(freq, pole):
    return 1e4 / (1j * freq) / (1 + 1j * freq / pole)


def test_bandwidth_finds_the_pole_of_an_integrating_response():
    freq = np.logspace(3, 8, 251)
    corner, peaking = bandwidth.current_bandwidth(freq, integrator_with_pole(freq, 4e6))
    assert corner == pytest.approx(4e6, rel=0.01)
    assert peaking == pytest.approx(0, abs=0.01)
    # a flat gain would read 20 kHz times higher: the 1/f is taken out
    corner_two, _ = bandwidth.current_bandwidth(freq, integrator_with_pole(freq, 2e6))
    assert corner_two == pytest.approx(2e6, rel=0.01)


def test_bandwidth_takes_first_fall_and_reports_peaking():
    freq = np.logspace(3, 8, 251)
    peaked = integrator_with_pole(freq, 3e6) * (1 + 1j * freq / 3e6) / (1 + 1j * freq / (3e6 * 3) - (freq / 3e6) ** 2)
    corner, peaking = bandwidth.current_bandwidth(freq, peaked)
    assert peaking > 3
    assert 3e6 < corner < 6e6


def test_bandwidth_refuses_flat_and_garbled_records():
    freq = np.logspace(3, 8, 251)
    with pytest.raises(BenchError, match="stays within"):
        bandwidth.current_bandwidth(freq, 1e4 / (1j * freq))
    with pytest.raises(BenchError):
        bandwidth.current_bandwidth(freq[::-1], integrator_with_pole(freq, 4e6))
    broken = integrator_with_pole(freq, 4e6)
    broken[10] = np.nan
    with pytest.raises(BenchError):
        bandwidth.current_bandwidth(freq, broken)
    with pytest.raises(BenchError, match="does not hold"):
        bandwidth.current_bandwidth(freq[100:], integrator_with_pole(freq, 4e6)[100:])


def test_bandwidth_refuses_unbalanced_operating_point(tmp_path):
    (tmp_path / "run.log").write_text("out_op = 0.45\n")
    freq = np.logspace(3, 8, 51)
    response = integrator_with_pole(freq, 4e6)
    np.savetxt(tmp_path / "bandwidth_ac", np.column_stack([freq, response.real, response.imag]))
    with pytest.raises(BenchError, match="balance"):
        bandwidth.run(tmp_path)
    (tmp_path / "run.log").write_text("out_op = 0.001\n")
    assert dict(bandwidth.run(tmp_path))["current_bw_mhz"] == pytest.approx(4, rel=0.02)


# ----------------------------------------------------------------------------
# Headroom
# ----------------------------------------------------------------------------
def test_headroom_finds_devices_by_nets_in_either_orientation():
    cells = headroom.transistors((CASES / "headroom_cells.spice").read_text())
    assert [name for name, *_ in cells["input_stage"]] == ["xmtail", "xmloadp", "xmloadn"]
    found = {}
    for group, cell, path, gate, channel in headroom.DEVICES:
        if cell in cells:
            found[cell, channel] = [name for name, drain, gate_net, source, _ in cells[cell]
                              if gate_net == gate and {drain, source} == set(channel)]
    assert found["input_stage", ("mid_n", "vss")] == ["xmloadn"]
    assert found["input_stage", ("tail", "vdd")] == ["xmtail"]
    # two fingers of the extracted tail, drawn with drain and source either way
    assert found["servo_core", ("tail", "vdd")] == ["x0", "x1"]


def test_headroom_refuses_a_missing_device():
    cells = headroom.transistors((CASES / "headroom_cells.spice").read_text())
    with pytest.raises(BenchError, match="output_stage|mid_p|ao_p"):
        headroom.probes(cells)


def headroom_values(devices, margins):
    values = {}
    for index, (group, _) in enumerate(devices):
        values[f"vds_{index}"] = 0.5
        values[f"vdsat_{index}"] = 0.5 - margins.get(group, 0.3)
    return values


def test_headroom_takes_smallest_margin_in_either_order():
    devices = [(group, f"m.{group}.{side}") for group in headroom.GROUPS for side in ("p", "n")]
    values = headroom_values(devices, {"a2_tail": 0.065, "servo_casref": 0.12})
    values["vdsat_3"] = 0.5 - 0.2
    out, worst = headroom.figures(devices, values)
    out = dict(out)
    assert out["margin_mv"] == pytest.approx(65)
    assert worst == "m.a2_tail.p"
    assert out["worst_group"] == headroom.GROUPS.index("a2_tail")
    assert out["margin_a1_load_mv"] == pytest.approx(200)
    reversed_devices = devices[::-1]
    reversed_values = {f"{kind}_{index}": values[f"{kind}_{len(devices) - 1 - index}"]
                       for index in range(len(devices)) for kind in ("vds", "vdsat")}
    out_reversed, _ = headroom.figures(reversed_devices, reversed_values)
    assert dict(out_reversed)["margin_mv"] == pytest.approx(65)
    # a common-mode tail is printed but never the smallest margin
    values = headroom_values(devices, {"a2_tail": 0.065, "servo_cm_tail": 0.02})
    out = dict(headroom.figures(devices, values)[0])
    assert out["margin_mv"] == pytest.approx(65)
    assert out["margin_servo_cm_tail_mv"] == pytest.approx(20)
    # a triode device gives a negative margin
    values[f"vdsat_{len(devices) - 1}"] = 0.6
    assert dict(headroom.figures(devices, values)[0])["margin_mv"] == pytest.approx(-100)


def test_headroom_refuses_a_missing_group():
    devices = [(group, f"m.{group}") for group in headroom.GROUPS[1:]]
    with pytest.raises(BenchError, match=headroom.GROUPS[0]):
        headroom.figures(devices, headroom_values(devices, {}))


def test_compose_puts_control_lines_before_the_last_endc(tmp_path):
    (tmp_path / "header").write_text(".param vdd=1.8\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\nop\n.endc\n.end\n")
    text = spicerun.compose(deck, tmp_path / "header", tmp_path / "cells", tmp_path, control=["print vds_0"])
    lines = text.splitlines()
    assert lines.index("print vds_0") == lines.index(".endc") - 1
    (tmp_path / "plain.sp").write_text("title\nv1 a 0 1\n.end\n")
    with pytest.raises(BenchError):
        spicerun.compose(tmp_path / "plain.sp", tmp_path / "header", tmp_path / "cells", tmp_path, control=["op"])
