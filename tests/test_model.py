import dataclasses
import math

import numpy as np
import pytest

from hulrc import model, trim

# typical block values: R_REF puts 16 MHz near code 2535 on the law
BLOCKS = trim.Blocks(r_out=37.8e3, r_in=67.1e3, c_s=0.75e-12, c_f=5.2e-12, vdd=1.2, v_ref=0.3)
CONTROL = np.linspace(0.25, 0.95, 29)
VCO_HZ = 8e6 * (74.0 / 8.0) ** ((CONTROL - 0.25) / 0.7)
TYP = model.Params(vdd=BLOCKS.vdd, temp=27.0, v_ref=BLOCKS.v_ref, r_out=BLOCKS.r_out, r_in=BLOCKS.r_in,
                   c_s=BLOCKS.c_s, c_f=BLOCKS.c_f, q_s=1.17, gm=20e-6, c_int=10.3e-12, offset=0.0,
                   chop_term=0.0, chop_code=2560, vco_control=tuple(CONTROL), vco_hz=tuple(VCO_HZ))
OFFSET = 2e-3
OFFSET_GAIN = (1 / 3 + 1) ** 2 / (1 / 3)


@pytest.fixture
def folder(tmp_path):
    return tmp_path / "model"


def law(params, **changes):
    return trim.locked_frequency(0, dataclasses.replace(model.law_blocks(params), **changes))


def stepped_frequency(params, code, settle, window):
    """The model's equations stepped here, edge by edge, over the second read."""
    swap_in, swap_out = model.swap_charges(params)
    rate = params.gm / params.c_int
    v_c, v_f = model.start_control(params, code), params.v_ref
    accumulator = count = bit = half = clk_sc = chop = 0
    now, edges = 0.0, []

    def control_at(v_c0, v_f0, tau, v_os, t):
        value = v_c0 + rate * ((params.v_ref + v_os) * t - v_f0 * tau * (1 - math.exp(-t / tau)))
        return min(max(value, 0.0), params.vdd)

    while len(edges) <= settle + 2 * window:
        half ^= 1
        shared = swapped = False
        if half == 0:
            clk_sc ^= 1
            shared = True
            if clk_sc:
                total = accumulator + code
                bit, accumulator, count = int(total >= 4096), total % 4096, (count + 1) % 16
                edges.append(now)
        else:
            swapped = (count >> 3) != chop
            chop = count >> 3
        if shared:
            v_f = (params.c_f * v_f + params.c_s * params.q_s) / (params.c_f + params.c_s)
        if swapped:
            v_c = min(max(v_c + (swap_in if bit else swap_out) / params.c_int, 0.0), params.vdd)
        tau = (params.r_in if bit else params.r_out) * (params.c_f + params.c_s)
        v_os = -params.offset if chop else params.offset
        period = 1 / np.interp(v_c, params.vco_control, params.vco_hz)
        for _ in range(3):
            period = 1 / np.interp(control_at(v_c, v_f, tau, v_os, period / 2), params.vco_control, params.vco_hz)
        v_c = control_at(v_c, v_f, tau, v_os, period)
        v_f *= math.exp(-period / tau)
        now += period
    start, end = edges[settle + window - 1], edges[settle + 2 * window - 1]
    return 4 * window / (end - start)


def test_code_zero_locks_on_the_per_period_law(folder):
    # At code 0 every phase is alike, so the model's steady state has each
    # phase's mean v_f at V_REF, which is the law's lock point exactly. What
    # is left is the law's bisection (1e-9) and the settling after 160 clocks
    # at this Gm, so 1e-7 holds it. q_s stands apart from vdd, so a model
    # that charged C_S to vdd would read about 3% high.
    params = dataclasses.replace(TYP, gm=40e-6)
    result = model.locked(params, 0, folder)
    assert result.frequency == pytest.approx(law(params), rel=1e-7)
    assert result.v_f == pytest.approx(params.v_ref, abs=1e-9)


def test_chopper_term_acts_as_an_input_offset(folder):
    # applied at the code it was measured at, the term shifts the lock as an
    # offset at the OTA's input: the law with V_REF + V_os, and about
    # (x + 1)^2 / x V_os / VDD with x = 1/3
    params = dataclasses.replace(TYP, chop_code=0, gm=40e-6)
    plain = model.locked(params, 0, folder).frequency
    for offset in (OFFSET, -OFFSET):
        shifted = model.locked(dataclasses.replace(params, chop_term=offset), 0, folder).frequency
        change = shifted / plain - 1
        assert change == pytest.approx(law(params, v_ref=params.v_ref + offset) / law(params) - 1, rel=0.02)
        assert change == pytest.approx(OFFSET_GAIN * offset / params.vdd, rel=0.05)


def test_raw_offset_is_chopped_away_in_the_mean(folder):
    params = dataclasses.replace(TYP, chop_code=0, gm=40e-6)
    plain = model.locked(params, 0, folder).frequency
    chopped = dataclasses.replace(params, offset=OFFSET)
    assert model.locked(chopped, 0, folder).frequency == pytest.approx(plain, rel=1e-4)

    # chop state 0 carries +offset, so its clocks run faster
    _, sc, _ = model.run(chopped, 0, folder, record=64)
    lengths = np.diff(sc[:, 0])
    state = sc[:-1, 2]
    split = lengths[state == 1].mean() / lengths[state == 0].mean() - 1
    assert 0.5 < split / (2 * OFFSET_GAIN * OFFSET / params.vdd) < 1.0


def test_swap_charge_follows_the_slope_of_its_clock():
    term = 1e-3
    ratio = TYP.r_in / TYP.r_out

    # code 2560 has R2 in at both swaps, clocks 8 and 16
    params = dataclasses.replace(TYP, chop_term=term, chop_code=2560)
    per_swap = TYP.gm * term * 8 * 4 / model.law_frequency(params, 2560)
    swap_in, swap_out = model.swap_charges(params)
    assert swap_in == pytest.approx(per_swap, rel=1e-12)
    assert swap_out == pytest.approx(per_swap * ratio, rel=1e-12)

    # code 1280 has R2 out in clock 8
    params = dataclasses.replace(TYP, chop_term=term, chop_code=1280)
    per_swap = TYP.gm * term * 8 * 4 / model.law_frequency(params, 1280)
    swap_in, swap_out = model.swap_charges(params)
    assert swap_in == pytest.approx(per_swap * 2 / (1 + ratio), rel=1e-12)
    assert swap_out == pytest.approx(per_swap * 2 * ratio / (1 + ratio), rel=1e-12)


def test_model_steps_its_equations(folder):
    # every term at once, at a code whose swaps meet R2 in and out
    params = dataclasses.replace(TYP, offset=0.7e-3, chop_term=0.4e-3, chop_code=1280)
    read, _, _ = model.run(params, 2560, folder, settle=48, window=64, windows=2)
    assert read[1, 0] == pytest.approx(stepped_frequency(params, 2560, 48, 64), rel=1e-9)


def test_loop_response_to_the_bitstream_falls_with_gm(folder):
    fast = model.locked(TYP, 2560, folder).frequency
    slow = model.locked(dataclasses.replace(TYP, gm=10e-6), 2560, folder).frequency
    expected = model.law_frequency(TYP, 2560)
    assert abs(slow / expected - 1) < 0.6 * abs(fast / expected - 1)


def test_trim_lands_on_the_nearest_code_from_either_side(folder):
    below, above = (model.locked(TYP, code, folder).frequency for code in (2540, 2541))
    assert below > above
    near_below = below - 0.3 * (below - above)
    near_above = below - 0.7 * (below - above)
    assert model.trim(TYP, folder, target=near_below) == 2540
    assert model.trim(TYP, folder, target=near_above) == 2541


def test_trim_refuses_a_target_out_of_range(folder):
    with pytest.raises(ValueError):
        model.trim(TYP, folder, target=30e6)
    with pytest.raises(ValueError):
        model.trim(TYP, folder, target=10e6)


def test_range_spare_reads_both_ends(folder):
    top, bottom = model.range_spare_pct(TYP, folder)
    assert top == pytest.approx((model.locked(TYP, 0, folder).frequency / 16e6 - 1) * 100, rel=1e-9)
    assert bottom == pytest.approx((1 - model.locked(TYP, 4095, folder).frequency / 16e6) * 100, rel=1e-9)
    assert top > 30 and bottom > 15


def test_margin_of_an_integrator_with_a_pole():
    # pole far: a bare integrator
    assert model.margin_deg(model.LoopGain(gain=1e6, pole=1e12)) == pytest.approx(90.0, abs=1e-3)

    # against a numerical search of |L| = 1
    pieces = model.LoopGain(gain=2e6, pole=3e6)
    omega = np.logspace(5, 8, 200001)
    loop = pieces.gain / (1j * omega) / (1 + 1j * omega / pieces.pole)
    crossing = np.argmin(np.abs(np.abs(loop) - 1))
    assert model.crossing_rad(pieces) == pytest.approx(omega[crossing], rel=1e-4)
    assert model.margin_deg(pieces) == pytest.approx(180 + math.degrees(np.angle(loop[crossing])), abs=0.01)

    for pieces in (model.LoopGain(gain=0.0, pole=3e6), model.LoopGain(gain=2e6, pole=math.nan)):
        with pytest.raises(ValueError):
            model.margin_deg(pieces)


def test_loop_gain_pieces():
    # a straight VCO law and a steady v_f, where dV_f/df_sc = q_s 2 R C_S / (1 + 2 f_sc R C_S)^2
    control = (0.2, 1.0)
    hz = (8e6, 48e6)
    params = dataclasses.replace(TYP, c_f=1e-6, vco_control=control, vco_hz=hz)
    pieces = model.loop_gain(params, 0)
    f_sc = model.law_frequency(params, 0) / 4
    share = 2 * f_sc * params.r_out * params.c_s
    vf_gain = params.q_s * 2 * params.r_out * params.c_s / (1 + share) ** 2
    assert pieces.gain == pytest.approx(50e6 / 4 * vf_gain * params.gm / params.c_int, rel=2e-3)

    # v_f's pole from one half period's decay with R_REF at r_out
    typ = model.loop_gain(TYP, 0)
    half = 2 / model.law_frequency(TYP, 0)
    capacitance = TYP.c_f + TYP.c_s
    decay = TYP.c_f / capacitance * math.exp(-half / (TYP.r_out * capacitance))
    assert typ.pole == pytest.approx(-math.log(decay) / half, rel=1e-9)


def test_phase_margin_falls_with_gm():
    typ = model.phase_margin_deg(TYP, 2560)
    assert 55 < typ < 75
    assert model.phase_margin_deg(dataclasses.replace(TYP, gm=4 * TYP.gm), 2560) < typ - 15


def test_open_loop_starts_as_the_integrator():
    # one cycle in 1024 clocks, about 3.9 kHz: |L| is gain / w and the phase
    # lags 90 degrees and a little of the pole
    pieces = model.loop_gain(TYP, 2560)
    frequency = model.law_frequency(TYP, 2560) / 4 / 1024
    omega = 2 * math.pi * frequency
    loop = model.open_loop(TYP, 2560, frequency, clocks=1024)
    assert abs(loop) == pytest.approx(pieces.gain / omega, rel=3e-3)
    assert math.degrees(np.angle(loop)) == pytest.approx(-90 - math.degrees(math.atan(omega / pieces.pole)), abs=0.1)


@pytest.mark.parametrize("gm, code", [(20e-6, 2560), (50e-6, 2560), (31e-6, 2516)])
def test_measured_margin_agrees_with_the_formula(gm, code):
    # code 2516 has a 1024-clock pattern, whose sidebands meet every other step of the sine
    params = dataclasses.replace(TYP, gm=gm)
    measured = model.measured_margin(params, code)
    pieces = model.loop_gain(params, code)
    assert measured.crossing == pytest.approx(model.crossing_rad(pieces) / (2 * math.pi), rel=5e-3)
    assert measured.margin == pytest.approx(model.margin_deg(pieces), abs=0.5)


def test_open_loop_refuses_a_record_that_is_not_whole():
    frequency = model.law_frequency(TYP, 2560) / 4 / 256
    for code, hz, clocks in ((2560, frequency * 1.5, 256), (2560, frequency, 252), (2535, frequency, 256)):
        with pytest.raises(ValueError):
            model.open_loop(TYP, code, hz, clocks=clocks)
    with pytest.raises(ValueError):
        model.open_loop(TYP, 2560, frequency, amplitude=0.0, clocks=256)
    with pytest.raises(ValueError):
        model.measured_margin(dataclasses.replace(TYP, gm=1e-9), 2560)
    with pytest.raises(ValueError):
        model.measured_margin(TYP, 2560, clocks=100)


def test_window_deviation_picks_the_furthest_window():
    # 250 ns clocks with one clock long and one short, in both orders and sizes
    for first, second in ((1.01, 0.98), (0.98, 1.01), (1.02, 0.99)):
        lengths = np.full(80, 250e-9)
        lengths[20], lengths[50] = 250e-9 * first, 250e-9 * second
        edges = np.concatenate([[0.0], np.cumsum(lengths)])
        mean = 80 * 4 / edges[-1]
        worst = max(first, second, key=lambda factor: abs(factor - 1))
        expected = (16 * 4 / ((15 + worst) * 250e-9) / mean - 1) * 100
        assert model.window_deviation_pct(edges) == pytest.approx(expected, rel=1e-9)


def test_timing_error_over_a_stretch():
    # a clock 0.1% fast builds 1 ns per us against its nominal frequency
    edges = np.arange(16001) / (16e6 * 1.001)
    assert model.timing_error(edges, 16e6, 10e-6) == pytest.approx(10e-6 * 0.001 / 1.001, rel=2e-3)

    # A 3 ns step back and a 5 ns step forward, 500 us apart, in both orders.
    # A 100 us stretch holds one step; the whole record starts at its first edge.
    for first, second, whole in ((-3e-9, 5e-9, 3e-9), (5e-9, -3e-9, 5e-9)):
        times = np.arange(16001) / 16e6
        times[4000:] += first
        times[12000:] += second
        assert model.timing_error(times, 16e6, 100e-6) == pytest.approx(5e-9, rel=1e-6)
        assert model.timing_error(times, 16e6, 1e-3) == pytest.approx(whole, rel=1e-6)

    with pytest.raises(ValueError):
        model.timing_error(edges[::-1], 16e6, 10e-6)
    with pytest.raises(ValueError):
        model.timing_error(edges[:100], 16e6, 10e-6)


def test_long_record(folder):
    result = model.long_record(TYP, 2543, folder, duration=200e-6)
    assert result.frequency == pytest.approx(model.locked(TYP, 2543, folder).frequency, rel=1e-4)
    # a non-grid code's 16-clock windows hold 10 or 11 ones
    assert 0.1 < abs(result.window_pct) < 2
    assert result.frame_target_ns >= abs(result.frequency / 16e6 - 1) * model.UART_FRAME_S * 1e9 * 0.9


def test_missing_binary_fails(folder, monkeypatch):
    monkeypatch.setattr(model, "BINARY", folder / "nothing")
    with pytest.raises(model.ModelError):
        model.locked(TYP, 2560, folder)


def test_garbled_output_fails(folder, monkeypatch):
    good = "window 0 1.6e7 0.47 0.3 6e-8\nwindow 1 1.6e7 0.47 0.3 6e-8\nend 224\n"
    assert model.parse(good, 2, 0)[0].shape == (2, 4)
    for text in (good.replace("end 224\n", ""), good.replace("1.6e7 0.47", "1.6e7 nan"),
                 good.replace("window 1", "window 2"), good.replace("0.3 6e-8\nend", "0.3\nend"),
                 good + "out 1e-6\n", "hello\n" + good, good.replace("window 1 ", "windw 1 ")):
        with pytest.raises(model.ModelError):
            model.parse(text, 2, 0)

    # a binary that prints something else
    fake = folder / "fake"
    folder.mkdir(parents=True)
    fake.write_text("#!/bin/sh\necho 'window 0 16e6'\necho 'end 3'\n")
    fake.chmod(0o755)
    monkeypatch.setattr(model, "BINARY", fake)
    with pytest.raises(model.ModelError):
        model.locked(TYP, 2560, folder)
