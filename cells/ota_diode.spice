.subckt ota_diode vdd vss ib inp inn out en

* enable inverter
xeni1 enb en vss vss sg13_lv_nmos w=0.5u l=0.5u
xeni2 enb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* input pair
xtail tail ib vss vss sg13_lv_nmos w=16u l=4u    ; 2 uA
xin1 x inp tail vss sg13_lv_nmos w=10u l=2u      ; weak inversion, gm near 28 uS a side
xin2 out inn tail vss sg13_lv_nmos w=10u l=2u

* mirror load
xld1 x x vdd vdd sg13_lv_pmos w=2u l=2u
xld2 out x vdd vdd sg13_lv_pmos w=2u l=2u

* power-down: load off, output to ground
xpd1 x en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpd2 out enb vss vss sg13_lv_nmos w=0.5u l=0.13u

cw_enb enb vss 2f
cw_tail tail vss 2f
cw_x x vss 2f
.ends ota_diode
