"""Loop gain from a double injection at a loop break, and its margins."""

from dataclasses import dataclass

import numpy as np


@dataclass
class Margins:
    crossover_hz: float
    phase_margin_deg: float
    gain_margin_db: float


def _complex(values, name):
    array = np.asarray(values, dtype=complex)
    if array.ndim != 1 or array.size < 3:
        raise ValueError(f"{name} must be a 1-D array of three points or more")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def return_ratio(v_driver, v_load, i_series, i_shunt=1.0):
    """Return ratio T, closed loop 1/(1 + T), from Middlebrook's two injections at one break.

    The break is a series voltage source from the driving side to the loaded
    side, and a shunt current source i_shunt into the loaded side. v_driver and
    v_load are the two sides' voltages with the voltage source on; i_series is
    the current through the voltage source, driver to load, with the current
    source on. The result is exact for a loop that is bilateral at the break,
    and agrees with Tian's formula.
    """
    v_driver = _complex(v_driver, "v_driver")
    v_load = _complex(v_load, "v_load")
    i_series = _complex(i_series, "i_series")
    if not (v_driver.shape == v_load.shape == i_series.shape):
        raise ValueError("the injections must have equal lengths")
    if np.any(v_load == 0) or np.any(i_series + i_shunt == 0):
        raise ValueError("an injection returns nothing on the loaded side")
    voltage_gain = -v_driver / v_load
    current_gain = -i_series / (i_series + i_shunt)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def _check_frequency(frequency, loop_gain):
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = _complex(loop_gain, "loop gain")
    if frequency.shape != loop_gain.shape:
        raise ValueError("frequency and loop gain must have equal lengths")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    return frequency, loop_gain


def _crossings(frequency, value, level):
    """Frequencies where value crosses level, interpolated on a log frequency axis, with their indices."""
    above = value >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    log_f = np.log(frequency)
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return np.exp(log_f[index] + fraction * (log_f[index + 1] - log_f[index])), index, fraction


def margins(frequency, loop_gain):
    """Worst phase margin over every unity crossing and worst gain margin over every -180 degree crossing.

    The phase is unwrapped from the lowest frequency, where a negative feedback
    loop starts near 0 degrees. crossover_hz is the highest unity crossing.
    """
    frequency, loop_gain = _check_frequency(frequency, loop_gain)
    gain_db = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    unity, index, fraction = _crossings(frequency, gain_db, 0.0)
    if unity.size == 0:
        raise ValueError("the loop gain never crosses unity in the sweep")
    phase_at_unity = phase[index] + fraction * (phase[index + 1] - phase[index])
    phase_margin = phase_at_unity + 180.0

    # every odd multiple of 180 degrees below zero is a phase crossover
    turns = np.arange(np.floor((phase.min() + 180.0) / 360.0), 1)
    gain_margins = []
    for turn in turns:
        level = -180.0 + 360.0 * turn
        _, index, fraction = _crossings(frequency, phase, level)
        gain_margins += list(-(gain_db[index] + fraction * (gain_db[index + 1] - gain_db[index])))
    if not gain_margins:
        raise ValueError("the phase never reaches -180 degrees in the sweep")

    return Margins(crossover_hz=float(unity.max()), phase_margin_deg=float(phase_margin.min()),
                   gain_margin_db=float(min(gain_margins)))


def peak_gain(frequency, loop_gain):
    """Largest magnitude of the loop gain over the sweep."""
    _, loop_gain = _check_frequency(frequency, loop_gain)
    return float(np.abs(loop_gain).max())
