.subckt cgen_core vdd vss g1 g3 sense d1 d3 gp i5

* m1, six in series
xm1a d1 g1 m1s1 vss sg13_lv_nmos w=5.85u l=7.3u   ; w/l 5.85/43.8 in all gives i1 1.8 uA at v_r1 115 mv
xm1b m1s1 g1 m1s2 vss sg13_lv_nmos w=5.85u l=7.3u ; 256 um2, sigma(dvth) 0.34 mv for the pair
xm1c m1s2 g1 m1s3 vss sg13_lv_nmos w=5.85u l=7.3u
xm1d m1s3 g1 m1s4 vss sg13_lv_nmos w=5.85u l=7.3u
xm1e m1s4 g1 m1s5 vss sg13_lv_nmos w=5.85u l=7.3u
xm1f m1s5 g1 vss vss sg13_lv_nmos w=5.85u l=7.3u

* m3, matched to m1
xm3a d3 g3 m3s1 vss sg13_lv_nmos w=5.85u l=7.3u
xm3b m3s1 g3 m3s2 vss sg13_lv_nmos w=5.85u l=7.3u
xm3c m3s2 g3 m3s3 vss sg13_lv_nmos w=5.85u l=7.3u
xm3d m3s3 g3 m3s4 vss sg13_lv_nmos w=5.85u l=7.3u
xm3e m3s4 g3 m3s5 vss sg13_lv_nmos w=5.85u l=7.3u
xm3f m3s5 g3 vss vss sg13_lv_nmos w=5.85u l=7.3u

* r1, four segments, sensed three quarters up
xr1a g3 sense vss rppd w=1u l=110u  ; 115 kohm carries 1.0 uA for v_r1 115 mv
xr1b sense r1n2 vss rppd w=1u l=110u
xr1c r1n2 r1n3 vss rppd w=1u l=110u
xr1d r1n3 g1 vss rppd w=1u l=110u

* 2:1 mirror and m5 copy
xm2 d1 gp vdd vdd sg13_lv_pmos w=17u l=12u    ; 204 um2 unit at gm/id 10, sigma(di/i) 0.22 % a pair
xm4a d3 gp vdd vdd sg13_lv_pmos w=17u l=12u
xm4b d3 gp vdd vdd sg13_lv_pmos w=17u l=12u
xm5 i5 gp vdd vdd sg13_lv_pmos w=17u l=12u

* dummies at the row ends
xmd1 vdd vdd vdd vdd sg13_lv_pmos w=17u l=12u
xmd2 vdd vdd vdd vdd sg13_lv_pmos w=17u l=12u

* wire load
cw_m1s1 m1s1 vss 2f
cw_m1s2 m1s2 vss 2f
cw_m1s3 m1s3 vss 2f
cw_m1s4 m1s4 vss 2f
cw_m1s5 m1s5 vss 2f
cw_m3s1 m3s1 vss 2f
cw_m3s2 m3s2 vss 2f
cw_m3s3 m3s3 vss 2f
cw_m3s4 m3s4 vss 2f
cw_m3s5 m3s5 vss 2f
cw_r1n2 r1n2 vss 2f
cw_r1n3 r1n3 vss 2f
.ends cgen_core
