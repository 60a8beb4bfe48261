import numpy as np
import pytest

from hulrc import loopgain

FREQUENCY = np.logspace(2, 10, 801)


def two_poles(dc_gain, first_hz, second_hz, frequency=FREQUENCY):
    s = 1j * frequency
    return dc_gain / ((1 + s / first_hz) * (1 + s / second_hz))


def injections(transconductance, load_admittance, driver_admittance):
    """Both injections at the output of a transconductor that feeds back its own input.

    The break sits between the transconductor's output node (driver, admittance
    driver_admittance) and the node it controls (load, load_admittance), so the
    loop gain is gm / (Y_load + Y_driver), exactly.
    """
    gm, y_load, y_driver = transconductance, load_admittance, driver_admittance
    # series source of 1 V: v_driver - v_load = 1, and the current out of the driver enters the load
    v_load = -y_driver / (y_load + gm + y_driver)
    v_driver = v_load + 1
    # shunt source of 1 A into the joined node
    v_joined = 1 / (y_load + y_driver + gm)
    i_series = -(gm + y_driver) * v_joined
    return v_driver, v_load, i_series


def test_return_ratio_of_a_bilateral_break():
    s = 2j * np.pi * FREQUENCY
    gm = 1e-4 * np.ones_like(s)
    y_load = 1e-6 + s * 2e-12
    y_driver = 3e-6 + s * 0.5e-12
    ratio = loopgain.return_ratio(*injections(gm, y_load, y_driver))
    assert ratio == pytest.approx(gm / (y_load + y_driver), rel=1e-9)
    # the voltage injection alone is wrong here, by the driver's loading
    v_driver, v_load, _ = injections(gm, y_load, y_driver)
    assert abs(-v_driver[0] / v_load[0] / ratio[0] - 1) > 0.1


def test_margins_of_two_poles():
    # 40 dB with poles at 1 kHz and 100 kHz crosses unity near 79 kHz with about 52 degrees
    ratio = two_poles(100.0, 1e3, 1e5)
    found = loopgain.margins(FREQUENCY, ratio * np.exp(-1j * 2 * np.pi * FREQUENCY * 1e-9))
    crossover = FREQUENCY[np.argmin(np.abs(np.abs(ratio) - 1))]
    assert found.crossover_hz == pytest.approx(crossover, rel=0.02)
    expected = 180 - np.degrees(np.arctan(crossover / 1e3) + np.arctan(crossover / 1e5)) - 360 * crossover * 1e-9
    assert found.phase_margin_deg == pytest.approx(expected, abs=0.3)
    assert 50 < found.phase_margin_deg < 54


def test_gain_margin_with_a_third_pole():
    # three poles: -180 degrees where the gain is well below unity
    ratio = two_poles(100.0, 1e3, 1e6) / (1 + 1j * FREQUENCY / 10e6)
    found = loopgain.margins(FREQUENCY, ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    index = np.argmin(np.abs(phase + 180))
    assert found.gain_margin_db == pytest.approx(-20 * np.log10(abs(ratio[index])), abs=0.2)
    assert found.gain_margin_db > 10


def shaped(gain_db, phase_deg):
    """A loop gain with the given magnitude and phase, each interpolated on log frequency."""
    points = np.log10(FREQUENCY)
    magnitude = np.interp(points, [2, 5, 6, 10], gain_db)
    phase = np.interp(points, [2, 5.4, 5.6, 9.3, 9.7, 10], phase_deg)
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


def test_worst_of_several_unity_crossings_in_either_order():
    # the gain falls through unity, comes back above it and falls again
    gain_db = [20, -10, 10, -40]
    early_worse = shaped(gain_db, [-150, -150, -100, -100, -200, -200])
    late_worse = shaped(gain_db, [-100, -100, -150, -150, -200, -200])
    # -180 degrees at 10^9.62 and 10^9.54 Hz, where the gain is -35.25 and -34.25 dB
    for ratio, gain_margin in ((early_worse, 35.25), (late_worse, 34.25)):
        found = loopgain.margins(FREQUENCY, ratio)
        assert found.phase_margin_deg == pytest.approx(30, abs=0.5)
        assert found.gain_margin_db == pytest.approx(gain_margin, abs=0.2)
    # the crossover reported is the last one
    assert loopgain.margins(FREQUENCY, early_worse).crossover_hz == pytest.approx(10 ** 6.8, rel=0.02)


def test_peak_gain_anywhere_in_the_sweep():
    flat = 0.4 / (1 + 1j * FREQUENCY / 1e5)
    assert loopgain.peak_gain(FREQUENCY, flat) == pytest.approx(0.4, rel=1e-3)
    middle = flat.copy()
    middle[400] = 0.9
    first = flat.copy()
    first[0] = 0.9j
    assert loopgain.peak_gain(FREQUENCY, middle) == pytest.approx(0.9)
    assert loopgain.peak_gain(FREQUENCY, first) == pytest.approx(0.9)


def test_sign_of_the_phase_margin():
    # phase beyond -180 at crossover is a negative margin, not a wrapped positive one
    ratio = two_poles(1000.0, 1e3, 1e4) / (1 + 1j * FREQUENCY / 1e5) ** 2
    assert loopgain.margins(FREQUENCY, ratio).phase_margin_deg < 0


def test_bad_inputs_fail():
    ratio = two_poles(100.0, 1e3, 1e6)
    with pytest.raises(ValueError):
        loopgain.margins(FREQUENCY, ratio[:-1])
    with pytest.raises(ValueError):
        loopgain.margins(FREQUENCY[::-1], ratio)
    with pytest.raises(ValueError):
        loopgain.margins(FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, ratio))
    with pytest.raises(ValueError):
        loopgain.margins(FREQUENCY, 0.5 * np.ones_like(ratio))
    with pytest.raises(ValueError):
        # two poles never reach -180 degrees
        loopgain.margins(FREQUENCY, two_poles(100.0, 1e3, 1e12))
    with pytest.raises(ValueError):
        loopgain.return_ratio([1, 2, 3], [1, 1], [0, 0, 0])
    with pytest.raises(ValueError):
        loopgain.return_ratio([1, 2, 3], [1, 0, 1], [0, 0, 0])
