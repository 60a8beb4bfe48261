"""Per-period law of the frequency-locked loop, and the trim search on it.

Each half period of the modulator clock one capacitor, charged to vdd, is
shared onto v_f and then stays on it while R_REF discharges the node. The
locked frequency is where the mean of v_f equals V_REF. The loop's own
response to the bitstream is left out: the model carries it.
"""

from dataclasses import dataclass
import math

import numpy as np

from hulrc.measure import DIVIDE, TARGET_HZ

CODES = 4096
GRID = 256


@dataclass(frozen=True)
class Blocks:
    """Block values at one corner."""

    r_out: float   # R_REF with R2 shorted, ohm
    r_in: float    # R_REF with R2 in circuit, ohm
    c_s: float     # one switched capacitor, F
    c_f: float     # capacitance held on v_f, F
    vdd: float
    v_ref: float

    def check(self):
        for name in ("r_out", "r_in", "c_s", "c_f", "vdd", "v_ref"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} = {value!r} is not a positive number")
        if self.r_in <= self.r_out:
            raise ValueError("R2 in circuit must raise R_REF")
        if self.v_ref >= self.vdd:
            raise ValueError("V_REF must lie below vdd")


def dsm_bits(code, clocks):
    """Bits of the first-order modulator after reset, as the RTL gives them."""
    if not (0 <= code < CODES) or int(code) != code:
        raise ValueError(f"code {code!r} is outside 0 to {CODES - 1}")
    accumulator = 0
    bits = np.zeros(clocks, dtype=bool)
    for clock in range(clocks):
        total = accumulator + int(code)
        bits[clock] = total >= CODES
        accumulator = total % CODES
    return bits


def pattern(code):
    """One full period of the bitstream (4096 / gcd(code, 4096) clocks)."""
    return dsm_bits(code, CODES // math.gcd(int(code), CODES))


def mean_vf(f_out, blocks, bits):
    """Periodic steady-state mean of v_f at output frequency f_out."""
    half = DIVIDE / f_out / 2.0
    c_total = blocks.c_f + blocks.c_s
    share = blocks.c_f / c_total
    lift = blocks.c_s * blocks.vdd / c_total

    # each half period is v -> decay * (share * v + lift); both halves of a clock share its bit
    tau = np.where(np.repeat(bits, 2), blocks.r_in, blocks.r_out) * c_total
    decay = np.exp(-half / tau)

    gain, offset = 1.0, 0.0
    for k in range(decay.size):
        gain, offset = decay[k] * share * gain, decay[k] * (share * offset + lift)
    v_end = offset / (1.0 - gain)

    area = 0.0
    v = v_end
    for k in range(decay.size):
        start = share * v + lift
        area += start * tau[k] * (1.0 - decay[k])
        v = start * decay[k]
    return area / (decay.size * half)


def locked_frequency(code, blocks):
    """Output frequency at which the mean of v_f equals V_REF."""
    blocks.check()
    bits = pattern(code)
    low, high = 1e5, 1e10
    if not (mean_vf(low, blocks, bits) < blocks.v_ref < mean_vf(high, blocks, bits)):
        raise ValueError("V_REF is out of the loop's reach")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if mean_vf(middle, blocks, bits) < blocks.v_ref:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            break
    return math.sqrt(low * high)


def trim(blocks, target=TARGET_HZ):
    """Binary search for the code whose locked frequency is nearest the target.

    Frequency falls as the code rises, since more of R2 is in circuit.
    """
    low, high = 0, CODES - 1
    if not (locked_frequency(high, blocks) <= target <= locked_frequency(low, blocks)):
        raise ValueError(f"{target:g} Hz is outside the code range")
    while high - low > 1:
        middle = (low + high) // 2
        if locked_frequency(middle, blocks) > target:
            low = middle
        else:
            high = middle
    below = abs(locked_frequency(low, blocks) - target)
    above = abs(locked_frequency(high, blocks) - target)
    return low if below <= above else high


def grid_code(code):
    """Nearest code that is a multiple of 256 and has a 16-clock pattern."""
    if not (0 <= code < CODES):
        raise ValueError(f"code {code!r} is outside 0 to {CODES - 1}")
    return int(min(math.floor(code / GRID + 0.5) * GRID, CODES - GRID))


def bracket(code):
    """The grid codes just below and just above a code."""
    if not (0 <= code < CODES) or int(code) != code:
        raise ValueError(f"code {code!r} is outside 0 to {CODES - 1}")
    lower = int(code) // GRID * GRID
    upper = lower + GRID
    if upper > CODES - GRID:
        raise ValueError(f"code {code} has no grid code above it")
    return lower, upper


def range_spare_pct(blocks, target=TARGET_HZ):
    """How far the law at code 0 lies above the target and at code 4095 below it, in percent."""
    top = locked_frequency(0, blocks)
    bottom = locked_frequency(CODES - 1, blocks)
    return (top / target - 1.0) * 100.0, (1.0 - bottom / target) * 100.0
