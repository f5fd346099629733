.subckt ptat vdd vss en t0 t1 t2 t3 t4 t5 t6 i_r1_src i_r1_snk i_th i_z ib_cgen ib_thr ib_cmp

* enable
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xenpn enp enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xenpp enp enb vdd vdd sg13_lv_pmos w=0.5u l=1u  ; long, so its off leakage in power-down stays small

* delta-vbe core
* selft=0 on every npn: self-heating at these currents is microkelvins, and the thermal nodes stopped transients
xq1_0 va va vss vss npn13G2 selft=0  ; 16 unit instances: the kit gives each 10 % sigma of area, so 16 against 128 gives 0.7 mv of delta-vbe
xq1_1 va va vss vss npn13G2 selft=0
xq1_2 va va vss vss npn13G2 selft=0
xq1_3 va va vss vss npn13G2 selft=0
xq1_4 va va vss vss npn13G2 selft=0
xq1_5 va va vss vss npn13G2 selft=0
xq1_6 va va vss vss npn13G2 selft=0
xq1_7 va va vss vss npn13G2 selft=0
xq1_8 va va vss vss npn13G2 selft=0
xq1_9 va va vss vss npn13G2 selft=0
xq1_10 va va vss vss npn13G2 selft=0
xq1_11 va va vss vss npn13G2 selft=0
xq1_12 va va vss vss npn13G2 selft=0
xq1_13 va va vss vss npn13G2 selft=0
xq1_14 va va vss vss npn13G2 selft=0
xq1_15 va va vss vss npn13G2 selft=0
xq2_0 vb vb ve vss npn13G2 selft=0  ; 128 unit instances for the 1:8 density ratio
xq2_1 vb vb ve vss npn13G2 selft=0
xq2_2 vb vb ve vss npn13G2 selft=0
xq2_3 vb vb ve vss npn13G2 selft=0
xq2_4 vb vb ve vss npn13G2 selft=0
xq2_5 vb vb ve vss npn13G2 selft=0
xq2_6 vb vb ve vss npn13G2 selft=0
xq2_7 vb vb ve vss npn13G2 selft=0
xq2_8 vb vb ve vss npn13G2 selft=0
xq2_9 vb vb ve vss npn13G2 selft=0
xq2_10 vb vb ve vss npn13G2 selft=0
xq2_11 vb vb ve vss npn13G2 selft=0
xq2_12 vb vb ve vss npn13G2 selft=0
xq2_13 vb vb ve vss npn13G2 selft=0
xq2_14 vb vb ve vss npn13G2 selft=0
xq2_15 vb vb ve vss npn13G2 selft=0
xq2_16 vb vb ve vss npn13G2 selft=0
xq2_17 vb vb ve vss npn13G2 selft=0
xq2_18 vb vb ve vss npn13G2 selft=0
xq2_19 vb vb ve vss npn13G2 selft=0
xq2_20 vb vb ve vss npn13G2 selft=0
xq2_21 vb vb ve vss npn13G2 selft=0
xq2_22 vb vb ve vss npn13G2 selft=0
xq2_23 vb vb ve vss npn13G2 selft=0
xq2_24 vb vb ve vss npn13G2 selft=0
xq2_25 vb vb ve vss npn13G2 selft=0
xq2_26 vb vb ve vss npn13G2 selft=0
xq2_27 vb vb ve vss npn13G2 selft=0
xq2_28 vb vb ve vss npn13G2 selft=0
xq2_29 vb vb ve vss npn13G2 selft=0
xq2_30 vb vb ve vss npn13G2 selft=0
xq2_31 vb vb ve vss npn13G2 selft=0
xq2_32 vb vb ve vss npn13G2 selft=0
xq2_33 vb vb ve vss npn13G2 selft=0
xq2_34 vb vb ve vss npn13G2 selft=0
xq2_35 vb vb ve vss npn13G2 selft=0
xq2_36 vb vb ve vss npn13G2 selft=0
xq2_37 vb vb ve vss npn13G2 selft=0
xq2_38 vb vb ve vss npn13G2 selft=0
xq2_39 vb vb ve vss npn13G2 selft=0
xq2_40 vb vb ve vss npn13G2 selft=0
xq2_41 vb vb ve vss npn13G2 selft=0
xq2_42 vb vb ve vss npn13G2 selft=0
xq2_43 vb vb ve vss npn13G2 selft=0
xq2_44 vb vb ve vss npn13G2 selft=0
xq2_45 vb vb ve vss npn13G2 selft=0
xq2_46 vb vb ve vss npn13G2 selft=0
xq2_47 vb vb ve vss npn13G2 selft=0
xq2_48 vb vb ve vss npn13G2 selft=0
xq2_49 vb vb ve vss npn13G2 selft=0
xq2_50 vb vb ve vss npn13G2 selft=0
xq2_51 vb vb ve vss npn13G2 selft=0
xq2_52 vb vb ve vss npn13G2 selft=0
xq2_53 vb vb ve vss npn13G2 selft=0
xq2_54 vb vb ve vss npn13G2 selft=0
xq2_55 vb vb ve vss npn13G2 selft=0
xq2_56 vb vb ve vss npn13G2 selft=0
xq2_57 vb vb ve vss npn13G2 selft=0
xq2_58 vb vb ve vss npn13G2 selft=0
xq2_59 vb vb ve vss npn13G2 selft=0
xq2_60 vb vb ve vss npn13G2 selft=0
xq2_61 vb vb ve vss npn13G2 selft=0
xq2_62 vb vb ve vss npn13G2 selft=0
xq2_63 vb vb ve vss npn13G2 selft=0
xq2_64 vb vb ve vss npn13G2 selft=0
xq2_65 vb vb ve vss npn13G2 selft=0
xq2_66 vb vb ve vss npn13G2 selft=0
xq2_67 vb vb ve vss npn13G2 selft=0
xq2_68 vb vb ve vss npn13G2 selft=0
xq2_69 vb vb ve vss npn13G2 selft=0
xq2_70 vb vb ve vss npn13G2 selft=0
xq2_71 vb vb ve vss npn13G2 selft=0
xq2_72 vb vb ve vss npn13G2 selft=0
xq2_73 vb vb ve vss npn13G2 selft=0
xq2_74 vb vb ve vss npn13G2 selft=0
xq2_75 vb vb ve vss npn13G2 selft=0
xq2_76 vb vb ve vss npn13G2 selft=0
xq2_77 vb vb ve vss npn13G2 selft=0
xq2_78 vb vb ve vss npn13G2 selft=0
xq2_79 vb vb ve vss npn13G2 selft=0
xq2_80 vb vb ve vss npn13G2 selft=0
xq2_81 vb vb ve vss npn13G2 selft=0
xq2_82 vb vb ve vss npn13G2 selft=0
xq2_83 vb vb ve vss npn13G2 selft=0
xq2_84 vb vb ve vss npn13G2 selft=0
xq2_85 vb vb ve vss npn13G2 selft=0
xq2_86 vb vb ve vss npn13G2 selft=0
xq2_87 vb vb ve vss npn13G2 selft=0
xq2_88 vb vb ve vss npn13G2 selft=0
xq2_89 vb vb ve vss npn13G2 selft=0
xq2_90 vb vb ve vss npn13G2 selft=0
xq2_91 vb vb ve vss npn13G2 selft=0
xq2_92 vb vb ve vss npn13G2 selft=0
xq2_93 vb vb ve vss npn13G2 selft=0
xq2_94 vb vb ve vss npn13G2 selft=0
xq2_95 vb vb ve vss npn13G2 selft=0
xq2_96 vb vb ve vss npn13G2 selft=0
xq2_97 vb vb ve vss npn13G2 selft=0
xq2_98 vb vb ve vss npn13G2 selft=0
xq2_99 vb vb ve vss npn13G2 selft=0
xq2_100 vb vb ve vss npn13G2 selft=0
xq2_101 vb vb ve vss npn13G2 selft=0
xq2_102 vb vb ve vss npn13G2 selft=0
xq2_103 vb vb ve vss npn13G2 selft=0
xq2_104 vb vb ve vss npn13G2 selft=0
xq2_105 vb vb ve vss npn13G2 selft=0
xq2_106 vb vb ve vss npn13G2 selft=0
xq2_107 vb vb ve vss npn13G2 selft=0
xq2_108 vb vb ve vss npn13G2 selft=0
xq2_109 vb vb ve vss npn13G2 selft=0
xq2_110 vb vb ve vss npn13G2 selft=0
xq2_111 vb vb ve vss npn13G2 selft=0
xq2_112 vb vb ve vss npn13G2 selft=0
xq2_113 vb vb ve vss npn13G2 selft=0
xq2_114 vb vb ve vss npn13G2 selft=0
xq2_115 vb vb ve vss npn13G2 selft=0
xq2_116 vb vb ve vss npn13G2 selft=0
xq2_117 vb vb ve vss npn13G2 selft=0
xq2_118 vb vb ve vss npn13G2 selft=0
xq2_119 vb vb ve vss npn13G2 selft=0
xq2_120 vb vb ve vss npn13G2 selft=0
xq2_121 vb vb ve vss npn13G2 selft=0
xq2_122 vb vb ve vss npn13G2 selft=0
xq2_123 vb vb ve vss npn13G2 selft=0
xq2_124 vb vb ve vss npn13G2 selft=0
xq2_125 vb vb ve vss npn13G2 selft=0
xq2_126 vb vb ve vss npn13G2 selft=0
xq2_127 vb vb ve vss npn13G2 selft=0
xrp1 ve rp1 vss rppd w=0.5u l=110u  ; r_p, four segments of 0.5x110 um, 224 kohm sets i_p near 0.22 ua
xrp2 rp1 rp2 vss rppd w=0.5u l=110u
xrp3 rp2 rp3 vss rppd w=0.5u l=110u
xrp4 rp3 vss vss rppd w=0.5u l=110u

* ptat sources, degenerated units on gp
xrpa vdd spa vss rppd w=0.5u l=1600u  ; degeneration 822 kohm, 180 mv at i_p: mos mismatch divided by 4.5
xpa va gp spa vdd sg13_lv_pmos w=20u l=2u  ; 40 um2 at gm/id 25 with its resistor, 0.16 %; w/l 10 lifts gp for the amplifier's headroom at ss, -20 c
xrpb vdd spb vss rppd w=0.5u l=1600u  ; matched to xrpa
xpb vb gp spb vdd sg13_lv_pmos w=20u l=2u  ; matched to xpa

* ptat nmos diodes: pnf biases the tails and the start-up, pnm the matched copies
xrpn vdd spn vss rppd w=0.5u l=1600u  ; unit copy of i_p for the bias diode
xpn pnf gp spn vdd sg13_lv_pmos w=20u l=2u
xnd pnf pnf vss vss sg13_lv_nmos w=1u l=10u  ; small bias diode for the tails and the start-up, 0.5 pf on pnf: the 200 um2 diode carried 1700 um2 of gate and took 3 us
xrpm vdd spm vss rppd w=0.5u l=1600u  ; unit copy of i_p for the matched diode
xpm pnm gp spm vdd sg13_lv_pmos w=20u l=2u
xndm pnm pnm sndm vss sg13_lv_nmos w=4u l=8u  ; 32 um2 at gm/id 25 degenerated by 180 mv: 0.3 % a copy, 0.2 pf a gate
xrndm sndm vss vss rppd w=0.5u l=1600u  ; matched to xrpa
* ptat ota
xtail1 tail1 pnf vss vss sg13_lv_nmos w=1u l=10u  ; three copies of i_p against loads of two units a side: a tail equal to the loads left the common mode without a restoring force, and the cell had two dc solutions 4 mv apart in gp
xtail1b tail1 pnf vss vss sg13_lv_nmos w=1u l=10u
xtail1c tail1 pnf vss vss sg13_lv_nmos w=1u l=10u
xi1a x1 vb tail1 vss sg13_lv_nmos w=28u l=14.3u  ; 400 um2 a side, 0.2 mv sigma; weak inversion puts 0.7 pf on vb, where 6.6x76 um in moderate inversion put 3.6 pf
xi2a gp va tail1 vss sg13_lv_nmos w=28u l=14.3u  ; matched to xi1a
xrl1 vdd sl1 vss rppd w=0.5u l=1600u  ; loads are ptat units, so they add 0.13 mv of offset and no systematic offset
xl1 x1 x1 sl1 vdd sg13_lv_pmos w=20u l=2u  ; two ptat units a side as loads add 0.1 mv of offset; x1 sits about 70 mv above gp, which their degeneration makes a 0.1 % mirror error
xrl1b vdd sl1b vss rppd w=0.5u l=1600u
xl1b x1 x1 sl1b vdd sg13_lv_pmos w=20u l=2u
xrl2 vdd sl2 vss rppd w=0.5u l=1600u
xl2 gp x1 sl2 vdd sg13_lv_pmos w=20u l=2u  ; ptat unit as output load
xrl2b vdd sl2b vss rppd w=0.5u l=1600u
xl2b gp x1 sl2b vdd sg13_lv_pmos w=20u l=2u
xcgp gp vdd cap_cmim w=30u l=30u  ; 1.3 pf beside the gates on gp, 70 deg at 87 khz at tt

* vbe/r branch
xmz vz gz vdd vdd sg13_lv_pmos w=8.7u l=23u  ; 200 um2 at gm/id 10, 0.16 %; i_z 0.49 ua
xzs vz pnm szs vss sg13_lv_nmos w=4u l=8u  ; copy of i_p at vz makes i_z flat in i*r; degenerated unit of xndm
xrzs szs vss vss rppd w=0.5u l=1600u
xrz1 vz rz1 vss rppd w=0.5u l=520u  ; 8 x 270 kohm of rppd, tuned for i_z*r flat over -20 to 85 c
xrz2 rz1 rz2 vss rppd w=0.5u l=520u
xrz3 rz2 rz3 vss rppd w=0.5u l=520u
xrz4 rz3 rz4 vss rppd w=0.5u l=520u
xrz5 rz4 rz5 vss rppd w=0.5u l=520u
xrz6 rz5 rz6 vss rppd w=0.5u l=520u
xrz7 rz6 rz7 vss rppd w=0.5u l=520u
xrz8 rz7 vss vss rppd w=0.5u l=520u

* vbe ota
xtail2 tail2 pnf vss vss sg13_lv_nmos w=1.2u l=10u  ; 1.2 copies of i_p: twice the slew on gz of the first tail, the zero below carries the crossing
xi3a x2 vz tail2 vss sg13_lv_nmos w=2u l=20u  ; 40 um2 a side, 1 mv of offset is 0.1 % of i_z
xi4a gz va tail2 vss sg13_lv_nmos w=2u l=20u  ; matched to xi3a
xl3 x2 x2 vdd vdd sg13_lv_pmos w=1.7u l=23u  ; vsg matched to xmz
xl4 gz x2 vdd vdd sg13_lv_pmos w=1.7u l=23u  ; matched to xl3
xcz gzc vdd cap_cmim w=100u l=100u  ; 15 pf on gz with the gz gates
xrcz gz gzc vss rppd w=0.5u l=150u  ; 78 kohm puts a zero on the vz pole, 63 deg at 128 khz at tt

* outputs: i_src is four ptat units plus the dac, i_th two units of xmz
xrsa vdd ssa vss rppd w=0.5u l=1600u  ; matched to xrpa
xsa isum gp ssa vdd sg13_lv_pmos w=20u l=2u  ; ptat unit, i_src is four units plus the dac
xrsb vdd ssb vss rppd w=0.5u l=1600u  ; matched to xrpa
xsb isum gp ssb vdd sg13_lv_pmos w=20u l=2u  ; ptat unit
xrsc vdd ssc vss rppd w=0.5u l=1600u  ; matched to xrpa
xsc isum gp ssc vdd sg13_lv_pmos w=20u l=2u  ; ptat unit
xrsd vdd ssd vss rppd w=0.5u l=1600u  ; matched to xrpa
xsd isum gp ssd vdd sg13_lv_pmos w=20u l=2u  ; ptat unit
xosrc i_r1_src enb isum vdd sg13_lv_pmos w=2u l=0.5u  ; output switch carries all of i_src; cuts it in power-down
xtha i_th gz vdd vdd sg13_lv_pmos w=8.7u l=23u  ; unit copy of xmz, i_th is two units, 0.2 % sigma
xthb i_th gz vdd vdd sg13_lv_pmos w=8.7u l=23u  ; unit copy of xmz
xo_i_z i_z gz vdd vdd sg13_lv_pmos w=6u l=8u  ; bias copy, 48 um2 for a few percent
xo_ib_cgen ib_cgen gz vdd vdd sg13_lv_pmos w=6u l=8u  ; bias copy
xo_ib_thr ib_thr gz vdd vdd sg13_lv_pmos w=6u l=8u  ; bias copy
xo_ib_cmp ib_cmp gz vdd vdd sg13_lv_pmos w=6u l=8u  ; bias copy

* i_r1 sink
xk1a i_r1_snk pnm sk1a vss sg13_lv_nmos w=4u l=8u  ; four degenerated sink units of xndm
xrk1a sk1a vss vss rppd w=0.5u l=1600u
xk1b i_r1_snk pnm sk1b vss sg13_lv_nmos w=4u l=8u
xrk1b sk1b vss vss rppd w=0.5u l=1600u
xk1c i_r1_snk pnm sk1c vss sg13_lv_nmos w=4u l=8u
xrk1c sk1c vss vss rppd w=0.5u l=1600u
xk1d i_r1_snk pnm sk1d vss sg13_lv_nmos w=4u l=8u
xrk1d sk1d vss vss rppd w=0.5u l=1600u

* trim dac on gz: bits 4 to 6 are parallel units, bits 0 to 3 one device 8, 4, 2 and 1 units long
xd0 ds0 gz vdd vdd sg13_lv_pmos w=0.35u l=278.2u  ; lsb 2 na, one device about 8 units long, shortened by 7.5 % because very long devices carry less than 1/l; a series stack settled over 100 us through its inner nodes
xsw0 isum t0b ds0 vdd sg13_lv_pmos w=0.5u l=1u  ; l 1u keeps the off leakage at ff, 85 c under 0.1 lsb
xdump0 vss t0 ds0 vdd sg13_lv_pmos w=0.5u l=1u  ; steers the unused bit to vss, so no drain floats and the load on gz stays the same at every code
xd1 ds1 gz vdd vdd sg13_lv_pmos w=0.35u l=144.1u
xsw1 isum t1b ds1 vdd sg13_lv_pmos w=0.5u l=1u
xdump1 vss t1 ds1 vdd sg13_lv_pmos w=0.5u l=1u
xd2 ds2 gz vdd vdd sg13_lv_pmos w=0.35u l=74u
xsw2 isum t2b ds2 vdd sg13_lv_pmos w=0.5u l=1u
xdump2 vss t2 ds2 vdd sg13_lv_pmos w=0.5u l=1u
xd3 ds3 gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u  ; dac unit: 13 um2 at the gm/id 10 of gz carries 16 na, 8 lsb
xsw3 isum t3b ds3 vdd sg13_lv_pmos w=0.5u l=1u
xdump3 vss t3 ds3 vdd sg13_lv_pmos w=0.5u l=1u
xd4_0 ds4 gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u  ; bit 4, two units
xd4_1 ds4 gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xsw4 isum t4b ds4 vdd sg13_lv_pmos w=0.5u l=1u
xdump4 vss t4 ds4 vdd sg13_lv_pmos w=0.5u l=1u
xd5_0 ds5 gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u  ; bit 5, four units
xd5_1 ds5 gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xd5_2 ds5 gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xd5_3 ds5 gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xsw5 isum t5b ds5 vdd sg13_lv_pmos w=0.5u l=1u
xdump5 vss t5 ds5 vdd sg13_lv_pmos w=0.5u l=1u
xd6_0 ds6 gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u  ; bit 6, eight units
xd6_1 ds6 gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xd6_2 ds6 gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xd6_3 ds6 gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xd6_4 ds6 gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xd6_5 ds6 gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xd6_6 ds6 gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xd6_7 ds6 gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xsw6 isum t6b ds6 vdd sg13_lv_pmos w=0.5u l=1u
xdump6 vss t6 ds6 vdd sg13_lv_pmos w=0.5u l=1u

* constant taken out of the ptat units
xx0 ve gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u  ; constant into r_p: i_x of 1.25 units lowers each ptat unit by 20 na, and code 64 adds 128 na against the 80 na taken
xxs ve gz vdd vdd sg13_lv_pmos w=0.35u l=144.1u  ; a quarter unit, which centres the needed code of the mismatch runs near 64

* sink coarse dac
xdnf dn gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u  ; two dac units feed the coarse sink dac
xdnf_b dn gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xdn dn dn vss vss sg13_lv_nmos w=1u l=10u  ; 32 na diode, weak inversion
xk0 i_r1_snk dn vss vss sg13_lv_nmos w=1u l=10u  ; 32 na so that i_snk stays within a few percent of i_src at every code
xk5_0 k5 dn vss vss sg13_lv_nmos w=1u l=10u  ; bit 5 of the sink, 64 na
xk5_1 k5 dn vss vss sg13_lv_nmos w=1u l=10u
xks5 i_r1_snk t5p k5 vss sg13_lv_nmos w=0.5u l=1u
xkdump5 vdd t5b k5 vss sg13_lv_nmos w=0.5u l=1u  ; steers the unused sink bit to vdd
xk6_0 k6 dn vss vss sg13_lv_nmos w=1u l=10u  ; bit 6 of the sink, 128 na
xk6_1 k6 dn vss vss sg13_lv_nmos w=1u l=10u
xk6_2 k6 dn vss vss sg13_lv_nmos w=1u l=10u
xk6_3 k6 dn vss vss sg13_lv_nmos w=1u l=10u
xks6 i_r1_snk t6p k6 vss sg13_lv_nmos w=0.5u l=1u
xkdump6 vdd t6b k6 vss sg13_lv_nmos w=0.5u l=1u

* trim inverters
xt0bn t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.5u
xt0bp t0b t0 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xt1bn t1b t1 vss vss sg13_lv_nmos w=0.5u l=0.5u
xt1bp t1b t1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xt2bn t2b t2 vss vss sg13_lv_nmos w=0.5u l=0.5u
xt2bp t2b t2 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xt3bn t3b t3 vss vss sg13_lv_nmos w=0.5u l=0.5u
xt3bp t3b t3 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xt4bn t4b t4 vss vss sg13_lv_nmos w=0.5u l=0.5u
xt4bp t4b t4 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xt5bn t5b t5 vss vss sg13_lv_nmos w=0.5u l=0.5u
xt5bp t5b t5 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xt6bn t6b t6 vss vss sg13_lv_nmos w=0.5u l=0.5u
xt6bp t6b t6 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xt5pn t5p t5b vss vss sg13_lv_nmos w=0.5u l=0.5u
xt5pp t5p t5b vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xt6pn t6p t6b vss vss sg13_lv_nmos w=0.5u l=0.5u
xt6pp t6p t6b vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* start-up of the ptat loop
xsen su pnf sen vss sg13_lv_nmos w=1u l=10u  ; unit copy of i_p pulls su low once the core runs
xsene sen enp vss vss sg13_lv_nmos w=0.5u l=0.13u
xsua su vss sua vdd sg13_lv_pmos w=0.15u l=25u  ; pull-up of about a third of i_p that tracks i_p over the corners; gated by va, it stalled the kick on a slow ramp once the kick had charged va
xsub sua vss sub vdd sg13_lv_pmos w=0.15u l=25u
xsuc sub vss vdd vdd sg13_lv_pmos w=0.15u l=25u
xkick gp su kick vss sg13_lv_nmos w=0.3u l=20u  ; kick sink, two in series to keep its leakage at ff, 85 c below 100 pa
xkick2 kick su kick2 vss sg13_lv_nmos w=0.3u l=20u
xkicke kick2 enp vss vss sg13_lv_nmos w=0.5u l=0.13u
xrpk vdd spk vss rppd w=0.5u l=1600u
xpk pk gp spk vdd sg13_lv_pmos w=20u l=2u  ; two ptat units switched in as a diode during the kick, so gp stops below its operating point
xrpk2 vdd spk2 vss rppd w=0.5u l=1600u
xpk2 pk gp spk2 vdd sg13_lv_pmos w=20u l=2u  ; second unit: with one, the kick left i_p 1.8 times too high
xskn sk su vss vss sg13_lv_nmos w=0.3u l=1u
xskp sk su vdd vdd sg13_lv_pmos w=0.3u l=1u
xpks pk sk gp vdd sg13_lv_pmos w=0.3u l=1u  ; long, because a short switch leaked 1 nA into gp at ff, 85 c
xkva va sk vdd vdd sg13_lv_pmos w=0.3u l=1u  ; charges va, and vb through xeq, to a vbe during the kick: on i_p alone the npn started from zero current 4 us later
xeq va su vb vss sg13_lv_nmos w=1u l=4u  ; shorts va and vb during the kick; l 4u, because a 0.5 um switch stopped the npn on "timestep too small" as it let go

* start-up of the vbe loop
xzsp_0 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u  ; twenty dac units of i_z against one unit of i_p: the kick lets go at 63 to 80 % of i_z at the corners
xzsp_1 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsp_2 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsp_3 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsp_4 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsp_5 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsp_6 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsp_7 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsp_8 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsp_9 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsp_10 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsp_11 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsp_12 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsp_13 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsp_14 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsp_15 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsp_16 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsp_17 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsp_18 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsp_19 zs gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzsn zs pnf vss vss sg13_lv_nmos w=1u l=10u  ; unit copy of the bias diode; narrower or longer copies gave ratios that moved 20 % over the corners
xzspd zs enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xzh zs zk zh vdd sg13_lv_pmos w=0.3u l=1u  ; hysteresis once the kick lets go: at a balanced zs the comparator's gain closed a slow loop on gz at ff
xzhc_0 zh gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u  ; five dac units, a quarter of the comparison; a copy from gz, so that it cannot hold zs high before i_z flows, as a plain pull-up did on a supply ramp
xzhc_1 zh gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzhc_2 zh gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzhc_3 zh gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzhc_4 zh gz vdd vdd sg13_lv_pmos w=0.35u l=37.6u
xzin zk zs vss vss sg13_lv_nmos w=0.3u l=10u  ; long, so that zk turns the kick off over about 100 ns: a sharp edge stopped an npn on "timestep too small"
xzip zk zs vdd vdd sg13_lv_pmos w=0.3u l=10u
xkz gz zk kz vss sg13_lv_nmos w=0.3u l=10u  ; gz kick sink, two in series
xkz2 kz zk kz2 vss sg13_lv_nmos w=0.3u l=10u
xkze kz2 enp vss vss sg13_lv_nmos w=0.5u l=0.13u
xzk zkd gz vdd vdd sg13_lv_pmos w=2.175u l=23u  ; quarter xmz switched in as a diode during the gz kick
xzks zkd zs gz vdd sg13_lv_pmos w=0.3u l=1u  ; long, as xpks

* power-down
xpdva va enb vss vss sg13_lv_nmos w=0.15u l=0.13u  ; holds both npn at zero bias so the power-down point converges, small for gate and drain leakage
xpdvb vb enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpdgp gp enp pdgp vdd sg13_lv_pmos w=0.3u l=0.5u  ; two in series, 0.5u long, for leakage below 100 pa at ff, 85 c
xpdgp2 pdgp enp vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xpdgz gz enp pdgz vdd sg13_lv_pmos w=0.3u l=0.5u  ; two in series
xpdgz2 pdgz enp vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xpdsum isum enp vdd vdd sg13_lv_pmos w=0.3u l=1u  ; holds isum at vdd in power-down, because the floating node stopped the power-down point of the whole circuit at ss, -20 c
xpdx1 x1 enp vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpdx2 x2 enp vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpdpn pnf enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xpdpm pnm enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xpddn dn enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire load
cw_enb enb vss 2f
cw_enp enp vss 2f
cw_va va vss 2f
cw_vb vb vss 2f
cw_ve ve vss 2f
cw_rp1 rp1 vss 2f
cw_rp2 rp2 vss 2f
cw_rp3 rp3 vss 2f
cw_spa spa vss 2f
cw_spb spb vss 2f
cw_gp gp vss 2f
cw_spn spn vss 2f
cw_pnf pnf vss 2f
cw_sl1 sl1 vss 2f
cw_sl2 sl2 vss 2f
cw_tail1 tail1 vss 2f
cw_x1 x1 vss 2f
cw_rz1 rz1 vss 2f
cw_rz2 rz2 vss 2f
cw_rz3 rz3 vss 2f
cw_rz4 rz4 vss 2f
cw_rz5 rz5 vss 2f
cw_rz6 rz6 vss 2f
cw_rz7 rz7 vss 2f
cw_vz vz vss 2f
cw_gz gz vss 2f
cw_tail2 tail2 vss 2f
cw_x2 x2 vss 2f
cw_ssa ssa vss 2f
cw_ssb ssb vss 2f
cw_ssc ssc vss 2f
cw_ssd ssd vss 2f
cw_isum isum vss 2f
cw_ds0 ds0 vss 2f
cw_ds1 ds1 vss 2f
cw_ds2 ds2 vss 2f
cw_ds3 ds3 vss 2f
cw_ds4 ds4 vss 2f
cw_ds5 ds5 vss 2f
cw_ds6 ds6 vss 2f
cw_k5 k5 vss 2f
cw_k6 k6 vss 2f
cw_dn dn vss 2f
cw_t0b t0b vss 2f
cw_t1b t1b vss 2f
cw_t2b t2b vss 2f
cw_t3b t3b vss 2f
cw_t4b t4b vss 2f
cw_t5b t5b vss 2f
cw_t6b t6b vss 2f
cw_t5p t5p vss 2f
cw_t6p t6p vss 2f
cw_spk spk vss 2f
cw_spk2 spk2 vss 2f
cw_spm spm vss 2f
cw_pnm pnm vss 2f
cw_sndm sndm vss 2f
cw_szs szs vss 2f
cw_zh zh vss 2f
cw_gzc gzc vss 2f
cw_sl1b sl1b vss 2f
cw_sl2b sl2b vss 2f
cw_sk1a sk1a vss 2f
cw_sk1b sk1b vss 2f
cw_sk1c sk1c vss 2f
cw_sk1d sk1d vss 2f
cw_pk pk vss 2f
cw_sk sk vss 2f
cw_su su vss 2f
cw_sen sen vss 2f
cw_sua sua vss 2f
cw_sub sub vss 2f
cw_kick kick vss 2f
cw_kick2 kick2 vss 2f
cw_zkd zkd vss 2f
cw_zs zs vss 2f
cw_zk zk vss 2f
cw_kz kz vss 2f
cw_kz2 kz2 vss 2f
cw_pdgp pdgp vss 2f
cw_pdgz pdgz vss 2f
.ends ptat
