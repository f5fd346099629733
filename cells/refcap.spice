.subckt refcap vdd vss v_hi i_dis rch_a rch_b dis_a dis_b ca cb

* control drivers
xra1n rch_an rch_a vss vss sg13_lv_nmos w=0.5u l=0.13u
xra1p rch_an rch_a vdd vdd sg13_lv_pmos w=1u l=0.13u
xra2n rch_ap rch_an vss vss sg13_lv_nmos w=0.5u l=0.13u
xra2p rch_ap rch_an vdd vdd sg13_lv_pmos w=1u l=0.13u
xrb1n rch_bn rch_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xrb1p rch_bn rch_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xrb2n rch_bp rch_bn vss vss sg13_lv_nmos w=0.5u l=0.13u
xrb2p rch_bp rch_bn vdd vdd sg13_lv_pmos w=1u l=0.13u
xda1n dis_an dis_a vss vss sg13_lv_nmos w=0.5u l=0.13u
xda1p dis_an dis_a vdd vdd sg13_lv_pmos w=1u l=0.13u
xda2n dis_ap dis_an vss vss sg13_lv_nmos w=0.5u l=0.13u
xda2p dis_ap dis_an vdd vdd sg13_lv_pmos w=1u l=0.13u
xdb1n dis_bn dis_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xdb1p dis_bn dis_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xdb2n dis_bp dis_bn vss vss sg13_lv_nmos w=0.5u l=0.13u
xdb2p dis_bp dis_bn vdd vdd sg13_lv_pmos w=1u l=0.13u

* recharge gates
xrcan ca rch_ap v_hi vss sg13_lv_nmos w=1u l=0.13u   ; 2 kohm with the pmos, 9 ns into 4.5 pf
xrcap ca rch_an v_hi vdd sg13_lv_pmos w=2u l=0.13u
xrcbn cb rch_bp v_hi vss sg13_lv_nmos w=1u l=0.13u
xrcbp cb rch_bn v_hi vdd sg13_lv_pmos w=2u l=0.13u

* discharge gates, small to keep the i_dis node light
xdcan ca dis_ap i_dis vss sg13_lv_nmos w=0.5u l=0.13u
xdcap ca dis_an i_dis vdd sg13_lv_pmos w=0.5u l=0.13u
xdcbn cb dis_bp i_dis vss sg13_lv_nmos w=0.5u l=0.13u
xdcbp cb dis_bn i_dis vdd sg13_lv_pmos w=0.5u l=0.13u

* dump switch, closed while neither capacitor is discharged, so that i_dis never floats
xdmn1 dumpx dis_ap vss vss sg13_lv_nmos w=0.5u l=0.13u
xdmn2 dumpx dis_bp vss vss sg13_lv_nmos w=0.5u l=0.13u
xdmp1 dmp1 dis_ap vdd vdd sg13_lv_pmos w=1u l=0.13u
xdmp2 dumpx dis_bp dmp1 vdd sg13_lv_pmos w=1u l=0.13u
xdmin dumpn dumpx vss vss sg13_lv_nmos w=0.5u l=0.13u
xdmip dumpn dumpx vdd vdd sg13_lv_pmos w=1u l=0.13u
xdumpn i_dis dumpx v_hi vss sg13_lv_nmos w=0.5u l=0.13u   ; same size as a discharge gate
xdumpp i_dis dumpn v_hi vdd sg13_lv_pmos w=0.5u l=0.13u

* reference capacitors, 380 um2 each for 4.5 pf over the swing
xca1 vss ca vss vss sg13_lv_nmos w=10u l=9.5u
xca2 vss ca vss vss sg13_lv_nmos w=10u l=9.5u
xca3 vss ca vss vss sg13_lv_nmos w=10u l=9.5u
xca4 vss ca vss vss sg13_lv_nmos w=10u l=9.5u
xcb1 vss cb vss vss sg13_lv_nmos w=10u l=9.5u
xcb2 vss cb vss vss sg13_lv_nmos w=10u l=9.5u
xcb3 vss cb vss vss sg13_lv_nmos w=10u l=9.5u
xcb4 vss cb vss vss sg13_lv_nmos w=10u l=9.5u

cw_rch_an rch_an vss 2f
cw_rch_ap rch_ap vss 2f
cw_rch_bn rch_bn vss 2f
cw_rch_bp rch_bp vss 2f
cw_dis_an dis_an vss 2f
cw_dis_ap dis_ap vss 2f
cw_dis_bn dis_bn vss 2f
cw_dis_bp dis_bp vss 2f
cw_dumpx dumpx vss 2f
cw_dumpn dumpn vss 2f
cw_dmp1 dmp1 vss 2f
.ends refcap
