.subckt ota_diode vdd vss ib inp inn out en

* enable buffer
xeni1 enb en vss vss sg13_lv_nmos w=0.5u l=0.5u
xeni2 enb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* degenerated input pair, split tail
xtaila tla ib vss vss sg13_lv_nmos w=1.2u l=8u   ; 0.3 ua a side sets the slew rate into the miller cap
xtailb tlb ib vss vss sg13_lv_nmos w=1.2u l=8u
xin1 x inp tla vss sg13_lv_nmos w=8u l=2u        ; weak inversion, vgs 0.25 v keeps the tail saturated at inputs near 0.4 v
xin2 out inn tlb vss sg13_lv_nmos w=8u l=2u
xrd1 tla rd1 vss rhigh w=0.5u l=115u             ; 0.68 mohm in all keeps gm at 2.2 us, linear over 0.2 v
xrd2 rd1 tlb vss rhigh w=0.5u l=115u

* mirror load
xld1 x x vdd vdd sg13_lv_pmos w=2u l=4u         ; long load for gain
xld2 out x vdd vdd sg13_lv_pmos w=2u l=4u

* power-down: load off, output to ground
xpd1 x en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpd2 out enb vss vss sg13_lv_nmos w=0.5u l=0.13u

cw_enb enb vss 2f
cw_tla tla vss 2f
cw_tlb tlb vss 2f
cw_rd1 rd1 vss 2f
cw_x x vss 2f
.ends ota_diode
