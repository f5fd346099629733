.subckt ota_mirror vdd vss ib inp inn out en

* enable inverters
xeni1 enb en vss vss sg13_lv_nmos w=0.5u l=0.5u
xeni2 enb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xeni3 ena enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xeni4 ena enb vdd vdd sg13_lv_pmos w=1u l=0.13u

* degenerated input pair, split tail
xtaila tla ib vss vss sg13_lv_nmos w=0.6u l=8u   ; 0.15 ua a side
xtailb tlb ib vss vss sg13_lv_nmos w=0.6u l=8u
xin1 x inp tla vss sg13_lv_nmos w=8u l=4u        ; weak inversion, l 4u keeps the dibl offset low
xin2 out inn tlb vss sg13_lv_nmos w=8u l=4u
xrd1 tla rd1 vss rhigh w=0.5u l=190u             ; 2.25 mohm in all keeps gm at 0.75 us, linear over 0.35 v
xrd2 rd1 rd2 vss rhigh w=0.5u l=190u
xrd3 rd2 rd3 vss rhigh w=0.5u l=190u
xrd4 rd3 tlb vss rhigh w=0.5u l=190u

* slew boost, pulls gp down once d3 is well below d1
xbt tb ib vss vss sg13_lv_nmos w=3.6u l=8u      ; 0.9 ua, the main pair alone is capped near 0.15 ua by m3 leaving saturation
xbn out inn tb vss sg13_lv_nmos w=0.15u l=0.5u  ; 1:200 against xbw keeps it nearly off at balance, so it adds little gm
xbw vdd inp tb vss sg13_lv_nmos w=30u l=0.5u

* slew boost, pulls gp up once d3 is well above d1
xut tu ib vss vss sg13_lv_nmos w=1.2u l=8u      ; 0.3 ua
xun ud inp tu vss sg13_lv_nmos w=0.15u l=0.5u   ; 1:53 against xuw
xuw vdd inn tu vss sg13_lv_nmos w=8u l=0.5u
xud ud ud vdd vdd sg13_lv_pmos w=1u l=1u
xum out ud vdd vdd sg13_lv_pmos w=1u l=1u

* mirror load
xld1 x x vdd vdd sg13_lv_pmos w=1u l=8u         ; long load for gain
xld2 out x vdd vdd sg13_lv_pmos w=1u l=8u

* power-down: load off, output to the supply
xpd1 x ena vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpd2 out ena vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpd3 ud ena vdd vdd sg13_lv_pmos w=0.5u l=0.13u

cw_enb enb vss 2f
cw_ena ena vss 2f
cw_tla tla vss 2f
cw_tlb tlb vss 2f
cw_rd1 rd1 vss 2f
cw_rd2 rd2 vss 2f
cw_rd3 rd3 vss 2f
cw_x x vss 2f
cw_tb tb vss 2f
cw_tu tu vss 2f
cw_ud ud vss 2f
.ends ota_mirror
