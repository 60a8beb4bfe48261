from pathlib import Path

import numpy as np
import pytest

from hulrc import measure

CASES = Path(__file__).parent / "cases"


def clock_edges(frequencies, start=0.0):
    """Rising edges of a clock whose period k is 1 / frequencies[k]."""
    return start + np.concatenate([[0.0], np.cumsum(1.0 / np.asarray(frequencies))])


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25) == pytest.approx([0.25, 3.25])
    assert measure.crossings(time, value, 0.25, rising=False) == pytest.approx([2.75])


def test_crossings_refuse_bad_waveforms():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0.0], [0.0], 0.5)


def test_window_frequency_of_a_steady_clock():
    edges = clock_edges([4e6] * 40)
    _, _, freqs = measure.window_frequencies(edges)
    assert freqs == pytest.approx(16e6, rel=1e-12)


def test_window_is_the_mean_over_sixteen_clocks():
    # eight clocks 1% fast and eight 1% slow average to the harmonic mean, once per window
    edges = clock_edges([4.04e6, 3.96e6] * 20)
    _, _, freqs = measure.window_frequencies(edges)
    expected = 64 / (8 / 4.04e6 + 8 / 3.96e6)
    assert freqs == pytest.approx(expected, rel=1e-12)
    assert measure.window_frequencies(edges, clocks=1)[2][0] == pytest.approx(16.16e6)


def test_lock_error_finds_the_worst_late_window():
    # steady 16 MHz, except one clock 2% fast at 20 us
    frequencies = np.full(130, 4e6)
    frequencies[80] = 4.08e6
    edges = clock_edges(frequencies)
    reference, worst = measure.lock_error(edges)
    assert reference == pytest.approx(16e6)
    # one period 2% short in sixteen shortens the window by 1/16 of 1.96%
    assert worst == pytest.approx(100 * (1 / (1 - (1 - 1 / 1.02) / 16) - 1), rel=1e-6)


def test_lock_error_ignores_windows_before_settling():
    frequencies = np.full(130, 4e6)
    frequencies[5] = 2e6
    _, worst = measure.lock_error(clock_edges(frequencies))
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_lock_error_is_positive_for_slow_and_fast_windows():
    for step in (0.99, 1.01):
        frequencies = np.full(130, 4e6)
        frequencies[90:94] = 4e6 * step
        _, worst = measure.lock_error(clock_edges(frequencies))
        assert worst > 0.2


def test_settle_time_is_the_start_after_the_last_window_outside():
    # 20 clocks 5% fast, then steady: the first settled window starts at the 21st edge
    frequencies = np.concatenate([np.full(20, 4.2e6), np.full(110, 4e6)])
    edges = clock_edges(frequencies)
    assert measure.settle_time(edges) == pytest.approx(edges[20])
    assert measure.settle_time(clock_edges(np.full(130, 4e6))) == pytest.approx(0.0)
    wobble = np.full(130, 4e6)
    wobble[-5] = 4.4e6
    with pytest.raises(ValueError):
        measure.settle_time(clock_edges(wobble))


def test_reference_window_needs_an_edge_near_its_end():
    edges = clock_edges([4e6] * 60)
    with pytest.raises(ValueError):
        measure.lock_error(edges)
    with pytest.raises(ValueError):
        measure.window_frequencies(edges[:10])


def test_error_sign_and_scale():
    assert measure.error_pct(16.16e6) == pytest.approx(1.0)
    assert measure.error_pct(8e6) == pytest.approx(-50.0)
    with pytest.raises(ValueError):
        measure.error_pct(float("nan"))
    with pytest.raises(ValueError):
        measure.error_pct(0.0)


def test_drift_takes_the_larger_deviation_in_either_order():
    assert measure.drift_pct(16.08e6, 16e6, 15.968e6) == pytest.approx(0.5)
    assert measure.drift_pct(15.968e6, 16e6, 16.08e6) == pytest.approx(0.5)
    assert measure.drift_pct(15.92e6, 16e6, 16.032e6) == pytest.approx(-0.5)
    assert measure.drift_pct(16.032e6, 16e6, 15.92e6) == pytest.approx(-0.5)


def test_supply_change_sign():
    assert measure.supply_change_pct(16e6, 16.016e6) == pytest.approx(0.1)
    assert measure.supply_change_pct(16.016e6, 16e6) == pytest.approx(-0.1 / 1.001)


def test_shortest_period():
    edges = clock_edges([16e6, 18e6, 16e6, 15e6])
    assert measure.shortest_period(edges, 0.0) == pytest.approx(1 / 18e6)
    assert measure.shortest_period(edges, edges[2]) == pytest.approx(1 / 16e6)
    with pytest.raises(ValueError):
        measure.shortest_period(edges, edges[-1])


def test_period_spread_of_alternating_periods():
    # periods of 0.9 and 1.1 times 62.5 ns: 10% rms, -10% to +10%
    edges = clock_edges([16e6 / 0.9, 16e6 / 1.1] * 8)
    rms, low, high = measure.period_spread(edges, 0.0)
    assert rms == pytest.approx(10.0, rel=1e-6)
    assert (low, high) == (pytest.approx(-10.0, rel=1e-6), pytest.approx(10.0, rel=1e-6))


def test_period_spread_sees_the_short_period_in_either_order():
    slow_first = measure.period_spread(clock_edges([16e6, 16e6, 20e6, 16e6]), 0.0)
    fast_first = measure.period_spread(clock_edges([20e6, 16e6, 16e6, 16e6]), 0.0)
    assert slow_first == pytest.approx(fast_first)
    assert slow_first[1] < -10.0 < 0.0 < slow_first[2]


def test_period_spread_refuses_too_few_or_unordered_edges():
    with pytest.raises(ValueError):
        measure.period_spread([1e-6, 2e-6], 0.0)
    with pytest.raises(ValueError):
        measure.period_spread([1e-6, 3e-6, 2e-6, 4e-6], 0.0)


def test_read_columns_from_a_written_record():
    columns = measure.read_columns(CASES / "wrdata_square.txt", ["clk_sc", "clk_out"])
    sc = measure.crossings(columns["time"], columns["clk_sc"], 0.6)
    out = measure.crossings(columns["time"], columns["clk_out"], 0.6)
    assert np.diff(sc) == pytest.approx(250e-9, rel=1e-6)
    assert np.mean(np.diff(out)) == pytest.approx(62.5e-9, rel=1e-3)
    assert np.all(np.abs(np.diff(out) - 62.5e-9) <= 2.01e-9)
    assert (len(sc), len(out)) == (7, 31)


def test_read_columns_refuses_a_garbled_or_missing_record(tmp_path):
    with pytest.raises(ValueError):
        measure.read_columns(CASES / "wrdata_garbled.txt", ["clk_sc", "clk_out"])
    with pytest.raises(ValueError):
        measure.read_columns(CASES / "wrdata_square.txt", ["clk_sc"])
    with pytest.raises(OSError):
        measure.read_columns(tmp_path / "absent.txt", ["clk_sc", "clk_out"])


def test_zero_crossing_of_a_line():
    # y = 2 (x - 16.1): crosses at 16.1 whichever point comes first
    assert measure.zero_crossing(16.0, -0.2, 16.4, 0.6) == pytest.approx(16.1)
    assert measure.zero_crossing(16.4, 0.6, 16.0, -0.2) == pytest.approx(16.1)
    # a falling line, both points on one side: extrapolated
    assert measure.zero_crossing(15.0, 3.0, 15.5, 2.0) == pytest.approx(16.5)


def test_zero_crossing_refuses_flat_or_garbled_points():
    with pytest.raises(ValueError):
        measure.zero_crossing(16.0, 1.0, 16.4, 1.0)
    with pytest.raises(ValueError):
        measure.zero_crossing(16.0, 1.0, 16.0, 2.0)
    with pytest.raises(ValueError):
        measure.zero_crossing(16.0, np.nan, 16.4, 2.0)
    with pytest.raises(ValueError):
        measure.zero_crossing(16.0, "garbled", 16.4, 2.0)


def test_bracket_margin_takes_the_nearer_side():
    assert measure.bracket_margin_pct(16.08e6, 15.52e6) == pytest.approx(0.5)
    assert measure.bracket_margin_pct(16.48e6, 15.92e6) == pytest.approx(0.5)
    assert measure.bracket_margin_pct(15.96e6, 15.50e6) == pytest.approx(-0.25)
    assert measure.bracket_margin_pct(16.50e6, 16.04e6) == pytest.approx(-0.25)


def test_bracket_margin_refuses_a_pair_that_rises_with_the_code():
    with pytest.raises(ValueError):
        measure.bracket_margin_pct(15.52e6, 16.08e6)
    with pytest.raises(ValueError):
        measure.bracket_margin_pct(float("nan"), 15.52e6)


def test_agreement_keeps_the_larger_error_and_its_sign():
    assert measure.worst_agreement_pct([(16.016e6, 16e6), (15.968e6, 16e6)]) == pytest.approx(-0.2)
    assert measure.worst_agreement_pct([(15.968e6, 16e6), (16.016e6, 16e6)]) == pytest.approx(-0.2)
    assert measure.worst_agreement_pct([(16.032e6, 16e6), (15.984e6, 16e6)]) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        measure.worst_agreement_pct([])
    with pytest.raises(ValueError):
        measure.worst_agreement_pct([(16e6, 0.0)])


def test_windows_agreement_compares_the_last_window_with_an_earlier_one():
    # four clocks 0.4% fast at the end: the last window reads 64 / (12 / 4 MHz + 4 / 4.016 MHz)
    last = 64 / (12 / 4e6 + 4 / 4.016e6)
    edges = clock_edges([4e6] * 16 + [4.016e6] * 4)
    assert measure.windows_agreement_pct(edges, edges[-1]) == pytest.approx((last / 16e6 - 1) * 100, rel=1e-6)
    earlier = 64 / (12 / 4.016e6 + 4 / 4e6)
    edges = clock_edges([4.016e6] * 16 + [4e6] * 4)
    assert measure.windows_agreement_pct(edges, edges[-1]) == pytest.approx((earlier / 16.064e6 - 1) * 100,
                                                                            rel=1e-6)
    edges = clock_edges([4e6] * 20 + [4.004e6] * 16)
    assert measure.windows_agreement_pct(edges, edges[-1], lag=16) == pytest.approx(0.1, rel=1e-6)
    with pytest.raises(ValueError):
        measure.windows_agreement_pct(clock_edges([4e6] * 18), 5e-6)



def test_smallest_refuses_missing_values():
    with pytest.raises(ValueError):
        measure.smallest([])
    with pytest.raises(ValueError):
        measure.smallest([45.0, float("nan")])
