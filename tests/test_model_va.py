# ----------------------------------------------------------------------------
# test_model_va.py  the Verilog-A model against its design equations
# ----------------------------------------------------------------------------
import math
import subprocess

import numpy as np
import pytest

from aros import measure, spicerun

R1, C1, R2, R3, C3, R4 = 40e3, 28.4e-12, 40e3, 40e3, 28.4e-12, 2.76e6
RS, RFB, CINT, RC = 20e6, 310e3, 73.4e-12, 20e3

DECK = """model known answer
.param {params}
v_emf  emf 0 dc 0 ac 1
e_emf  coil_p x emf 0 1
r_coil x coil_n {rc}
v_ref  vref 0 0.7
n_model coil_p coil_n out_p out_n vref channel
.model channel aros_channel {model}
.control
set wr_singlescale
op
let output_offset_mv = (v(out_p) - v(out_n)) * 1e3
print output_offset_mv
ac dec 20 1u 100k
let out = v(out_p) - v(out_n)
wrdata response out
.endc
.end
"""


def ideal(**changes):
    params = {"r1p": R1, "r1n": R1, "c1p": C1, "c1n": C1, "r2p": R2, "r2n": R2, "r3p": R3, "r3n": R3,
              "c3p": C3, "c3n": C3, "r4p": R4, "r4n": R4, "rs_ap": RS, "rs_an": RS, "rs_bn": RS, "rs_bp": RS,
              "rfb_p": RFB, "rfb_n": RFB, "cint_p": CINT, "cint_n": CINT,
              "a1_gain": 1e7, "a1_unity": 1e12, "a1_offset": 0, "a2_gain": 1e7, "a2_unity": 1e12, "a2_offset": 0,
              "servo_gain": 1e5, "servo_input_g": 0, "servo_residual": 0, "ina_current": 0, "inb_current": 0}
    return params | changes


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("va")
    done = subprocess.run(["openvaf", str(spicerun.ROOT / "model" / "aros.va"), "-o", str(folder / "model.osdi")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "model.osdi"


def simulate(osdi, folder, params):
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nosdi {osdi}\n")
    model = " ".join(f"{name}={{{name}}}" for name in params)
    (folder / "deck.sp").write_text(DECK.format(params=" ".join(f"{k}={v:.10g}" for k, v in params.items()),
                                                rc=RC, model=model))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={"SPICE_USERINIT_DIR": str(folder), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert done.returncode == 0 and "rror" not in done.stdout, done.stdout + done.stderr
    offset = float(next(line.split("=")[1] for line in done.stdout.splitlines() if "output_offset_mv" in line))
    data = np.loadtxt(folder / "response")
    return offset, data[:, 0], data[:, 1] + 1j * data[:, 2]


def test_model_corners_and_gain_follow_design_equations(osdi, tmp_path):
    _, freq, response = simulate(osdi, tmp_path, ideal())
    fhp, loop = measure.highpass_corner(freq, response, (1e-6, 20e3), [1e-3, 10, 1000])
    assert fhp == pytest.approx(R1 / (2 * math.pi * RFB * RS * CINT), rel=2e-3)
    assert loop == pytest.approx(1e5 / 2 * R1 / RFB, rel=2e-3)
    fx = measure.crossover_hz(freq, response, (200, 20e3), 1000)
    assert fx == pytest.approx(1 / (2 * math.pi * (R4 + R3) * C3), rel=1e-3)
    middle = np.abs(response[np.argmin(np.abs(freq - 200))])
    expected = 2 * R1 * R4 / (RC * R2) / math.hypot(1, 200 / fx)
    assert middle == pytest.approx(expected, rel=5e-3)


def test_model_offsets_reach_output_as_the_budget_says(osdi, tmp_path):
    # A2's offset passes at unity plus the current that Rs draws from its summing node through R4,
    # the servo residual at 2 R4/R2, the current difference at Rs R4/R2
    loop = 1e5 / 2 * R1 / RFB
    cases = [({"a2_offset": 1e-3}, 1 + R4 / RS + R4 / R2 / (1 + loop)),
             ({"a1_offset": 1e-3}, R4 / R2 * (1 + 2 * R1 / RC + R1 / RFB) / (1 + loop)),
             ({"servo_residual": 10e-6}, 1e-2 * 2 * R4 / R2),
             ({"ina_current": 1e-12, "inb_current": -1e-12}, 2e-9 * RS * R4 / R2)]
    for changes, expected in cases:
        offset, _, _ = simulate(osdi, tmp_path, ideal(**changes))
        assert abs(offset) == pytest.approx(expected, rel=0.01), changes
