Simulator options
=================

Every deck, the locked benches' and the project's own, runs with the options of the [spice] table in the sign-off configuration::

    method=gear reltol=1e-4 rshunt=1e12 gmin=2e-12

method=gear
    Gear integration suits the stiff start-up transients, where microampere bias nodes with time constants of microseconds sit beside switch edges of about 100 ps. It was chosen with the first cut, and trapezoidal integration has not been compared on this project's benches.

reltol=1e-4
    The trim step is about 0.4 % of frequency and the benches compare frequencies to 0.01 %, so the default relative tolerance of 1e-3 is too coarse for the periods and for the bias currents that set them.

rshunt=1e12
    This puts 1 pA/V from every node to ground, so that no node of a switched-off branch is left without a DC path. The project's row leak_shift reruns the bias blocks with rshunt=1e11 and shows that no figure depends on it.

gmin=2e-12
    Twice ngspice's default junction conductance. With the default, the bias blocks' start-up at tt, code 65 stopped on "timestep too small" at a 1-side npn13G2 at 4.26 us, while the current generator's kick switched on (one of 48 bias-block start-ups at codes 56 to 71 and the three corners, run outside signoff). The cell's nodes move smoothly there, and the same deck ran through with another step sequence, with gmin at 2e-12, 5e-12 or 1e-11, so the cause is taken to be numerical, in the bipolar model's Newton iterations. The design failure notes record it as open. With the lifted PTAT core 10 pA/V on every node moves f by at most 0.19 % (leak_shift), so 1 pA/V more across the junctions moves it by about 0.02 %.

gshunt is not used for the leakage check, because it reaches the matrix only at the end of gmin stepping, so a run that converged directly never sees it, while rshunt is on every node in every analysis.

ngspice's source stepping has a known fault. It ends by leaving gmin on every node's diagonal for the analyses that follow in the same run, where the other stepping routines leave gshunt, and this moved the old PTAT cell in warm starts and DC sweeps (design failure notes, "Two operating points of the PTAT cell from the DC solver").

The bipolar model stops a few percent of the transients with "timestep too small" at a 1-side npn13G2 while every node moves smoothly, and the same deck runs through with another step sequence (design failure notes, "Stop at the current generator's kick"). The command benches therefore repeat such a run once with half its largest step and keep the first log beside the second. A second stop, or any other error, fails the run.

No option here stands in for a circuit fix. A stop that the design failure notes list as open is open in the circuit.
