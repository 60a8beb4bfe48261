from pathlib import Path
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from hulrc import loop, measure, sim

CASES = Path(__file__).parent / "cases"
START = 0.6e-6


def ramp(time, low=0.3, high=0.88, begin=0.5e-6, stop=6e-6):
    """The VCO deck's control: held at low, then a straight ramp to high."""
    return np.interp(time, [0.0, begin, stop], [low, low, high])


def square_law(v_c):
    return 2e6 + 60e6 * (v_c - 0.2) ** 2


def clock_from_edges(edges, supply=1.2, rise=0.1e-9):
    """A clock record that rises at exactly these edges and falls half-way between them."""
    edges = np.asarray(edges)
    falls = (edges[1:] + edges[:-1]) / 2
    points = [(0.0, 0.0)]
    points += [point for edge in edges for point in ((edge - rise, 0.0), (edge + rise, supply))]
    points += [point for fall in falls for point in ((fall - rise, supply), (fall + rise, 0.0))]
    time, clock = np.array(sorted(points)).T
    return time, clock


def steps_from(frequencies, first=0.61e-6):
    return first + np.concatenate([[0.0], np.cumsum(1.0 / np.asarray(frequencies))])


def test_control_of_a_known_law():
    # a ring whose phase runs at square_law(v_c), sampled every 0.1 ns
    time = np.arange(0.0, 6e-6, 0.1e-9)
    v_c = ramp(time)
    phase = np.concatenate([[0.0], np.cumsum((square_law(v_c[1:]) + square_law(v_c[:-1])) / 2 * np.diff(time))])
    clock = 0.6 - 0.6 * np.cos(2 * np.pi * phase)

    # 1 mV is a sixth of the ramp's rise over one period at 16 MHz, so control
    # read at an edge instead of mid-period (half a period off) fails
    for frequency in (8e6, 16e6, 24e6):
        expected = 0.2 + np.sqrt((frequency - 2e6) / 60e6)
        assert measure.control_at(time, clock, v_c, 0.6, frequency, START) == pytest.approx(expected, abs=1e-3)


def test_start_up_period_above_the_target_is_dropped():
    # fast corner at 1.08 V: 16.4 MHz, then 11.0 MHz rising by 0.8 MHz a period
    columns = measure.read_columns(CASES / "wrdata_vco_startup.txt", ["clk", "v_c"])
    control = measure.control_at(columns["time"], columns["clk"], columns["v_c"], 0.54, 16e6, START)

    # a quarter of the way from the 15.8 MHz period's middle to the 16.6 MHz one's
    assert control == pytest.approx(0.372215, abs=1e-5)


def test_longer_start_up_is_dropped():
    frequencies = [20e6, 18e6, 17e6, 14e6] + [11e6 + 0.8e6 * step for step in range(11)]
    edges = steps_from(frequencies)
    time, clock = clock_from_edges(edges)
    settled = steps_from(frequencies[4:], edges[4])
    expected = np.interp(16e6, 1 / np.diff(settled), ramp((settled[1:] + settled[:-1]) / 2))
    assert measure.control_at(time, clock, ramp(time), 0.6, 16e6, START) == pytest.approx(expected, abs=1e-6)


def test_one_misplaced_edge_keeps_the_law():
    frequencies = np.linspace(8e6, 24e6, 41)
    edges = steps_from(frequencies)
    time, clock = clock_from_edges(edges)
    clean = measure.control_at(time, clock, ramp(time), 0.6, 16e6, START)

    # one edge 6 ns late well below the target, and one 1 ns early at it
    for index, shift in ((8, 6e-9), (21, -1e-9)):
        moved = edges.copy()
        moved[index] += shift
        time, clock = clock_from_edges(moved)
        assert measure.control_at(time, clock, ramp(time), 0.6, 16e6, START) == pytest.approx(clean, abs=2e-3)


def test_target_outside_the_monotonic_part_fails():
    columns = measure.read_columns(CASES / "wrdata_vco_startup.txt", ["clk", "v_c"])
    arguments = columns["time"], columns["clk"], columns["v_c"], 0.54
    with pytest.raises(ValueError, match="25 MHz is outside"):
        measure.control_at(*arguments, 25e6, START)

    # 16.4 MHz and 11.0 MHz are read only by periods off the monotonic part
    with pytest.raises(ValueError, match="11 MHz is outside"):
        measure.control_at(*arguments, 11e6, START)


def test_garbled_or_short_records_fail():
    time = np.arange(0.0, 3e-6, 0.1e-9)
    clock = 0.6 - 0.6 * np.cos(2 * np.pi * 16e6 * time)
    v_c = ramp(time)
    with pytest.raises(ValueError):
        measure.control_at(time, clock, v_c[:-1], 0.6, 16e6, START)
    broken = v_c.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        measure.control_at(time, clock, broken, 0.6, 16e6, START)
    with pytest.raises(ValueError):
        measure.control_at(time, clock, v_c, 0.6, np.nan, START)
    with pytest.raises(ValueError):
        measure.control_at(time, clock, v_c, 0.6, "garbled", START)

    # a ring that stops, and one that never starts
    with pytest.raises(ValueError, match="edges after"):
        measure.control_at(time, np.where(time < 1e-6, clock, 0.0), v_c, 0.6, 16e6, START)
    with pytest.raises(ValueError, match="edges after"):
        measure.control_at(time, np.zeros_like(time), v_c, 0.6, 16e6, START)

    # a flat control has no law to read
    with pytest.raises(ValueError, match="does not rise"):
        measure.control_at(time, clock, np.full_like(time, 0.5), 0.6, 16e6, START)


def fake_corner(tmp_path, record):
    """A corner at ff 1.08 V whose VCO run leaves `record` as its wrdata file."""
    corner = SimpleNamespace(temp=27.0, vdd=1.08, folder=tmp_path, includes=lambda *levels: "")

    def run(folder, name, deck):
        if record is not None:
            shutil.copy(record, folder / "vco.txt")
        return "", 0.0

    return corner, run


def test_vco_control_reads_the_record_of_its_run(tmp_path, monkeypatch):
    corner, run = fake_corner(tmp_path, CASES / "wrdata_vco_startup.txt")
    monkeypatch.setattr(loop.sim, "run", run)
    assert loop.vco_control(corner, 16e6) == pytest.approx(0.372215, abs=1e-5)
    with pytest.raises(sim.SimulationError, match="vco_27_1.08: 25 MHz is outside"):
        loop.vco_control(corner, 25e6)


def test_vco_control_fails_on_a_missing_or_garbled_record(tmp_path, monkeypatch):
    corner, run = fake_corner(tmp_path, None)
    monkeypatch.setattr(loop.sim, "run", run)
    with pytest.raises(OSError):
        loop.vco_control(corner, 16e6)

    garbled = tmp_path / "garbled.txt"
    rows = (CASES / "wrdata_vco_startup.txt").read_text().splitlines(keepends=True)
    rows[30] = rows[30].rsplit(" ", 2)[0] + "\n"
    garbled.write_text("".join(rows))
    corner, run = fake_corner(tmp_path, garbled)
    monkeypatch.setattr(loop.sim, "run", run)
    with pytest.raises(ValueError):
        loop.vco_control(corner, 16e6)
