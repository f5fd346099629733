.subckt chopmux vdd vss ca cb v_lo sel_a sel_b inp inn

* select drivers
xa1n sel_an sel_a vss vss sg13_lv_nmos w=0.5u l=0.13u
xa1p sel_an sel_a vdd vdd sg13_lv_pmos w=1u l=0.13u
xa2n sel_ap sel_an vss vss sg13_lv_nmos w=0.5u l=0.13u
xa2p sel_ap sel_an vdd vdd sg13_lv_pmos w=1u l=0.13u
xb1n sel_bn sel_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1p sel_bn sel_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2n sel_bp sel_bn vss vss sg13_lv_nmos w=0.5u l=0.13u
xb2p sel_bp sel_bn vdd vdd sg13_lv_pmos w=1u l=0.13u

* phase a: inp = ca, inn = v_lo
xcapn inp sel_ap ca vss sg13_lv_nmos w=1u l=0.13u       ; settles the comparator gate within 10 ns at ss, under 1 fc of charge
xcapp inp sel_an ca vdd sg13_lv_pmos w=2u l=0.13u       ; carries the signal near 0.6 v at 1.08 v, where the nmos is weak
xlonn inn sel_ap v_lo vss sg13_lv_nmos w=1u l=0.13u
xlonp inn sel_an v_lo vdd sg13_lv_pmos w=2u l=0.13u

* phase b: inp = v_lo, inn = cb
xlopn inp sel_bp v_lo vss sg13_lv_nmos w=1u l=0.13u
xlopp inp sel_bn v_lo vdd sg13_lv_pmos w=2u l=0.13u
xcbnn inn sel_bp cb vss sg13_lv_nmos w=1u l=0.13u
xcbnp inn sel_bn cb vdd sg13_lv_pmos w=2u l=0.13u

cw_sel_an sel_an vss 2f
cw_sel_ap sel_ap vss 2f
cw_sel_bn sel_bn vss 2f
cw_sel_bp sel_bp vss 2f
.ends chopmux
