"""The real-number model's parameters, from block runs at one corner, temperature and supply."""

from dataclasses import dataclass, field, replace
import math

import numpy as np

from hulrc import fixed_clock, loop, measure, model, sim, trim
from hulrc.model import LAW_POINTS, Params

# Fixed-clock run: settling, then one 16-clock window. At typ a 2 us settle
# read mean v_f within 0.01 mV and the OTA current within 0.4 nA of a 3 us one,
# while 1 us was 0.18 mV and 7 nA off.
SETTLE = 2e-6
WINDOW_CLOCKS = 16

# VCO ramp, and the start of the law after the ring has started. At typ a 4 us
# ramp put 16 MHz 1.4 mV above an 8 us one for half its CPU.
VCO_LOW = 0.25
VCO_STOP = 4e-6
VCO_START = 0.6e-6

# OTA sweep of v_f about V_REF, and the span over which Gm is fitted
OTA_SPAN = 8e-3
OTA_STEP = 20e-6
GM_FIT = 0.5e-3

# R_REF's switches, M4 and M5 in series across R1's rppd strip
SWITCHES = (("xm1",), ("xm2",), ("xm3",), ("xm4", "xm5"), ("xm6",))

SEGMENTS_DECK = """* hulrc R_REF segments and off-state switch leakage
{includes}
.param vdd={vdd}
vdd vdd 0 {{vdd}}
vsel sel_source 0 {{vdd}}
rsel sel_source sel 1k
vlow low_source 0 0
rlow low_source low 1k

* every segment in circuit, then each one shorted by its switch, v_f held at VDD/4
vall r_all 0 {{vdd/4}}
xall vdd 0 r_all sel sel sel hulrc_rref
vno1 r_no1 0 {{vdd/4}}
xno1 vdd 0 r_no1 low sel sel hulrc_rref
vno2 r_no2 0 {{vdd/4}}
xno2 vdd 0 r_no2 sel low sel hulrc_rref
vno3 r_no3 0 {{vdd/4}}
xno3 vdd 0 r_no3 sel sel low hulrc_rref

.control
option temp={temp}
op
let value_all = v(r_all) / (-i(vall))
let value_no1 = v(r_no1) / (-i(vno1))
let value_no2 = v(r_no2) / (-i(vno2))
let value_no3 = v(r_no3) / (-i(vno3))
echo "segment_all = $&value_all"
echo "segment_no1 = $&value_no1"
echo "segment_no2 = $&value_no2"
echo "segment_no3 = $&value_no3"
{leakage}
.endc
.end
"""

LEAKAGE_LINES = """let drain_{switch} = @n.xall.{switch}.nsg13_lv_nmos[ide]
let source_{switch} = @n.xall.{switch}.nsg13_lv_nmos[ise]
echo "leak_drain_{switch} = $&drain_{switch}"
echo "leak_source_{switch} = $&source_{switch}"
"""

OTA_DECK = """* hulrc OTA of the core: Gm and offset in each static chop state, capacitance on v_c
{includes}
.param vdd={vdd}

* Without a shunt on the extracted resistor joints the operating point fails at
* ss -40 C, and every sweep point falls back to a transient one.
.option rshunt=1e12
vdd vdd 0 {{vdd}}
xbias vdd 0 pbias nsink pcas fref hulrc_ota_bias
xvref vdd 0 v_ref hulrc_vref
vin v_f_source 0 {{vdd/4}}
rin v_f_source v_f 50k
vhold v_c 0 dc {control:.5f} ac 1
vchop chop 0 0
vchopb chop_b 0 {{vdd}}
vphi1 phi1 0 0
vphi2 phi2 0 0
vphi1b phi1_b 0 {{vdd}}
vphi2b phi2_b 0 {{vdd}}
xcore vdd 0 phi1 phi1_b phi2 phi2_b chop chop_b pbias nsink pcas fref v_ref v_f v_c hulrc_core

* the loads on v_c: the VCO's control input and the wire
xvco vdd 0 v_c clk hulrc_vco
xwire v_c 0 cparasitic c={{wire_analog}}

.control
option temp={temp}
op
let reference = v(v_ref)
let low = reference - {span}
let high = reference + {span}
echo "ota_v_ref = $&reference"
set low_value = $&low
set high_value = $&high
ac lin 1 {ac} {ac}
let value_c_int = imag(-i(vhold)) / (2 * pi * {ac})
echo "ota_c_int = $&value_c_int"
dc vin $low_value $high_value {step}
wrdata ota_chop0.txt i(vhold)
alter vchop dc={vdd}
alter vchopb dc=0
dc vin $low_value $high_value {step}
wrdata ota_chop1.txt i(vhold)
.endc
.end
"""


@dataclass(frozen=True)
class BlockSet:
    """Every parameter but q_s and the chopper term, with the figures that the benches print."""

    corner: str
    temp: float
    vdd: float
    blocks: trim.Blocks
    r1: float                 # segment weights, ohm
    r2: float
    r3: float
    leak: float               # summed off-state current of R_REF's switches, A
    gm: float
    c_int: float
    offset: float             # half the difference of the two chop states, V
    offset_states: tuple      # raw offset in chop state 0 and 1, V
    vco_control: tuple
    vco_hz: tuple
    control_target: float     # v_c at which the VCO runs at 16 MHz
    cpu: dict = field(default_factory=dict)

    def control_at(self, frequency):
        """v_c at which the VCO runs at `frequency`, on the measured law."""
        return law_control(self.vco_control, self.vco_hz, frequency)


@dataclass(frozen=True)
class Charge:
    """One fixed-clock run read on the law's slope."""

    code: int
    f0: float
    control: float
    vf_offset: float          # mean v_f - V_REF over the window, V
    ota_current: float        # mean i(vhold) over the window, A
    slope: float              # d mean(v_f) / df of the law at f0, V/Hz
    balance_hz: float
    ota_lock_hz: float
    q_s: float
    chop_term: float
    cpu: float


def law_control(volts, law, frequency):
    """Control voltage at `frequency` on a VCO law, interpolated."""
    volts = np.asarray(volts, dtype=float)
    law = np.asarray(law, dtype=float)
    if volts.size < 2 or volts.shape != law.shape:
        raise ValueError("the VCO law needs two points or more, as many volts as frequencies")
    if not (law[0] <= frequency <= law[-1]):
        raise ValueError(f"{frequency / 1e6:.4g} MHz is outside the VCO law, "
                         f"{law[0] / 1e6:.4g} to {law[-1] / 1e6:.4g} MHz")
    return float(np.interp(frequency, law, volts))


def law_table(volts, law, points=LAW_POINTS):
    """The VCO law as the model takes it: frequency strictly rising, at most `points` points.

    A point that does not rise above every one before it is dropped, and a
    longer law keeps points evenly spaced along it, both ends included.
    """
    volts = np.asarray(volts, dtype=float)
    law = np.asarray(law, dtype=float)
    if volts.ndim != 1 or volts.shape != law.shape or volts.size < 2:
        raise ValueError("the VCO law needs two points or more, as many volts as frequencies")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(law))):
        raise ValueError("the VCO law holds a value that is not finite")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("the VCO law's control voltages do not rise")
    keep = np.concatenate([[True], law[1:] > np.maximum.accumulate(law)[:-1]])
    volts, law = volts[keep], law[keep]
    if volts.size < 2:
        raise ValueError("the VCO law's frequency never rises")
    if volts.size > points:
        index = np.unique(np.round(np.linspace(0, volts.size - 1, points)).astype(int))
        volts, law = volts[index], law[index]
    return tuple(float(value) for value in volts), tuple(float(value) for value in law)


def law_slope(frequency, blocks, bits, step=1e-4):
    """d mean(v_f) / df of the per-period law at `frequency`, V/Hz."""
    high = trim.mean_vf(frequency * (1 + step), blocks, bits)
    low = trim.mean_vf(frequency * (1 - step), blocks, bits)
    return (high - low) / (2 * step * frequency)


def on_slope(f0, error, slope):
    """Frequency at which a quantity that reads `error` at f0 and moves by `slope` per Hz is zero."""
    values = [float(value) for value in (f0, error, slope)]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"f0, error and slope {values} hold a value that is not finite")
    if values[0] <= 0 or values[2] == 0:
        raise ValueError(f"f0 = {values[0]:g} Hz and slope = {values[2]:g} give no crossing")
    return values[0] - values[1] / values[2]


def charge_voltage(frequency, blocks, bits):
    """q_s: the voltage that a C_S must bring for the law's mean v_f to equal V_REF at `frequency`.

    The law's mean v_f is linear in the lift C_S*vdd/(C_F+C_S), so q_s scales vdd.
    """
    mean = trim.mean_vf(frequency, blocks, bits)
    if not (math.isfinite(mean) and mean > 0):
        raise ValueError(f"the law's mean v_f at {frequency:g} Hz is {mean!r}")
    return blocks.vdd * blocks.v_ref / mean


def with_charge(blocks, q_s):
    """The law's blocks with a C_S bringing q_s instead of vdd."""
    return replace(blocks, vdd=q_s)


def ota_crossing(v_in, current, v_ref, fit=GM_FIT):
    """Raw offset and Gm from a DC sweep of v_f with the output held.

    The offset is v_f at zero output current, against V_REF. Gm is the slope of
    -i(vhold) against v_f, fitted over `fit` either side of that point, and must
    be positive: more v_f pulls v_c down.
    """
    v_in = np.asarray(v_in, dtype=float)
    current = np.asarray(current, dtype=float)
    if v_in.ndim != 1 or v_in.shape != current.shape or v_in.size < 5:
        raise ValueError("the sweep needs five points or more, as many currents as voltages")
    if not (np.all(np.isfinite(v_in)) and np.all(np.isfinite(current)) and math.isfinite(v_ref)):
        raise ValueError("the sweep holds a value that is not finite")
    if np.any(np.diff(v_in) <= 0):
        raise ValueError("the swept voltage does not rise")
    sign = np.sign(current)
    change = np.nonzero(sign[:-1] != sign[1:])[0]
    if change.size != 1:
        raise ValueError(f"the output current crosses zero {change.size} times in the sweep, not once")
    index = change[0]
    zero = measure.zero_crossing(v_in[index], current[index], v_in[index + 1], current[index + 1])
    near = np.abs(v_in - zero) <= fit
    if np.count_nonzero(near) < 3:
        raise ValueError(f"fewer than three sweep points within {fit:g} V of the crossing")
    gm = -np.polyfit(v_in[near], current[near], 1)[0]
    if not gm > 0:
        raise ValueError(f"the output current rises with v_f (Gm = {gm:g} S): the loop's sign is wrong")
    return zero - v_ref, float(gm)


def transient_op_finished(text):
    """Every fallback to a transient operating point in this log reached its end.

    Below about -25 C at typ Newton fails on the OTA deck and ngspice steps
    to the operating point by a transient, which is a DC solution once it
    finishes. The deck holds no latch that such a start could leave undecided.
    """
    lowered = text.lower()
    return lowered.count("transient op started") == lowered.count("transient op finished successfully")


def tag(temp, vdd):
    return f"{temp:g}_{vdd * 100:.0f}".replace("-", "m")


def segments(corner, temp, vdd, folder):
    """R1, R2 and R3, the off switches' summed leakage and the run's CPU."""
    devices = [switch for group in SWITCHES for switch in group]
    leakage = "\n".join(LEAKAGE_LINES.format(switch=switch) for switch in devices)
    deck = SEGMENTS_DECK.format(includes=corner.includes(*loop.LEVELS), vdd=vdd, temp=temp, leakage=leakage)
    name = f"{folder}_segments"
    text, cpu = sim.run(loop.run_folder(corner, name), name, deck)
    if loop.op_failed(text):
        raise sim.SimulationError(f"{name}: the operating point did not converge")
    names = ["segment_all", "segment_no1", "segment_no2", "segment_no3"]
    names += [f"leak_{end}_{switch}" for switch in devices for end in ("drain", "source")]
    value = sim.figures(text, names)
    weights = [value["segment_all"] - value[f"segment_no{index}"] for index in (1, 2, 3)]
    if not all(weight > 0 for weight in weights):
        raise sim.SimulationError(f"{name}: a segment weight is not positive ({weights})")

    # a switch's leakage is the largest of its drain and source currents
    leak = sum(max(abs(value[f"leak_{end}_{switch}"]) for switch in group for end in ("drain", "source"))
               for group in SWITCHES)
    return weights, leak, cpu


def vco_run(corner, temp, vdd, folder):
    """The VCO's law, v_c rising against clk_out frequency, from one slow ramp."""
    deck = loop.VCO_DECK.format(includes=corner.includes(*loop.LEVELS), vdd=vdd, temp=temp,
                                low=VCO_LOW, high=vdd, stop=VCO_STOP)
    name = f"{folder}_vco"
    run_folder = loop.run_folder(corner, name)
    _, cpu = sim.run(run_folder, name, deck)
    columns = measure.read_columns(run_folder / "vco.txt", ["clk", "v_c"])
    try:
        volts, law = law_table(*measure.vco_law(columns["time"], columns["clk"], columns["v_c"], vdd / 2, VCO_START))
    except ValueError as failure:
        raise sim.SimulationError(f"{name}: {failure}") from None
    return volts, law, cpu


def ota_run(corner, temp, vdd, control, folder):
    """Gm, C_int and the raw offset in both static chop states, output held at `control`."""
    deck = OTA_DECK.format(includes=corner.includes(*loop.LEVELS), vdd=vdd, temp=temp, control=control,
                           span=OTA_SPAN, step=OTA_STEP, ac=loop.AC_HZ)
    name = f"{folder}_ota"
    run_folder = loop.run_folder(corner, name)
    text, cpu = sim.run(run_folder, name, deck)
    if not transient_op_finished(text):
        raise sim.SimulationError(f"{name}: the operating point did not converge ({run_folder})")
    value = sim.figures(text, ["ota_v_ref", "ota_c_int"])
    states = []
    for state in (0, 1):
        columns = measure.read_columns(run_folder / f"ota_chop{state}.txt", ["current"])
        try:
            states.append(ota_crossing(columns["time"], columns["current"], value["ota_v_ref"]))
        except ValueError as failure:
            raise sim.SimulationError(f"{name}, chop state {state}: {failure}") from None
    if not value["ota_c_int"] > 0:
        raise sim.SimulationError(f"{name}: capacitance on v_c is {value['ota_c_int']:g} F")
    return states, value["ota_c_int"], cpu


def block_set(corner, temp, vdd, folder):
    """Every block run but the fixed-clock one, one after another."""
    blocks, blocks_cpu = loop.block_run(corner, temp, vdd, tag=f"{folder}_blocks")
    (r1, r2, r3), leak, segments_cpu = segments(corner, temp, vdd, folder)
    volts, law, vco_cpu = vco_run(corner, temp, vdd, folder)
    target = law_control(volts, law, measure.TARGET_HZ)
    states, c_int, ota_cpu = ota_run(corner, temp, vdd, target, folder)
    (offset0, gm0), (offset1, gm1) = states
    return BlockSet(
        corner=corner.name, temp=temp, vdd=vdd, blocks=blocks, r1=r1, r2=r2, r3=r3, leak=leak,
        gm=(gm0 + gm1) / 2, c_int=c_int, offset=(offset0 - offset1) / 2, offset_states=(offset0, offset1),
        vco_control=volts, vco_hz=law,
        control_target=target,
        cpu={"blocks": blocks_cpu, "segments": segments_cpu, "vco": vco_cpu, "ota": ota_cpu})


def read_charge(code, f0, control, vf_offset, ota_current, blocks, gm, cpu=0.0):
    """q_s and the chopper term from one fixed-clock run at f0, read on the law's slope.

    The balance is where mean v_f would equal V_REF. The OTA's own lock is
    where its mean current would be zero, its input error moving as mean v_f
    does, so its current moves by -Gm times the law's slope.
    """
    bits = trim.pattern(code)
    slope = law_slope(f0, blocks, bits)
    if not slope > 0:
        raise ValueError(f"the law's mean v_f does not rise with frequency at {f0:g} Hz")
    balance = on_slope(f0, vf_offset, slope)
    ota_lock = on_slope(f0, ota_current, -gm * slope)
    q_s = charge_voltage(balance, blocks, bits)
    chop_term = trim.mean_vf(ota_lock, with_charge(blocks, q_s), bits) - blocks.v_ref
    return Charge(code=code, f0=f0, control=control, vf_offset=vf_offset, ota_current=ota_current, slope=slope,
                  balance_hz=balance, ota_lock_hz=ota_lock, q_s=q_s, chop_term=chop_term, cpu=cpu)


def charge_run(corner, block_values, code, folder):
    """The fixed-clock run at the law's frequency for `code`, OTA output held on the VCO law."""
    blocks = block_values.blocks
    f0 = trim.locked_frequency(code, blocks)
    control = block_values.control_at(f0)
    vf_offset, ota_current, cpu = fixed_clock.run(
        corner, code, f"{folder}_charge", block_values.vdd, block_values.temp, f0, control, SETTLE, WINDOW_CLOCKS)
    try:
        return read_charge(code, f0, control, vf_offset, ota_current, blocks, block_values.gm, cpu)
    except ValueError as failure:
        raise sim.SimulationError(f"{folder}_charge: {failure}") from None


def to_params(block_values, q_s, chop_term, code):
    blocks = block_values.blocks
    result = Params(vdd=block_values.vdd, temp=block_values.temp, v_ref=blocks.v_ref, r_out=blocks.r_out,
                  r_in=blocks.r_in, c_s=blocks.c_s, c_f=blocks.c_f, q_s=q_s, gm=block_values.gm,
                  c_int=block_values.c_int, offset=block_values.offset, chop_term=chop_term, chop_code=int(code),
                  vco_control=block_values.vco_control, vco_hz=block_values.vco_hz)
    result.check()
    return result


def measure_all(corner, temp, vdd, code, folder):
    """The block set and the fixed-clock reading at one condition."""
    block_values = block_set(corner, temp, vdd, folder)
    charge = charge_run(corner, block_values, code, folder)
    return block_values, charge


def parameters(corner, temp, vdd, code, folder):
    """The model's parameters at this corner, temperature and supply, with the fixed-clock run at `code`."""
    block_values, charge = measure_all(corner, temp, vdd, code, folder)
    return to_params(block_values, charge.q_s, charge.chop_term, code)


def quadratic(temps, values, temp):
    """The parabola through three (temperature, value) points, at `temp`."""
    temps = [float(value) for value in temps]
    values = [float(value) for value in values]
    if len(temps) != 3 or len(values) != 3 or len(set(temps)) != 3:
        raise ValueError("a quadratic needs three distinct temperatures with one value each")
    if not all(math.isfinite(value) for value in temps + values + [float(temp)]):
        raise ValueError("a temperature or value is not finite")
    return float(np.polyval(np.polyfit(temps, values, 2), temp))


def model_trimmed(corner, temp=27.0, vdd=None, tag="trim"):
    """The model's parameters, the code trimmed on them and its grid code.

    The fixed-clock run takes the grid code of the per-period law's trim, as
    the model bench's does.
    """
    vdd = corner.vdd if vdd is None else vdd
    _, _, chop_code = loop.trimmed(corner, temp, vdd)
    values = parameters(corner, temp, vdd, chop_code, tag)
    code = model.trim(values, loop.run_folder(corner, f"{tag}_model"))
    return values, code, trim.grid_code(code)
