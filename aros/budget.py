# ----------------------------------------------------------------------------
# budget.py  AROS error budget from the design equations
# ----------------------------------------------------------------------------
"""Current, offset, pole-zero and high-pass budgets of the AROS coil channel.

Run as ``python3 -m aros.budget`` to print the tables.
"""

import math
from dataclasses import dataclass, field, replace


# Kit figures typed in from the SKY130 model files
RES_HIGH_PO_CORNER = {"typ": 325.0, "high": 370.0, "low": 277.0}  # ohm/sq
RES_HIGH_PO_TC1 = 0.514e-3                                         # 1/K, tnom 30 C
RES_HIGH_PO_TC2 = 0.122e-5                                         # 1/K^2
RES_HIGH_PO_TNOM = 30.0
MIM_CORNER = {"typ": 2.00e-15, "high": 2.23e-15, "low": 1.78e-15}  # F/um2

COIL_TC1 = 0.0034                                                  # 1/K about 25 C


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    res: str
    cap: str


CORNERS = (
    Corner("tt", 1.80, 25.0, "typ", "typ"),
    Corner("ss_cold", 1.62, -40.0, "high", "high"),
    Corner("ff_hot", 1.98, 125.0, "low", "low"),
)

# Crossings run once outside CI (crossed/crossed.toml)
CROSSED_CORNERS = (
    Corner("ss_hot", 1.62, 125.0, "high", "high"),
    Corner("ss_cold_hv", 1.98, -40.0, "high", "high"),
    Corner("ff_hot_lv", 1.62, 125.0, "low", "low"),
    Corner("ff_cold", 1.98, -40.0, "low", "low"),
    Corner("ss_cold_rlow", 1.62, -40.0, "low", "low"),
    Corner("ff_hot_rhigh", 1.98, 125.0, "high", "high"),
    Corner("sf_hot", 1.62, 125.0, "low", "low"),
    Corner("fs_cold", 1.98, -40.0, "high", "high"),
)


@dataclass(frozen=True)
class Design:
    r1: float = 40e3
    c1: float = 28.4e-12
    r2: float = 40e3
    r4: float = 2.76e6
    rc: float = 20e3
    lc: float = 10e-6
    rs: float = 20e6
    rfb: float = 310e3
    cint: float = 73.4e-12
    servo_gain_db: float = 80.0
    a1_offset_3sigma: float = 5e-3
    a2_offset_3sigma: float = 5e-3
    servo_residual: float = 50e-6
    rs_mismatch_residual: float = 5e-6
    chopper_current: float = 1e-12
    test_offset: float = 10e-3
    swing_below_vref: float = 0.5
    r_sigma_pct: float = 0.3
    c_sigma_pct: float = 0.1
    bandwidth_sigma_pct: float = 0.1
    currents_ua: dict = field(default_factory=lambda: {
        "bias": 40.0,
        "input_stage": 300.0,
        "output_stage": 300.0,
        "servo_core": 90.0,
        "chopper drivers": 10.0,
    })


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float


# Measured at tt over 30 fixed-seed samples on schematic netlists, by
# `signoff sim ... --samples 30` of the stage_offset bench (A1, A2) and the
# servo_offset bench (servo terms) on 2026-12-20. The input current is the
# difference of the currents into ina and inb, which move oppositely.
@dataclass(frozen=True)
class Measured:
    a1_offset: Spread = Spread(0.233e-3, 1.828e-3)
    a2_offset: Spread = Spread(0.511e-3, 1.429e-3)
    servo_residual: Spread = Spread(3.32e-6, 8.70e-6)
    input_current: Spread = Spread(0.122e-12, 1.993e-12)
    rs_mismatch: Spread = Spread(0.0, 5e-6 / 3)
    target: float = 14e-3
    current_limit: float = 3.5e-12


# The sign-off run of 2026-12-21 on a clean clone of a8f960f: servo terms from
# the servo_offset samples (extracted layout), A1 and A2 from the stage_offset
# runs inside model_offset's samples (schematic stages).
EXTRACTED = Measured(a1_offset=Spread(-0.186e-3, 0.607e-3), a2_offset=Spread(0.131e-3, 1.382e-3),
                     servo_residual=Spread(-2.22e-6, 11.28e-6), input_current=Spread(-0.698e-12, 2.879e-12))


def at_current_limit(measured):
    """The measured spreads with the input current at its row's limit.

    The row holds |mean| + 3 sigma of each input's current. The two currents move
    in opposite directions, so their difference has twice the sigma of either.
    """
    return replace(measured, input_current=Spread(0.0, 2 * measured.current_limit / 3))


def named_corner(name):
    for corner in CORNERS + CROSSED_CORNERS:
        if corner.name == name:
            return corner
    raise ValueError(f"unknown corner {name!r}")


# ----------------------------------------------------------------------------
# Process and temperature factors
# ----------------------------------------------------------------------------
def resistor_factor(corner):
    """res_high_po value at a corner against typical at 25 C."""
    def drift(temp):
        dt = temp - RES_HIGH_PO_TNOM
        return 1 + RES_HIGH_PO_TC1 * dt + RES_HIGH_PO_TC2 * dt * dt

    sheet = RES_HIGH_PO_CORNER[corner.res] / RES_HIGH_PO_CORNER["typ"]
    return sheet * drift(corner.temp) / drift(25.0)


def capacitor_factor(corner):
    return MIM_CORNER[corner.cap] / MIM_CORNER["typ"]


def coil_resistance(design, temp):
    return design.rc * (1 + COIL_TC1 * (temp - 25.0))


def at_corner(design, corner):
    """The design's passive values moved to a corner (resistors and MIM only)."""
    r, c = resistor_factor(corner), capacitor_factor(corner)
    return replace(design, r1=design.r1 * r, r2=design.r2 * r, r4=design.r4 * r, rs=design.rs * r,
                   rfb=design.rfb * r, c1=design.c1 * c, cint=design.cint * c,
                   rc=coil_resistance(design, corner.temp))


# ----------------------------------------------------------------------------
# Design equations
# ----------------------------------------------------------------------------
def servo_gain(design):
    return 10 ** (design.servo_gain_db / 20)


def loop_gain_dc(design):
    """T(0) of the averaged servo loop."""
    return servo_gain(design) / 2 * design.r1 / design.rfb


def suppression_db(design):
    return 20 * math.log10(1 + loop_gain_dc(design))


def fp1(design):
    return 1 / (2 * math.pi * design.r1 * design.c1)


def fx(design):
    r3 = design.r1
    return 1 / (2 * math.pi * (design.r4 + r3) * design.c1)


def highpass_hz(design):
    return design.r1 / (2 * math.pi * design.rfb * design.rs * design.cint)


def noise_gain_a1(design):
    return 1 + 2 * design.r1 / design.rc + design.r1 / design.rfb


def servo_swing_test(design, offset):
    """Servo output per side that cancels a DC source in series with the coil."""
    return offset * design.rfb / design.rc


def servo_swing_a1(design, offset):
    """Servo output per side that cancels an offset at A1's input."""
    return offset / 2 * (1 + 2 * design.rfb / design.rc + design.rfb / design.r1)


# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------
def current_table(design):
    rows = list(design.currents_ua.items())
    return rows + [("total", sum(value for _, value in rows))]


def offset_table(design):
    """(source, value at its place, gain to the output, value at the output) in volts."""
    t0 = 1 + loop_gain_dc(design)
    stage_gain = design.r4 / design.r2
    servo_to_out = 2 * stage_gain
    rows = [
        ("A2 input offset", design.a2_offset_3sigma, 1 + stage_gain / t0),
        ("A1 input offset", design.a1_offset_3sigma, stage_gain * noise_gain_a1(design) / t0),
        ("servo residual offset", design.servo_residual, servo_to_out),
        ("Rs mismatch", design.rs_mismatch_residual, servo_to_out),
        ("input chopper current", design.chopper_current, design.rs * stage_gain),
    ]
    rows = [(name, value, gain, value * gain) for name, value, gain in rows]
    return rows + [("sum, linear", None, None, sum(row[3] for row in rows))]


def measured_offset_table(design, measured):
    """(source, spread at its place, gain to the output, mean and sigma at the output) in volts.

    The total is the sum of the means' magnitudes plus three times the root sum of
    the sigmas, as the output_offset row takes |mean| + 3 sigma of one output.
    """
    t0 = 1 + loop_gain_dc(design)
    stage_gain = design.r4 / design.r2
    servo_to_out = 2 * stage_gain
    rows = [
        ("A2 input offset", measured.a2_offset, 1 + stage_gain / t0),
        ("A1 input offset", measured.a1_offset, stage_gain * noise_gain_a1(design) / t0),
        ("servo residual offset", measured.servo_residual, servo_to_out),
        ("Rs mismatch", measured.rs_mismatch, servo_to_out),
        ("input current difference", measured.input_current, design.rs * stage_gain),
    ]
    rows = [(name, spread, gain, abs(spread.mean) * gain, spread.sigma * gain) for name, spread, gain in rows]
    mean = sum(row[3] for row in rows)
    sigma = math.sqrt(sum(row[4] ** 2 for row in rows))
    linear = sum(row[3] + 3 * row[4] for row in rows)
    return rows, mean + 3 * sigma, linear


def pole_zero_sigma_pct(design):
    return math.sqrt(design.r_sigma_pct ** 2 + design.c_sigma_pct ** 2 + design.bandwidth_sigma_pct ** 2)


def highpass_table(design):
    return [(corner.name, highpass_hz(at_corner(design, corner))) for corner in CORNERS]


def swing_table(design):
    """Servo swing at ss_cold for the test offset alone and with A1's 3-sigma offset."""
    cold = at_corner(design, CORNERS[1])
    test = servo_swing_test(cold, design.test_offset)
    both = test + servo_swing_a1(cold, design.a1_offset_3sigma)
    return [(name, need, design.swing_below_vref - need)
            for name, need in (("10 mV test offset", test), ("10 mV plus A1 3-sigma", both))]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def report(design=Design(), measured=Measured(), extracted=EXTRACTED):
    lines = ["Supply current at typical", ""]
    lines += [f"  {name:<24}{value:8.0f} uA" for name, value in current_table(design)]

    lines += ["", f"Output offset, |mean| + 3 sigma (1 + T(0) = {1 + loop_gain_dc(design):.0f})", ""]
    for name, value, gain, out in offset_table(design):
        gain_text = f"{gain:10.3g}" if gain is not None else " " * 10
        lines.append(f"  {name:<24}{gain_text}{out * 1e3:9.2f} mV")

    rows, total, linear = measured_offset_table(design, measured)
    lines += ["", "Output offset from measured spreads, |mean| + 3 sigma, servo on its schematic", ""]
    for name, spread, gain, mean, sigma in rows:
        lines.append(f"  {name:<26}{gain:10.3g}{mean * 1e3:9.2f} mV mean{sigma * 1e3:8.2f} mV sigma")
    _, allotted, _ = measured_offset_table(design, at_current_limit(measured))
    lines += [f"  {'total':<36}{total * 1e3:9.2f} mV against {measured.target * 1e3:.0f} mV",
              f"  {'input current at its limit':<36}{allotted * 1e3:9.2f} mV",
              f"  {'each term at its own 3 sigma':<36}{linear * 1e3:9.2f} mV"]
    _, drawn, _ = measured_offset_table(design, extracted)
    lines.append(f"  {'sign-off run, extracted servo':<36}{drawn * 1e3:9.2f} mV")

    sigma = pole_zero_sigma_pct(design)
    lines += ["", "Pole-zero match", "", f"  sigma{sigma:10.3f} %", f"  3 sigma{3 * sigma:8.3f} %"]

    lines += ["", "High-pass corner", ""]
    lines += [f"  {name:<24}{value:8.2f} Hz" for name, value in highpass_table(design)]

    lines += ["", "Servo swing at ss_cold, per side", ""]
    lines += [f"  {name:<24}{need:8.3f} V  margin {margin:6.3f} V" for name, need, margin in swing_table(design)]

    lines += ["", f"Suppression at A = {design.servo_gain_db:.0f} dB: {suppression_db(design):.1f} dB",
              f"fp1 {fp1(design) / 1e3:.1f} kHz, fx {fx(design) / 1e3:.3f} kHz, A1 noise gain {noise_gain_a1(design):.2f}"]
    return "\n".join(lines)


if __name__ == "__main__":
    print(report())
