lasosc whole circuit from power-down at code 64
.include cells/cgen.spice
.include cells/sequencer_cosim.spice
.include cells/lasosc.spice
.options method=gear reltol=1e-4

* supply, enable and trim pins through 1 kohm with 1 ns edges
vdd vdd 0 {vdd}
ven enx 0 pwl(0 0 1u 0 1.001u {vdd})
ren enx en 1k
vt6 t6x 0 {vdd}
rt6 t6x t6 1k
vt5 t5x 0 0
rt5 t5x t5 1k
vt4 t4x 0 0
rt4 t4x t4 1k
vt3 t3x 0 0
rt3 t3x t3 1k
vt2 t2x 0 0
rt2 t2x t2 1k
vt1 t1x 0 0
rt1 t1x t1 1k
vt0 t0x 0 0
rt0 t0x t0 1k

xdut vdd 0 en t0 t1 t2 t3 t4 t5 t6 clk ready lasosc

* clk load: 50 ff and one kit inverter
cclk clk 0 50f
xload clkb clk vdd 0 sg13g2_inv_1

* replica of a reference capacitor unit for its threshold voltage
xvth 0 gvth 0 0 sg13_lv_nmos w=10u l=9.5u
vgvth gvth 0 0.6

.tran 2n 41u
.control
save v(vdd) v(xdut.phi) v(clk) v(ready) v(xdut.ca) v(xdut.cb) v(xdut.v_hi) v(xdut.v_lo) i(vdd) v(en) v(xdut.rst_n)
run
let supply = v(vdd)[0]
echo "conditions: temp $temp C, vdd $&supply V, code 64, from power-down"
let vth_cap = @n.xvth.nsg13_lv_nmos[vth]
print vth_cap > vth_cap.txt
write osc.raw v(xdut.phi) v(clk) v(ready) v(xdut.ca) v(xdut.cb) v(xdut.v_hi) v(xdut.v_lo) i(vdd) v(en) v(xdut.rst_n)
.endc
.end
