#!/usr/bin/env python3
"""hulrc charge transfer at a fixed clock: the switched capacitor's supply term and the chopper's kick."""

from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hulrc import loop, measure, netlist, sim  # noqa: E402

# loop's v_c at each corner, where the OTA output is held
CONTROL = {"typ": 0.47, "slow": 0.54, "fast": 0.38}
STEP = 1.004
SETTLE = 3e-6

DECK = """* hulrc switched capacitor, R_REF and OTA at a fixed clock
{includes}
.param vdd={vdd}
vdd vdd 0 {vdd}
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p {high} {period})
xclock clk clk_source vdd 0 sg13g2_buf_4
xdiv vdd 0 clk rst_n clk_sc {chop_nodes} hulrc_div4
xphases vdd 0 clk_sc phi1 phi1_b phi2 phi2_b hulrc_nonoverlap
xbias vdd 0 pbias nsink pcas fref hulrc_ota_bias
xcore vdd 0 phi1 phi1_b phi2 phi2_b chop chop_b pbias nsink pcas fref v_ref v_f v_c hulrc_core
vhold v_c 0 {control}
xrref vdd 0 v_f vdd vdd vdd hulrc_rref
xvref vdd 0 v_ref hulrc_vref
xwire v_f 0 cparasitic c={{wire_vf}}
{held}
{initial}
.control
option temp={temp}
save v(v_f) v(v_ref)
tran 0.2n {stop}
meas tran vf_avg avg v(v_f) from={start} to={stop}
meas tran vref_avg avg v(v_ref) from={start} to={stop}
echo "charge_vf = $&vf_avg"
echo "charge_vref = $&vref_avg"
.endc
.end
"""


def run(corner, name, vdd, temp, frequency, chop_state=None):
    """Mean v_f and V_REF over 64 clocks (eight chop periods) after the start.

    With chop_state None the chopper runs; 0 or 1 holds it in that state.
    """
    period = 1.0 / frequency
    stop = SETTLE + 64 * period
    text = corner.netlist.read_text()
    initial = ".ic v(v_f)={0:.4f} ".format(vdd / 4) + " ".join(
        f"v({node})={vdd / 4:.4f}" for node in netlist.capacitor_nodes(text, "hulrc_core", "v_f", "xcore"))
    deck = DECK.format(
        includes=corner.includes(*loop.LEVELS), vdd=vdd, temp=temp, high=period / 2 - 100e-12, period=period,
        chop_nodes="chop chop_b" if chop_state is None else "chop_free chop_b_free",
        held="" if chop_state is None else f"vchop chop 0 {vdd * chop_state}\nvchopb chop_b 0 {vdd * (1 - chop_state)}",
        control=CONTROL.get(corner.name, 0.45), initial=initial, stop=stop, start=stop - 64 * period)
    folder = loop.run_folder(corner, name)
    text, cpu = sim.run(folder, name, deck)
    value = sim.figures(text, ["charge_vf", "charge_vref"])
    return value["charge_vf"], value["charge_vref"], cpu


def main():
    corner = sim.Corner()
    conditions = [(1.08, 27.0), (1.2, 27.0), (1.32, 27.0), (1.2, -40.0), (1.2, 85.0)]

    # clock near lock with R2 in circuit, from the per-period law
    start = {}
    for vdd, temp in conditions:
        blocks = loop.block_values(corner, temp, vdd, tag=f"charge_{vdd * 100:.0f}_{temp:g}_blocks".replace("-", "m"))
        start[(vdd, temp)] = loop.trim.locked_frequency(loop.trim.CODES - 1, blocks)

    jobs = []
    for vdd, temp in conditions:
        f0 = start[(vdd, temp)]
        tag = f"{vdd * 100:.0f}_{temp:g}".replace("-", "m")
        jobs += [(f"charge_{tag}_run", vdd, temp, f0), (f"charge_{tag}_step", vdd, temp, f0 * STEP),
                 (f"charge_{tag}_held0", vdd, temp, f0, 0), (f"charge_{tag}_held1", vdd, temp, f0, 1)]
    with ThreadPoolExecutor(5) as pool:
        results = dict(zip([job[0] for job in jobs], pool.map(lambda job: run(corner, *job), jobs)))

    locked, kick = {}, {}
    for vdd, temp in conditions:
        f0 = start[(vdd, temp)]
        tag = f"{vdd * 100:.0f}_{temp:g}".replace("-", "m")
        v_run, ref_run, _ = results[f"charge_{tag}_run"]
        v_step, _, _ = results[f"charge_{tag}_step"]
        # The OTA's output is held, so its offset does not reach v_f here. Both
        # static states are averaged so that neither one's switch charge stands
        # for the other's.
        held_states = [results[f"charge_{tag}_held{state}"] for state in (0, 1)]
        v_held = sum(value[0] for value in held_states) / 2
        ref_held = sum(value[1] for value in held_states) / 2
        slope = (v_step - v_run) / (f0 * (STEP - 1.0))
        if not slope > 0:
            raise sim.SimulationError(f"mean v_f does not rise with frequency at {tag}")
        running = f0 + (ref_run - v_run) / slope
        held = f0 + (ref_held - v_held) / slope
        locked[(vdd, temp)] = running
        kick[(vdd, temp)] = measure.error_pct(running, held)
        print(f"locked_mhz_{tag} = {running / 1e6:.6f}")
        print(f"kick_pct_{tag} = {kick[(vdd, temp)]:.5f}")

    print(f"sc_supply_pct = {measure.supply_change_pct(locked[(1.08, 27.0)], locked[(1.32, 27.0)]):.4f}")
    print(f"kick_supply_pct = {kick[(1.32, 27.0)] - kick[(1.08, 27.0)]:.5f}")
    temps = [kick[(1.2, temp)] for temp in (-40.0, 27.0, 85.0)]
    print(f"kick_temp_pct = {max(temps) - min(temps):.5f}")
    print(f"cpu_s = {sum(value[2] for value in results.values()):.0f}")


if __name__ == "__main__":
    loop.bench("charge", main)
