.subckt ota_mirror vdd vss ib inp inn out en

* input pair and tail
xtail tail ib vss vss sg13_lv_nmos w=0.5u l=32u ; 30 na, 1/32 of the bias diode, keeps this loop below the diode loop
xin1 x inp tail vss sg13_lv_nmos w=4u l=1u     ; weak inversion, vgs 0.25 v keeps the tail saturated at inputs near 0.4 v
xin2 out inn tail vss sg13_lv_nmos w=4u l=1u

* mirror load
xld1 x x vdd vdd sg13_lv_pmos w=2u l=4u        ; long load for 40 db gain
xld2 out x vdd vdd sg13_lv_pmos w=2u l=4u

* power-down: load off, output to the supply
xpd1 x en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpd2 out en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

cw_tail tail vss 2f
cw_x x vss 2f
.ends ota_mirror
