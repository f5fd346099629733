.subckt comparator vdd vss en ib inp inn cmp

* enable inverter
xen1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xen1p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* bias
xbd ib ib vss vss sg13_lv_nmos w=2u l=4u           ; 1 ua from the ptat cell
xbdpd ib enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* preamplifier, 5 ua
xt1 tail ib vss vss sg13_lv_nmos w=2u l=4u         ; five copies of the bias diode
xt2 tail ib vss vss sg13_lv_nmos w=2u l=4u
xt3 tail ib vss vss sg13_lv_nmos w=2u l=4u
xt4 tail ib vss vss sg13_lv_nmos w=2u l=4u
xt5 tail ib vss vss sg13_lv_nmos w=2u l=4u
xin1 x inp tail vss sg13_lv_nmos w=2.5u l=0.5u     ; weak inversion, about 5 ff seen from the input
xin2 y inn tail vss sg13_lv_nmos w=2.5u l=0.5u
xl1 x x vdd vdd sg13_lv_pmos w=1u l=0.15u          ; short loads keep x and y fast
xl2 y y vdd vdd sg13_lv_pmos w=1u l=0.15u
xlc1 x y vdd vdd sg13_lv_pmos w=0.5u l=0.15u       ; half the diode, gain of about 2 without latching
xlc2 y x vdd vdd sg13_lv_pmos w=0.5u l=0.15u

* hysteresis
* each switch has a dummy gated by the opposite phase on the same node, so
* the gate edges cancel on x and y; without them cmp bounced at ff.
xh1 hs ib h1 vss sg13_lv_nmos w=1u l=4u            ; four in series give ib/8, about 4 mv at typical
xh2 h1 ib h2 vss sg13_lv_nmos w=1u l=4u
xh3 h2 ib h3 vss sg13_lv_nmos w=1u l=4u
xh4 h3 ib vss vss sg13_lv_nmos w=1u l=4u
xs1 x o4 hs vss sg13_lv_nmos w=0.3u l=0.13u        ; small, only 125 na
xs2 y o5 hs vss sg13_lv_nmos w=0.3u l=0.13u
xd1 x o5 x vss sg13_lv_nmos w=0.3u l=0.13u         ; same size as the switch
xd2 y o4 y vss sg13_lv_nmos w=0.3u l=0.13u

* second stage
xm1 a x vdd vdd sg13_lv_pmos w=1u l=0.13u          ; 1:1 copies of the loads, minimum length for speed
xm2 b y vdd vdd sg13_lv_pmos w=1u l=0.13u
xdb b b vss vss sg13_lv_nmos w=0.5u l=0.13u
xna a b vss vss sg13_lv_nmos w=0.5u l=0.13u

* third stage
* a replica of the b branch, so that it balances at a = b and the output
* inverter's threshold adds no offset; it draws current only while switching.
xm3 o3 y vdd vdd sg13_lv_pmos w=0.6u l=0.13u       ; 0.6 of the b branch, a larger copy loads a and y
xg o3 a vss vss sg13_lv_nmos w=0.3u l=0.13u

* output inverters and gate
xo1n o4 o3 vss vss sg13_lv_nmos w=0.15u l=0.13u    ; smallest load on o3
xo1p o4 o3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xo2n o5 o4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xo2p o5 o4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo3na cmp o5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xo3nb cmp enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xo3pa on3 o5 vdd vdd sg13_lv_pmos w=1u l=0.13u     ; series pmos, twice the width
xo3pb cmp enb on3 vdd sg13_lv_pmos w=1u l=0.13u

* power-down
xpda a enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xpdb b enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xpdo o3 enb vss vss sg13_lv_nmos w=0.3u l=0.13u

cw_enb enb vss 2f
cw_tail tail vss 2f
cw_x x vss 2f
cw_y y vss 2f
cw_hs hs vss 2f
cw_h1 h1 vss 2f
cw_h2 h2 vss 2f
cw_h3 h3 vss 2f
cw_a a vss 2f
cw_b b vss 2f
cw_o3 o3 vss 2f
cw_o4 o4 vss 2f
cw_o5 o5 vss 2f
cw_on3 on3 vss 2f
.ends comparator
