.subckt cgen vdd vss en i_r1_src i_r1_snk i_z i_b v_hi v_mid zk i_dis bias_good

* enable inverters
xen1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xen1p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* core: g1 is the sink node, g3 the source node of r1
xcore vdd vss i_r1_snk i_r1_src sense d1 d3 gp i5 cgen_core

* ota bias diode
xbd i_b i_b vss vss sg13_lv_nmos w=8u l=4u      ; 1 uA from the ptat cell, weak inversion so that the tails need little headroom
xbdpd i_b enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* loops
xotad vdd vss i_b d1 sense i_r1_snk en ota_diode
xotam vdd vss i_b d3 sense gp en ota_mirror
xcs sense i_r1_snk cap_cmim w=26u l=26u         ; 1 pf holds the sense tap on g1 above the r1 corner
xcd1 d1 vss cap_cmim w=55u l=55u               ; 4.5 pf sets the diode pole well below the follower bandwidth
xcx i_r1_src i_r1_snk cap_cmim w=52u l=52u     ; 4 pf across r1 lifts g3 with g1 at start-up, so that v_r1 does not collapse while the gates charge
xcm gp cmz cap_cmim w=43u l=43u                ; 2.8 pf miller across m4, small so that ota_mirror slews gp fast
xrz cmz d3 vss rppd w=0.5u l=200u              ; 104 kohm moves the miller zero into the left half-plane

* discharge current mirror, in m1's density so that m5 sees about m2's drain voltage
xdd i5 i5 dd1 vss sg13_lv_nmos w=5u l=10u       ; 200 um2 a stack at gm/id 6, sigma(di/i) 0.2 %
xdd2 dd1 i5 dd2 vss sg13_lv_nmos w=5u l=10u
xdd3 dd2 i5 dd3 vss sg13_lv_nmos w=5u l=10u
xdd4 dd3 i5 vss vss sg13_lv_nmos w=5u l=10u
xdo i_dis i5 do1 vss sg13_lv_nmos w=5u l=10u
xdo2 do1 i5 do2 vss sg13_lv_nmos w=5u l=10u
xdo3 do2 i5 do3 vss sg13_lv_nmos w=5u l=10u
xdo4 do3 i5 vss vss sg13_lv_nmos w=5u l=10u
xddpd i5 enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* start-up: pulls gp and d3 down while a quarter of i_dis is below an eighth of i_z
xsc sc gp vdd vdd sg13_lv_pmos w=4.25u l=12u     ; a quarter of i_dis
xsr sc i_z vss vss sg13_lv_nmos w=0.5u l=4u      ; one i_z diode unit, an eighth of i_z
xkn1 kick sc vss vss sg13_lv_nmos w=0.3u l=4u  ; long, so that the kick's edge takes about 100 ns: sharp start-up edges stopped the PTAT cell's npn on "timestep too small"
xkn2 kick enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xkp1 kp1 enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xkp2 kick sc kp1 vdd sg13_lv_pmos w=0.6u l=4u
xsw gp kick vss vss sg13_lv_nmos w=0.3u l=4u      ; about 10 uA kick at full gate drive
xkd3a d3 kick kd3a vss sg13_lv_nmos w=0.15u l=0.13u  ; d3 low turns ota_mirror the same way as the kick, which it fought in a relaxation cycle on a supply ramp
xkd3b kd3a kick kd3b vss sg13_lv_nmos w=0.15u l=0.13u  ; three short devices in series, because one device of 2 um length leaked 3.3 na into d3 at ff, 85 c and moved i_dis by 0.3 %
xkd3c kd3b kick vss vss sg13_lv_nmos w=0.15u l=0.13u
xscpd sc enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* bias_good: copy of i_dis against half of i_z
xbgp bgc gp vdd vdd sg13_lv_pmos w=4.25u l=12u   ; 0.45 uA, a quarter of i_dis
xzda i_z i_z vss vss sg13_lv_nmos w=0.5u l=4u    ; eight units, so that a unit copies an eighth at every corner
xzdb i_z i_z vss vss sg13_lv_nmos w=0.5u l=4u
xzdc i_z i_z vss vss sg13_lv_nmos w=0.5u l=4u
xzdd i_z i_z vss vss sg13_lv_nmos w=0.5u l=4u
xzde i_z i_z vss vss sg13_lv_nmos w=0.5u l=4u
xzdf i_z i_z vss vss sg13_lv_nmos w=0.5u l=4u
xzdg i_z i_z vss vss sg13_lv_nmos w=0.5u l=4u
xzdh i_z i_z vss vss sg13_lv_nmos w=0.5u l=4u
xzoa bgc i_z vss vss sg13_lv_nmos w=0.5u l=4u    ; one diode unit, an eighth of i_z: bias_good waits for i_dis above half of i_z
xzpd i_z enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xbgpd bgc enb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; both comparisons read false in power-down, so that a new enable finds the latch inputs low
xbgi1n cur_okb bgc vss vss sg13_lv_nmos w=0.3u l=1u
xbgi1p cur_okb bgc vdd vdd sg13_lv_pmos w=0.3u l=1u
xbgi2n cur_ok cur_okb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; cur_ok also waits for the end of the gz kick, because both currents near zero read as a pass
xbgi2z cur_ok zk vss vss sg13_lv_nmos w=0.3u l=0.13u
xbgi2p cur_ok cur_okb bgz vdd sg13_lv_pmos w=1.2u l=0.13u
xbgi2q bgz zk vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* bias_good: v_hi above the divider's midpoint, with 25 mv of built-in lead
xvt vtail i_b vss vss sg13_lv_nmos w=2u l=4u     ; 0.25 uA
xvh vx v_hi vtail vss sg13_lv_nmos w=2u l=4u     ; half width: v_hi must lead v_mid by n*ut*ln 2, 8 um2 for 1.7 mv sigma of the pair
xvl vo v_mid vtail vss sg13_lv_nmos w=4u l=4u
xvld1 vx vx vdd vdd sg13_lv_pmos w=1u l=2u
xvld2 vo vx vdd vdd sg13_lv_pmos w=1u l=2u
xvpd vx en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xvopd vo enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xvi1n volt_okb i_b vss vss sg13_lv_nmos w=0.5u l=4u  ; 60 na sink, a second stage for xvi1p: vo's low level is vtail, which sits near 0.5 v at ff, 85 c with the inputs at the divider's midpoint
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
cw_sense sense vss 2f
cw_cmz cmz vss 2f
cw_gp gp vss 2f
cw_i5 i5 vss 2f
cw_dd1 dd1 vss 2f
cw_dd2 dd2 vss 2f
cw_dd3 dd3 vss 2f
cw_do1 do1 vss 2f
cw_do2 do2 vss 2f
cw_do3 do3 vss 2f
cw_sc sc vss 2f
cw_kick kick vss 2f
cw_kp1 kp1 vss 2f
cw_kd3a kd3a vss 2f
cw_kd3b kd3b vss 2f
cw_bgc bgc vss 2f
cw_cur_okb cur_okb vss 2f
cw_cur_ok cur_ok vss 2f
cw_bgz bgz vss 2f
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
