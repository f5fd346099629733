.subckt tdelay vdd vss rst_n in out

* reset inverters
xr1n rstb rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xr1p rstb rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xr2n rstq rstb vss vss sg13_lv_nmos w=0.5u l=0.13u
xr2p rstq rstb vdd vdd sg13_lv_pmos w=1u l=0.13u

* input inverter
xi1n a in vss vss sg13_lv_nmos w=0.3u l=0.13u
xi1p a in vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* current-starved inverter into a gate capacitor
xsp1 sp vss vdd vdd sg13_lv_pmos w=0.3u l=2u    ; starving devices always on, near 1 ua
xsp2 s a sp vdd sg13_lv_pmos w=0.6u l=0.13u
xsn2 s a sn vss sg13_lv_nmos w=0.3u l=0.13u
xsn1 sn vdd vss vss sg13_lv_nmos w=0.3u l=10u   ; longer than the pmos to match the edges
xcs vss s vss vss sg13_lv_nmos w=1u l=1.5u      ; about 12 ff sets 4 ns at typical

* schmitt inverter
xtp1 tp s vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtp2 t s tp vdd sg13_lv_pmos w=0.6u l=0.13u
xtp3 tp t vss vdd sg13_lv_pmos w=0.3u l=0.13u
xtn1 tn s vss vss sg13_lv_nmos w=0.3u l=0.13u
xtn2 t s tn vss sg13_lv_nmos w=0.3u l=0.13u
xtn3 tn t vdd vss sg13_lv_nmos w=0.3u l=0.13u

* output gate, held high in reset
xona out t on vss sg13_lv_nmos w=0.6u l=0.13u   ; series nmos, twice the width
xonb on rstq vss vss sg13_lv_nmos w=0.6u l=0.13u
xopa out t vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xopb out rstq vdd vdd sg13_lv_pmos w=0.6u l=0.13u

cw_rstb rstb vss 2f
cw_rstq rstq vss 2f
cw_a a vss 2f
cw_sp sp vss 2f
cw_sn sn vss 2f
cw_s s vss 2f
cw_tp tp vss 2f
cw_tn tn vss 2f
cw_t t vss 2f
cw_on on vss 2f
.ends tdelay
