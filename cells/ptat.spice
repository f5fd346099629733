.subckt ptat vdd vss en t0 t1 t2 t3 t4 t5 t6 i_r1_src i_r1_snk i_th i_z ib_cgen ib_thr ib_cmp

* enable inverters
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xenpn enp enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xenpp enp enb vdd vdd sg13_lv_pmos w=0.5u l=1u                   ; long, so its off leakage in power-down stays small

* delta-vbe core, 1:8
xq1 va va vss vss npn13G2                                      ; one emitter, runs at i_p
xq2a vb vb ve vss npn13G2                                      ; eight single emitters for the 1:8 ratio, drawn around xq1
xq2b vb vb ve vss npn13G2
xq2c vb vb ve vss npn13G2
xq2d vb vb ve vss npn13G2
xq2e vb vb ve vss npn13G2
xq2f vb vb ve vss npn13G2
xq2g vb vb ve vss npn13G2
xq2h vb vb ve vss npn13G2
xrp1 ve rp1 vss rppd w=0.5u l=110u                             ; r_p in r1's geometry, 224 kohm sets i_p 0.245 ua from 55 mv
xrp2 rp1 rp2 vss rppd w=0.5u l=110u
xrp3 rp2 rp3 vss rppd w=0.5u l=110u
xrp4 rp3 vss vss rppd w=0.5u l=110u
xpa va gp vdd vdd sg13_lv_pmos w=2u l=8u                       ; 16 um2, moderate inversion, vsg 0.49 v leaves 0.25 v over vdsat at 1.08 v, -20 c
xpb vb gp vdd vdd sg13_lv_pmos w=2u l=8u

* ptat nmos reference
xpn pnc gp vdd vdd sg13_lv_pmos w=2u l=8u                      ; third copy of i_p feeds the nmos side
xndc pnc pnc pn vss sg13_lv_nmos w=2u l=2u                     ; stacked diode biases the cascodes at the diode's own vds
xnd pn pn vss vss sg13_lv_nmos w=2u l=8u                       ; l 8u, vgs 0.25 v

* ptat ota
xtail1 tail1 pn vss vss sg13_lv_nmos w=2u l=10u                ; 0.21 ua, ptat so the pair's gm tracks i_p
xi1a x1 vb i1a vss sg13_lv_nmos w=2u l=10u                     ; 80 um2 a side, 160 in all for 0.6 mv sigma of offset
xi1b i1a vb i1b vss sg13_lv_nmos w=2u l=10u                    ; w/l 1/20 lifts vgs to 0.35 v so the pair stays saturated at 1.08 v
xi1c i1b vb i1c vss sg13_lv_nmos w=2u l=10u
xi1d i1c vb tail1 vss sg13_lv_nmos w=2u l=10u
xi2a gp va i2a vss sg13_lv_nmos w=2u l=10u
xi2b i2a va i2b vss sg13_lv_nmos w=2u l=10u
xi2c i2b va i2c vss sg13_lv_nmos w=2u l=10u
xi2d i2c va tail1 vss sg13_lv_nmos w=2u l=10u
xl1 x1 x1 vdd vdd sg13_lv_pmos w=1u l=11u                      ; vsg matched to xpa's, so the ota adds no systematic offset
xl2 gp x1 vdd vdd sg13_lv_pmos w=1u l=11u
xcgp vdd gp vdd vdd sg13_lv_pmos w=10u l=10u                   ; 0.8 pf on gp, 71 deg at 90 khz

* vbe/r branch
xmz vz gz vdd vdd sg13_lv_pmos w=6u l=8u ng=6                  ; six fingers carry i_z 0.6 ua
xzsc vz pnc zs vss sg13_lv_nmos w=2u l=2u                      ; cascode: the lv nmos gains 10 % per 0.3 v of vds at l 8u
xzs zs pn vss vss sg13_lv_nmos w=2u l=8u                       ; copy of i_p, the ptat part of i_z
xrz1 vz rz1 vss rppd w=0.5u l=213u                             ; 16 x 111 kohm, 1.78 mohm makes vbe/r_z + i_p flat in i*r
xrz2 rz1 rz2 vss rppd w=0.5u l=213u
xrz3 rz2 rz3 vss rppd w=0.5u l=213u
xrz4 rz3 rz4 vss rppd w=0.5u l=213u
xrz5 rz4 rz5 vss rppd w=0.5u l=213u
xrz6 rz5 rz6 vss rppd w=0.5u l=213u
xrz7 rz6 rz7 vss rppd w=0.5u l=213u
xrz8 rz7 rz8 vss rppd w=0.5u l=213u
xrz9 rz8 rz9 vss rppd w=0.5u l=213u
xrz10 rz9 rz10 vss rppd w=0.5u l=213u
xrz11 rz10 rz11 vss rppd w=0.5u l=213u
xrz12 rz11 rz12 vss rppd w=0.5u l=213u
xrz13 rz12 rz13 vss rppd w=0.5u l=213u
xrz14 rz13 rz14 vss rppd w=0.5u l=213u
xrz15 rz14 rz15 vss rppd w=0.5u l=213u
xrz16 rz15 vss vss rppd w=0.5u l=213u

* vbe ota
xtail2 tail2 pn vss vss sg13_lv_nmos w=2u l=10u                ; 0.2 ua
xi3a x2 vz i3a vss sg13_lv_nmos w=1u l=10u                     ; w/l 1/20 for vgs 0.3 v at the vbe common mode
xi3b i3a vz tail2 vss sg13_lv_nmos w=1u l=10u
xi4a gz va i4a vss sg13_lv_nmos w=1u l=10u
xi4b i4a va tail2 vss sg13_lv_nmos w=1u l=10u
xl3 x2 x2 vdd vdd sg13_lv_pmos w=0.5u l=8u                     ; vsg matched to the gz fingers
xl4 gz x2 vdd vdd sg13_lv_pmos w=0.5u l=8u
xcz gz vz cap_cmim w=32u l=32u                                 ; 1.5 pf miller around xmz, 71 deg at 0.6 mhz

* output mirrors
xosrc i_r1_src gp vdd vdd sg13_lv_pmos w=4u l=8u ng=2          ; two units of i_p
xosnkc i_r1_snk pnc snk vss sg13_lv_nmos w=5u l=2u             ; cascode holds the copies at the diode's vds
xosnk snk pn vss vss sg13_lv_nmos w=4u l=8u ng=2               ; two units of i_p
xo_i_th i_th gz vdd vdd sg13_lv_pmos w=10u l=8u ng=10          ; ten fingers of xmz's size, 1.0 ua
xo_i_z i_z gz vdd vdd sg13_lv_pmos w=4.6u l=4u ng=10           ; ten short fingers, 1.0 ua, quarter gate area to keep gz fast
xo_ib_cgen ib_cgen gz vdd vdd sg13_lv_pmos w=4.6u l=4u ng=10
xo_ib_thr ib_thr gz vdd vdd sg13_lv_pmos w=4.6u l=4u ng=10
xo_ib_cmp ib_cmp gz vdd vdd sg13_lv_pmos w=4.6u l=4u ng=10

* trim step reference
xzcf zcc gz vdd vdd sg13_lv_pmos w=1u l=8u                     ; one gz finger, 0.1 ua for the step chain
xzcdc zcc zcc zc vss sg13_lv_nmos w=1u l=2u                    ; stacked diode for the step chain cascodes
xzcd zc zc vss vss sg13_lv_nmos w=1u l=8u
xzpcas zp zcc zpa vss sg13_lv_nmos w=0.6u l=2u
xzpf zpa zc vss vss sg13_lv_nmos w=0.6u l=8u                   ; 0.063 ua into the 64-finger diode
xzpd zp zp vdd vdd sg13_lv_pmos w=32u l=4u ng=64               ; 64 fingers of 0.5/4 at 1 na; a large diode keeps the dac gate near 1 us
xzqcas zq zcc zqa vss sg13_lv_nmos w=0.5u l=2u
xzqa zqa zc zqb vss sg13_lv_nmos w=0.5u l=8u                   ; three in series, 17 na feed for the src dac
xzqb zqb zc zqc vss sg13_lv_nmos w=0.5u l=8u
xzqc zqc zc vss vss sg13_lv_nmos w=0.5u l=8u
xzqd zq zq vdd vdd sg13_lv_pmos w=2.4u l=1.2u ng=16            ; 16 small fingers at 1 na, the src dac needs no matching

* offsets
xcn snk zc vss vss sg13_lv_nmos w=0.856u l=8u                  ; 87 na: 63 steps plus 24 na that cancels the kit's tnf in delta-vbe
xcs i_r1_src zc vss vss sg13_lv_nmos w=0.3u l=8u               ; 40 na: 64 steps less the same 24 na

* trim inverters
xt0bn t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xt0bp t0b t0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xt0pn t0p t0b vss vss sg13_lv_nmos w=0.5u l=0.13u
xt0pp t0p t0b vdd vdd sg13_lv_pmos w=1u l=0.13u
xt1bn t1b t1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xt1bp t1b t1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xt1pn t1p t1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xt1pp t1p t1b vdd vdd sg13_lv_pmos w=1u l=0.13u
xt2bn t2b t2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xt2bp t2b t2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xt2pn t2p t2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xt2pp t2p t2b vdd vdd sg13_lv_pmos w=1u l=0.13u
xt3bn t3b t3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xt3bp t3b t3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xt3pn t3p t3b vss vss sg13_lv_nmos w=0.5u l=0.13u
xt3pp t3p t3b vdd vdd sg13_lv_pmos w=1u l=0.13u
xt4bn t4b t4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xt4bp t4b t4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xt4pn t4p t4b vss vss sg13_lv_nmos w=0.5u l=0.13u
xt4pp t4p t4b vdd vdd sg13_lv_pmos w=1u l=0.13u
xt5bn t5b t5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xt5bp t5b t5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xt5pn t5p t5b vss vss sg13_lv_nmos w=0.5u l=0.13u
xt5pp t5p t5b vdd vdd sg13_lv_pmos w=1u l=0.13u
xt6bn t6b t6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xt6bp t6b t6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xt6pn t6p t6b vss vss sg13_lv_nmos w=0.5u l=0.13u
xt6pp t6p t6b vdd vdd sg13_lv_pmos w=1u l=0.13u

* dac into i_r1_src, true bits
xds0 ds0 zq vdd vdd sg13_lv_pmos w=0.15u l=1.2u                ; small units, src only follows snk within 10 na
xss0 i_r1_src t0b ds0 vdd sg13_lv_pmos w=0.5u l=0.5u
xds1 ds1 zq vdd vdd sg13_lv_pmos w=0.3u l=1.2u ng=2
xss1 i_r1_src t1b ds1 vdd sg13_lv_pmos w=0.5u l=0.5u
xds2 ds2 zq vdd vdd sg13_lv_pmos w=0.6u l=1.2u ng=4
xss2 i_r1_src t2b ds2 vdd sg13_lv_pmos w=0.5u l=0.5u
xds3 ds3 zq vdd vdd sg13_lv_pmos w=1.2u l=1.2u ng=8
xss3 i_r1_src t3b ds3 vdd sg13_lv_pmos w=0.5u l=0.5u
xds4 ds4 zq vdd vdd sg13_lv_pmos w=2.4u l=1.2u ng=16
xss4 i_r1_src t4b ds4 vdd sg13_lv_pmos w=0.5u l=0.5u
xds5 ds5 zq vdd vdd sg13_lv_pmos w=4.8u l=1.2u ng=32
xss5 i_r1_src t5b ds5 vdd sg13_lv_pmos w=0.5u l=0.5u
xds6 ds6 zq vdd vdd sg13_lv_pmos w=9.6u l=1.2u ng=64
xss6 i_r1_src t6b ds6 vdd sg13_lv_pmos w=0.5u l=0.5u

* dac into i_r1_snk, inverted bits
xdk0 dk0 zp vdd vdd sg13_lv_pmos w=0.5u l=4u                   ; dac unit 0.5/4, 2 um2 per na
xsk0 i_r1_snk t0p dk0 vdd sg13_lv_pmos w=0.5u l=0.5u           ; l 0.5u keeps the off leakage near 10 pa
xdk1 dk1 zp vdd vdd sg13_lv_pmos w=1u l=4u ng=2
xsk1 i_r1_snk t1p dk1 vdd sg13_lv_pmos w=0.5u l=0.5u
xdk2 dk2 zp vdd vdd sg13_lv_pmos w=2u l=4u ng=4
xsk2 i_r1_snk t2p dk2 vdd sg13_lv_pmos w=0.5u l=0.5u
xdk3 dk3 zp vdd vdd sg13_lv_pmos w=4u l=4u ng=8
xsk3 i_r1_snk t3p dk3 vdd sg13_lv_pmos w=0.5u l=0.5u
xdk4 dk4 zp vdd vdd sg13_lv_pmos w=8u l=4u ng=16
xsk4 i_r1_snk t4p dk4 vdd sg13_lv_pmos w=0.5u l=0.5u
xdk5 dk5 zp vdd vdd sg13_lv_pmos w=16u l=4u ng=32
xsk5 i_r1_snk t5p dk5 vdd sg13_lv_pmos w=0.5u l=0.5u
xdk6 dk6 zp vdd vdd sg13_lv_pmos w=32u l=4u ng=64
xsk6 i_r1_snk t6p dk6 vdd sg13_lv_pmos w=0.5u l=0.5u

* start-up
xsen su pn sen vss sg13_lv_nmos w=2u l=8u                      ; copy of i_p pulls su low once the core runs
xsene sen enp vss vss sg13_lv_nmos w=0.5u l=0.13u              ; opens the detector in power-down, where su rests high
xsua su va sua vdd sg13_lv_pmos w=0.15u l=10u                  ; weak pull-up, about 15 na while va is up
xsub sua va sub vdd sg13_lv_pmos w=0.15u l=10u
xsuc sub va vdd vdd sg13_lv_pmos w=0.15u l=10u
xkick gp su kick vss sg13_lv_nmos w=0.3u l=10u                 ; about 1.5 ua on gp while su is high
xkicke kick enp vss vss sg13_lv_nmos w=0.5u l=0.13u

* power-down
xpdva va enb vss vss sg13_lv_nmos w=0.15u l=0.13u                ; holds both npn at zero bias so the power-down point converges, small for gate and drain leakage
xpdvb vb enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpdgp gp enp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpdgz gz enp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpdzp zp enp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpdzq zq enp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpdpn pn enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xpdzc zc enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire load
cw_enb enb vss 2f
cw_enp enp vss 2f
cw_va va vss 2f
cw_vb vb vss 2f
cw_ve ve vss 2f
cw_rp1 rp1 vss 2f
cw_rp2 rp2 vss 2f
cw_rp3 rp3 vss 2f
cw_gp gp vss 2f
cw_pnc pnc vss 2f
cw_pn pn vss 2f
cw_tail1 tail1 vss 2f
cw_x1 x1 vss 2f
cw_i1a i1a vss 2f
cw_i1b i1b vss 2f
cw_i1c i1c vss 2f
cw_i2a i2a vss 2f
cw_i2b i2b vss 2f
cw_i2c i2c vss 2f
cw_vz vz vss 2f
cw_gz gz vss 2f
cw_zs zs vss 2f
cw_rz1 rz1 vss 2f
cw_rz2 rz2 vss 2f
cw_rz3 rz3 vss 2f
cw_rz4 rz4 vss 2f
cw_rz5 rz5 vss 2f
cw_rz6 rz6 vss 2f
cw_rz7 rz7 vss 2f
cw_rz8 rz8 vss 2f
cw_rz9 rz9 vss 2f
cw_rz10 rz10 vss 2f
cw_rz11 rz11 vss 2f
cw_rz12 rz12 vss 2f
cw_rz13 rz13 vss 2f
cw_rz14 rz14 vss 2f
cw_rz15 rz15 vss 2f
cw_tail2 tail2 vss 2f
cw_x2 x2 vss 2f
cw_i3a i3a vss 2f
cw_i4a i4a vss 2f
cw_snk snk vss 2f
cw_zcc zcc vss 2f
cw_zc zc vss 2f
cw_zp zp vss 2f
cw_zpa zpa vss 2f
cw_zq zq vss 2f
cw_zqa zqa vss 2f
cw_zqb zqb vss 2f
cw_zqc zqc vss 2f
cw_t0b t0b vss 2f
cw_t0p t0p vss 2f
cw_t1b t1b vss 2f
cw_t1p t1p vss 2f
cw_t2b t2b vss 2f
cw_t2p t2p vss 2f
cw_t3b t3b vss 2f
cw_t3p t3p vss 2f
cw_t4b t4b vss 2f
cw_t4p t4p vss 2f
cw_t5b t5b vss 2f
cw_t5p t5p vss 2f
cw_t6b t6b vss 2f
cw_t6p t6p vss 2f
cw_ds0 ds0 vss 2f
cw_ds1 ds1 vss 2f
cw_ds2 ds2 vss 2f
cw_ds3 ds3 vss 2f
cw_ds4 ds4 vss 2f
cw_ds5 ds5 vss 2f
cw_ds6 ds6 vss 2f
cw_dk0 dk0 vss 2f
cw_dk1 dk1 vss 2f
cw_dk2 dk2 vss 2f
cw_dk3 dk3 vss 2f
cw_dk4 dk4 vss 2f
cw_dk5 dk5 vss 2f
cw_dk6 dk6 vss 2f
cw_su su vss 2f
cw_sua sua vss 2f
cw_sub sub vss 2f
cw_kick kick vss 2f
cw_sen sen vss 2f
.ends ptat
