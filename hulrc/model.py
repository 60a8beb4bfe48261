"""Real-number model of the loop: its parameters, and the runs of hulrc_model.sv."""

from dataclasses import dataclass
import functools
import math
import os
import subprocess

import numpy as np
from scipy import ndimage

from hulrc import trim as per_period
from hulrc.measure import DIVIDE, TARGET_HZ, WINDOW_CLOCKS, window_frequencies
from hulrc.sim import ROOT, SimulationError

BINARY = ROOT / "build" / "model" / "hulrc_model"
PARAMS_FILE = "model_params.txt"
LAW_POINTS = 512
CHOP_CLOCKS = 16
SWAP_EVERY = 8
SETTLE_CLOCKS = 160
READ_CLOCKS = 64
LOCK_TOLERANCE = 2e-6
UART_FRAME_S = 10 / 115200
RECORD_S = 1e-3


class ModelError(SimulationError):
    pass


@dataclass(frozen=True)
class Params:
    """Block values at one corner, temperature and supply, from block runs there."""

    vdd: float            # V
    temp: float           # C
    v_ref: float          # V
    r_out: float          # R_REF with R2 shorted, ohm
    r_in: float           # R_REF with R2 in circuit, ohm
    c_s: float            # one switched capacitor, F
    c_f: float            # capacitance held on v_f, F
    q_s: float            # voltage that a C_S brings to the charge sharing, V
    gm: float             # OTA transconductance, S
    c_int: float          # capacitance on v_c, F
    offset: float         # OTA raw input offset in chop state 0 (state 1 gives -offset), V
    chop_term: float      # OTA lock against the charge balance at chop_code, as an input offset, V
    chop_code: int        # code of the fixed-clock run that measured q_s and chop_term
    vco_control: tuple    # v_c points of the VCO's law, rising, V
    vco_hz: tuple         # clk_out frequency at those points, Hz

    def check(self):
        for name in ("vdd", "v_ref", "r_out", "r_in", "c_s", "c_f", "q_s", "gm", "c_int"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} = {value!r} is not a positive number")
        for name in ("temp", "offset", "chop_term"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} is not a finite number")
        if not (0 <= self.chop_code < per_period.CODES) or int(self.chop_code) != self.chop_code:
            raise ValueError(f"chop_code {self.chop_code!r} is outside 0 to {per_period.CODES - 1}")
        control = np.asarray(self.vco_control, dtype=float)
        hz = np.asarray(self.vco_hz, dtype=float)
        if control.ndim != 1 or control.shape != hz.shape or not 2 <= control.size <= LAW_POINTS:
            raise ValueError(f"the VCO law needs 2 to {LAW_POINTS} points of v_c and frequency alike")
        if not (np.all(np.isfinite(control)) and np.all(np.isfinite(hz)) and np.all(hz > 0)):
            raise ValueError("the VCO law holds a value that is not a positive number")
        if np.any(np.diff(control) <= 0):
            raise ValueError("the VCO law's v_c points do not rise")
        if np.any(np.diff(hz) <= 0):
            raise ValueError("the VCO law's frequency does not rise with v_c")


@dataclass(frozen=True)
class Locked:
    frequency: float      # clk_out mean over whole pattern periods, Hz
    v_c: float            # mean, V
    v_f: float            # mean, V
    shortest: float       # shortest clk_out period, s
    clocks: int           # clk_sc periods read


@dataclass(frozen=True)
class Record:
    frequency: float      # mean over the record, Hz
    window_pct: float     # worst 16-clock window against the record's mean
    frame_mean_ns: float  # worst timing error over a UART frame against an ideal clock at the mean
    frame_target_ns: float
    record_mean_ns: float  # the same over the whole record
    record_target_ns: float


def law_blocks(params):
    """The per-period law's blocks, with what a C_S brings in place of vdd."""
    return per_period.Blocks(r_out=params.r_out, r_in=params.r_in, c_s=params.c_s, c_f=params.c_f,
                       vdd=params.q_s, v_ref=params.v_ref)


@functools.lru_cache(maxsize=64)
def law_frequency(params, code):
    return per_period.locked_frequency(code, law_blocks(params))


def read_clocks(code):
    """Whole pattern periods that also hold whole chop periods."""
    length = math.lcm(per_period.pattern(code).size, CHOP_CLOCKS)
    return max(length, READ_CLOCKS)


def swap_charges(params):
    """Charge that a chopper swap puts on C_int with R2 in and out.

    The fixed-clock run gives the term as an input offset over its chop
    periods at chop_code, which is a charge per swap at that run's clock. Each
    swap's charge goes with v_f's slope at V_REF in its clock, so we split the
    term over the swaps of chop_code's pattern by that slope.
    """
    capacitance = params.c_f + params.c_s
    slope_in = params.v_ref / (params.r_in * capacitance)
    slope_out = params.v_ref / (params.r_out * capacitance)
    code = int(params.chop_code)
    clocks = math.lcm(per_period.pattern(code).size, CHOP_CLOCKS)
    bits = per_period.dsm_bits(code, clocks)[SWAP_EVERY - 1::SWAP_EVERY]
    slope_measured = np.mean(np.where(bits, slope_in, slope_out))
    per_swap = params.gm * params.chop_term * SWAP_EVERY * DIVIDE / law_frequency(params, code)
    return per_swap * slope_in / slope_measured, per_swap * slope_out / slope_measured


def start_control(params, code):
    """v_c at which the VCO runs at the law's frequency for the grid code nearest this one."""
    grid = min(round(code / per_period.GRID) * per_period.GRID, per_period.CODES - per_period.GRID)
    return float(np.interp(law_frequency(params, grid), params.vco_hz, params.vco_control))


def write_params(params, folder, v_c_start, v_f_start):
    swap_in, swap_out = swap_charges(params)
    values = [("vdd", params.vdd), ("v_ref", params.v_ref), ("r_out", params.r_out), ("r_in", params.r_in),
              ("c_s", params.c_s), ("c_f", params.c_f), ("q_s", params.q_s), ("gm", params.gm),
              ("c_int", params.c_int), ("offset", params.offset), ("swap_in", swap_in), ("swap_out", swap_out),
              ("v_c_start", v_c_start), ("v_f_start", v_f_start), ("law_points", len(params.vco_control))]
    for control, hz in zip(params.vco_control, params.vco_hz):
        values += [("law_control", control), ("law_hz", hz)]
    path = folder / PARAMS_FILE
    path.write_text("".join(f"{name} {float(value):.17e}\n" for name, value in values))
    return path


def parse(text, windows, record):
    """The binary's lines: read windows, then the record's clk_sc and clk_out edges, then the end."""
    read, sc, out, ended = [], [], [], False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "-" and line.rstrip().endswith("Verilog $finish"):
            continue
        if ended:
            raise ModelError(f"model output goes on after its end: {line!r}")
        try:
            if fields[0] == "window" and len(fields) == 6 and int(fields[1]) == len(read):
                read.append([float(value) for value in fields[2:]])
            elif fields[0] == "sc" and len(fields) == 4 and fields[2] in ("0", "1") and fields[3] in ("0", "1"):
                sc.append([float(fields[1]), int(fields[2]), int(fields[3])])
            elif fields[0] == "out" and len(fields) == 2:
                out.append(float(fields[1]))
            elif fields[0] == "end" and len(fields) == 2:
                int(fields[1])
                ended = True
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"model output line not understood: {line!r}") from None
    if not ended:
        raise ModelError("model output has no end line")
    if len(read) != windows or len(sc) != record or len(out) != DIVIDE * record:
        raise ModelError(f"model output holds {len(read)} windows, {len(sc)} clk_sc and {len(out)} clk_out edges, "
                         f"expected {windows}, {record} and {DIVIDE * record}")
    read = np.array(read, dtype=float).reshape(-1, 4)
    sc = np.array(sc, dtype=float).reshape(-1, 3)
    out = np.array(out, dtype=float)
    if not (np.all(np.isfinite(read)) and np.all(np.isfinite(sc)) and np.all(np.isfinite(out))):
        raise ModelError("model output holds a value that is not finite")
    return read, sc, out


def run(params, code, folder, settle=SETTLE_CLOCKS, window=0, windows=0, record=0, v_c_start=None,
        v_f_start=None):
    """One run of the binary from near lock; its windows and its record of edges."""
    if not os.access(BINARY, os.X_OK):
        raise ModelError(f"{BINARY} is missing: run make model")
    params.check()
    if not (0 <= code < per_period.CODES) or int(code) != code:
        raise ValueError(f"code {code!r} is outside 0 to {per_period.CODES - 1}")
    folder.mkdir(parents=True, exist_ok=True)
    v_c_start = start_control(params, code) if v_c_start is None else v_c_start
    v_f_start = params.v_ref if v_f_start is None else v_f_start
    path = write_params(params, folder, v_c_start, v_f_start)
    command = [str(BINARY), "+verilator+quiet", f"+params={path}", f"+code={int(code)}", f"+settle={settle}",
               f"+window={window}", f"+windows={windows}", f"+record={record}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"model exit {result.returncode}: {result.stderr.strip()[-400:]}")
    return parse(result.stdout, windows, record)


def locked(params, code, folder):
    """Mean frequency, v_c and v_f and the shortest period over whole pattern periods after lock.

    Two reads of the same length follow the settling, and the second is
    taken once both agree, so a loop still settling raises.
    """
    clocks = read_clocks(code)
    read, _, _ = run(params, code, folder, window=clocks, windows=2)
    if read[1, 0] <= 0 or abs(read[1, 0] / read[0, 0] - 1.0) > LOCK_TOLERANCE:
        raise ModelError(f"code {code}: not locked, two reads of {clocks} clocks give "
                         f"{read[0, 0]:.9g} and {read[1, 0]:.9g} Hz")
    frequency, v_c, v_f, shortest = (float(value) for value in read[1])
    return Locked(frequency=frequency, v_c=v_c, v_f=v_f, shortest=shortest, clocks=clocks)


def trim(params, folder, target=TARGET_HZ):
    """Binary search for the code nearest the target; frequency falls as the code rises."""
    found = {}

    def frequency(code):
        if code not in found:
            found[code] = locked(params, code, folder).frequency
        return found[code]

    low, high = 0, per_period.CODES - 1
    if not (frequency(high) <= target <= frequency(low)):
        raise ValueError(f"{target:g} Hz is outside the model's code range, "
                         f"{frequency(high):.6g} to {frequency(low):.6g} Hz")
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) > target:
            low = middle
        else:
            high = middle
    return low if abs(frequency(low) - target) <= abs(frequency(high) - target) else high


def range_spare_pct(params, folder, target=TARGET_HZ):
    """How far code 0 lies above the target and code 4095 below it, in percent."""
    top = locked(params, 0, folder).frequency
    bottom = locked(params, per_period.CODES - 1, folder).frequency
    return (top / target - 1.0) * 100.0, (1.0 - bottom / target) * 100.0


@dataclass(frozen=True)
class LoopGain:
    gain: float           # integrator's unity-gain angular frequency without the pole, rad/s
    pole: float           # v_f's pole, rad/s


def loop_gain(params, code):
    """The loop's pieces at the law's lock: VCO gain, divider, dV_f/df and the integrator.

    There is no sampling delay. Each charge sharing follows a VCO edge, so the
    rate of the shares, and v_f's charge with it, follows the VCO's frequency
    at once, as an FM pulse train does. open_loop on the model's own step puts
    the excess phase over the pole alone within a few tenths of a degree up to
    1 MHz, where half a clk_sc period of delay would add 20 degrees at 450 kHz.
    """
    params.check()
    blocks = law_blocks(params)
    frequency = law_frequency(params, code)
    bits = per_period.pattern(code)

    # VCO gain from the law's slope at lock
    control = np.asarray(params.vco_control, dtype=float)
    hz = np.asarray(params.vco_hz, dtype=float)
    segment = int(np.clip(np.searchsorted(hz, frequency), 1, hz.size - 1))
    vco_gain = (hz[segment] - hz[segment - 1]) / (control[segment] - control[segment - 1])

    # dV_f/df_sc from the per-period law
    step = 1e-4
    f_sc = frequency / DIVIDE
    rise = per_period.mean_vf(frequency * (1 + step), blocks, bits)
    fall = per_period.mean_vf(frequency * (1 - step), blocks, bits)
    vf_gain = (rise - fall) / (2 * step * f_sc)

    # v_f's pole: the mean decay per half period of charge sharing and discharge
    half = 1.0 / f_sc / 2.0
    capacitance = params.c_f + params.c_s
    resistance = np.where(np.repeat(bits, 2), params.r_in, params.r_out)
    decay = np.mean(np.log(params.c_f / capacitance) - half / (resistance * capacitance))
    pole = -decay / half

    gain = vco_gain / DIVIDE * vf_gain * params.gm / params.c_int
    return LoopGain(gain=float(gain), pole=float(pole))


def crossing_rad(pieces):
    """Where gain / (w sqrt(1 + (w/p)^2)) falls to one, rad/s."""
    if not all(math.isfinite(value) and value > 0 for value in (pieces.gain, pieces.pole)):
        raise ValueError(f"loop pieces {pieces} are not positive")
    p2 = pieces.pole ** 2
    return math.sqrt(p2 / 2.0 * (math.sqrt(1.0 + 4.0 * pieces.gain ** 2 / p2) - 1.0))


def margin_deg(pieces):
    """Phase margin of gain/s with one pole, in degrees."""
    return 90.0 - math.degrees(math.atan(crossing_rad(pieces) / pieces.pole))


def phase_margin_deg(params, code):
    return margin_deg(loop_gain(params, code))


def window_deviation_pct(sc_edges, clocks=WINDOW_CLOCKS):
    """The window furthest from the record's mean frequency, signed, in percent."""
    _, _, frequencies = window_frequencies(sc_edges, clocks)
    edges = np.asarray(sc_edges, dtype=float)
    mean = (edges.size - 1) * DIVIDE / (edges[-1] - edges[0])
    deviation = (frequencies / mean - 1.0) * 100.0
    return float(deviation[np.argmax(np.abs(deviation))])


def timing_error(out_edges, frequency, span):
    """Worst timing error that builds up over any stretch of `span` from an edge, against an ideal clock.

    The error of edge n is its time from the first edge less n periods of the
    ideal clock. A stretch from edge n holds every edge up to span later, and
    its error is the largest change from edge n's error within it.
    """
    edges = np.asarray(out_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise ValueError("need two or more finite clock edges")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not strictly increasing")
    if not (math.isfinite(frequency) and frequency > 0 and span > 0):
        raise ValueError("frequency and span must be positive")
    if edges[-1] - edges[0] < span * (1 - 1e-9):
        raise ValueError(f"the record is {edges[-1] - edges[0]:g} s, shorter than {span:g} s")
    error = edges - edges[0] - np.arange(edges.size) / frequency
    length = int(np.searchsorted(edges, edges[0] + span * (1 + 1e-12), side="right"))
    starts = edges.size - length + 1
    highest = ndimage.maximum_filter1d(error, size=length, origin=-(length // 2), mode="nearest")[:starts]
    lowest = ndimage.minimum_filter1d(error, size=length, origin=-(length // 2), mode="nearest")[:starts]
    return float(max(np.max(highest - error[:starts]), np.max(error[:starts] - lowest)))


def long_record(params, code, folder, duration=RECORD_S):
    """A record of `duration` after lock: worst window and the timing errors over a UART frame and the record."""
    expected = law_frequency(params, int(code) // per_period.GRID * per_period.GRID)
    clocks = int(math.ceil(duration * expected / DIVIDE * 1.1)) + WINDOW_CLOCKS
    _, sc, out = run(params, code, folder, record=clocks)
    start = out[0]
    if out[-1] - start < duration:
        raise ModelError(f"the record is {(out[-1] - start) * 1e6:.1f} us, shorter than {duration * 1e6:.1f} us")
    out = out[out <= start + duration]
    sc_edges = sc[sc[:, 0] <= start + duration, 0]
    mean = float((out.size - 1) / (out[-1] - out[0]))
    return Record(
        frequency=mean,
        window_pct=window_deviation_pct(sc_edges),
        frame_mean_ns=timing_error(out, mean, UART_FRAME_S) * 1e9,
        frame_target_ns=timing_error(out, TARGET_HZ, UART_FRAME_S) * 1e9,
        record_mean_ns=timing_error(out, mean, out[-1] - out[0]) * 1e9,
        record_target_ns=timing_error(out, TARGET_HZ, out[-1] - out[0]) * 1e9)


def open_loop(params, code, frequency, amplitude=0.1e-3, clocks=256):
    """The loop gain at one frequency, measured on the model's own step with the loop broken at v_c.

    v_c is driven with its lock point plus a sine, and the fundamental of the
    OTA's current, integrated on C_int, is taken against the drive's. Two runs
    with opposite signs of the sine are subtracted, so the bitstream's ripple
    and any ramp from a small mean error drop out. Each run settles over one
    record and reads the next, `clocks` clk_sc periods long, which must hold
    whole pattern periods and whole periods of the sine. The chopper and the
    offset are inputs of the loop and are left out.
    """
    params.check()
    bits = per_period.pattern(code)
    if clocks < 1 or clocks % bits.size:
        raise ValueError(f"{clocks} clocks do not hold whole periods of code {code}'s {bits.size}-clock pattern")
    locked_hz = law_frequency(params, code)
    record = clocks * DIVIDE / locked_hz
    cycles = frequency * record
    if not (amplitude > 0 and frequency > 0 and abs(cycles - round(cycles)) < 1e-6 and round(cycles) >= 1):
        raise ValueError(f"{frequency:g} Hz does not fit whole periods in {clocks} clocks")
    control = np.asarray(params.vco_control, dtype=float)
    hz = np.asarray(params.vco_hz, dtype=float)
    v_lock = float(np.interp(locked_hz, hz, control))
    omega = 2 * math.pi * frequency
    capacitance = params.c_f + params.c_s

    def fundamental(sign):
        def drive(t):
            return v_lock + sign * amplitude * math.sin(omega * t) if t > 0 else v_lock

        # start in the periodic steady state at the lock point
        v_f = per_period.mean_vf(locked_hz, law_blocks(params), bits)
        accumulator = half = clk_sc = bit = 0
        now = -clocks * DIVIDE / locked_hz
        total = 0j
        while now < 2 * record:
            half ^= 1
            if half == 0:
                clk_sc ^= 1
                v_f = (params.c_f * v_f + params.c_s * params.q_s) / capacitance
                if clk_sc:
                    accumulator += code
                    bit, accumulator = int(accumulator >= per_period.CODES), accumulator % per_period.CODES
            tau = (params.r_in if bit else params.r_out) * capacitance
            period = 1 / np.interp(drive(now), control, hz)
            for _ in range(3):
                period = 1 / np.interp(drive(now + period / 2), control, hz)

            # v_f's share of the fundamental over the part of this step inside the record
            start, end = max(now, record), min(now + period, 2 * record)
            if end > start:
                rate = 1 / tau + 1j * omega
                first = v_f * math.exp(-(start - now) / tau) * np.exp(-1j * omega * start)
                total += first * (1 - np.exp(-(end - start) * rate)) / rate
            v_f *= math.exp(-period / tau)
            now += period
        return 2 / record * total

    # v_c's return: -Gm v_f / (s C_int) against the sine's phasor, -j A
    v_f_phasor = (fundamental(1) - fundamental(-1)) / 2
    returned = -params.gm * v_f_phasor / (1j * omega * params.c_int)
    return complex(-returned / (-1j * amplitude))


@dataclass(frozen=True)
class Margin:
    crossing: float       # unity-gain frequency, Hz
    margin: float         # phase margin, degrees


def measured_margin(params, code, clocks=None):
    """Unity-gain frequency and phase margin from open_loop, interpolated between whole-period frequencies.

    The sine is stepped up in whole periods of the record until the gain
    falls below one. A sine at a multiple of half the pattern's frequency
    meets the bitstream's sidebands at its own frequency, so those steps are
    skipped, and the record holds four pattern periods or more to leave steps
    between them.
    """
    size = per_period.pattern(code).size
    clocks = math.lcm(size, 1024) * max(1, 4 * size // math.lcm(size, 1024)) if clocks is None else clocks
    if clocks % size or clocks // size < 4:
        raise ValueError(f"{clocks} clocks do not hold four or more whole periods of code {code}'s "
                         f"{size}-clock pattern")
    record = clocks * DIVIDE / law_frequency(params, code)
    periods = clocks // size

    def gain(cycles):
        return open_loop(params, code, cycles / record, clocks=clocks)

    def usable(cycles):
        return cycles + 1 if 2 * cycles % periods == 0 else cycles

    # double the sine's cycles until the gain falls below one, then bisect
    low = 1
    if abs(gain(low)) <= 1:
        raise ValueError(f"the loop gain is below one at {1 / record:g} Hz, the record's lowest frequency")
    high = usable(2)
    while abs(gain(high)) > 1:
        low = high
        high = usable(high * 2)
        if high > clocks * 4:
            raise ValueError("the loop gain does not fall below one within the sampling rate")
    while high - low > 1:
        middle = usable((low + high) // 2)
        if middle >= high:
            break
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle

    # |L| and phase interpolated on log frequency
    below, above = gain(low), gain(high)
    share = math.log(abs(below)) / (math.log(abs(below)) - math.log(abs(above)))
    crossing = math.exp(math.log(low) + share * (math.log(high) - math.log(low))) / record
    phase = np.angle(below) + share * float(np.angle(above / below))
    return Margin(crossing=float(crossing), margin=float(180 + math.degrees(phase)))
