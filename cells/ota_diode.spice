.subckt ota_diode vdd vss ib inp inn out en

* enable buffer
xeni1 enb en vss vss sg13_lv_nmos w=0.5u l=0.5u
xeni2 enb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* input pair and tail
xtail tail ib vss vss sg13_lv_nmos w=0.5u l=8u   ; 125 na, 1/8 of the bias diode, sets a 65 khz loop with the miller cap
xin1 x inp tail vss sg13_lv_nmos w=4u l=1u     ; weak inversion, gm 1.8 us, vgs 0.25 v keeps the tail saturated at inputs near 0.4 v
xin2 out inn tail vss sg13_lv_nmos w=4u l=1u

* mirror load
xld1 x x vdd vdd sg13_lv_pmos w=2u l=4u        ; long load for 40 db gain
xld2 out x vdd vdd sg13_lv_pmos w=2u l=4u

* power-down: load off, output to ground
xpd1 x en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpd2 out enb vss vss sg13_lv_nmos w=0.5u l=0.13u

cw_enb enb vss 2f
cw_tail tail vss 2f
cw_x x vss 2f
.ends ota_diode
