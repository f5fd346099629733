Simulator options
=================

Every deck, the locked benches' and the project's own, runs with the options of the [spice] table in the sign-off configuration:

    method=gear reltol=1e-4 rshunt=1e12 gmin=1e-11

method=gear
    Gear integration for the stiff start-up transients, where microampere bias nodes with time constants of microseconds sit beside switch edges of about 100 ps. It was chosen with the first cut; trapezoidal integration has not been compared on this project's benches.

reltol=1e-4
    The trim step is about 0.4 % of frequency and the benches compare frequencies to 0.01 %, so the default relative tolerance of 1e-3 is too coarse for the periods and for the bias currents that set them.

rshunt=1e12
    1 pA per volt from every node to ground, so that no node of a switched-off branch is left without a DC path. It was added when the bipolar model stopped warm runs with "timestep too small" (design failure notes, warm starts with the co-simulated sequencer).

gmin=1e-11
    Ten times ngspice's default junction conductance. It was added when a mismatch sample at ss stopped and ran through with it. With gmin at 5e-13 the operating points of decks that start in power-down at ss, -20 C, 1.08 V failed at the npn13G2 with no current (design failure notes, two operating points of the PTAT cell).

Known fault of these options: ngspice's source stepping ends by leaving gmin on every node's diagonal for the analyses that follow in the same run, where the other stepping routines leave gshunt, which is zero here. A warm start or a DC sweep whose operating point needed source stepping is therefore solved with 1e-11 S from every node to ground, and the PTAT cell's source current moves by about 1 %. This is why warm starts drift and why trimstep's block DC can put its first code on another state; trimmed_pvt and trim_step stay open with that reason. The cure tried, gmin equal to gshunt at 5e-13, broke the power-down operating points above and was reverted; gmin = gshunt = 1e-11 has not been run through the benches.

No option here stands in for a circuit fix: the stops that the design failure notes list as open are open in the circuit.
