"""The switched capacitor, R_REF, V_REF and the chopped OTA of the core at a fixed clock."""

from hulrc import loop, netlist, sim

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


def run(corner, code, name, vdd, temp, frequency, control, settle, clocks, chop_state=None):
    """Mean v_f - V_REF, the OTA's mean output current and the CPU seconds of one run.

    The clock runs at `frequency` (clk_out) with the OTA's output held at
    `control`, and the means are taken over the last `clocks` clk_sc periods
    after `settle`. With chop_state None the chopper runs; 0 or 1 holds it in
    that state. The current is i(vhold), which is negative when the OTA pulls
    v_c down.
    """
    if not loop.COSIM.exists():
        raise sim.SimulationError(f"{loop.COSIM} is missing: run make cosim")
    period = 1.0 / frequency
    window = clocks * loop.measure.DIVIDE * period
    stop = settle + window
    text = corner.netlist.read_text()
    initial = ".ic v(v_f)={0:.4f} ".format(vdd / 4) + " ".join(
        f"v({node})={vdd / 4:.4f}" for node in netlist.capacitor_nodes(text, "hulrc_core", "v_f", "xcore"))
    bits = [f"trim{bit}" for bit in range(11, -1, -1)]
    deck = DECK.format(
        includes=corner.includes(*loop.LEVELS), vdd=vdd, temp=temp, cosim=loop.COSIM,
        high=period / 2 - 100e-12, period=period,
        chop_nodes="chop chop_b" if chop_state is None else "chop_free chop_b_free",
        held="" if chop_state is None else f"vchop chop 0 {vdd * chop_state}\nvchopb chop_b 0 {vdd * (1 - chop_state)}",
        control=f"{control:.5f}", trim_pins=loop.trim_pins(code), trim_nodes=" ".join(bits),
        digital_nodes=" ".join(f"d_{bit}" for bit in bits),
        initial=initial, stop=stop, start=stop - window)
    folder = loop.run_folder(corner, name)
    text, cpu = sim.run(folder, name, deck)
    lowered = text.lower()
    if lowered.count("transient op started") != lowered.count("transient op finished successfully"):
        raise sim.SimulationError(f"{name}: the operating point did not converge ({folder})")
    value = sim.figures(text, ["charge_vf", "charge_vref", "charge_ota"])
    return value["charge_vf"] - value["charge_vref"], value["charge_ota"], cpu
