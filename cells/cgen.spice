.subckt cgen vdd vss en i_r1_src i_r1_snk i_z i_b v_hi v_lo i_dis bias_good

* enable inverters
xen1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xen1p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* core: g1 is the sink node, g3 the source node of r1
xcore vdd vss i_r1_snk i_r1_src d1 d3 gp i5 cgen_core

* ota bias diode
xbd i_b i_b vss vss sg13_lv_nmos w=2u l=4u      ; 1 uA from the ptat cell, vgs near 0.35 v
xbdpd i_b enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* loops
xotad vdd vss i_b d1 i_r1_snk i_r1_snk en ota_diode
xotam vdd vss i_b d3 d1 gp en ota_mirror
xccd i_r1_snk d1 cap_cmim w=42u l=42u           ; 2.6 pf miller from the ota output to d1, diode loop near 100 khz
xcgp vdd gp vdd vdd sg13_lv_pmos w=46u l=46u     ; about 25 pf on gp, the mirror loop crosses below the diode loop with 60 deg at tt

* discharge current mirror
xdd i5 i5 vss vss sg13_lv_nmos w=10u l=20u      ; 200 um2 each for 0.3 % matching
xdo i_dis i5 vss vss sg13_lv_nmos w=10u l=20u
xddpd i5 enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* start-up: pulls gp down while a copy of i_dis is below about 0.7 of its nominal ratio to i_z
xsc sc gp vdd vdd sg13_lv_pmos w=2.5u l=20u      ; a quarter of i_dis
xsr sc i_z vss vss sg13_lv_nmos w=0.5u l=4u      ; a quarter of i_z in xzd's length, so the ratio holds over corners
xkn1 kick sc vss vss sg13_lv_nmos w=0.3u l=0.13u
xkn2 kick enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xkp1 kp1 enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xkp2 kick sc kp1 vdd sg13_lv_pmos w=0.6u l=0.13u
xsw gp kick vss vss sg13_lv_nmos w=0.3u l=4u      ; about 2 ua kick

* bias_good: copy of i_dis against half of i_z
xbgp bgc gp vdd vdd sg13_lv_pmos w=10u l=40u     ; 0.9 uA, half of i_dis
xzd i_z i_z vss vss sg13_lv_nmos w=2u l=4u
xzo bgc i_z vss vss sg13_lv_nmos w=1u l=4u       ; 0.5 uA, half of i_z
xzpd i_z enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xbgi1n cur_okb bgc vss vss sg13_lv_nmos w=0.3u l=1u
xbgi1p cur_okb bgc vdd vdd sg13_lv_pmos w=0.3u l=1u
xbgi2n cur_ok cur_okb vss vss sg13_lv_nmos w=0.3u l=0.13u
xbgi2p cur_ok cur_okb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* bias_good: v_hi above v_lo, with 25 mv of built-in offset
xvt vtail i_b vss vss sg13_lv_nmos w=0.5u l=4u   ; 0.25 uA
xvh vx v_hi vtail vss sg13_lv_nmos w=1u l=1u     ; half width: v_hi must lead by n*ut*ln 2
xvl vo v_lo vtail vss sg13_lv_nmos w=2u l=1u
xvld1 vx vx vdd vdd sg13_lv_pmos w=1u l=2u
xvld2 vo vx vdd vdd sg13_lv_pmos w=1u l=2u
xvpd vx en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xvi1n volt_okb vo vss vss sg13_lv_nmos w=0.3u l=1u
xvi1p volt_okb vo vdd vdd sg13_lv_pmos w=0.3u l=1u
xvi2n volt_ok volt_okb vss vss sg13_lv_nmos w=0.3u l=0.13u
xvi2p volt_ok volt_okb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* latch of the voltage condition, cleared by en low or loss of current
xr1a clr en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xr1b clr cur_ok vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xr1c clr en rn1 vss sg13_lv_nmos w=0.6u l=0.13u
xr1d rn1 cur_ok vss vss sg13_lv_nmos w=0.6u l=0.13u
xq1a qp1 clr vdd vdd sg13_lv_pmos w=1u l=0.13u
xq1b seen qb qp1 vdd sg13_lv_pmos w=1u l=0.13u
xq1c seen clr vss vss sg13_lv_nmos w=0.3u l=0.13u
xq1d seen qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xq2a qp2 volt_ok vdd vdd sg13_lv_pmos w=1u l=0.13u
xq2b qb seen qp2 vdd sg13_lv_pmos w=1u l=0.13u
xq2c qb volt_ok vss vss sg13_lv_nmos w=0.3u l=0.13u
xq2d qb seen vss vss sg13_lv_nmos w=0.3u l=0.13u

* bias_good = cur_ok and seen
xg1a bgn cur_ok vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg1b bgn seen vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg1c bgn cur_ok gn1 vss sg13_lv_nmos w=0.6u l=0.13u
xg1d gn1 seen vss vss sg13_lv_nmos w=0.6u l=0.13u
xg2n bias_good bgn vss vss sg13_lv_nmos w=0.5u l=0.13u
xg2p bias_good bgn vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire load
cw_enb enb vss 2f
cw_d1 d1 vss 2f
cw_d3 d3 vss 2f
cw_gp gp vss 2f
cw_i5 i5 vss 2f
cw_sc sc vss 2f
cw_kick kick vss 2f
cw_kp1 kp1 vss 2f
cw_bgc bgc vss 2f
cw_cur_okb cur_okb vss 2f
cw_cur_ok cur_ok vss 2f
cw_vtail vtail vss 2f
cw_vx vx vss 2f
cw_vo vo vss 2f
cw_volt_okb volt_okb vss 2f
cw_volt_ok volt_ok vss 2f
cw_clr clr vss 2f
cw_rn1 rn1 vss 2f
cw_qp1 qp1 vss 2f
cw_qp2 qp2 vss 2f
cw_seen seen vss 2f
cw_qb qb vss 2f
cw_bgn bgn vss 2f
cw_gn1 gn1 vss 2f
.ends cgen
