rc low-pass, raw files for tests/test_raw.py made with ngspice -b rc.sp
vin in 0 pulse(0 1.2 0.1u 1n 1n 0.5u 1u) ac 1
r1 in out 1k
c1 out 0 100p
.control
tran 20n 2u
write rc_binary.raw v(out) i(vin) v(in)
set filetype=ascii
write rc_ascii.raw v(out) i(vin) v(in)
ac dec 3 1k 10meg
write ac_ascii.raw v(out)
set filetype=binary
write ac_binary.raw v(out)
setplot tran1
write both_binary.raw v(out)
set appendwrite
setplot ac1
write both_binary.raw v(out)
.endc
.end
