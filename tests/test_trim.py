import math

import pytest

from hulrc import trim

# R_REF = 50 kOhm, C_S = 0.75 pF, C_F = 3.5 C_S, VDD/4
PLAN = dict(c_s=0.75e-12, c_f=3.5 * 0.75e-12, vdd=1.2, v_ref=0.3)


def blocks(r_out, r_in, **changes):
    values = dict(PLAN, **changes)
    return trim.Blocks(r_out=r_out, r_in=r_in, **values)


def test_steady_vf_law_with_a_large_filter_capacitor():
    # with v_f held steady the law is f = 2 / (3 R C_S)
    fixed = blocks(50e3, 50e3 + 1e-3, c_f=1e-6)
    assert trim.locked_frequency(0, fixed) == pytest.approx(2 / (3 * 50e3 * 0.75e-12), rel=2e-3)


def test_ripple_lowers_the_frequency_as_the_plan_computes():
    # R_REF C_S = 41.7 ns with C_F = 3.5 C_S locks at 14.44 MHz (design review, finding 3)
    plan = blocks(41.667e-9 / 0.75e-12, 41.667e-9 / 0.75e-12 + 1e-3)
    assert trim.locked_frequency(0, plan) == pytest.approx(14.44e6, rel=2e-3)


def test_frequency_scales_inversely_with_resistance():
    one = trim.locked_frequency(0, blocks(40e3, 70e3))
    two = trim.locked_frequency(0, blocks(80e3, 140e3))
    assert one / two == pytest.approx(2.0, rel=1e-6)


def test_code_raises_resistance_and_lowers_frequency():
    values = blocks(37.5e3, 67.5e3)
    full = trim.locked_frequency(3840, values)
    none = trim.locked_frequency(0, values)
    half = trim.locked_frequency(2048, values)
    assert full < half < none
    # half the time at each resistance lies between the mean resistance and the mean conductance
    by_resistance = trim.locked_frequency(0, blocks(52.5e3, 52.6e3))
    by_conductance = trim.locked_frequency(0, blocks(2 / (1 / 37.5e3 + 1 / 67.5e3), 60e3))
    assert by_resistance < half < by_conductance


def test_bits_follow_the_accumulator_carry():
    assert trim.dsm_bits(0, 8).tolist() == [False] * 8
    assert trim.dsm_bits(2048, 4).tolist() == [False, True, False, True]
    assert trim.dsm_bits(1024, 8).tolist() == [False, False, False, True] * 2
    assert trim.pattern(256).size == 16
    assert trim.pattern(2304).sum() == 9
    assert trim.pattern(1).size == 4096


def test_trim_lands_on_the_target_from_both_sides():
    values = blocks(37.5e3, 67.5e3)
    code = trim.trim(values)
    assert trim.locked_frequency(code - 1, values) > 16e6 > trim.locked_frequency(code + 1, values)
    assert trim.locked_frequency(code, values) == pytest.approx(16e6, rel=2e-4)


def test_grid_code_rounds_to_a_multiple_of_256():
    assert trim.grid_code(2170) == 2048
    assert trim.grid_code(2176) == 2048 + 256
    assert trim.grid_code(4095) == 3840
    assert trim.grid_code(10) == 0
    with pytest.raises(ValueError):
        trim.grid_code(4096)


def test_bad_block_values_fail():
    with pytest.raises(ValueError):
        trim.locked_frequency(0, blocks(50e3, 40e3))
    with pytest.raises(ValueError):
        trim.locked_frequency(0, blocks(50e3, 60e3, c_s=math.nan))
    with pytest.raises(ValueError):
        trim.locked_frequency(0, blocks(50e3, 60e3, v_ref=1.5))
    with pytest.raises(ValueError):
        trim.trim(blocks(5e3, 6e3))


def test_range_spare_at_both_ends():
    values = blocks(37.5e3, 67.5e3)
    top, bottom = trim.range_spare_pct(values)
    assert top == pytest.approx((trim.locked_frequency(0, values) / 16e6 - 1) * 100)
    assert bottom == pytest.approx((1 - trim.locked_frequency(4095, values) / 16e6) * 100)
    # a target outside the range leaves a negative spare at that end
    assert trim.range_spare_pct(values, target=trim.locked_frequency(0, values) * 1.02)[0] == pytest.approx(
        100 / 1.02 - 100)
    assert top > 0 and bottom > 0
    # halving the resistance doubles the top frequency, so the spare moves by much more than 2x
    fast_top, fast_bottom = trim.range_spare_pct(blocks(18.75e3, 33.75e3))
    assert fast_top == pytest.approx((2 * (top / 100 + 1) - 1) * 100, rel=1e-6)
    assert fast_bottom < 0


def test_bracket_of_a_code_between_grid_codes():
    assert trim.bracket(2524) == (2304, 2560)
    assert trim.bracket(2560) == (2560, 2816)
    assert trim.bracket(0) == (0, 256)
    assert trim.bracket(3839) == (3584, 3840)
    for code in (3840, 4095, -1, 4096, 2.5):
        with pytest.raises(ValueError):
            trim.bracket(code)
