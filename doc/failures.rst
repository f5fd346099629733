Design failures
===============

Each failure met while building the first cut is listed with its cause and its fix. Figures name the run that showed them. Runs named `signoff sim` were made with `signoff sim signoff/lasosc.toml BENCH --corner CORNER` on the tree of the same day.

Current generator loops
-----------------------

The mirror loop had 55.7 degrees of phase margin at ss, -20 C, 1.08 V (`signoff sim` of stability). Its dominant pole is the gate capacitance on gp, and 19 pF left the unity-gain frequency too close to the diode loop, which peaks near 60 kHz. The capacitor on gp was raised to 30 pF, which gave 63.7 degrees at the same corner.

High-threshold buffer
---------------------

The v_hi buffer had 51 to 52 degrees of phase margin at typical, with and without a reference capacitor on its output. The output pole, set by the pass device's transconductance against the 19 pF reservoir, sat too close to the Miller-split crossing. The standing sink was doubled to 8 uA and the Miller capacitor raised from 5 pF to 6.5 pF. The margin became 63 to 67 degrees at typical and 65 to 68 degrees at ss, -20 C, 1.08 V.

The first loop-gain bench cut this loop at the pass device's gate. With the pass stage opened, the Miller capacitor closes a positive local loop through the amplifier, so the opened loop has a right-half-plane pole and the Bode phase read 412 degrees. The bench now cuts the loop at the amplifier's input gate, which carries no current and leaves the local loop closed.

PTAT cell
---------

- The kit's npn13G2 model carries a temperature coefficient on its emission coefficient, so the difference of the two base-emitter voltages is not exactly PTAT. A straight-line fit from -20 to 85 C had an intercept of -4.7 % of V_R1. A constant current of 24 nA, of the I_Z kind, is added to I_R1 and brings the intercept to -0.01 %.
- Low-voltage NMOS copies of 8 um length changed their current by 11 % between 0.25 V and 0.55 V of drain voltage, and this drifted by 2 % over temperature. The I_R1 sink, the PTAT sink of the I_Z branch and the constant current are cascoded from a stacked diode.
- The first start-up sense node was pulled up too hard, so the kick stayed on at about 20 nA and offset the amplifier by 11 mV. The pull-up is now gated and draws about 15 nA.
- A 17 nA diode driving 7 pF of DAC gates made I_R1 settle in 10.8 us after enable. The DAC units were made smaller and the sink and source DACs got separate diodes.
- With no current in the bipolar transistors the power-down operating point did not converge at ss, -20 C. A trickle of about 0.1 uA per branch was added first, which left 0.25 to 0.53 uA in power-down. The trickle was replaced by NMOS clamps that hold both emitter nodes at vss in power-down. The power-down current is now 1.3 nA at typical and 54 nA at ff, 85 C, 1.32 V, where 36 nA is the off-leakage of the trim inverters.
- Clamps of 0.5 by 2 um raised V_R1 by 1.1 % at ff, 85 C, because long lv NMOS devices leak more than minimum-length ones there. They are now 0.15 by 0.13 um. Clamp gates of 1 um2 drew about 4.6 nA each from the enable inverter at ff, 85 C, 1.32 V.
- The VBE/R loop had 58 to 60 degrees of phase margin. A resistor of 57 to 224 kohm in series with its Miller capacitor did not help. The capacitor was raised from 0.7 pF to 1.5 pF, which gives 69 to 73 degrees at the three corners.

Comparator and multiplexers
---------------------------

- A first comparator whose load latched directly took 40 ns from the input crossing to its output. The latched side rests near the rail and must slew back with sub-microampere currents.
- A mirror-load first stage with hysteresis fed back from the output took 27 ns, because its high-impedance output also rests near a rail. A second design with a preamplifier of gain 8, a latch and an output mirror reached 20 to 27 ns with 30.7 fF of input capacitance.
- The present comparator has a weakly cross-coupled preamplifier, a mirror stage and a balanced third stage, with its hysteresis made by a current of ib/8 switched onto the preamplifier node that holds the state. Its latency from the crossing to phi, averaged over a pair, is 11.6 ns at typical, 13.0 ns at ss, -20 C, 1.08 V and 14.0 ns at ss, 85 C, 1.08 V, with ideal test capacitors (test decks outside the benches). The slow corners are still above the 12 ns budget. About 5 to 6 ns of every latency is half the hysteresis divided by the ramp's slope.
- Comparing the second stage's high-impedance node directly against an inverter threshold gave 3 to 5 mV of systematic offset, because the mirror devices saw unequal drain voltages. The third stage is a copy of the second stage's diode branch, so it balances where the second stage does.
- NMOS hysteresis switches kicked the preamplifier nodes against the decision at ff, 85 C, and cmp bounced twice per crossing. Each node now has a same-size dummy driven by the opposite phase. PMOS switches were tried first and lost the hysteresis at ss, -20 C (1.0 mV).
- Minimum-size multiplexer switches left the negative input 5 mV off V_lo after 500 ns at ss, because at 0.58 V on a 1.08 V supply both devices of each transmission gate are nearly off. The switches were widened to 1 um (NMOS) and 2 um (PMOS).

Sequencer co-simulation
-----------------------

- With a d_cosim delay of 10 ps, ngspice shortened steps to times behind the Icarus time, and the shim printed 72 time-reversal errors in the 41 us osc run at typical. d_cosim cannot take a step back once Icarus has run past it. At 100 ps every output lands inside the delay, and the same run printed no reversal and no warning of an impossible delay.
- signoff replaces $ROOT in decks and in the files that they include, but not in cells listed in the library. The co-simulated sequencer is therefore included by the decks and by the command benches, which fill in the path themselves.
- Two d_cosim instances of the same sequencer in one ngspice process do not work, because the second instance found no ports. The start-up bench runs its enable step and its supply ramp as two decks.

Start-up on a supply ramp
-------------------------

On a 20 us supply ramp with en tied high the current generator did not start. Its discharge current crept to 0.35 uA by 49 us, so the copy of I_dis never exceeded half of I_Z, bias_good stayed low and the oscillator never left reset (`signoff sim` of bias_start at typical). The kick on gp was released when g1 passed about 0.2 V, but the PTAT sink and the diode loop hold g1 near 0.28 V while the core current is still near zero. The kick now runs while a copy of I_dis is below a quarter of I_Z, gated with the inverted enable, and the oscillator starts from the ramp at typical and at ss, -20 C, 1.08 V. The old g1 inverter also drew 235 nA while running, because its PMOS saw a 0.73 V gate drive, and it was removed.

The first reference of that comparison had a different length from the I_Z diode. At ff, 85 C, DIBL raised its current by 35 %, the threshold rose above the operating current, and the kick held gp as a regulator while cgen drew 24 uA. The reference now has the diode's length.

A slew boost that pulled gp down while d3 was far below d1 drove I_dis to 2.35 uA, because d1 sits above g1 during start-up while the diode loop lags, so d3 below d1 does not mean that the current is low. It was dropped.

Settling of the current generator
---------------------------------

I_dis needs 30 to 49 us to come within 1 % of its final value after enable or after a supply ramp (`signoff sim` of bias_start at typical and at ss, -20 C, 1.08 V). Three causes were found. d3 has about 70 times the gain of gp, so ota_mirror leaves its linear range for gp errors above about 1 mV, and d3 cannot fall more than about 0.2 V below d1 before the top M3 device enters triode, which caps the amplifier's correcting current near 0.15 uA. The two loops share a slow, underdamped mode with a period near 20 us. The 30 pF lv-PMOS capacitor on gp leaks about 13 nA of gate current at typical, which ota_mirror must supply, and which appears as 30 mV between d3 and d1. Degenerating both amplifiers' input pairs widened their linear range but did not shorten the tail. The first attempt (larger and smaller gp capacitance, a Miller capacitor from gp to d3, faster amplifier tails, a diode-mode start-up) and the second attempt (the current-sensing kick and the degenerated pairs) are recorded here. The row start_cgen stays open.

The third attempt added two dead-zone boost pairs to ota_mirror, which sink from or source into gp only while d3 is far from d1, because the main pair alone can give only about 0.15 uA once M3 leaves saturation. The Miller capacitor of the diode loop went from 5.4 pF to 2.6 pF and the capacitor on gp from 30 pF to about 25 pF. A 128 um2 boost device cost 17 degrees of mirror margin through its gate load, so the boost devices are 4 um2. I_dis now settles in 15.6 us after enable at typical, 8.9 us at ss and 24.4 us at ff (local `signoff run` on commit 95fd25f). At typical the PTAT cell's own dip of I_R1 to 0.25 uA at 4 us limits it.

The first start-up bench judged the current in the I_dis mirror's diode at every sample. That current dips by 3.5 % for about 5 ns at every event, while the i_dis node is open between the two switches and the output device's gate-drain charge pulls its gate, so the bench reported the last event before the end of the run whatever the loops did. The bench now judges a running average over 1 us.

Loop gain and a limit cycle at ff
---------------------------------

At ff, 85 C, 1.32 V the diode loop's return ratio reads -74 at DC with the mirror loop closed, so a Bode reading cannot judge it. The bench was first suspected of a wrong operating point and now takes its operating point from the end of a start-up transient, but the reading stayed. The stability bench now leaves that figure unprinted with a message and goes on, because the diode loop's row is judged at ss only. At ff the mirror loop reads 86.5 degrees, the PTAT loops 69.6 and 72.1 and the v_hi loop 62.2 and 65.6 (`signoff sim` of stability at ff).

Three of 40 mismatch samples at ff do not settle. Sample 12 still swings by 6 % of I_dis between 350 and 400 us, so the current generator has a limit cycle there, which agrees with the diode loop's reading. The mismatch bench reports those samples as failed runs, and code_margin has no value at ff until the current generator is stable there. This is open.

Warm starts with the co-simulated sequencer
--------------------------------------------

- At time zero d_cosim holds the sequencer's outputs low and sends Icarus's reset values 100 ps later. With en high from the start, bias_good was already high in the operating point, so the sequencer was never reset, phi stayed low and evt stayed high, and the oscillator never started. The warm start clears bias_good's latch with an initial condition, so that Icarus sees a reset at time zero.
- tdelay's stages then still held the operating point's phi low, so its output fell 170 ps after the release and toggled phi at once. Its stages are preset to phi high.
- With the sequencer in the loop the DC solver failed at ss, -20 C, 1.08 V, where the bipolar model's temperature limiting received NaN. The bias nodes are now held, for the operating point only, at the end of a start-up transient of the bias blocks alone. uic was tried first, but the kit's OSDI devices ignore it, and the current generator restarted from zero.
- The first version also held the nodes of bias_good's latch and gate at their settled values, which kept bias_good high against the cleared latch. Those nodes are left free.
- The bipolar model stopped a warm run with "timestep too small" at tt, -20 C, 1.32 V and at ss, 85 C, 1.08 V, and mismatch samples at ss. Every simulation now runs with rshunt = 1e12 (1 pA per volt at each node) and gmin = 1e-11. With rshunt alone the tt grid point's deck ran through, pvt measured 1.55 to 2.82 % at the three corners and trimstep 0.43 to 0.62 % (`.ci/run` on commit 1921901), but one ss mismatch sample still stopped, and gmin cleared it when rerun alone. The whole-circuit ramp of bias_start at ff stopped at 40.3 us with "timestep too small, cause unrecorded" in that same run. In the next `.ci/run` (commit 24e0ffa, with gmin) the stability bench judged every loop at every corner, but the enable step of bias_start at tt stopped with "timestep too small" instead. The whole-circuit start-up decks are therefore still not robust, and this is open.

Mismatch samples
----------------

Ten of 40 mismatch samples at typical failed to find an operating point, with a singular matrix at a PTAT resistor node and failed gmin and source stepping. The mismatch bench now starts the blocks from an enable step in a transient and checks that I_dis has settled to within 0.1 % over the last 10 us.

Discharge node between phases
-----------------------------

The enable step of bias_start at typical stopped at 38 us with "timestep too small" at xdut.i_dis (`signoff sim` of bias_start at tt_27C_1v20 on commit 09bef2f). Between the break on phi and the make on phi_d neither discharge switch is closed, so the drain of the I_dis mirror's output device was left with nothing but junctions, and its current pulled the node towards vss. A dump switch in refcap now draws I_dis from v_hi while neither discharge switch is closed. The same run then went through at typical, and the current in the I_dis mirror's diode over the last 10 us stayed within -0.15 % and +0.7 % of its median, against a dip of 3.5 % before.

PTAT cell, matched rebuild
--------------------------

These were met while the cell was rebuilt from 16 against 128 unit npn13G2 with degenerated copies, in block decks outside the benches at the three corners.

- NMOS copies of another width or length than their diode did not track: a 5.6 um wide copy of a 2.8 um diode gave +15 %, and sink copies at half the length lost 24 % at ss, -20 C. Every NMOS copy now has its diode's exact geometry.
- Long lv NMOS devices have a poor output resistance in this kit. At 72 um of length the current rises about 1.1 % per 100 mV of drain voltage, which left +2.3 % on the I_P copy into the VBE/R branch. The value of R_Z absorbs it, because there is no headroom for a cascode at 1.08 V.
- Leakage at ff, 85 C gave up to 2.7 mV of amplifier offset: the kick sink leaked 5.8 nA, the power-down switch on gp 1.4 nA and a minimum-length start-up switch about 1 nA. Two devices in series and lengths of 0.5 to 1 um brought the offset to 0.03 mV there.
- Degenerated amplifier loads of 72 to 98 um2 put a mirror pole near 140 kHz, and the PTAT loop had 55 degrees. The loads are now units of the same kind as the core sources.
- A capacitor on va that matched the time constants of va and vb doubled the loop bandwidth, but the core stalled at start-up: vb charged faster, the amplifier turned gp off and va was stranded, at tt and at ss, -20 C. It was removed.
- Trim DAC bits built as series stacks settled over more than 100 us through their inner nodes at about 1 nA, and every mismatch sample failed on a discharge current still moving. Single long devices replaced them, with their lengths corrected, because a very long device carries less than 1/L of a unit.
- Kick switches of NMOS on gp and gz did not conduct with their sources above about 0.9 V. They are PMOS.

Start-up of the matched PTAT cell
---------------------------------

The matched PTAT cell settles too slowly. In block transients its source current came within 1 % of its final value 21 to 30 us after enable and 18 to 27 us after a supply ramp, and I_th 28 to 43 us, at the three corners. In `signoff sim` of bias_start on the merged cells the PTAT cell's output settled in 13.9 us at tt, 39.9 us at ss and 21.3 us at ff after enable. The first cut, with one npn13G2 against eight, settled in 7 to 8 us. The row start_ptat stays open. These attempts were made, all in block transients at typical:

1. A capacitor on va that matched the time constants of va and vb doubled the PTAT loop's bandwidth, but the core stalled at start-up (see the matched rebuild above), so it was removed.
2. A smaller capacitor on gp and two to four times the VBE amplifier's tail brought the loops' crossings to 50 to 230 kHz, but the settling stayed at 20 to 35 us, and above about 90 kHz the VBE loop's margin fell to 25 to 56 degrees, probably through the pole at vz (R_Z is 2.16 Mohm). A series resistor on the gz capacitor and a Miller capacitor from gz to vz did not restore it.
3. Switching x1 onto gp during the kick cut the PTAT loop's margin to 44 degrees, kick sinks on x1 and x2 made the settling worse (29 to 39 us), and four feeders for pnf gave no gain.

The causes found are these. The amplifiers' load nodes start at vdd and only half a tail pulls them down. The kick on gz is released at about half of I_Z, after which gz slews at about 10 mV/us. The NMOS diode pnf carries about 1700 um2 of gate fed by one unit current, a time constant of about 3 us. The kick drives I_P to 1.7 to 2.3 times its final value, which pins vz low through the I_P copy. In osc at typical the v_hi buffer stays off until about 11 us after enable and the swing reaches its final value near 25 us, because I_th and the buffer's bias are copies from gz, whose branch starts last (plot in the README). The speed-up that followed is the next section.

PTAT cell, speed-up
-------------------

The PTAT cell was then rebuilt for speed, step by step in block transients of the cell alone at the three corners (enable step at 1 us, outputs into fixed voltages, settling of I_src and I_th to 1 %), with the PTAT and VBE/R loops measured by Middlebrook's method on the same decks. Before the changes those transients gave I_src settled in 13.5, 39.3 and 21.1 us and I_th in 26.8, 42.5 and 25.5 us at tt, ss and ff. What was tried, in order, and what it did:

1. The bias diode pnf was cut to one small device (1/10 um), and the matched copies (the I_P copy at vz and the four sink units) moved to a second diode pnm of 32 um2 units degenerated by 180 mV of rppd. pnf's time constant fell from about 3 us to about 0.1 us. The VBE/R loop then oscillated at about 0.9 MHz, because the gz kick's comparator, whose I_P copy had grown with the new diode, never let go. 
2. The gz kick's comparison was rebuilt from unit devices: DAC units of I_Z against copies of I_P. A copy of other width or length than its diode moved by 20 % over the corners; a stack of nine diode units in series tracked, but its inner nodes held the comparator's node low for microseconds, and gz overshot to 1.8 times I_Z. Twenty DAC units against one diode unit let go at 63 to 80 % of I_Z.
3. With pnf fast, the PTAT loop rang. A block transient with gz held by a source showed that the loop itself overshot by 27 %: the 6.6x76 um amplifier pair in moderate inversion put 3.6 pF on vb, beside 2.8 pF of the 128 npn13G2 substrate capacitance. A 28x14.3 um pair (400 um2) in weak inversion carries 0.7 pF, and the loop alone then settled in 3.9 us at tt. At ss, -20 C its drain was left 75 mV and the loop's return ratio fell to 1.3. PMOS units of 20/2 um instead of 10/4 um lift gp by about 45 mV, and the return ratio came back to 7 at ss.
4. A four-unit tail against loads of two units a side doubled the amplifier's transconductance. A tail larger than the loads, tried first, latched the loop at 2.3 uA of I_src. 1.3 pF of MIM on gp keeps 61 to 67 degrees at 100 to 116 kHz.
5. The VBE/R loop's crossing was limited by the pole at vz. A 78 kohm resistor in series with the 15 pF on gz puts a zero near that pole, and the VBE amplifier's tail was doubled for twice the slew on gz: 63 degrees at 128 kHz at tt. With the gz kick on gz, the kick current through that resistor kicked gz back up as it let go; on the capacitor's side instead, gz overshot. It stays on gz.
6. At ff the gz comparator settled balanced, at a high-gain point, and the stability bench read a return ratio of -72 for the VBE/R loop. A hysteresis branch of five DAC units holds the comparator's node at vdd once the kick lets go. A plain pull-up there powered up in the released state on a 20 us supply ramp and held the kick off: the branch is a copy from gz, so it carries no current before I_Z flows.
7. A PMOS precharge of va (and of vb through the va-vb switch) during the kick removed the 4 us in which the npn13G2 started from zero current. With it, the kick's comparator, whose pull-up was gated by va, stalled half-way on a supply ramp at ss and the core started only after 33 us. The pull-up is now three long PMOS with their gates at vss, about 0.3 of I_P at each corner.
8. Not kept: switching x1 onto gp during the kick (as in the attempts above, slower), three or four PTAT units in the kick's diode (no gain), a stronger or a longer va-vb switch (no gain), a slower inverter on the kick's own gate signal (tt slower by 2 us).

With these changes, in `.ci/run` on a clean clone of commit 50116f1, the PTAT cell's output settled in 7.1 and 7.2 us at tt, 12.6 and 10.3 us at ss and 6.9 and 2.5 us at ff (enable step and supply ramp), and the stability bench gave the PTAT loop 64.1, 67.9 and 61.9 degrees and the VBE/R loop 65.0, 64.5 and 65.6 degrees at tt, ss and ff, with return ratios at 10 Hz of 9.9, 7.0 and 11.4 (PTAT) and 411, 492 and 491 (VBE/R). The supply current at tt is 43.6 uA in that run's osc (42.7 uA before). start_ptat still misses at ss, where the slowest part is the PTAT loop's recovery from the kick with a return ratio of 7.

The current generator now settles in 11.7 to 17.9 us (start_cgen open, same run). In block transients of the bias blocks its discharge current overshoots by about 26 % some 7 us after enable: g1 and g3, with M1 and M3's gates and the sense capacitor, charge from I_src for about 4 us while the diode amplifier pulls g1 the wrong way, and gp then overshoots. Biasing the amplifiers from an ideal source at enable changed nothing, so the cause is in the current generator's own start-up. Moving the kick's threshold to five eighths of I_Z left the kick half on and the loops at a wrong operating point, with I_dis at 2.84 uA, and was not kept.

Start-up at ss, further attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Block transients of the bias blocks at ss, -20 C, 1.08 V, enable step, code 64, with gmin = gshunt = 5e-13 or rshunt = 1e12 and gmin = 1e-12 (decks outside the benches): I_src reaches 1.24 times its final value at 4 us, is back within 3 % at 7 us, and then wanders, 0.978 at 8 us and 1.011 at 12 to 14 us, before it settles near 13 us. The wander follows gz, which falls from 0.538 to 0.515 V between 8 and 14 us: at code 64 the DAC on gz carries about 16 % of I_src, so 21 mV on gz at gm/ID 10 is about 3 % of I_src, and I_th, two units from gz, is 23 % low at 8 us. The slow part is therefore the VBE/R loop following the PTAT loop's recovery through the I_P copy at vz, not the kick. Two changes of the kick and the PTAT loop were tried in the same deck and not kept:

1. A third PTAT unit in the kick's diode: the peak fell from 1.24 to 1.10 times, but I_src stayed 6 to 10 % high from 4 to 7 us and settled at 12.8 us.
2. The MIM capacitor on gp cut from 30x30 to 20x20 um: the peak moved earlier (1.18 at 3 us) and I_src settled at 13.1 us.

The current generator at the same corner starts only when its amplifiers' bias, a copy from gz, arrives at 4 to 5 us; until then g1 and g3 float up on I_src, the diode amplifier then pulls g1 down to 0.15 V, and I_dis overshoots by 24 % at 12 us and settles at 18.3 us. At tt (13.7 us) and ff (12.4 us) the PTAT cell settles by about 7 us and the current generator's own overshoot of about 30 % at 7 to 8 us sets the time. start_ptat at ss and start_cgen stay open with these figures.

Current generator loops, rebuilt
--------------------------------

- The mirror amplifier now compares d3 with the sense tap and the diode amplifier drives g1. Both loops then have a fixed sign, with return ratios of 1289 (mirror) and 804 (diode) at 10 Hz at ss, -20 C, 1.08 V (`signoff sim` of stability on the merged cells).
- M3's gate sits V_R1 above g1, and a drain equal to g1 left M3 with little margin over V_DSsat at ff, 85 C. Both amplifiers therefore sense a tap three quarters up R1, so that d1 and d3 sit about 86 mV above g1 and M1 and M3 keep equal drain voltages.
- The diode loop is compensated by 4.5 pF of MIM on d1, and the mirror loop by 5.6 pF of MIM from gp to d3 with 52 kohm in series, which moves the Miller zero into the left half-plane. The lv-PMOS capacitor on gp, which leaked about 13 nA, is gone.
- Diode pairs between the sense tap and d1 and d3, added to hold the drains near the tap during start-up, conduct only beyond a threshold and so are dead-zone paths inside both loops. With and without them the discharge current settled in 31.7 us after enable at typical (`signoff sim` of bias_start), so they were removed.
- A degenerated mirror amplifier of 2 uS settled in 18 us, because M3 sits near the edge of saturation and d3 has little gain at low current. The amplifier's transconductance was raised to about 14 to 18 uS and the loop compensated by the Miller capacitor above.
- Driving g1 leaves a tail with a time constant of about 1.5 to 1.9 us: M3's gate is charged from I_src through R1, and g1's motion drags V_R1, so the time constant is about (1 + Vov1/V_R1)·R1·C_g3. Driving the middle of R1 rang, compensation at M3's inner node was unstable, and a larger gp capacitor was slower. Halving R1 with I_R1 at 1 uA halves it.
- At ss, 85 C, 1.08 V, code 127 the loops latched at a wrong operating point with I_dis of 4.65 uA, because the sense tap lifts the mirror amplifier's input common mode to its upper limit. Its PMOS load was widened to 4/4 um.
- Pulling d1 to vdd in power-down drew 72 uA through the diode amplifier's input pair into its output pull-down. The pull-up was removed.
- The kick comparator's threshold drifted at ff, because a 0.5 um wide copy of a 2 um I_Z diode carried 34 % instead of 25 % of I_Z, and the kick then fought the loops in a limit cycle. The kick comparator, the bias_good comparator and the I_Z diode now use equal 0.5/4 um units.
- Stale comparator levels in power-down made bias_good pulse at a re-enable. Pull-downs make both comparisons read false in power-down.
- With the first PTAT cell the current generator settled in 10 to 11.5 us after enable and 7 to 11 us after a ramp (`signoff sim` of bias_start on the branch before the merge, and block transients). With the matched PTAT cell it settles in 28.5 to 43.3 us after enable (start_cgen open). It follows the PTAT cell's slow settling, which it cannot be faster than, so the next attempt starts at the PTAT cell.

Fault planted in the loops
--------------------------

The first planted fault left out the diode loop's 4.5 pF capacitor. The diode loop then oscillated, the stability bench's settling transients slowed down and the run timed out at 10 minutes at ss, -20 C, and the PTAT loop's operating point, taken from the end of that transient, read no loop. A run that does not finish is no catch, so the planted fault is now a slip that leaves the loops stable: the nulling resistor in series with the mirror loop's Miller capacitor is left out. The stability bench was given 20 minutes, because the clean run came close to 10 minutes at ss while other simulations shared the machine.

Simulator stops in the PTAT cell's start-up
-------------------------------------------

One mismatch sample at ss (seed 2) and two samples of the budget run at typical stopped with "timestep too small" at the first 1-side npn13G2, 3.8 to 4.7 us after enable, as the switch that shorts va and vb during the kick let go (local `signoff run` on commit b132253 and `make budget`). With the switch lengthened from 0.5 to 4 um all three decks ran through, and so did the supply ramp of bias_start at typical, which had stopped at the same device. In the next `.ci/run` on a clean clone (commit 0a9a59c) three other mismatch samples stopped the same way, 4.3 to 4.8 us after enable (ss seeds 8 and 25, ff seed 39), so the longer switch moved the stop rather than removing it. The kit's note that npn13G2 stalls at zero current fits: the core passes through near-zero collector current while the kick and the va-vb short let go. code_margin stays open with that reason. A trickle of a few nA into both sides of the core, which leaves the ratio of their currents alone, let the first failing deck run through in a test outside the benches; it was not built, because the speed-up below changed the start-up. After the speed-up above, the enable step of bias_start at tt stopped the same way at 44 us, in steady state, in a `signoff sim` on an intermediate version of the cell (the later version ran through); one mismatch sample at ss stopped at 6.0 us, as the gz kick's comparator snapped over, and two more at 5.5 and 7.4 us, as the current generator's kick switched on. Each stop followed a sharp start-up edge elsewhere in the bias. Each failing deck, rerun alone, ran through once the inverter that drives that kick had long devices (10 um for the gz kick, 4 um for the current generator's kick), so that its edge takes about 100 ns. Both are in the cells. In `.ci/run` on a clean clone of commit 50116f1 the stops were not gone: mismatch sample 38 at tt stopped at 10.4 us with the trouble named at the PTAT cell's enable node, and the osc deck at ss stopped at 39.6 us, in steady oscillation, at the 1-side npn13G2 again, so function_corners, wake_pairs and cap_headroom have no value at ss. These stops remain open; no convergence option was added for them.

Warm start off its solution
---------------------------

In the local `signoff run` on commit b132253 one warm run of the trim search at ss (code 60, 27 C, 1.2 V) drifted: its discharge current rose by 5.9 % in 8 us, while every other warm run moved by 0.05 % or less. The PTAT loop's gp fell by 7 mV from its start, and I_src with it. The whole circuit's operating point had been computed with the bias nodes held by .ic at the end of the bias blocks' own start-up, and that held state gave a discharge current 4.6 % below the whole circuit's own solution, from which the PTAT loop, with its low gain and 46 kHz crossing, recovered only slowly. Three ways of starting were then tried on that deck and on others:

1. Every bias node guided by .nodeset: the deck at ss, code 60 drifted by 0.03 %, but its frequency was 3.5 % above codes 59 and 61 of the same search, so the solver had found another state, and a deck at ss, -20 C, 1.08 V did not finish its operating point in 6 minutes.
2. The current generator and the thresholds held by .ic and the PTAT cell guided by .nodeset: ss, code 60 gave 1.0000 MHz, between its neighbours, and the decks at -20 C and 85 C ran. In the next `.ci/run` on a clean clone (commit 0a9a59c), though, a warm run of ff's trim search (code 31) drifted by 3.6 %, where holding every node had given 0.01 %.
3. Every bias node held by .ic, as before, drifts at ss, code 60.

Each way leaves one deck whose PTAT loop starts off its solution, which its low gain and 46 kHz crossing then take tens of microseconds to correct. trimmed_pvt stays open with that reason. The cure is in the PTAT cell (more loop gain and a faster VBE/R branch), not in the bench.

Two operating points of the PTAT cell from the DC solver
-------------------------------------------------------

In `.ci/run` on a clean clone of commit 50116f1 every warm start that drifted (pvt at tt, -20 C, code 54 by 5.0 %; ss, code 31 by 4.4 %; ff, code 47 by 3.4 %; trimstep's whole-circuit run at ff, code 0, by 2.5 %) and trimstep's block DC at ff (a step of 3.07 % from code 0 to 1, where every other step was about 0.2 %) point at one problem, found afterwards in that block DC deck at ff: the DC solver returns two operating points of the PTAT cell a few millivolts apart. The first point of a DC sweep, solved from scratch, gives gp = 0.8317 V; every point reached by continuation from a neighbouring code gives gp = 0.8276 V, with x1, pnm and all the unit sources' nodes shifted together and I_src 1.5 % higher. Both stay put with reltol at 1e-6 and abstol at 1e-15, so they are not a matter of those tolerances. All start-up nodes (su, zs, the kicks) are equal in the two. With the va-vb start-up switch left out of the deck the two agree, at 0.8317 V, though that switch carries 3e-17 A in both. With a three-unit tail in place of four the cell's DC solution failed outright, which is how trimstep's block DC failed at ss in the same run. The loop's low return ratio (7 to 11) and an amplifier whose tail is a copy of the very units that load it were the first suspects.

What was done about it next, on commit 384c8b4:

1. The amplifier's tail went from four units to three against loads of two units a side, so that its common mode has a restoring force (with a tail equal to the loads, a shift of gp moves x1 by the same amount and the output current does not change). x1 then sits about 70 mV above gp, which the loads' degeneration makes a 0.1 % mirror error. The PTAT loop's margin rose to 70.5 degrees at 87 kHz at tt in a block run. In rerun warm decks, pvt at ff, code 47 and at ss, code 31 then held within 0.1 %; pvt at tt, -20 C, 1.2 V, code 54 still drifted by 5.1 %.
2. trimstep's block DC now starts from the end of the cell's own start-up transient at code 0, because with the three-unit tail the DC solver found no operating point from scratch at any corner (with four it had failed at ss only).
3. The DC sweep still lands on several operating points at ff: from one start gp is 0.8376, 0.8335 and 0.8335 V at codes 0, 1 and 2; sweeping back from a fresh start gives 0.8328, 0.8348 and 0.8707 V; with the va-vb switch left out, one point even sits near the off state at 1.063 V. These points are not all equilibria of the cell: with the PTAT loop opened at gp in a block deck at code 64 with the outputs into fixed voltages (the amplifier's output held at the swept gp) the amplifier's output current falls monotonically through a single zero at every corner (gp = 0.677 V at tt, 0.520 V at ss, 0.837 V at ff, and 0.6855 V at tt, -20 C, 1.2 V, where the bias blocks alone settle to 0.6858 V). The DC solver therefore accepts points off the one equilibrium along the loop's weak direction; why it stops there is not yet found.
4. Holding the PTAT cell's nodes by .ic in the warm start, as the current generator's are, kept three drifting decks of the next clean-clone run within 0.2 %, but the tt, -20 C, 1.2 V deck still drifted by 5.7 %: there the whole circuit moves the cell from the state that the bias blocks alone settled to. That bench change was therefore not made, since it would hide the problem in most decks without explaining it.

In `.ci/run` on a clean clone of commit 384c8b4 the osc deck ran at all three corners, but warm starts still drifted (pvt at ff, code 63, by 3.3 %; trimstep at ss, code 1, by 6.0 %, and at ff, code 0, by 2.6 %), pvt's warm run at ss, -20 C, 1.08 V (code 68) found no operating point, with convergence trouble first reported at the sequencer's bias_good input, and its warm run at tt, -20 C, 1.2 V (code 62) crawled for more than 36 minutes and then drifted by 5.0 %. That run ended SIGNOFF OPEN after 61 minutes, with other simulations sharing the machine for part of it, every row with no value being on the pending list.

Cause, and the options tried
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cause was found in trimstep's block DC deck at ff, code 0 to 3, with the options of that run (rshunt = 1e12, gmin = 1e-11), in decks outside the benches:

- The first point of the sweep needed source stepping and gave gp = 0.8376 V, the value at the end of the cell's own start-up transient; every later point gave 0.8335 V, with I_src about 1.5 % higher. Both stayed with reltol at 1e-6, with abstol at 1e-15 and with vntol at 1e-9.
- With gp held by a source and swept from 0.826 to 0.842 V, the current that the source delivers falls through a single zero at 0.8376 V; at 0.8335 V it is 8.5 nA. With series sources at the npn13G2 array's terminals, the 128 N-side devices took 302.5 nA in at base and collector and gave 298.5 nA out at the emitter and 0.8 nA to the substrate in the 0.8335 V state, and 0.3 nA went missing in the 0.8376 V state: about 25 pA of each device's current left through something other than its terminals.
- A transient from an operating point found by source stepping left 0.8376 V and settled at 0.8335 V within 5 us; a transient from an enable step, whose operating point needs no stepping, settled at 0.8376 V. With rshunt at 1e11 (10 pA per volt at every node) the enable-step transient settled at 0.8339 V.
- ngspice's source stepping ends by setting the matrix's diagonal conductance to gmin (read in a public copy of ngspice's cktop.c, Gillespie's source stepping: `ckt->CKTdiagGmin = ckt->CKTgmin = gminstart`), where the other stepping routines leave it at gshunt. Every analysis after a source-stepped operating point in the same run therefore had 1e-11 S from every node to ground, internal device nodes included, which is about 25 pA at each npn13G2's internal nodes and 1 % of I_P. That is why the first point of a sweep differed from the rest, why a warm start that needed source stepping drifted from the state of the bias blocks' own start-up, and why holding more nodes by .ic changed which decks drifted.

What was tried, in the block DC deck at ff, in block transients of the bias blocks and in `signoff sim` runs, as each item says:

1. rshunt = 1e12 and gmin = 1e-12 (the default): the lingering diagonal fell to 1e-12 S, but the block DC still stepped by 0.4 mV in gp after its first point, and in `signoff sim` of trimstep the two whole-circuit runs at tt, one with source stepping and one without, gave a step of 0.87 % (limit 0.8 %) where the block DC gave about 0.45 %. Starting the sweep one code early and dropping that point was tried with these options, and the jump from code 127 to code 0 landed the cell on another state (I_R1 of 0.38 uA at code 0 at ff). Both were dropped.
2. gmin = gshunt = 1e-12 without rshunt: the diagonal after source stepping equals the one that every analysis has, and the block DC was consistent at every code, but the enable step of the bias blocks at ss, -20 C, 1.08 V stopped with "timestep too small" at 5.1 us, as the current generator's kick switched on. The same deck ran through with gmin = gshunt of 5e-13, 2e-12 and 3e-12, and with rshunt = 1e12 and gmin = 1e-12 (I_src 0.7793 to 0.7870 uA).
3. gmin = gshunt = 5e-13: the block DC at ff gives gp = 0.8389 V at every code, a transient from a source-stepped operating point stays at 0.83891 V for 40 us, and the bias blocks' enable step and supply ramp ran through at the three corners in block transients.

`.ci/run` on a clean clone of commit aaf948d, with gmin = gshunt = 5e-13 (stopped by hand after about 30 minutes, once the next change was ready), gave trim_step at tt 0.454 % block DC and 0.467 % whole circuit, and at ff 0.416 % and 0.408 %, but pvt's trim search at ss (code 95) and ff (code 47) found no operating point for a warm run: with the PTAT cell only guided by .nodeset, dynamic gmin, true gmin and source stepping all failed at the 1-side npn13G2. The same two decks with the PTAT cell's nodes held by .ic, like the current generator's, converged by dynamic gmin stepping and moved by 0.06 % (ff, 0.95276 MHz) and 0.06 % (ss, 1.08953 MHz) over the run, so warm starts were changed to hold every bias node (commit 0855a9f).

`.ci/run` on a clean clone of commit 0855a9f, stopped by hand after about 55 minutes, once the result below was known, had then given trim_step met at every corner (block DC / whole circuit: 0.454 / 0.468 % at tt, 0.508 / 0.535 % at ss, 0.416 / 0.407 % at ff), trimmed_typical 0.076 % at code 65, the pvt grid at ff within -1.95 % at -20 C, and every loop at tt at 63.5 to 71.6 degrees. But with gmin at 5e-13 the operating points of decks that start in power-down failed where gmin = 1e-11 had converged: the stability bench's v_hi settling deck at ss, -20 C, 1.08 V found no operating point (every stepping failed at the 1-side npn13G2 with both npn arrays at zero current), so the locked loop rows had no value at ss; one pvt grid run at ff (code 58, 27 C, 1.08 V) stopped at 1.47 us with "timestep too small", and one mismatch sample at tt (seed 29) stopped at 3.8 us at the PTAT cell's enable node. Both changes were therefore reverted, and the configuration is back at rshunt = 1e12 and gmin = 1e-11, with the lingering conductance after source stepping still in place. trimmed_pvt and trim_step stay open with that reason.

What follows from this: the options must keep gmin equal to the diagonal conductance that every analysis has (gshunt), and gmin must stay large enough for the npn13G2's zero-current operating points at ss, -20 C. gmin = gshunt = 1e-11 meets both on paper, and the bias blocks' enable step at ss ran with it (I_src 0.8083 uA against 0.7875 uA with rshunt = 1e12 and gmin = 1e-11, so 100 Gohm from every node, internal device nodes included, moves I_src by 2.6 % there); the stability bench's v_hi settling deck at ss that had failed with 5e-13 found its operating point by dynamic gmin stepping and ran through when rerun alone with it, and so did the pvt grid run at ff that had stopped (from the same held state, so its drift says nothing). It has not been run through the benches. The other way is to keep source stepping out of every analysis whose result is compared with another, by holding every bias node by .ic as above.


Comparator node in the whole-circuit decks
------------------------------------------

Whole-circuit transients stop now and then with "timestep too small" at the comparator's node o3, the high-impedance node of its third stage that the output inverters and the hysteresis switches feed back on: the supply ramp of bias_start at ff in the local `signoff run` on commit b132253, and the osc deck at tt at 23.9 us in `.ci/run` on a clean clone of commit 0a9a59c, where the PTAT cell's start-up, and so the moment of the first events, had changed. osc at tt ran through before that change. The rows that osc judges at tt are listed as open with that reason. The comparator's regenerative third stage is the next block to examine; no convergence option was added. In `.ci/run` on a clean clone of commit 50116f1, with the new PTAT cell, osc ran through at tt (1.0405 MHz) and ff and no deck stopped at o3; the comparator was not changed, so the stop may come back with other event timing.
