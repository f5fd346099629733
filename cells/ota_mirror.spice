.subckt ota_mirror vdd vss ib inp inn out en

* degenerated input pair, split tail
xtaila tla ib vss vss sg13_lv_nmos w=8u l=4u     ; 1 uA a side
xtailb tlb ib vss vss sg13_lv_nmos w=8u l=4u
xin1 x inp tla vss sg13_lv_nmos w=4u l=2u        ; near weak inversion, so that the pair conducts from a low common mode at start-up
xin2 out inn tlb vss sg13_lv_nmos w=4u l=2u
xrd tla tlb vss rppd w=0.5u l=385u               ; 200 kohm, so that the 2.8 pf miller keeps the crossing near 200 khz

* mirror load
xld1 x x vdd vdd sg13_lv_pmos w=4u l=4u          ; wide, so that the inputs may sit at 0.66 v at ss, 85 c, 1.08 v
xld2 out x vdd vdd sg13_lv_pmos w=4u l=4u

* power-down: load off, output to the supply
xpd1 x en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpd2 out en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

cw_tla tla vss 2f
cw_tlb tlb vss 2f
cw_x x vss 2f
.ends ota_mirror
