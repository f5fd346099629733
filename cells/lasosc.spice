.subckt lasosc vdd vss en t0 t1 t2 t3 t4 t5 t6 clk ready

* bias and current generator
xptat vdd vss en t0 t1 t2 t3 t4 t5 t6 g3 g1 i_th i_z ib_cgen ib_thr ib_cmp zk ptat
xcgen vdd vss en g3 g1 i_z ib_cgen v_hi v_mid zk i_dis bias_good cgen
xthr vdd vss en i_th ib_thr v_hi v_lo v_mid thresholds

* capacitors, multiplexers, comparator
xref vdd vss v_hi i_dis rch_a rch_b dis_a dis_b ca cb refcap
xmux vdd vss ca cb v_lo sel_a sel_b inp inn chopmux
xcmp vdd vss en ib_cmp inp inn cmp comparator

* sequencer and its delay
xdel vdd vss rst_n phi phi_d tdelay
xseq vdd vss en bias_good cmp phi_d phi sel_a sel_b rch_a rch_b dis_a dis_b clk ready rst_n sequencer_cosim

cw_g1 g1 vss 2f
cw_g3 g3 vss 2f
cw_i_th i_th vss 2f
cw_i_z i_z vss 2f
cw_ib_cgen ib_cgen vss 2f
cw_ib_thr ib_thr vss 2f
cw_ib_cmp ib_cmp vss 2f
cw_v_hi v_hi vss 2f
cw_v_lo v_lo vss 2f
cw_v_mid v_mid vss 2f
cw_zk zk vss 2f
cw_i_dis i_dis vss 2f
cw_ca ca vss 2f
cw_cb cb vss 2f
cw_inp inp vss 2f
cw_inn inn vss 2f
cw_cmp cmp vss 2f
cw_phi phi vss 2f
cw_phi_d phi_d vss 2f
.ends lasosc
