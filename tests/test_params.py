from pathlib import Path

import numpy as np
import pytest

from hulrc import measure, params, trim

CASES = Path(__file__).parent / "cases"

# about the typical corner's blocks
BLOCKS = trim.Blocks(r_out=37.5e3, r_in=66.6e3, c_s=0.75e-12, c_f=5.2e-12, vdd=1.2, v_ref=0.3)
CODE = 2560


def test_balance_on_the_slope():
    # 1 mV high at 16 MHz on a 2 mV/MHz slope balances 0.5 MHz lower
    assert params.on_slope(16e6, 1e-3, 2e-9) == pytest.approx(15.5e6)
    assert params.on_slope(16e6, -1e-3, 2e-9) == pytest.approx(16.5e6)


def test_a_run_on_the_law_reads_its_own_balance():
    bits = trim.pattern(CODE)
    balance = trim.locked_frequency(CODE, BLOCKS)
    f0 = balance * 1.01
    vf_offset = trim.mean_vf(f0, BLOCKS, bits) - BLOCKS.v_ref
    assert vf_offset > 0
    charge = params.read_charge(CODE, f0, 0.47, vf_offset, 0.0, BLOCKS, gm=20e-6)

    # a 1% step is read within a hundredth of itself
    assert charge.balance_hz == pytest.approx(balance, rel=1e-4)
    assert charge.q_s == pytest.approx(BLOCKS.vdd, rel=2e-4)


def test_charge_voltage_puts_the_law_on_v_ref():
    bits = trim.pattern(CODE)
    frequency = 16.3e6
    q_s = params.charge_voltage(frequency, BLOCKS, bits)
    assert trim.mean_vf(frequency, params.with_charge(BLOCKS, q_s), bits) == pytest.approx(BLOCKS.v_ref, rel=1e-9)

    # a faster balance needs less charge
    assert params.charge_voltage(17e6, BLOCKS, bits) < q_s < BLOCKS.vdd


def test_lift_scales_with_the_charge_voltage():
    bits = trim.pattern(CODE)
    for q_s in (1.1, 1.25):
        lifted = params.with_charge(BLOCKS, q_s)
        assert trim.mean_vf(16e6, lifted, bits) == pytest.approx(trim.mean_vf(16e6, BLOCKS, bits) * q_s / 1.2)


def test_chop_term_from_the_ota_current():
    # the OTA locks where mean v_f is 0.2 mV above V_REF; it is given a run at its balance
    bits = trim.pattern(CODE)
    gm, term = 20e-6, 0.2e-3
    f0 = trim.locked_frequency(CODE, BLOCKS)
    charge = params.read_charge(CODE, f0, 0.47, 0.0, -gm * (0.0 - term), BLOCKS, gm)
    assert charge.ota_lock_hz > charge.balance_hz
    assert charge.chop_term == pytest.approx(term, rel=2e-3)

    charge = params.read_charge(CODE, f0, 0.47, 0.0, -gm * (0.0 + term), BLOCKS, gm)
    assert charge.chop_term == pytest.approx(-term, rel=2e-3)


def clock_record(law, volts_at, stop=8e-6, step=0.05e-9):
    time = np.arange(0.0, stop, step)
    control = volts_at(time)
    frequency = law(control)
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    return time, 0.6 - 0.6 * np.cos(2 * np.pi * phase), control


def test_vco_law_from_edges():
    def law(v_c):
        return 5e6 + 100e6 * (v_c - 0.25)

    def ramp(time):
        return np.interp(time, [0.0, 0.5e-6, 8e-6], [0.25, 0.25, 1.2])

    time, clock, control = clock_record(law, ramp)
    volts, frequency = measure.vco_law(time, clock, control, 0.6, 0.6e-6)
    assert np.all(np.diff(volts) > 0)
    assert frequency == pytest.approx(law(volts), rel=2e-3)
    assert params.law_control(volts, frequency, 16e6) == pytest.approx(0.36, abs=1e-3)


def test_law_control_refuses_a_frequency_off_the_law():
    with pytest.raises(ValueError):
        params.law_control([0.3, 0.5], [10e6, 20e6], 25e6)
    with pytest.raises(ValueError):
        params.law_control([0.3], [10e6], 10e6)


def sweep(offset, gm, curve=0.0, v_ref=0.3):
    v_in = v_ref + np.arange(-8e-3, 8e-3 + 1e-9, 20e-6)
    error = v_in - v_ref - offset
    return v_in, -gm * error - curve * error ** 2


def test_gm_and_offset_from_a_dc_sweep():
    v_in, current = sweep(0.7e-3, 25e-6, curve=1e-3)
    offset, gm = params.ota_crossing(v_in, current, 0.3)
    assert offset == pytest.approx(0.7e-3, abs=1e-7)
    assert gm == pytest.approx(25e-6, rel=1e-3)

    offset, _ = params.ota_crossing(*sweep(-1.2e-3, 25e-6), 0.3)
    assert offset == pytest.approx(-1.2e-3, abs=1e-7)


def test_gm_of_the_wrong_sign_raises():
    v_in, current = sweep(0.0, 25e-6)
    with pytest.raises(ValueError, match="sign"):
        params.ota_crossing(v_in, -current, 0.3)


def test_sweep_without_one_crossing_raises():
    v_in, current = sweep(20e-3, 25e-6)
    with pytest.raises(ValueError, match="crosses zero 0 times"):
        params.ota_crossing(v_in, current, 0.3)


def test_garbled_sweep_raises():
    v_in, current = sweep(0.0, 25e-6)
    current[100] = np.nan
    with pytest.raises(ValueError):
        params.ota_crossing(v_in, current, 0.3)
    with pytest.raises(ValueError):
        params.ota_crossing(v_in[:-1], current[1:] * 0 + 1, 0.3)
    with pytest.raises(ValueError):
        params.ota_crossing(v_in[::-1], current, 0.3)
    with pytest.raises(ValueError):
        measure.read_columns(CASES / "wrdata_garbled.txt", ["current"])


def test_reading_without_a_slope_raises():
    with pytest.raises(ValueError):
        params.on_slope(16e6, 1e-3, 0.0)
    with pytest.raises(ValueError):
        params.on_slope(16e6, float("nan"), 2e-9)
    with pytest.raises(ValueError):
        params.on_slope(-1.0, 1e-3, 2e-9)


def test_quadratic_through_three_temperatures():
    def curve(temp):
        return 1.2 + 1e-4 * temp - 3e-7 * temp ** 2

    temps = (-40.0, 27.0, 85.0)
    values = [curve(temp) for temp in temps]
    for temp in (-40.0, -5.0, 60.0):
        assert params.quadratic(temps, values, temp) == pytest.approx(curve(temp), rel=1e-12)
    with pytest.raises(ValueError):
        params.quadratic((-40.0, 27.0), values[:2], 0.0)
    with pytest.raises(ValueError):
        params.quadratic((27.0, 27.0, 85.0), values, 0.0)


def test_law_table_drops_points_that_do_not_rise():
    volts, law = params.law_table([0.3, 0.4, 0.5, 0.6, 0.7], [10e6, 12e6, 12e6, 11e6, 15e6])
    assert volts == (0.3, 0.4, 0.7)
    assert law == (10e6, 12e6, 15e6)


def test_law_table_keeps_both_ends_of_a_long_law():
    volts = np.linspace(0.3, 1.2, 2000)
    volts_kept, law = params.law_table(volts, 1e8 * volts, points=512)
    assert len(volts_kept) == 512
    assert volts_kept[0] == pytest.approx(0.3) and volts_kept[-1] == pytest.approx(1.2)
    assert np.all(np.diff(law) > 0)


def test_law_table_refuses_a_garbled_law():
    with pytest.raises(ValueError):
        params.law_table([0.3, 0.3, 0.5], [1e6, 2e6, 3e6])
    with pytest.raises(ValueError):
        params.law_table([0.3, 0.4], [2e6, 1e6])
    with pytest.raises(ValueError):
        params.law_table([0.3, 0.4, 0.5], [1e6, float("nan"), 3e6])


def test_transient_operating_point_must_finish():
    assert params.transient_op_finished("Doing analysis at TEMP = 27\nop done\n")
    assert params.transient_op_finished("Note: Transient op started\nNote: Transient op finished successfully\n")
    assert not params.transient_op_finished("Note: Transient op started\nWarning: transient op failed\n")
