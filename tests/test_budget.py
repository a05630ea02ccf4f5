# ----------------------------------------------------------------------------
# test_budget.py  error budget against hand figures
# ----------------------------------------------------------------------------
import pytest

from aros import budget


def test_loop_gain_and_suppression():
    design = budget.Design()
    assert 1 + budget.loop_gain_dc(design) == pytest.approx(646, rel=2e-3)
    assert budget.suppression_db(design) == pytest.approx(56.2, abs=0.1)


def test_offset_table_uses_twice_stage_gain_for_servo_terms():
    rows = {name: (gain, out) for name, _, gain, out in budget.offset_table(budget.Design())}
    assert rows["servo residual offset"][0] == pytest.approx(138)
    assert rows["servo residual offset"][1] == pytest.approx(6.9e-3)
    assert rows["A1 input offset"][1] == pytest.approx(2.74e-3, rel=0.01)
    assert rows["sum, linear"][1] == pytest.approx(17.24e-3, rel=0.01)


def test_highpass_spread_over_corners():
    corners = dict(budget.highpass_table(budget.Design()))
    assert corners["tt"] == pytest.approx(14.0, abs=0.05)
    assert corners["ff_hot"] == pytest.approx(17.4, abs=0.1)
    assert corners["ss_cold"] == pytest.approx(11.4, abs=0.1)
    assert corners["ss_cold"] < corners["tt"] < corners["ff_hot"]


def test_servo_swing_at_ss():
    rows = budget.swing_table(budget.Design())
    # 10 mV x 343 k / 15.6 k, then 5 mV / 2 x (1 + 2 x 343 / 15.6 + 343 / 44.3)
    assert rows[0][1] == pytest.approx(0.220, abs=0.003)
    assert rows[1][1] == pytest.approx(0.352, abs=0.005)


def test_servo_swing_of_series_source_and_a1_offset_differ():
    design = budget.Design()
    assert budget.servo_swing_test(design, 10e-3) == pytest.approx(0.155)
    assert budget.servo_swing_a1(design, 10e-3) == pytest.approx(0.19875)


def test_current_total_and_pole_zero_sigma():
    assert budget.current_table(budget.Design())[-1] == ("total", 740.0)
    assert 3 * budget.pole_zero_sigma_pct(budget.Design()) == pytest.approx(1.0, abs=0.01)
    assert budget.fp1(budget.Design()) == pytest.approx(140.1e3, rel=1e-3)
    assert budget.fx(budget.Design()) == pytest.approx(2.0e3, rel=0.01)


def test_measured_offsets_add_means_and_root_sum_of_sigmas():
    design = budget.Design()
    zero = budget.Spread(0.0, 0.0)
    one = budget.Measured(a1_offset=zero, a2_offset=zero, servo_residual=budget.Spread(10e-6, 20e-6),
                          input_current=zero, rs_mismatch=zero)
    rows, total, linear = budget.measured_offset_table(design, one)
    # 138 x (10 uV + 3 x 20 uV)
    assert total == pytest.approx(138 * 70e-6, rel=1e-3)
    assert linear == pytest.approx(total)
    two = budget.Measured(a1_offset=zero, a2_offset=zero, servo_residual=budget.Spread(0.0, 20e-6),
                          input_current=budget.Spread(0.0, 20e-6 * 138 / (design.rs * 69)), rs_mismatch=zero)
    _, total, linear = budget.measured_offset_table(design, two)
    # two equal sigmas add as root two, not two
    assert total == pytest.approx(3 * 138 * 20e-6 * 2 ** 0.5, rel=1e-3)
    assert linear == pytest.approx(3 * 138 * 20e-6 * 2, rel=1e-3)


def test_negative_means_do_not_cancel():
    design = budget.Design()
    zero = budget.Spread(0.0, 0.0)
    plus = budget.Measured(a1_offset=zero, a2_offset=budget.Spread(1e-3, 0.0), servo_residual=budget.Spread(-10e-6, 0.0),
                           input_current=zero, rs_mismatch=zero)
    minus = budget.Measured(a1_offset=zero, a2_offset=budget.Spread(-1e-3, 0.0), servo_residual=budget.Spread(10e-6, 0.0),
                            input_current=zero, rs_mismatch=zero)
    assert budget.measured_offset_table(design, plus)[1] == pytest.approx(budget.measured_offset_table(design, minus)[1])
    assert budget.measured_offset_table(design, plus)[1] == pytest.approx(1e-3 * (1 + 69 / 646.4) + 10e-6 * 138, rel=2e-3)


def test_measured_budget_meets_its_target_with_the_current_at_its_limit():
    design, measured = budget.Design(), budget.Measured()
    _, total, _ = budget.measured_offset_table(design, measured)
    _, allotted, _ = budget.measured_offset_table(design, budget.at_current_limit(measured))
    assert total <= measured.target
    assert allotted <= measured.target
    assert budget.at_current_limit(measured).input_current.sigma == pytest.approx(2 * 3.5e-12 / 3)


def test_crossed_corners_match_their_configuration():
    import tomllib
    from pathlib import Path

    config = tomllib.loads((Path(__file__).parents[1] / "crossed" / "crossed.toml").read_text())
    drawn = {entry["name"]: entry for entry in config["corner"]}
    assert set(drawn) == {corner.name for corner in budget.CROSSED_CORNERS}
    for corner in budget.CROSSED_CORNERS:
        entry = drawn[corner.name]
        assert (entry["vdd"], entry["temp"], entry["res"], entry["cap"]) == (corner.vdd, corner.temp, corner.res, corner.cap)


def test_unknown_corner_fails():
    assert budget.named_corner("ff_hot_lv").vdd == 1.62
    with pytest.raises(ValueError):
        budget.named_corner("nocorner")
