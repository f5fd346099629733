.subckt ota_mirror vdd vss ib inp inn out en

* degenerated input pair, split tail
xtaila tla ib vss vss sg13_lv_nmos w=2u l=4u     ; 1 uA a side from the 1 uA diode, slews d3 at 0.35 v/us
xtailb tlb ib vss vss sg13_lv_nmos w=2u l=4u
xin1 x inp tla vss sg13_lv_nmos w=8u l=2u        ; weak inversion, leaves the tails 0.2 v at ss, -20 c
xin2 out inn tlb vss sg13_lv_nmos w=8u l=2u
xrd tla tlb vss rppd w=0.5u l=133u               ; 69 kohm halves gm to about 14 uS

* mirror load
xld1 x x vdd vdd sg13_lv_pmos w=1u l=4u
xld2 out x vdd vdd sg13_lv_pmos w=1u l=4u

* power-down: load off, output to the supply
xpd1 x en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpd2 out en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

cw_tla tla vss 2f
cw_tlb tlb vss 2f
cw_x x vss 2f
.ends ota_mirror
