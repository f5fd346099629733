.subckt thresholds vdd vss en i_th ib v_hi v_lo v_mid

* enable inverter
xen1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xen1p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* divider carried by i_th: v_lo reference device, then the swing
xlo v_lo v_lo vss vss sg13_lv_nmos w=1u l=26u      ; capacitor's own device type, vov 0.4 v at 1 uA keeps the comparator tail saturated
xrd1 i_th rd1 vss rppd w=0.5u l=93u                ; 190 kohm for a 190 mv swing at 1 uA, matched to r1
xrd2 rd1 v_mid vss rppd w=0.5u l=93u
xrd3 v_mid rd3 vss rppd w=0.5u l=93u
xrd4 rd3 v_lo vss rppd w=0.5u l=93u
xclo vss v_lo vss vss sg13_lv_nmos w=10u l=10u     ; 1.2 pf holds v_lo against multiplexer kick-back
xpdlo v_lo enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xpdref i_th enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* v_hi buffer: error amplifier
xbd ib ib vss vss sg13_lv_nmos w=2u l=4u           ; 1 uA from the ptat cell
xbdpd ib enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xtail tail ib vss vss sg13_lv_nmos w=4u l=4u       ; 2 uA tail
xin1 x v_hi s1 vss sg13_lv_nmos w=4u l=1u          ; weak inversion at a common mode near 0.75 v
xin2 pg i_th s2 vss sg13_lv_nmos w=4u l=1u
xrs1 s1 tail vss rppd w=0.5u l=362u                ; 187 kohm a side cuts gm to about a third for the smaller miller capacitor, as 150 kohm did at half the tail
xrs2 s2 tail vss rppd w=0.5u l=362u
xld1 x x vdd vdd sg13_lv_pmos w=8u l=4u           ; 0.5 ua per square, the pass device's density, so that the offset holds within 1.7 mv from 27 c, 1.2 v to 85 c, 1.08 v; 32 um2 for 0.55 mv sigma of the pair
xld2 pg x vdd vdd sg13_lv_pmos w=8u l=4u
xpd1 x en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpd2 pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* v_hi buffer: pass device, standing sink, compensation
xpass v_hi pg vdd vdd sg13_lv_pmos w=8u l=0.5u     ; sources the 100 ua recharge peak with 0.2 v of headroom
xsnka v_hi ib vss vss sg13_lv_nmos w=2u l=4u       ; 8 uA standing current in eight units for the pass device's gm
xsnkb v_hi ib vss vss sg13_lv_nmos w=2u l=4u
xsnkc v_hi ib vss vss sg13_lv_nmos w=2u l=4u
xsnkd v_hi ib vss vss sg13_lv_nmos w=2u l=4u
xsnke v_hi ib vss vss sg13_lv_nmos w=2u l=4u
xsnkf v_hi ib vss vss sg13_lv_nmos w=2u l=4u
xsnkg v_hi ib vss vss sg13_lv_nmos w=2u l=4u
xsnkh v_hi ib vss vss sg13_lv_nmos w=2u l=4u
xcc pg v_hi cap_cmim w=38u l=38u                   ; 2.2 pf miller, so that the 2 ua tail slews v_hi at about 0.9 v/us from enable
xres vss v_hi vss vss sg13_lv_nmos w=40u l=40u     ; 19 pf reservoir keeps the recharge dip near 20 mv
xpdhi v_hi enb vss vss sg13_lv_nmos w=1u l=0.13u

cw_enb enb vss 2f
cw_rd1 rd1 vss 2f
cw_rd3 rd3 vss 2f
cw_tail tail vss 2f
cw_s1 s1 vss 2f
cw_s2 s2 vss 2f
cw_x x vss 2f
cw_pg pg vss 2f
.ends thresholds
