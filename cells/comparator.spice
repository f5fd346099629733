.subckt comparator vdd vss en ib inp inn cmp

* enable inverters
xen1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xen1p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xen2n enq enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xen2p enq enb vdd vdd sg13_lv_pmos w=1u l=0.13u

* bias
xbd ib ib vss vss sg13_lv_nmos w=2u l=4u         ; 1 ua from outside
xbdpd ib enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xbn pb ib vss vss sg13_lv_nmos w=1u l=4u         ; 0.5 ua for the pmos tail
xbp pb pb vdd vdd sg13_lv_pmos w=1u l=4u

* preamplifier, 4 ua
xt1 tail ib vss vss sg13_lv_nmos w=2u l=4u       ; four copies of the bias diode
xt2 tail ib vss vss sg13_lv_nmos w=2u l=4u
xt3 tail ib vss vss sg13_lv_nmos w=2u l=4u
xt4 tail ib vss vss sg13_lv_nmos w=2u l=4u
xin1 x inp tail vss sg13_lv_nmos w=6u l=1u      ; weak inversion keeps vgs low at v_lo near 0.6 v, and its gate charge small against the capacitor
xin2 y inn tail vss sg13_lv_nmos w=6u l=1u
xl1 x x vdd vdd sg13_lv_pmos w=0.5u l=1u        ; small gate load for a fast diode pole
xl2 y y vdd vdd sg13_lv_pmos w=0.5u l=1u
xlc1 x y vdd vdd sg13_lv_pmos w=0.38u l=1u      ; 0.76 of the diode, gain near 8 without latching
xlc2 y x vdd vdd sg13_lv_pmos w=0.38u l=1u

* decision latch, 2 ua
xpt1 ptail pb vdd vdd sg13_lv_pmos w=1u l=4u     ; four copies of the pmos bias diode
xpt2 ptail pb vdd vdd sg13_lv_pmos w=1u l=4u
xpt3 ptail pb vdd vdd sg13_lv_pmos w=1u l=4u
xpt4 ptail pb vdd vdd sg13_lv_pmos w=1u l=4u
xdp1 a x ptail vdd sg13_lv_pmos w=2u l=0.5u     ; pmos pair, the preamplifier output sits near 0.6 v
xdp2 b y ptail vdd sg13_lv_pmos w=2u l=0.5u
xda a a vss vss sg13_lv_nmos w=0.5u l=0.5u
xdb b b vss vss sg13_lv_nmos w=0.5u l=0.5u
xca a b vss vss sg13_lv_nmos w=0.85u l=0.5u     ; 1.7 times the diode, about 4 mv of hysteresis at the input
xcb b a vss vss sg13_lv_nmos w=0.85u l=0.5u

* output stage, 2 ua
xoa z a vss vss sg13_lv_nmos w=0.5u l=0.5u      ; mirrors of the latch diodes
xob o2 b vss vss sg13_lv_nmos w=0.5u l=0.5u
xoz z z vdd vdd sg13_lv_pmos w=1u l=0.5u
xoo o2 z vdd vdd sg13_lv_pmos w=1u l=0.5u

* output inverter and gate, cmp held low by enb
xo1n o3 o2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xo1p o3 o2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo2na cmp o3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xo2nb cmp enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xo2pa on2 o3 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; series pmos, twice the width
xo2pb cmp enb on2 vdd sg13_lv_pmos w=1u l=0.13u

* power-down
xpdp pb enq vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpda a enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xpdb b enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xpdz z enq vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpdo o2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u

cw_enb enb vss 2f
cw_enq enq vss 2f
cw_pb pb vss 2f
cw_tail tail vss 2f
cw_x x vss 2f
cw_y y vss 2f
cw_ptail ptail vss 2f
cw_a a vss 2f
cw_b b vss 2f
cw_z z vss 2f
cw_o2 o2 vss 2f
cw_o3 o3 vss 2f
cw_on2 on2 vss 2f
.ends comparator
