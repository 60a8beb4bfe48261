"""Frequency windows, lock, drift and supply figures from simulated clock edges."""

import numpy as np

TARGET_HZ = 16e6
DIVIDE = 4
WINDOW_CLOCKS = 16


def crossings(time, value, level, rising=True):
    """Times where value crosses level, linearly interpolated between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal 1-D arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")

    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window_frequencies(sc_edges, clocks=WINDOW_CLOCKS, divide=DIVIDE):
    """Mean output frequency over every run of `clocks` modulator periods.

    sc_edges are the rising edges of the divided clock. Window k runs from edge k
    to edge k + clocks and holds clocks * divide output periods.
    """
    edges = np.asarray(sc_edges, dtype=float)
    if edges.ndim != 1 or edges.size <= clocks:
        raise ValueError(f"need more than {clocks} modulator edges, got {edges.size}")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not strictly increasing")
    starts = edges[:-clocks]
    ends = edges[clocks:]
    return starts, ends, clocks * divide / (ends - starts)


def reference_window(sc_edges, end_time, clocks=WINDOW_CLOCKS, divide=DIVIDE):
    """Frequency of the window whose last edge is the last one at or before end_time."""
    starts, ends, freqs = window_frequencies(sc_edges, clocks, divide)
    index = np.nonzero(ends <= end_time)[0]
    if index.size == 0:
        raise ValueError(f"no complete window ends by {end_time:g} s")
    last = index[-1]
    if end_time - ends[last] > (ends[last] - starts[last]) / clocks * 1.5:
        raise ValueError(f"the record has no modulator edge near {end_time:g} s")
    return freqs[last]


def lock_error(sc_edges, settle=12e-6, reference_end=28e-6, clocks=WINDOW_CLOCKS, divide=DIVIDE):
    """Locked frequency and the worst window deviation from it, in percent.

    Every window that starts at or after `settle` and is complete in the record
    is compared with the window ending at `reference_end`.
    """
    starts, ends, freqs = window_frequencies(sc_edges, clocks, divide)
    reference = reference_window(sc_edges, reference_end, clocks, divide)
    late = starts >= settle
    if not np.any(late):
        raise ValueError(f"no complete window starts after {settle:g} s")
    deviation = (freqs[late] - reference) / reference * 100.0
    return reference, float(np.max(np.abs(deviation)))


def settle_time(sc_edges, reference_end=28e-6, limit_pct=0.1, clocks=WINDOW_CLOCKS, divide=DIVIDE):
    """Start of the first window from which every later window is within limit_pct of the reference."""
    starts, ends, freqs = window_frequencies(sc_edges, clocks, divide)
    reference = reference_window(sc_edges, reference_end, clocks, divide)
    outside = np.nonzero(np.abs(freqs - reference) / reference * 100.0 > limit_pct)[0]
    if outside.size == 0:
        return float(starts[0])
    if outside[-1] + 1 >= starts.size:
        raise ValueError("the last window is not settled")
    return float(starts[outside[-1] + 1])


def error_pct(frequency, target=TARGET_HZ):
    """Frequency against its target, in percent."""
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"frequency {frequency!r} is not a positive number")
    return (frequency - target) / target * 100.0


def drift_pct(cold, room, hot):
    """The larger of the cold and hot deviations from the room value, signed, in percent."""
    deviations = [error_pct(cold, room), error_pct(hot, room)]
    return max(deviations, key=abs)


def supply_change_pct(low, high):
    """Frequency at the high supply against the low one, in percent."""
    return error_pct(high, low)


def bracket_margin_pct(upper_hz, lower_hz, target=TARGET_HZ):
    """How far the target lies inside a pair of locked frequencies, the smaller side, in percent.

    upper_hz is the frequency at the lower code and lower_hz the one at the code
    above it. The figure is negative when both lie on one side of the target.
    """
    if not upper_hz > lower_hz:
        raise ValueError(f"frequency does not fall with the code: {upper_hz!r} then {lower_hz!r} Hz")
    above = error_pct(upper_hz, target)
    below = -error_pct(lower_hz, target)
    return min(above, below)


def worst_agreement_pct(pairs):
    """The model against transistors over (model_hz, transistor_hz) pairs, the larger error with its sign."""
    errors = []
    for model_hz, transistor_hz in pairs:
        error_pct(transistor_hz)
        errors.append(error_pct(model_hz, transistor_hz))
    if not errors:
        raise ValueError("no pair to compare")
    return max(errors, key=abs)


def windows_agreement_pct(sc_edges, end_time, lag=4, clocks=WINDOW_CLOCKS, divide=DIVIDE):
    """The window ending at end_time against the one ending `lag` modulator clocks earlier, in percent."""
    starts, ends, freqs = window_frequencies(sc_edges, clocks, divide)
    last = reference_window(sc_edges, end_time, clocks, divide)
    index = np.nonzero(ends <= end_time)[0][-1]
    if index < lag:
        raise ValueError(f"no window ends {lag} clocks before the one ending at {end_time:g} s")
    return error_pct(last, freqs[index - lag])


def periods_after(out_edges, start, count=1):
    """Output periods that begin at or after start; at least count of them."""
    edges = np.asarray(out_edges, dtype=float)
    edges = edges[edges >= start]
    if edges.size < count + 1:
        raise ValueError(f"fewer than {count + 1} output edges after {start:g} s")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise ValueError("edges are not strictly increasing")
    return periods


def shortest_period(out_edges, start):
    """Shortest output period that begins at or after start."""
    return float(periods_after(out_edges, start).min())


def period_spread(out_edges, start):
    """RMS deviation and span of single output periods after start, in % of their mean."""
    periods = periods_after(out_edges, start, count=2)
    deviation = (periods / periods.mean() - 1.0) * 100.0
    return float(np.sqrt(np.mean(deviation ** 2))), float(deviation.min()), float(deviation.max())


def read_columns(path, names):
    """Read an ngspice wrdata file into arrays, one per name, sharing the first time column.

    wrdata writes a time and value column for every vector, so the file must hold
    exactly 2 * len(names) columns.
    """
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: expected {2 * len(names)} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not finite")
    columns = {"time": data[:, 0]}
    for position, name in enumerate(names):
        columns[name] = data[:, 2 * position + 1]
    return columns


def zero_crossing(x0, y0, x1, y1):
    """Where the line through (x0, y0) and (x1, y1) crosses y = 0."""
    values = [float(value) for value in (x0, y0, x1, y1)]
    if not all(np.isfinite(values)):
        raise ValueError(f"points {values} hold a value that is not finite")
    x0, y0, x1, y1 = values
    if x1 == x0 or y1 == y0:
        raise ValueError(f"no slope between ({x0:g}, {y0:g}) and ({x1:g}, {y1:g})")
    return x0 - y0 * (x1 - x0) / (y1 - y0)


def vco_law(time, clock, control, level, start):
    """The clock's frequency against its control voltage on a rising control ramp.

    Every clock period that begins after `start` gives one point of the law, its
    frequency against the control at mid-period. We take the median of each period
    and its two neighbours, so that one misplaced edge cannot make the law fall, and
    keep the longest stretch over which it never falls. A ring that is still
    starting up can read well above its steady law, and this drops it. Returns the
    control voltages (rising) and the frequencies.
    """
    time = np.asarray(time, dtype=float)
    control = np.asarray(control, dtype=float)
    if control.shape != time.shape:
        raise ValueError(f"control has {control.size} samples and time {time.size}")
    if not np.all(np.isfinite(control)):
        raise ValueError("control holds a value that is not finite")
    edges = crossings(time, clock, level)
    edges = edges[edges > start]
    if edges.size < 10:
        raise ValueError(f"the clock gives {edges.size} edges after {start:g} s, fewer than 10")

    # one point per period
    law = 1.0 / np.diff(edges)
    volts = np.interp((edges[1:] + edges[:-1]) / 2, time, control)

    # median of three
    law = np.median([law[:-2], law[1:-1], law[2:]], axis=0)
    volts = volts[1:-1]

    # longest stretch that never falls
    bounds = np.concatenate([[0], np.nonzero(np.diff(law) < 0)[0] + 1, [law.size]])
    longest = np.argmax(np.diff(bounds))
    law = law[bounds[longest]:bounds[longest + 1]]
    volts = volts[bounds[longest]:bounds[longest + 1]]
    if np.any(np.diff(volts) <= 0):
        raise ValueError("control does not rise over the clock periods")
    return volts, law


def control_at(time, clock, control, level, frequency, start):
    """Control voltage at which a clock on a rising control ramp runs at `frequency`."""
    frequency = float(frequency)
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"target frequency {frequency!r} is not a positive number")
    volts, law = vco_law(time, clock, control, level, start)
    if not law[0] <= frequency <= law[-1]:
        raise ValueError(f"{frequency / 1e6:.4g} MHz is outside the monotonic part of the law, "
                         f"{law[0] / 1e6:.4g} to {law[-1] / 1e6:.4g} MHz at {volts[0]:.4f} to {volts[-1]:.4f} V")

    above = np.argmax(law >= frequency)
    if above == 0:
        return float(volts[0])
    share = (frequency - law[above - 1]) / (law[above] - law[above - 1])
    return float(volts[above - 1] + share * (volts[above] - volts[above - 1]))


def smallest(values):
    """The smallest of a set of margins or spares; every one must be a finite number."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no value to pick the smallest of")
    if not all(np.isfinite(values)):
        raise ValueError(f"values {values} hold one that is not finite")
    return min(values)
