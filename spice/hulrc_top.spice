* hulrc_top: the frequency-locked loop with estimated wire loads
*
* Wire loads are the kit's cparasitic, about 0.1 fF/um for the routes we expect
* in a 200 um x 150 um floorplan. The synthesised logic (the modulator and the
* chopper's count, rtl/hulrc_logic.sv) runs in d_cosim; its model
* hulrc_logic_cosim is defined by the deck, which knows where the library was built.

* wire loads (F), shared with the block runs that trim the loop
.param wire_vf = 8f
.param wire_analog = 5f
.param wire_clock = 15f
.param wire_phase = 10f
.param wire_logic = 5f

.subckt hulrc_top vdd vss rst_n trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ sel_r1 sel_r3 clk_out

* loop
xvco vdd vss v_c clk_out hulrc_vco
xdiv vdd vss clk_out rst_n chop_count clk_sc chop chop_b hulrc_div4
xphases vdd vss clk_sc phi1 phi1_b phi2 phi2_b hulrc_nonoverlap
xbias vdd vss pbias nsink pcas fref hulrc_ota_bias
xcore vdd vss phi1 phi1_b phi2 phi2_b chop chop_b pbias nsink pcas fref v_ref v_f v_c hulrc_core
xrref vdd vss v_f sel_r1 r2_in sel_r3 hulrc_rref
xvref vdd vss v_ref hulrc_vref

* synthesised logic, clocked with the switched capacitor: the modulator's bit
* drives R2's switches and the chop count goes to the chop flop, each through a
* kit buffer as a synthesised block's output cell would
* Bridge delays are set because XSPICE defaults to 1 ns.
adigital [trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 rst_n clk_sc]
+ [d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_rst_n d_clk] hulrc_adc
adsm [d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_rst_n d_clk] [d_chop_count d_pdm] hulrc_logic_cosim
aanalog [d_pdm d_chop_count] [pdm count_out] hulrc_dac
.model hulrc_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model hulrc_dac dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
xpdm r2_in pdm vdd vss sg13g2_buf_1
xcount chop_count count_out vdd vss sg13g2_buf_1

* wire loads
xw_clk_out clk_out vss cparasitic c={wire_clock}
xw_clk_sc clk_sc vss cparasitic c={wire_clock}
xw_phi1 phi1 vss cparasitic c={wire_phase}
xw_phi1_b phi1_b vss cparasitic c={wire_phase}
xw_phi2 phi2 vss cparasitic c={wire_phase}
xw_phi2_b phi2_b vss cparasitic c={wire_phase}
xw_chop chop vss cparasitic c={wire_phase}
xw_chop_b chop_b vss cparasitic c={wire_phase}
xw_pbias pbias vss cparasitic c={wire_analog}
xw_nsink nsink vss cparasitic c={wire_analog}
xw_pcas pcas vss cparasitic c={wire_analog}
xw_fref fref vss cparasitic c={wire_analog}
xw_v_f v_f vss cparasitic c={wire_vf}
xw_v_ref v_ref vss cparasitic c={wire_analog}
xw_v_c v_c vss cparasitic c={wire_analog}
xw_pdm pdm vss cparasitic c={wire_logic}
xw_chop_count chop_count vss cparasitic c={wire_logic}
xw_r2_in r2_in vss cparasitic c={wire_logic}
xw_rst_n rst_n vss cparasitic c={wire_logic}
xw_sel_r1 sel_r1 vss cparasitic c={wire_logic}
xw_sel_r3 sel_r3 vss cparasitic c={wire_logic}
xw_trim11 trim11 vss cparasitic c={wire_logic}
xw_trim10 trim10 vss cparasitic c={wire_logic}
xw_trim9 trim9 vss cparasitic c={wire_logic}
xw_trim8 trim8 vss cparasitic c={wire_logic}
xw_trim7 trim7 vss cparasitic c={wire_logic}
xw_trim6 trim6 vss cparasitic c={wire_logic}
xw_trim5 trim5 vss cparasitic c={wire_logic}
xw_trim4 trim4 vss cparasitic c={wire_logic}
xw_trim3 trim3 vss cparasitic c={wire_logic}
xw_trim2 trim2 vss cparasitic c={wire_logic}
xw_trim1 trim1 vss cparasitic c={wire_logic}
xw_trim0 trim0 vss cparasitic c={wire_logic}
.ends hulrc_top
