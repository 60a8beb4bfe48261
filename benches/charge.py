#!/usr/bin/env python3
"""hulrc switched capacitor, R_REF and chopped OTA at a fixed clock: where the loop locks, and why."""

from concurrent.futures import ThreadPoolExecutor
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hulrc import loop, measure, netlist, sim  # noqa: E402

# loop's v_c at each corner, where the OTA output is held
CONTROL = {"typ": 0.47, "slow": 0.54, "fast": 0.38}
STEP = 1.004
SETTLE = 3e-6
WINDOW_CLOCKS = 64
CONDITIONS = [(1.08, 27.0), (1.2, 27.0), (1.32, 27.0), (1.2, -40.0), (1.2, 85.0)]

DECK = """* hulrc switched capacitor, R_REF and OTA at a fixed clock
{includes}
.param vdd={vdd}
.model hulrc_logic_cosim d_cosim simulation="{cosim}" delay=10p
.model hulrc_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
.model hulrc_dac dac_bridge out_low=0 out_high={{vdd}} t_rise=200p t_fall=200p
vdd vdd 0 {vdd}
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p {high} {period})
xclock clk clk_source vdd 0 sg13g2_buf_4
xdiv vdd 0 clk rst_n chop_count clk_sc {chop_nodes} hulrc_div4
xphases vdd 0 clk_sc phi1 phi1_b phi2 phi2_b hulrc_nonoverlap
xbias vdd 0 pbias nsink pcas fref hulrc_ota_bias
xcore vdd 0 phi1 phi1_b phi2 phi2_b chop chop_b pbias nsink pcas fref v_ref v_f v_c hulrc_core
vhold v_c 0 {control}
xrref vdd 0 v_f vdd r2_in vdd hulrc_rref
xvref vdd 0 v_ref hulrc_vref
xwire v_f 0 cparasitic c={{wire_vf}}
{held}

* R2 from the modulator at the grid code, and the chop count, in step with clk_sc as in the loop
{trim_pins}
adigital [{trim_nodes} rst_n clk_sc] [{digital_nodes} d_rst_n d_clk] hulrc_adc
adsm [{digital_nodes} d_rst_n d_clk] [d_chop_count d_pdm] hulrc_logic_cosim
aanalog [d_pdm d_chop_count] [pdm count_out] hulrc_dac
xpdm r2_in pdm vdd 0 sg13g2_buf_1
xcount chop_count count_out vdd 0 sg13g2_buf_1
xwire_r2 r2_in 0 cparasitic c={{wire_logic}}
{initial}
* the loop deck's solver and step
.options klu
.control
option temp={temp}
save v(v_f) v(v_ref) i(vhold)
tran 0.5n {stop}
meas tran vf_avg avg v(v_f) from={start} to={stop}
meas tran vref_avg avg v(v_ref) from={start} to={stop}
meas tran ota_avg avg i(vhold) from={start} to={stop}
echo "charge_vf = $&vf_avg"
echo "charge_vref = $&vref_avg"
echo "charge_ota = $&ota_avg"
.endc
.end
"""


def tag(vdd, temp):
    return f"{vdd * 100:.0f}_{temp:g}".replace("-", "m")


def run(corner, code, name, vdd, temp, frequency, chop_state=None):
    """Mean v_f - V_REF and the OTA's mean output current over one bitstream and chop period.

    With chop_state None the chopper runs; 0 or 1 holds it in that state.
    """
    period = 1.0 / frequency
    stop = SETTLE + WINDOW_CLOCKS * period
    text = corner.netlist.read_text()
    initial = ".ic v(v_f)={0:.4f} ".format(vdd / 4) + " ".join(
        f"v({node})={vdd / 4:.4f}" for node in netlist.capacitor_nodes(text, "hulrc_core", "v_f", "xcore"))
    bits = [f"trim{bit}" for bit in range(11, -1, -1)]
    deck = DECK.format(
        includes=corner.includes(*loop.LEVELS), vdd=vdd, temp=temp, cosim=loop.COSIM,
        high=period / 2 - 100e-12, period=period,
        chop_nodes="chop chop_b" if chop_state is None else "chop_free chop_b_free",
        held="" if chop_state is None else f"vchop chop 0 {vdd * chop_state}\nvchopb chop_b 0 {vdd * (1 - chop_state)}",
        control=CONTROL.get(corner.name, 0.45), trim_pins=loop.trim_pins(code), trim_nodes=" ".join(bits),
        digital_nodes=" ".join(f"d_{bit}" for bit in bits),
        initial=initial, stop=stop, start=stop - WINDOW_CLOCKS * period)
    folder = loop.run_folder(corner, name)
    text, cpu = sim.run(folder, name, deck)
    value = sim.figures(text, ["charge_vf", "charge_vref", "charge_ota"])
    return value["charge_vf"] - value["charge_vref"], value["charge_ota"], cpu


def main():
    corner = sim.Corner()
    if not loop.COSIM.exists():
        raise sim.SimulationError(f"{loop.COSIM} is missing: run make cosim")

    _, code, grid = loop.trimmed(corner)
    print(f"trim_code = {code}")
    print(f"grid_code = {grid}")

    # clock near lock, from the per-period law at the grid code
    start = {}
    for vdd, temp in CONDITIONS:
        blocks = loop.block_values(corner, temp, vdd, tag=f"charge_{tag(vdd, temp)}_blocks")
        start[(vdd, temp)] = loop.trim.locked_frequency(grid, blocks)

    jobs = []
    for vdd, temp in CONDITIONS:
        f0 = start[(vdd, temp)]
        name = f"charge_{tag(vdd, temp)}"
        jobs += [(f"{name}_run", vdd, temp, f0), (f"{name}_step", vdd, temp, f0 * STEP),
                 (f"{name}_held0", vdd, temp, f0, 0), (f"{name}_held1", vdd, temp, f0, 1)]
    with ThreadPoolExecutor(min(len(jobs), os.cpu_count() or 1)) as pool:
        results = dict(zip([job[0] for job in jobs], pool.map(lambda job: run(corner, grid, *job), jobs)))

    # Two lock points from each run and its step: the charge balance (mean
    # v_f at V_REF) and the loop's own, where the OTA's mean current is zero.
    balance, ota, ripple, kick = {}, {}, {}, {}
    for vdd, temp in CONDITIONS:
        f0 = start[(vdd, temp)]
        name = f"charge_{tag(vdd, temp)}"
        v_run, i_run, _ = results[f"{name}_run"]
        v_step, i_step, _ = results[f"{name}_step"]
        if not v_step > v_run:
            raise sim.SimulationError(f"mean v_f does not rise with frequency at {tag(vdd, temp)}")
        balance[(vdd, temp)] = measure.zero_crossing(f0, v_run, f0 * STEP, v_step)
        ota[(vdd, temp)] = measure.zero_crossing(f0, i_run, f0 * STEP, i_step)
        ripple[(vdd, temp)] = measure.error_pct(ota[(vdd, temp)], balance[(vdd, temp)])

        # Kick: the charge balance with the chopper running against the mean
        # of its two static states, each read on the running slope.
        v_held = sum(results[f"{name}_held{state}"][0] for state in (0, 1)) / 2
        slope = (v_step - v_run) / (f0 * (STEP - 1.0))
        kick[(vdd, temp)] = measure.error_pct(balance[(vdd, temp)], f0 - v_held / slope)

        label = tag(vdd, temp)
        print(f"balance_mhz_{label} = {balance[(vdd, temp)] / 1e6:.6f}")
        print(f"ota_lock_mhz_{label} = {ota[(vdd, temp)] / 1e6:.6f}")
        print(f"chop_ripple_pct_{label} = {ripple[(vdd, temp)]:.5f}")
        print(f"kick_pct_{label} = {kick[(vdd, temp)]:.5f}")

    low, high = (1.08, 27.0), (1.32, 27.0)
    print(f"balance_supply_pct = {measure.supply_change_pct(balance[low], balance[high]):.5f}")
    print(f"ota_lock_supply_pct = {measure.supply_change_pct(ota[low], ota[high]):.5f}")
    print(f"chop_ripple_supply_pct = {ripple[high] - ripple[low]:.5f}")
    print(f"kick_supply_pct = {kick[high] - kick[low]:.5f}")
    temps = [(1.2, temp) for temp in (-40.0, 27.0, 85.0)]
    print(f"chop_ripple_temp_pct = {max(ripple[key] for key in temps) - min(ripple[key] for key in temps):.5f}")
    print(f"kick_temp_pct = {max(kick[key] for key in temps) - min(kick[key] for key in temps):.5f}")
    print(f"cpu_s = {sum(value[2] for value in results.values()):.0f}")


if __name__ == "__main__":
    loop.bench("charge", main)
