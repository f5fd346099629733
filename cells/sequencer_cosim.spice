.subckt sequencer_cosim vdd vss en bias_good cmp phi_d phi sel_a sel_b rch_a rch_b dis_a dis_b clk ready rst_n

* input bridges, one threshold at half supply
ain [%vd(en vss) %vd(bias_good vss) %vd(cmp vss) %vd(phi_d vss)]
+ [en_q bias_good_q cmp_q phi_d_q] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* sequencer in icarus
* signoff replaces $ROOT in decks and in the files that they include, but not in
* [library] cells, so this cell is included by the decks and never listed there.
* d_cosim cannot take back a step once icarus has run past it. With 10 ps of
* delay ngspice truncated steps behind the icarus time and the shim reported time
* reversals; at 100 ps every output lands inside the delay and no step is abandoned.
alogic [en_q bias_good_q cmp_q phi_d_q]
+ [phi_q sel_a_q sel_b_q rch_a_q rch_b_q dis_a_q dis_b_q clk_q ready_q rst_n_q] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=100p

* output bridges with 50 ps edges
aout [phi_q sel_a_q sel_b_q rch_a_q rch_b_q dis_a_q dis_b_q clk_q ready_q rst_n_q]
+ [%vd(phi vss) %vd(sel_a vss) %vd(sel_b vss) %vd(rch_a vss) %vd(rch_b vss)
+ %vd(dis_a vss) %vd(dis_b vss) %vd(clk vss) %vd(ready vss) %vd(rst_n vss)] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
.ends sequencer_cosim
