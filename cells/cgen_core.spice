.subckt cgen_core vdd vss g1 g3 d1 d3 gp i5

* m1, four in series
xm1a d1 g1 m1s1 vss sg13_lv_nmos w=4u l=8u   ; w/l 4/32 in all gives i1 1.8 uA at v_r1 115 mv
xm1b m1s1 g1 m1s2 vss sg13_lv_nmos w=4u l=8u ; 128 um2 for sigma(dvth) 0.35 mv
xm1c m1s2 g1 m1s3 vss sg13_lv_nmos w=4u l=8u
xm1d m1s3 g1 vss vss sg13_lv_nmos w=4u l=8u

* m3, matched to m1
xm3a d3 g3 m3s1 vss sg13_lv_nmos w=4u l=8u
xm3b m3s1 g3 m3s2 vss sg13_lv_nmos w=4u l=8u
xm3c m3s2 g3 m3s3 vss sg13_lv_nmos w=4u l=8u
xm3d m3s3 g3 vss vss sg13_lv_nmos w=4u l=8u

* r1, four segments
xr1a g3 r1n1 vss rppd w=1u l=110u   ; 115 kohm carries 1.0 uA for v_r1 115 mv
xr1b r1n1 r1n2 vss rppd w=1u l=110u
xr1c r1n2 r1n3 vss rppd w=1u l=110u
xr1d r1n3 g1 vss rppd w=1u l=110u

* 2:1 mirror and m5 copy
xm2 d1 gp vdd vdd sg13_lv_pmos w=10u l=20u    ; 200 um2 unit for 0.3 % matching, vsg 0.47 v leaves 0.4 v of vds
xm4a d3 gp vdd vdd sg13_lv_pmos w=10u l=20u
xm4b d3 gp vdd vdd sg13_lv_pmos w=10u l=20u
xm5 i5 gp vdd vdd sg13_lv_pmos w=10u l=20u

* dummies at the row ends
xmd1 vdd vdd vdd vdd sg13_lv_pmos w=10u l=20u
xmd2 vdd vdd vdd vdd sg13_lv_pmos w=10u l=20u

* wire load
cw_m1s1 m1s1 vss 2f
cw_m1s2 m1s2 vss 2f
cw_m1s3 m1s3 vss 2f
cw_m3s1 m3s1 vss 2f
cw_m3s2 m3s2 vss 2f
cw_m3s3 m3s3 vss 2f
cw_r1n1 r1n1 vss 2f
cw_r1n2 r1n2 vss 2f
cw_r1n3 r1n3 vss 2f
.ends cgen_core
