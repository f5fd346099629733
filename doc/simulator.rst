Simulator options
=================

Every deck, the locked benches' and the project's own, runs with the options of the [spice] table in the sign-off configuration:

    method=gear reltol=1e-4 gmin=5e-13 gshunt=5e-13

method=gear
    Gear integration for the stiff start-up transients, where microampere bias nodes with time constants of microseconds sit beside switch edges of about 100 ps. It was chosen with the first cut; trapezoidal integration has not been compared on this project's benches.

reltol=1e-4
    The trim step is about 0.4 % of frequency and the benches compare frequencies to 0.01 %, so the default relative tolerance of 1e-3 is too coarse for the periods and for the bias currents that set them.

gmin=5e-13 and gshunt=5e-13
    gshunt puts 5e-13 S from every node to ground, about 0.5 pA per volt, so that no node of a switched-off branch is left without a DC path. gmin must equal it: ngspice's source stepping, which the operating points of the warm starts and the block DC sweeps need, ends by leaving gmin on every node's diagonal for the analyses that follow in the same run, where the other stepping routines leave gshunt. With gmin at 1e-11 and rshunt at 1e12 that lingering conductance moved the PTAT cell's source current by about 1 %, and warm starts drifted by 2 to 6 %. With the two equal, a run that needed source stepping solves the same equations as one that did not. The values tried and the stop that ruled out 1e-12 are in the design failure notes, under the PTAT cell's two operating points.

No option here stands in for a circuit fix: the stops that the design failure notes list as open are open in the circuit.
