Design failures
===============

Every figure names the run that showed it. Runs named `signoff sim` were made with `signoff sim signoff/lasosc.toml BENCH --corner CORNER` on the tree of the same day. Block decks, block transients and test decks are runs outside the benches.

Current generator
-----------------

Mirror loop margin of the first cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mirror loop had 55.7 degrees of phase margin at ss, -20 C, 1.08 V (`signoff sim` of stability). Its dominant pole is the gate capacitance on gp, and with 19 pF there the unity-gain frequency sat too close to the diode loop, which peaks near 60 kHz. The capacitor on gp was raised to 30 pF, which gave 63.7 degrees at the same corner. The rebuilt loops no longer have this capacitor (see the gate leakage on gp below).

Diode loop reading and limit cycle at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff, 85 C, 1.32 V the first cut's diode loop read a return ratio of -74 at DC with the mirror loop closed, so a Bode reading could not judge it. A wrong operating point was suspected first, and the stability bench now takes its operating point from the end of a start-up transient, but the reading stayed. The bench was changed to leave that figure unprinted with a message and to go on, because the diode loop's row was then judged at ss only. At ff the mirror loop read 86.5 degrees, the PTAT loops 69.6 and 72.1 degrees and the v_hi loop 62.2 and 65.6 degrees (`signoff sim` of stability at ff).

Three of 40 mismatch samples at ff did not settle. Sample 12 still swung by 6 % of I_dis between 350 and 400 us, so the current generator had a limit cycle there, which agrees with the diode loop's reading. The mismatch bench reports such samples as failed runs, and code_margin had no value at ff until the current generator was stable there. Its cause, a DC sign that reversed at 85 C while the mirror amplifier sensed d3 against d1, is case 18 of the design review. This is open.

M3 margin and loop sign
~~~~~~~~~~~~~~~~~~~~~~~

M3's gate sits V_R1 above g1, and with its drain held equal to g1 M3 had little margin over V_DSsat at ff, 85 C. Both amplifiers therefore sense a tap three quarters up R1, so that d1 and d3 sit about 86 mV above g1 and M1 and M3 keep equal drain voltages. The mirror amplifier compares d3 with the tap and the diode amplifier drives g1. Both loops then have a fixed sign, with return ratios of 1289 (mirror) and 804 (diode) at 10 Hz at ss, -20 C, 1.08 V (`signoff sim` of stability on the merged cells).

Gate leakage on gp
~~~~~~~~~~~~~~~~~~

The 30 pF lv-PMOS capacitor on gp leaked about 13 nA of gate current at typical. ota_mirror had to supply it, and it appeared as 30 mV between d3 and d1. The capacitor is gone. The diode loop is compensated by 4.5 pF of MIM on d1, and the mirror loop by 5.6 pF of MIM from gp to d3 with 52 kohm in series, which moves the Miller zero into the left half-plane.

Dead-zone diode pairs
~~~~~~~~~~~~~~~~~~~~~

Diode pairs between the sense tap and d1 and d3 were added to hold the drains near the tap during start-up. They conduct only beyond a threshold, so they are dead-zone paths inside both loops. With and without them the discharge current settled in 31.7 us after enable at typical (`signoff sim` of bias_start), so they were removed.

Transconductance of the mirror amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A degenerated mirror amplifier of 2 uS settled in 18 us, because M3 sits near the edge of saturation and d3 has little gain at low current. The amplifier's transconductance was raised to about 14 to 18 uS, and the loop is compensated by the Miller capacitor above.

Settling tail from M3's gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Driving g1 leaves a tail with a time constant of about 1.5 to 1.9 us. M3's gate is charged from I_src through R1, and g1's motion drags V_R1, so the time constant is about (1 + Vov1/V_R1)·R1·C_g3. Halving R1, with I_R1 at 1 uA, halves it.

- Driving the middle of R1 rang.
- Compensation at M3's inner node was unstable.
- A larger gp capacitor was slower.

Wrong operating point at code 127
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 85 C, 1.08 V, code 127 the loops latched at a wrong operating point with I_dis at 4.65 uA, because the sense tap lifts the mirror amplifier's input common mode to its upper limit. The amplifier's PMOS load was widened to 4/4 um.

Power-down current of the diode amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Pulling d1 to vdd in power-down drew 72 uA through the diode amplifier's input pair into its output pull-down. The pull-up was removed.

Kick threshold at ff
~~~~~~~~~~~~~~~~~~~~

The kick comparator's threshold drifted at ff, because a 0.5 um wide copy of a 2 um I_Z diode carried 34 % of I_Z instead of 25 %. The kick then fought the loops in a limit cycle. The kick comparator, the bias_good comparator and the I_Z diode now use equal 0.5/4 um units.

bias_good pulse at re-enable
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Comparator levels left over from before power-down made bias_good pulse at a re-enable. Pull-downs make both comparisons read false in power-down.

No start on a supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~

On a 20 us supply ramp with en tied high the current generator did not start (`signoff sim` of bias_start at typical). Its discharge current crept to 0.35 uA by 49 us, so the copy of I_dis stayed below half of I_Z, bias_good stayed low and the oscillator stayed in reset. The kick on gp was released when g1 passed about 0.2 V, but the PTAT sink and the diode loop hold g1 near 0.28 V while the core current is still near zero. The kick now runs while a copy of I_dis is below a quarter of I_Z, gated with the inverted enable, and the oscillator starts from the ramp at typical and at ss, -20 C, 1.08 V. The old g1 inverter drew 235 nA while running, because its PMOS saw a 0.73 V gate drive, and it was removed.

Kick reference at ff
~~~~~~~~~~~~~~~~~~~~

The first reference of the kick's current comparison had another length than the I_Z diode. At ff, 85 C, DIBL raised its current by 35 %, the threshold rose above the operating current, and the kick held gp as a regulator while cgen drew 24 uA. The reference now has the diode's length.

Slew boost on gp
~~~~~~~~~~~~~~~~

A slew boost that pulled gp down while d3 was far below d1 drove I_dis to 2.35 uA. During start-up d1 sits above g1 while the diode loop lags, so d3 below d1 does not mean that the current is low. The boost was dropped.

Settling of the current generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the first cut I_dis needed 30 to 49 us to come within 1 % of its final value after enable or after a supply ramp (`signoff sim` of bias_start at typical and at ss, -20 C, 1.08 V). Three causes were found. d3 has about 70 times the gain of gp, so ota_mirror leaves its linear range for gp errors above about 1 mV, and d3 cannot fall more than about 0.2 V below d1 before the top M3 device enters triode, which caps the amplifier's correcting current near 0.15 uA. The two loops share a slow, underdamped mode with a period near 20 us. The gate leakage on gp (above) appears as an offset between d3 and d1. Attempts against it:

- Degenerating both amplifiers' input pairs widened their linear range but did not shorten the tail.
- Larger and smaller gp capacitance, a Miller capacitor from gp to d3, faster amplifier tails and a diode-mode start-up (the first attempt) did not shorten it either, nor did the current-sensing kick with the degenerated pairs (the second).
- Two dead-zone boost pairs in ota_mirror, which sank from or sourced into gp only while d3 was far from d1, were the third attempt. With them the diode loop's Miller capacitor went from 5.4 pF to 2.6 pF and the capacitor on gp from 30 pF to about 25 pF, and the boost devices were 4 um2 because a 128 um2 device cost 17 degrees of mirror margin through its gate load. I_dis then settled in 15.6 us after enable at typical, 8.9 us at ss and 24.4 us at ff (local `signoff run` on commit 95fd25f), limited at typical by the PTAT cell's own dip of I_R1 to 0.25 uA at 4 us. The rebuilt loops have no boost.

With the first PTAT cell the rebuilt current generator settled in 10 to 11.5 us after enable and 7 to 11 us after a ramp (`signoff sim` of bias_start on the branch before the merge, and block transients). With the matched PTAT cell it settled in 28.5 to 43.3 us after enable, because it cannot be faster than the PTAT cell that feeds it.

After the PTAT speed-up it settles in 11.7 to 17.9 us (`.ci/run` on a clean clone of commit 50116f1). In block transients of the bias blocks its discharge current overshoots by about 26 % some 7 us after enable. g1 and g3, with M1's and M3's gates and the sense capacitor, charge from I_src for about 4 us while the diode amplifier pulls g1 the wrong way, and gp then overshoots. Biasing the amplifiers from an ideal source at enable changed nothing, so the cause is in the current generator's own start-up. A kick threshold of five eighths of I_Z left the kick half on and the loops at a wrong operating point with I_dis at 2.84 uA, and was not kept.

At ss, -20 C, 1.08 V (block transients of the bias blocks, code 64, with gmin = gshunt = 5e-13 or with rshunt = 1e12 and gmin = 1e-12) the current generator starts only when its amplifiers' bias, a copy from gz, arrives at 4 to 5 us. Until then g1 and g3 float up on I_src. The diode amplifier then pulls g1 down to 0.15 V, and I_dis overshoots by 24 % at 12 us and settles at 18.3 us. At tt (13.7 us) and ff (12.4 us) the PTAT cell settles by about 7 us, and the current generator's own overshoot of about 30 % at 7 to 8 us sets the time. start_cgen stays open.

Overshoot of the current generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The diode amplifier lifted g1 faster than g3 could follow through R1, so V_R1 collapsed while the gates charged and I_dis then overshot by 26 to 28 %. A 4 pF MIM capacitor across R1 (xcx) carries g3 up with g1. It cost mirror-loop margin (59.4 degrees at tt), so the Miller capacitor of the mirror loop went from 5.6 to 2.8 pF with its nulling resistor from 52 to 104 kohm, and ota_mirror's degeneration from 69 to 200 kohm to keep its crossing near 200 kHz. The smaller Miller capacitor lets ota_mirror slew gp about twice as fast. On a supply ramp d3 sits near 1 V and ota_mirror fought the kick in a relaxation cycle for about 8 us at tt, so three short NMOS in series (xkd3a to xkd3c) pull d3 low while the kick runs. A single device, or a longer one, leaked 2 to 3 nA into d3 at ff, 85 C and moved I_dis by 0.3 %. The node sc, which floated in power-down, is now held.

In bias_start with the PTAT cell of commit dbe9403, I_dis no longer overshoots, and it settles in 11.97 and 11.59 us at tt, 13.95 and 12.19 us at ss and 10.36 and 8.97 us at ff after an enable step and a supply ramp. The mirror and diode loops keep 79.9 to 94.5 degrees at every corner. The rest of the time is the PTAT cell's own overshoot of I_src until about 6 us after enable, which I_dis follows, and the core's slow mode, in which g3 charges only through R1 with a time constant of about 1.6 us. start_cgen stays open. These were tried and not kept:

- A kick released at three eighths of I_Z settled within 10 us at tt after a late enable, but on the ramp it left the kick on with the loops in a limit cycle. At four eighths the loops latched at 2.24 uA with d3 near 1 V, and at two eighths the ramp took 20.0 us.
- Doubling ota_mirror's tails cost 3.7 uA and gained nothing (18.0 us on the ramp).
- Followers from vdd into g1 and g3 during the kick gained little (12.1 against 12.9 us) and would leak into bias nodes.
- The sense capacitor moved to g3, a stronger gp kick alone, and more mirror transconductance (104 kohm of degeneration) gave no gain, and the Miller capacitor halved on its own made it slower (17 us).
- 8 pF across R1 brought the ramp to 7.4 us but slowed the enable step from 12.4 to 14.1 us.

With the VBE/R amplifier's faster tail (see "Slew of gz after the kick"), I_dis settles in 10.58 and 9.60 us at tt, 12.57 and 11.28 us at ss and 9.39 and 8.42 us at ff (`.ci/run` on a clean clone of commit 5f3d402). In block transients at ss, -20 C, 1.08 V, gz and v_hi are final about 9 us after enable, and then g1 and g3 rise together, by about 0.14 V, for another 6 us. That is the core's slow mode, which no change of the kick or the loops above has shortened. start_cgen stays open.

bias_good before the bias is final
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

bias_good was a copy of I_dis against an eighth of I_Z (cur_ok) and a latch that v_hi leading v_lo by about 25 mV set and that en low or loss of cur_ok cleared. Neither test said that the bias was final. On bias_start's 20 us supply ramp at tt, cur_ok read true at 10 us with both currents near zero, and bias_good rose and fell five times before the bias ran. At 18.18 us it released the sequencer with v_hi 100 mV below the divider's top and 75 mV above v_lo. v_hi then fell below v_lo, the oscillator ran at about 74 MHz, and the wake gate passed seven clk pulses 13.6 ns apart before ready fell again; the clock started properly at 29.6 us. The same release on a small lead of v_hi passed pairs 30.3 % off after an enable step at ss, -20 C, 1.32 V, and 6.0 % off on the 100 us ramp of slow_ramp_wake (bias_start's decks with the nodes saved, runs outside the benches on commit e56c765). bias_start now judges every period that the gate passes against the mean of the run's last 10 us, in its enable step and ramp at every corner and in an enable step at 1.32 V at the slow corner (row wake_pairs_start).

The plan's test, v_hi within 10 mV of the divider's top with the current test, was not kept, because the bias blocks come near their final values too late for the wake gate to open within wake_after_start's 15 us once bias_good waits for them. In transients of the bias blocks in the reset state at code 64, v_hi first holds within 10 mV of the top for 0.5 us at 8.6 us after enable at tt and 10.3 us at ss, 1.08 V. I_Z falls to 58 % (ss) and 65 % (tt) of its final value after the gz kick lets go and comes back at about 10 % a microsecond, as the VBE/R amplifier's tail slews gz, and v_hi trails the rising top by 25 to 50 mV. The wake gate's 16 half-periods take another 8.3 us at ss, so ready would rise 16.9 us (tt) and 18.6 us (ss) after enable, estimated by integrating the frequency that I_dis and the swing imply. The 11.9 and 14.1 us of the old test met the row only because bias_good released while I_dis and the swing were both partial. Trials of a test that waits for the bias, none kept:

1. The plan's test in transistors: a window of two comparators on v_hi and the divider's top with a 4:3 input ratio, held through a 1 us filter, and the current test raised to one and a half I_Z until bias_good rises. In bias-block transients bias_good rose 7.3 to 10.5 us after enable, for an estimated ready at 15.7 us (tt), 17.3 us (ss), 16.7 us (ff, 1.32 V) and 18.7 us (ss, 1.32 V). In the whole circuit the same cells gave ready 17.25 us after enable at ss, 1.08 V, with the worst passed pair at 0.06 %, and on the 20 us ramp at tt one clean release and ready 11.74 us after the supply passed 1.069 V, with the worst pair at 0.06 % (bias_start's decks, runs outside the benches). The window's comparators have too little gain to resolve 10 mV, and the flag rose with v_hi 29 mV below the top.
2. Faster bias nodes under the same test: the v_hi buffer's tail and the VBE/R amplifier's tail each tripled, with the latter's degeneration raised to about 370 kohm, for about 2.5 uA more supply. v_hi then reaches the top 4 us after enable at ss but trails it again by up to 32 mV while I_Z recovers, I_dis is at 27 % 6 us after enable, and the estimated ready is 16.0 us (tt) and 16.9 us (ss).
3. A gz kick that lands on a copy of I_P, through a clamp diode of 4.8 times the VBE/R device at twelve times I_P, and a kick comparator with 30 units instead of 20, each in bias-block transients at the three corners. I_Z still overshot, to 140 to 188 % with the clamp and 105 to 121 % with 30 units, then fell to between 45 and 85 %, and came back no faster.
4. A switch that ties the node of gz's compensation capacitor to gz while the kick runs, with the v_hi buffer's tail doubled. Without it the 15 pF capacitor, left behind the 78 kohm zero resistor by the kick's fast edge, discharges into gz once the kick lets go, and that is what drops I_Z to 58 %. With the switch I_Z falls to no less than 88 %, but it overshoots to 134 to 168 % first, I_dis settles no faster (12.8 us at ss in bias-block transients), and the estimated ready is 15.2 us (tt), 15.6 us (ss) and 14.2 us (ff), with I_dis at 45 % when bias_good rises at ss.

The kept fix does not wait for the bias to be final. With the supply at 1.069 V or more, it lets the gate open only on a swing and currents from which the oscillator runs slow rather than fast, so that the 16 half-periods that the gate masks cover the rest of the settling.

- cur_ok is held false while the PTAT cell's gz kick runs (zk high), which ends when twenty DAC units of I_Z exceed one unit of I_P, at 50 to 80 % of the final I_Z. Two currents near zero no longer read as a pass.
- The latch is set by v_hi leading the divider's midpoint (v_mid) by the same built-in 25 mV, instead of v_lo. After a flicker of cur_ok it sets again only on a swing above about two thirds of the divider's present swing.
- The switch of trial 4 stays, as a PMOS of 0.5/2 um. Without a switch, a bias-block transient at ss, 1.32 V released with I_Z at 44 % and the estimated pairs 28 % off. With 1/0.5 um the kick drove I_Z to three times its final value and ready came 14.88 us after enable at ss, 1.08 V, against 14.43 us with 0.5/2 um, 14.49 us with 0.3/4 um and 14.59 us with 0.5/1 um (whole circuit, bias_start's deck).
- The v_hi buffer's tail is doubled, to 2 uA, with 187 kohm of degeneration a side that keeps its transconductance, so v_hi slews at about 0.9 V/us. With the old tail ready came 15.31 us after enable at ss, 1.08 V (`signoff sim` of bias_start). Its mirror loads are 8/4 um, at the pass device's current density (Offset of the v_hi buffer after its tail doubled).

The clean-clone .ci/run on commit 264d590 gives the worst pair that the wake gate passes as 0.058 % (enable step) and 0.094 % (20 us ramp) at tt, 0.018 % and 0.087 % at ss with 0.066 % after an enable step at 1.32 V, and 0.036 % and 0.061 % at ff. ready rises 13.20 and 12.06 us after the start at tt, 14.35 and 13.22 us at ss, and 12.80 and -2.70 us at ff, where -2.70 us is the edge of a pulse of ready with the supply at 0.89 V, below the range (the README's paragraph on bias_good gives the pulse and the rise that stays); at tt and ss ready rises once on the ramp (the ramps' raw files of `.ci/run` on a clean clone of commit fa2f42f, whose cells are those of 264d590). The pairs above are those passed with the supply at 1.069 V or more. bias_start's deck of the run on 264d590 with a 1 us ramp instead (runs outside the benches) passes pairs 0.093 % off at tt with ready 15.67 us after the supply passes 1.069 V, and 0.087 % off at ss, 1.08 V with ready at 17.67 us: within the specification's 20 us, past the project's 15 us, which bias_start does not judge on this ramp. On the 100 us ramp of slow_ramp_wake (ss, -20 C, to 1.08 V, run to 130 us, the same deck) ready still rises at about 1.00 V, 6.8 us before the supply reaches 1.069 V, and the gate passes pairs 6.18 % off, because every test of bias_good is a ratio; that case stays on the pending list.

In 40 mismatch samples of the bias blocks from an enable step at ss, -20 C, 1.08 V (seeds 1 to 40, runs outside the benches on the cells of commit 264d590), ngspice flipped bias_good's latch with no input in seeds 20 and 32 at the deck's own time steps, and bias_good pulsed high for 6.3 and 10.8 ns with v_hi 400 mV below v_mid; in seed 15 it pulsed for 14 ns with v_hi 36 mV above v_mid. The same three decks with time steps of 2 ns or less have one clean rise each, as seed 12 had on commit 6149631. In the whole circuit such a pulse would release the sequencer's reset for some ns, and its fall clears the wake gate's count again, as any fall of bias_good does. No simulator option was changed for it.

Low level of the midpoint comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With its inputs at the divider's midpoint, the five-transistor comparator of bias_good's voltage test has a low output level equal to its tail node, about 0.5 V at ff, 85 C, 1.08 V. The following inverter read that as high, and bias_good rose with v_hi 90 mV below v_mid (bias-block transient). The inverter's NMOS is now a 60 nA copy of the comparator's bias, so that its PMOS alone decides.

Offset of the v_hi buffer after its tail doubled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With its tail doubled to 2 uA, the v_hi buffer's 2/2 um mirror loads ran at 1 uA per square against the pass device's 0.5. The buffer's systematic offset (v_hi less i_th) went from -2.63 to +0.91 mV at tt, 27 C, 1.2 V, and its drift to 85 C, 1.08 V, where the pass device has about 0.3 V of headroom, turned from -3.46 to +1.80 mV, so that the swing there grew by 1.4 % where it had shrunk by 1.4 % (transients of the bias blocks to 40 us at code 64 on commits 013c007 and 6149631, outside the benches). f at code 64 fell from 1.0031 to 0.98485 MHz at tt (osc), and the clean-clone .ci/run on commit c3122fb ended SIGNOFF FAIL on trimmed_pvt: 3.26, 4.23 and 1.97 % at tt, ss and ff against 4 %, met before at 1.53, 1.69 and 1.61 %, the worst points at 85 C, 1.08 V.

Loads of 4/2 um restored the density and the drift (-2.46 mV at 27 C, 1.2 V and -4.23 mV at 85 C, 1.08 V), and trimmed_pvt came back to 1.66, 1.77 and 1.61 % (.ci/run on a clean clone of commit 33ff6bd). That run's code_margin samples spread over 29.8 to 81.5 codes, against 35.8 to 62.2 at tt before: at twice the current the loads' transconductance is about 3.5 times the degenerated input pair's, so their threshold mismatch reaches the input nearly twice as strongly. `python3 -m benches.budget --samples 12` at tt (outside CI) gave the sigma of f for the swing group and for all devices as 1.88 and 2.43 % on commit 013c007 and 2.46 and 3.51 % with the 4/2 um loads. Loads of 8/4 um keep the density with four times the area and give 1.67 and 2.82 % (root sum of squares 2.74 %, against 2.89 % on commit 013c007), with the offset at -2.22 mV at 27 C, 1.2 V and -3.94 mV at 85 C, 1.08 V, and pm_vhi 65.8 to 75.5 degrees (`signoff sim` of stability at each corner on commit 264d590). The clean-clone .ci/run on commit 264d590 gives trimmed_pvt 1.56, 1.93 and 1.31 % at tt, ss and ff, code_margin's samples 34.2 to 74.8 codes, and f at code 64 of 1.0003 MHz at tt.

High-threshold buffer
---------------------

Phase margin of the v_hi buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The v_hi buffer had 51 to 52 degrees of phase margin at typical, with and without a reference capacitor on its output. The output pole, set by the pass device's transconductance against the 19 pF reservoir, sat too close to the Miller-split crossing. The standing sink was doubled to 8 uA and the Miller capacitor raised from 5 pF to 6.5 pF. The margin became 63 to 67 degrees at typical and 65 to 68 degrees at ss, -20 C, 1.08 V.

Loop cut at the pass device
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first loop-gain bench cut this loop at the pass device's gate and read a Bode phase of 412 degrees. With the pass stage opened, the Miller capacitor closes a positive local loop through the amplifier, so the opened loop has a right-half-plane pole. The bench now cuts the loop at the amplifier's input gate, which carries no current and leaves the local loop closed.

Slew of the v_hi buffer
~~~~~~~~~~~~~~~~~~~~~~~

In `make sim` at typical v_hi climbed at about 0.11 V/us from 5 to 12 us after enable, slew-limited by the buffer's 1 uA tail into its 6.5 pF Miller capacitor, so the first events came at 10.7 us. The input pair is now degenerated by 150 kohm a side, which cuts its transconductance to about a third, and the Miller capacitor is 2.2 pF. v_hi slews at about 0.43 V/us in a block deck, and the loop keeps 66.8 to 75.9 degrees at every corner with and without a reference capacitor.

PTAT cell
---------

Curvature of ΔVBE
~~~~~~~~~~~~~~~~~

The kit's npn13G2 model carries a temperature coefficient on its emission coefficient, so the difference of the two base-emitter voltages is not purely PTAT. A straight-line fit from -20 to 85 C had an intercept of -4.7 % of V_R1. A constant current of 24 nA, of the I_Z kind, is added to I_R1 and brings the intercept to -0.01 %.

Output resistance of long NMOS copies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first cut, lv NMOS copies of 8 um length changed their current by 11 % between 0.25 V and 0.55 V of drain voltage, and this drifted by 2 % over temperature. The I_R1 sink, the PTAT sink of the I_Z branch and the constant current are cascoded from a stacked diode.

In the matched rebuild, a 72 um long device gained about 1.1 % of current per 100 mV of drain voltage, which left +2.3 % on the I_P copy into the VBE/R branch. The value of R_Z absorbs it, because there is no headroom for a cascode at 1.08 V.

Start-up sense pull-up
~~~~~~~~~~~~~~~~~~~~~~

The first start-up sense node was pulled up too hard, so the kick stayed on at about 20 nA and offset the amplifier by 11 mV. The pull-up is now gated and draws about 15 nA.

DAC gate load on the copy diode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 17 nA diode driving 7 pF of DAC gates made I_R1 settle in 10.8 us after enable. The DAC units were made smaller, and the sink and source DACs have separate diodes.

Power-down operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~

With no current in the bipolar transistors the power-down operating point did not converge at ss, -20 C. NMOS clamps hold both emitter nodes at vss in power-down. The power-down current is 1.3 nA at typical and 54 nA at ff, 85 C, 1.32 V, where 36 nA is the off-leakage of the trim inverters. A trickle of about 0.1 uA per branch was tried first and left 0.25 to 0.53 uA in power-down.

Clamp leakage
~~~~~~~~~~~~~

Clamps of 0.5 by 2 um raised V_R1 by 1.1 % at ff, 85 C, because long lv NMOS devices leak more than minimum-length ones there. Clamp gates of 1 um2 also drew about 4.6 nA each from the enable inverter at ff, 85 C, 1.32 V. The clamps are now 0.15 by 0.13 um.

VBE/R loop margin
~~~~~~~~~~~~~~~~~

The VBE/R loop had 58 to 60 degrees of phase margin. The Miller capacitor was raised from 0.7 pF to 1.5 pF, which gives 69 to 73 degrees at the three corners. A resistor of 57 to 224 kohm in series with the capacitor did not help.

Copy geometry
~~~~~~~~~~~~~

In block decks of the matched rebuild at the three corners, NMOS copies of another width or length than their diode did not track. A 5.6 um wide copy of a 2.8 um diode gave +15 %, and sink copies at half the length lost 24 % at ss, -20 C. Every NMOS copy now has the geometry of its diode.

Leakage into the amplifier offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Leakage at ff, 85 C gave up to 2.7 mV of amplifier offset in the matched rebuild. The kick sink leaked 5.8 nA, the power-down switch on gp 1.4 nA and a minimum-length start-up switch about 1 nA. Two devices in series and lengths of 0.5 to 1 um brought the offset to 0.03 mV there.

Mirror pole of the amplifier loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Degenerated amplifier loads of 72 to 98 um2 put a mirror pole near 140 kHz, and the PTAT loop had 55 degrees. The loads are now units of the same kind as the core sources.

Capacitor on va
~~~~~~~~~~~~~~~

A capacitor on va that matched the time constants of va and vb doubled the PTAT loop's bandwidth, but the core stalled at start-up at tt and at ss, -20 C. vb charged faster, the amplifier turned gp off and va was stranded. The capacitor was removed.

DAC bits as series stacks
~~~~~~~~~~~~~~~~~~~~~~~~~

Trim DAC bits built as series stacks settled over more than 100 us through their inner nodes at about 1 nA, and every mismatch sample failed on a discharge current still moving. Single long devices replaced them. Their lengths were corrected, because a very long device carries less than 1/L of a unit.

NMOS kick switches
~~~~~~~~~~~~~~~~~~

NMOS kick switches on gp and gz did not conduct with their sources above about 0.9 V. They are PMOS.

Slow start-up of the matched cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The matched cell settled too slowly. In block transients at the three corners its source current came within 1 % of its final value 21 to 30 us after enable and 18 to 27 us after a supply ramp, and I_th in 28 to 43 us. In `signoff sim` of bias_start on the merged cells the cell's output settled in 13.9 us at tt, 39.9 us at ss and 21.3 us at ff after enable. The first cut, with one npn13G2 against eight, had settled in 7 to 8 us.

The causes found are these. The amplifiers' load nodes start at vdd and only half a tail pulls them down. The kick on gz is released at about half of I_Z, after which gz slews at about 10 mV/us. The NMOS diode pnf carried about 1700 um2 of gate fed by one unit current, a time constant of about 3 us. The kick drives I_P to 1.7 to 2.3 times its final value, which pins vz low through the I_P copy. In osc at typical the v_hi buffer stayed off until about 11 us after enable and the swing reached its final value near 25 us, because I_th and the buffer's bias are copies from gz, whose branch starts last.

These attempts were made in block transients at typical and not kept:

- A capacitor on va stalled the core (above).
- A smaller capacitor on gp and two to four times the VBE amplifier's tail brought the loops' crossings to 50 to 230 kHz, but the settling stayed at 20 to 35 us, and above about 90 kHz the VBE loop's margin fell to 25 to 56 degrees, probably through the pole at vz (R_Z is 2.16 Mohm).
- A series resistor on the gz capacitor and a Miller capacitor from gz to vz did not restore that margin.
- Switching x1 onto gp during the kick cut the PTAT loop's margin to 44 degrees, and it was slower here and again during the speed-up below.
- Kick sinks on x1 and x2 made the settling worse (29 to 39 us).
- Four feeders for pnf gave no gain.

PTAT cell, speed-up
~~~~~~~~~~~~~~~~~~~

The cell was then rebuilt for speed in block transients of the cell alone at the three corners (enable step at 1 us, outputs into fixed voltages, I_src and I_th judged at 1 %), with the PTAT and VBE/R loops measured by Middlebrook's method on the same decks. Before the changes I_src settled in 13.5, 39.3 and 21.1 us and I_th in 26.8, 42.5 and 25.5 us at tt, ss and ff. The changes were made in this order.

1. The bias diode pnf was cut to one small device (1/10 um), and the matched copies (the I_P copy at vz and the four sink units) moved to a second diode pnm of 32 um2 units degenerated by 180 mV of rppd. pnf's time constant fell from about 3 us to about 0.1 us. The VBE/R loop then oscillated at about 0.9 MHz, because the gz kick's comparator, whose I_P copy had grown with the new diode, did not let go.
2. The gz kick's comparison was rebuilt from unit devices, DAC units of I_Z against copies of I_P. Twenty DAC units against one diode unit let go at 63 to 80 % of I_Z. A copy of another width or length than its diode had moved by 20 % over the corners, and a stack of nine diode units in series tracked, but its inner nodes held the comparator's node low for microseconds and gz overshot to 1.8 times I_Z.
3. With pnf fast the PTAT loop rang. A block transient with gz held by a source showed that the loop itself overshot by 27 %, because the 6.6x76 um amplifier pair in moderate inversion put 3.6 pF on vb, beside 2.8 pF of substrate capacitance of the 128 npn13G2. A 28x14.3 um pair (400 um2) in weak inversion carries 0.7 pF, and the loop alone then settled in 3.9 us at tt. At ss, -20 C its drain was left 75 mV and the loop's return ratio fell to 1.3. PMOS units of 20/2 um instead of 10/4 um lift gp by about 45 mV, and the return ratio came back to 7 at ss.
4. A four-unit tail against loads of two units a side doubled the amplifier's transconductance, and 1.3 pF of MIM on gp keeps 61 to 67 degrees at 100 to 116 kHz. A tail larger than the loads, tried first, latched the loop at 2.3 uA of I_src. The tail was later cut to three units (see "Two operating points of the PTAT cell from the DC solver").
5. The VBE/R loop's crossing was limited by the pole at vz. A 78 kohm resistor in series with the 15 pF on gz puts a zero near that pole, and the VBE amplifier's tail was doubled for twice the slew on gz, which gives 63 degrees at 128 kHz at tt. With the gz kick on gz, its current through that resistor kicked gz back up as the kick let go. With the kick on the capacitor's side of the resistor gz overshot, so the kick stays on gz.
6. At ff the gz comparator settled balanced, at a high-gain point, and the stability bench read a return ratio of -72 for the VBE/R loop. A hysteresis branch of five DAC units holds the comparator's node at vdd once the kick lets go. The branch is a copy from gz, so it carries no current before I_Z flows. A plain pull-up there powered up in the released state on a 20 us supply ramp and held the kick off.
7. A PMOS precharge of va (and of vb through the va-vb switch) during the kick removed the 4 us in which the npn13G2 started from zero current. With it, the kick's comparator, whose pull-up was gated by va, stalled half-way on a supply ramp at ss and the core started only after 33 us. The pull-up is now three long PMOS with their gates at vss, about 0.3 of I_P at each corner.

Not kept:

- Three or four PTAT units in the kick's diode gave no gain.
- A stronger or a longer va-vb switch gave no gain.
- A slower inverter on the kick's own gate signal made tt slower by 2 us.

In `.ci/run` on a clean clone of commit 50116f1 the cell's output settled in 7.1 and 7.2 us at tt, 12.6 and 10.3 us at ss and 6.9 and 2.5 us at ff (enable step and supply ramp). The stability bench gave the PTAT loop 64.1, 67.9 and 61.9 degrees and the VBE/R loop 65.0, 64.5 and 65.6 degrees at tt, ss and ff, with return ratios at 10 Hz of 9.9, 7.0 and 11.4 (PTAT) and 411, 492 and 491 (VBE/R). The supply current at tt was 43.6 uA in that run's osc (42.7 uA before). start_ptat still misses at ss, where the slowest part is the PTAT loop's recovery from the kick with a return ratio of 7.

Start-up at ss
~~~~~~~~~~~~~~

In block transients of the bias blocks at ss, -20 C, 1.08 V (enable step, code 64, with gmin = gshunt = 5e-13 or with rshunt = 1e12 and gmin = 1e-12), I_src reaches 1.24 times its final value at 4 us and is back within 3 % at 7 us. It then wanders, to 0.978 at 8 us and 1.011 at 12 to 14 us, and settles near 13 us. The wander follows gz, which falls from 0.538 to 0.515 V between 8 and 14 us. At code 64 the DAC on gz carries about 16 % of I_src, so 21 mV on gz at gm/ID 10 is about 3 % of I_src, and I_th, two units from gz, is 23 % low at 8 us. The slow part is therefore the VBE/R loop following the PTAT loop's recovery through the I_P copy at vz, not the kick. start_ptat at ss stays open. Two changes were tried in the same deck and not kept:

- A third PTAT unit in the kick's diode lowered the peak from 1.24 to 1.10 times, but I_src stayed 6 to 10 % high from 4 to 7 us and settled at 12.8 us.
- The MIM capacitor on gp cut from 30x30 to 20x20 um moved the peak earlier (1.18 at 3 us), and I_src settled at 13.1 us.

Leakage range of the core
~~~~~~~~~~~~~~~~~~~~~~~~~

With 16 npn13G2 instances against 128 and I_P near 0.22 uA, each N-side instance carried 1.7 nA. The bench leak (bias blocks at code 64 with rshunt at 1e12 and then 1e11, through the frequency equation) moved f by 2.91 % at tt, 4.57 % at ss and 1.62 % at ff, run outside signoff with the configuration's models and gmin at ngspice's default. In bias-block decks at tt, I_dis moved by 3.99 %, I_src by 1.86 % and i_th by 0.96 %. With the npn current doubled these became 2.07, 0.97 and 0.50 %, so the sensitivity scales with 1/I, and what does not halve is about 0.14 % of I_dis. The same 10 pA/V put on five nodes of each N-side instance at vb, with rshunt left at 1e12, reproduced the whole shift, so the leak sits on the internal VBIC nodes of the N side. i_th moved only through the I_P copy at vz.

The core is now 32 instances of Nx = 1 on va against 32 of Nx = 8 on vb, each side fed by four degenerated PTAT units, with R_P at about 57 kohm. Every instance carries the same current on both sides, so the internal leaks largely cancel in the difference of the base-emitter voltages. The N-side instances carry 27.5 nA at tt, 20.8 nA at ss, -20 C and 36.9 nA at ff, and sigma of delta-VBE from the instances is 2.6 mV x sqrt(2/32), 2.4 % of f. The bench leak now gives 0.119 % at tt, 0.194 % at ss and 0.062 % at ff (outside signoff on the rebuilt cell), and the constant taken out of the PTAT units (xx0, xxs) is repeated four times. The cell's supply rose from 8.9 to 11.5 uA at tt, and the chip's to 44.85 uA (`signoff sim` of osc at tt).

PTAT amplifier gain
~~~~~~~~~~~~~~~~~~~

The five-transistor PTAT amplifier had a DC return ratio of 10 at tt and 7 at ss, because its output-side input device had about 76 mV of V_DS at ss, -20 C, 1.08 V. It is now an NMOS-input folded cascode: the 400 um2 pair on a five-unit tail, degenerated PMOS folding sources biased from a matched diode, PMOS cascodes with their bulk on their source, and a self-biased NMOS cascode mirror with degeneration. The tail is biased from the folding diode's node. The stability bench gives the PTAT loop a return ratio of 827 (58.4 dB) with 76.5 degrees at 172 kHz at ss, and the cell's own loop-gain decks gave 686 and 177 at tt and ff with 77 degrees, crossing at 185 and 197 kHz, below the plan's 200 kHz. The VBE/R amplifier was kept, with return ratios of 404 to 489. The input offset moved by 0.035 mV from 1.08 to 1.32 V at tt (not measured at the other corners).

These were tried and not kept:

- Resistors at the top of the folding branches, close to the cascodes' 1/gm, took half of the signal current and halved the crossing to about 105 kHz.
- PMOS cascodes with their bulk on vdd left the folding sources 55 to 65 mV of V_SD at ss through the body effect.
- A simple NMOS mirror gave 0.4 mV of systematic offset at tt and 0.7 mV at ff, because its diode sits near 0.44 V while gp sits at 0.83 V.
- A tail biased from pnf came up before the folding bias and held both folding nodes near 0.25 V for about 5 us, and the cell took 15 to 17 us to start.
- Halving the VBE/R loop's capacitor on gz raised its crossing only to 147 to 160 kHz and cut its margin to 49 to 52 degrees.
- A wider gz kick saved about 0.7 us at tt and ff and nothing at ss.

The rebuilt cell settles within 1 % in 5.30 and 2.92 us at tt, 7.66 and 5.11 us at ss and 5.04 and 4.28 us at ff after an enable step and a supply ramp, in the cell's own start-up decks. The kick pulls the folding diode's node down with the core, so that the folding branches start with it. Of 40 mismatch samples of the cell at tt (sigma of I_src 1.37 %, of I_th 0.74 %), seed 26 stopped on "timestep too small" at the cell's enable node at 2.88 us. The pull-down device on the folding node was lengthened to 4 um, and that sample then ran through. The other 39 were not rerun.

Power-down current of the PTAT cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The matched cell drew 10.3 uA in power-down, because the va precharge of the kick stayed on and fed the va clamp. The precharge is now cut by the enable (xkvae). The rebuilt cell draws 6.9 nA at tt, 0.8 nA at ss and 143 nA at ff in power-down. Its power-down operating point converges at every corner with gmin at ngspice's default, by automatic gmin stepping.

Slew of gz after the kick
~~~~~~~~~~~~~~~~~~~~~~~~~

In `.ci/run` on a clean clone of commit b76cf66 the osc deck at ss gave wake_pairs of 15.3 %, where the row had been met (0.14 % on commit 384c8b4). The oscillator started at 7.8 us with the swing at about 40 % and I_dis at about 60 % of their final values, so its first periods were short, the wake gate's 16 events had passed by 13.1 us, and the first pair after ready ran 12 % fast. The bias settled within 1 % only at about 14 us. In block transients of the bias blocks at ss, -20 C, 1.08 V, gz fell at about 6 mV/us from 6 to 14 us after the gz kick had let go at 63 % of I_Z. That is the VBE/R amplifier's tail of 1.2 copies of I_P slewing the 15 pF MIM capacitor and about as much PMOS gate on gz. I_th, the divider's top and v_hi follow gz, and so does the DAC's share of I_src.

The tail is now two copies of I_P, and each input device has 210 kohm of rppd in its source, which takes the transconductance back near that of the 1.2-copy tail. The loop crosses at 90 to 115 kHz with 70.5 to 71.4 degrees and a return ratio of 51.4 to 53.4 dB, and gz slews about 1.7 times faster. bias_good's current test now waits for I_dis above half of I_Z, as the plan has it, with one diode unit of I_Z against a quarter of I_dis instead of two. With both changes the osc deck gave wake_pairs of 0.22 % at ss with ready 14.1 us after enable, and 0.15 % at tt with 44.91 uA of supply, and bias_start at ss gave 14.14 and 12.60 us to ready and 5.99 and 6.31 us for the PTAT cell (decks outside signoff, with the sign-off tool's osc deck and headers). These were tried and not kept:

- A tail of 2.4 copies without degeneration fixed wake_pairs (0.08 % at ss), but the VBE/R loop crossed at 212 kHz with 46 degrees at ss, and ready at ss came 16.1 us after enable, past the project's 15 us.
- The same tail with 180 kohm in each source gave 67 to 69 degrees and wake_pairs of 0.02 to 0.06 %, with ready 14.4 us after enable at ss, but 45.03 uA at tt.

In `.ci/run` on a clean clone of commit 5f3d402 wake_pairs was 0.15, 0.22 and 0.04 % at tt, ss and ff, wake_after_start 14.14 us at most (ss, enable step), and the supply 44.91 uA at tt.

Comparator and multiplexers
---------------------------

Comparator latency
~~~~~~~~~~~~~~~~~~

The comparator has a weakly cross-coupled preamplifier, a mirror stage and a balanced third stage, with its hysteresis made by a current of ib/8 switched onto the preamplifier node that holds the state. Its latency from the crossing to phi, averaged over a pair, is 11.6 ns at typical, 13.0 ns at ss, -20 C, 1.08 V and 14.0 ns at ss, 85 C, 1.08 V, with ideal test capacitors (test decks). The slow corners are still above the 12 ns budget. About 5 to 6 ns of every latency is half the hysteresis divided by the ramp's slope. Earlier designs were slower:

- A comparator whose load latched directly took 40 ns from the input crossing to its output, because the latched side rests near the rail and must slew back with sub-microampere currents.
- A mirror-load first stage with hysteresis fed back from the output took 27 ns, because its high-impedance output also rests near a rail.
- A preamplifier of gain 8, a latch and an output mirror reached 20 to 27 ns with 30.7 fF of input capacitance.

Offset of the third stage
~~~~~~~~~~~~~~~~~~~~~~~~~

Comparing the second stage's high-impedance node directly against an inverter threshold gave 3 to 5 mV of systematic offset, because the mirror devices saw unequal drain voltages. The third stage is a copy of the second stage's diode branch, so it balances where the second stage does.

Hysteresis switch kick
~~~~~~~~~~~~~~~~~~~~~~

NMOS hysteresis switches kicked the preamplifier nodes against the decision at ff, 85 C, and cmp bounced twice per crossing. Each node now has a dummy of the same size driven by the opposite phase. PMOS switches were tried first and lost the hysteresis at ss, -20 C (1.0 mV).

Multiplexer switches
~~~~~~~~~~~~~~~~~~~~

Minimum-size multiplexer switches left the negative input 5 mV off V_lo after 500 ns at ss, because at 0.58 V on a 1.08 V supply both devices of each transmission gate are nearly off. The switches were widened to 1 um (NMOS) and 2 um (PMOS).

Discharge node
--------------

Floating i_dis between phases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The enable step of bias_start at typical stopped at 38 us with "timestep too small" at xdut.i_dis (`signoff sim` of bias_start at tt_27C_1v20 on commit 09bef2f). Between the break on phi and the make on phi_d neither discharge switch is closed, so the drain of the I_dis mirror's output device was left with nothing but junctions, and its current pulled the node towards vss. A dump switch in refcap now draws I_dis from v_hi while neither discharge switch is closed. The same run then went through at typical, and the current in the I_dis mirror's diode over the last 10 us stayed within -0.15 % and +0.7 % of its median, against a dip of 3.5 % before.

Start-up bench judged on the dip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first start-up bench judged the current in the I_dis mirror's diode at every sample. That current dipped by 3.5 % for about 5 ns at every event, while the i_dis node was open between the two switches and the output device's gate-drain charge pulled its gate, so the bench reported the last event before the end of the run whatever the loops did. The bench now judges a running average over 1 us.

Planted fault
-------------

Fault planted in the loops
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first planted fault left out the diode loop's 4.5 pF capacitor. The diode loop then oscillated, the stability bench's settling transients slowed down and the run timed out at 10 minutes at ss, -20 C, and the PTAT loop's operating point, taken from the end of that transient, read no loop. A run that does not finish is no catch, so the planted fault is now a slip that leaves the loops stable. It leaves out the nulling resistor in series with the mirror loop's Miller capacitor. The stability bench was given 20 minutes, because the clean run came close to 10 minutes at ss while other simulations shared the machine.

Sequencer co-simulation
-----------------------

Time reversal in d_cosim
~~~~~~~~~~~~~~~~~~~~~~~~

With a d_cosim delay of 10 ps, ngspice shortened steps to times behind the Icarus time, and the shim printed 72 time-reversal errors in the 41 us osc run at typical. d_cosim cannot take a step back once Icarus has run past it. At 100 ps every output lands inside the delay, and the same run printed no reversal and no warning of an impossible delay.

Path of the sequencer
~~~~~~~~~~~~~~~~~~~~~

signoff replaces $ROOT in decks and in the files that they include, but not in cells listed in the library. The co-simulated sequencer is therefore included by the decks and by the command benches, which fill in the path themselves.

Two d_cosim instances
~~~~~~~~~~~~~~~~~~~~~

Two d_cosim instances of the same sequencer in one ngspice process do not work, because the second instance finds no ports. The start-up bench runs its enable step and its supply ramp as two decks.

Warm starts
-----------

No reset in a warm start
~~~~~~~~~~~~~~~~~~~~~~~~

At time zero d_cosim holds the sequencer's outputs low and sends Icarus's reset values 100 ps later. With en high from the start, bias_good was already high in the operating point, so the sequencer saw no reset, phi stayed low, evt stayed high and the oscillator did not start. The warm start clears bias_good's latch with an initial condition, so that Icarus sees a reset at time zero. The first version also held the nodes of bias_good's latch and gate at their settled values, which kept bias_good high against the cleared latch. Those nodes are left free.

tdelay at release
~~~~~~~~~~~~~~~~~

tdelay's stages still held the operating point's phi low, so its output fell 170 ps after the release and toggled phi at once. Its stages are preset to phi high.

Operating point with the sequencer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the sequencer in the loop the DC solver failed at ss, -20 C, 1.08 V, where the bipolar model's temperature limiting received NaN. The bias nodes are now held, for the operating point only, at the end of a start-up transient of the bias blocks alone. uic was tried first, but the kit's OSDI devices ignore it, and the current generator restarted from zero.

Warm start off its solution
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the local `signoff run` on commit b132253 one warm run of the trim search at ss (code 60, 27 C, 1.2 V) drifted. Its discharge current rose by 5.9 % in 8 us, while every other warm run moved by 0.05 % or less, and the PTAT loop's gp fell by 7 mV from its start, with I_src. The operating point had been computed with the bias nodes held by .ic at the end of the bias blocks' own start-up, and that held state gave a discharge current 4.6 % below the whole circuit's own solution. The PTAT loop, with its low gain and 46 kHz crossing, recovered from it only slowly. Three ways of starting were tried on that deck and on others:

1. With every bias node guided by .nodeset, the deck at ss, code 60 drifted by 0.03 %, but its frequency was 3.5 % above codes 59 and 61 of the same search, so the solver had found another state, and a deck at ss, -20 C, 1.08 V did not finish its operating point in 6 minutes.
2. With the current generator and the thresholds held by .ic and the PTAT cell guided by .nodeset, ss, code 60 gave 1.0000 MHz, between its neighbours, and the decks at -20 C and 85 C ran. In the next `.ci/run` on a clean clone (commit 0a9a59c), though, a warm run of ff's trim search (code 31) drifted by 3.6 %, where holding every node had given 0.01 %.
3. With every bias node held by .ic, as before, the deck at ss, code 60 drifts.

Each way leaves one deck whose PTAT loop starts off its solution, which its low gain and 46 kHz crossing then take tens of microseconds to correct. The cure is in the PTAT cell (more loop gain and a faster VBE/R branch), not in the bench. trimmed_pvt stays open with that reason. The DC solver's part in it is the next section.

Warm operating point at -20 C, 1.08 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In `.ci/run` on a clean clone of commit b76cf66 three warm runs found their operating point only through ngspice's transient operating point, after dynamic gmin, true gmin and source stepping had all failed: pvt at tt, -20 C, 1.08 V (code 63), pvt at ss, -20 C, 1.08 V (code 68) and trimstep's run at ss (code 1). The PTAT cell's rppd resistors reported voltages beyond their model's vmax during the iterations, so the direct Newton iteration ran far from the guide. The benches failed those runs, and trimmed_pvt had no value at tt and ss, nor trim_step at ss. The tt deck fails the same way when rerun alone.

Such a point now runs the whole circuit from an enable step at 1 us to 31 us, and its frequency is taken over the last two pairs, with the discharge current over those pairs held within 0.2 % of the bias blocks' own settled value. The bench log names every point that ran so. At tt, -20 C, 1.08 V, code 63 it gave 0.98555 MHz (the pvt bench's function outside signoff on the working tree before this change was committed). A run from an enable step costs about five times a warm run.

In `.ci/run` on a clean clone of commit 5f3d402, with the VBE/R amplifier's faster tail, more warm operating points failed the same way: every -20 C point of pvt at tt, two at ss, and trimstep's run at ss, code 1. Each ran from an enable step and met the check of its discharge current, and trimmed_pvt was 1.53, 1.69 and 1.61 % at tt, ss and ff.

Warm run too short at a low code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the same run trimstep's warm run at ss, code 2 found only five rising edges of phi in its 6.5 us, because the largest step sits at codes 1 and 2 there, where f is about 0.71 MHz, and a warm run needs six. trimstep now lengthens each of its warm runs by the block DC's ratio of f to code 64, allowing code 64 itself to run 10 % slow, so the run at ss, code 2 lasts 9.5 us. It then gave 0.71063 and 0.71439 MHz at codes 1 and 2, a step of 0.530 % (trimstep outside signoff on the working tree).

Two operating points of the PTAT cell from the DC solver
---------------------------------------------------------

Drifting warm starts and DC steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In `.ci/run` on a clean clone of commit 50116f1 warm starts drifted (pvt at tt, -20 C, code 54 by 5.0 %, at ss, code 31 by 4.4 % and at ff, code 47 by 3.4 %, and trimstep's whole-circuit run at ff, code 0, by 2.5 %), and trimstep's block DC at ff stepped by 3.07 % from code 0 to 1, where every other step was about 0.2 %. In `.ci/run` on a clean clone of commit 384c8b4 warm starts still drifted (pvt at ff, code 63 by 3.3 %, and trimstep at ss, code 1 by 6.0 % and at ff, code 0 by 2.6 %). pvt's warm run at ss, -20 C, 1.08 V (code 68) found no operating point, with convergence trouble first reported at the sequencer's bias_good input, and its warm run at tt, -20 C, 1.2 V (code 62) crawled for more than 36 minutes and then drifted by 5.0 %. That run ended SIGNOFF OPEN after 61 minutes, with other simulations sharing the machine for part of it, and every row with no value on the pending list. trimmed_pvt and trim_step stay open with that reason.

Cause
~~~~~

Each N-side npn13G2 instance carried 1.7 nA, so the conductances inside the device models (VBIC's internal nodes and gmin across each junction) were a share of its current. A conductance of 10 pA/V more on every node moved the bias blocks' I_dis by several percent (Design review, fourth reading, case 22).

It showed through ngspice's source stepping, which ends by setting the diagonal conductance of the matrix to gmin, where the other stepping routines leave it at gshunt (Gillespie's source stepping in ngspice's operating-point code, read in a public copy). Every analysis after a source-stepped operating point in the same run therefore had 1e-11 S from every node to ground, internal device nodes included, which is about 25 pA at each npn13G2's internal nodes and 1 % of I_P. The first point of a sweep then differed from the rest, a warm start that needed source stepping drifted from the state of the bias blocks' own start-up, and holding more nodes by .ic changed which decks drifted. The evidence, from trimstep's block DC deck at ff (codes 0 to 3, rshunt = 1e12, gmin = 1e-11) and from block decks of the cell:

- On commit 50116f1 the first point of a sweep gave gp = 0.8317 V and every point reached by continuation 0.8276 V, with x1, pnm and all the unit sources' nodes shifted together, the start-up nodes (su, zs, the kicks) unchanged and I_src 1.5 % higher. Without the va-vb start-up switch, which carries 3e-17 A in both, the two agreed at 0.8317 V.
- On commit 384c8b4 the first point needed source stepping and gave 0.8376 V, the value at the end of the cell's own start-up transient, and every later point 0.8335 V, with I_src about 1.5 % higher. Sweeping back from a fresh start gave 0.8328, 0.8348 and 0.8707 V at codes 0, 1 and 2, and without the va-vb switch one point sat near the off state at 1.063 V.
- Both states stayed with reltol at 1e-6, abstol at 1e-15 and vntol at 1e-9.
- With the loop opened at gp at code 64 (outputs into fixed voltages), the amplifier's output current falls monotonically through a single zero at 0.677 V at tt, 0.520 V at ss, 0.837 V at ff and 0.6855 V at tt, -20 C, 1.2 V, where the bias blocks alone settle to 0.6858 V. With gp swept by a source from 0.826 to 0.842 V at ff, its current has a single zero at 0.8376 V and is 8.5 nA at 0.8335 V.
- Sources in series with the npn13G2 array's terminals showed the 128 N-side devices taking 302.5 nA in at base and collector and giving 298.5 nA out at the emitter and 0.8 nA to the substrate in the 0.8335 V state, and 0.3 nA missing in the 0.8376 V state, about 25 pA a device through something other than its terminals.
- A transient from a source-stepped operating point left 0.8376 V and settled at 0.8335 V within 5 us. From an enable step, which needs no stepping, it settled at 0.8376 V, and with rshunt at 1e11 at 0.8339 V.

Fix
~~~

The fix is in the circuit. The PTAT cell is rebuilt with every npn13G2 instance at 20 nA or more at ss, -20 C (see "Leakage range of the core"), and the project's row leak_shift checks that f moves by at most 0.5 % at every corner when rshunt goes from 1e12 to 1e11. The rebuilt cell moves f by 0.12 to 0.19 %, and gmin is down from 1e-11 to 2e-12 (see "Stop at the current generator's kick").

Trials
~~~~~~

These were tried on the old cell, and none removed the fault.

- A tail of three units instead of four against loads of two units a side gives the amplifier's common mode a restoring force, which a tail equal to the loads lacks, and it was kept (commit 384c8b4). x1 then sits about 70 mV above gp, a 0.1 % mirror error through the loads' degeneration, and the PTAT loop had 70.5 degrees at 87 kHz at tt in a block run. Rerun warm decks of pvt at ff, code 47 and at ss, code 31 then held within 0.1 %, but pvt at tt, -20 C, 1.2 V, code 54 still drifted by 5.1 %.
- From scratch the DC solver found no operating point of the cell at ss with four tail units, which is how trimstep's block DC failed at ss in the run on 50116f1, and none at any corner with three, so trimstep's block DC starts from the end of the cell's own start-up transient at code 0.
- Holding the PTAT cell's nodes by .ic in warm starts kept three drifting decks of the next clean-clone run within 0.2 %, but the tt, -20 C, 1.2 V deck still drifted by 5.7 % because there the whole circuit moves the cell from the state that the bias blocks alone settled to, and the change was not made then because it would hide the fault in most decks without explaining it.

.. list-table:: Option trials
   :header-rows: 1
   :widths: 22 78

   * - Options
     - Result
   * - rshunt = 1e12, gmin = 1e-12
     - The lingering diagonal fell to 1e-12 S, but the block DC at ff still stepped by 0.4 mV in gp after its first point, and the two whole-circuit runs of trimstep at tt (`signoff sim`), one with source stepping and one without, gave a step of 0.87 % (limit 0.8 %) where the block DC gave about 0.45 %.
   * - the same, sweep started one code early
     - The jump from code 127 to code 0 landed the cell on another state (I_R1 of 0.38 uA at code 0 at ff).
   * - gmin = gshunt = 1e-12, no rshunt
     - The block DC was consistent at every code, but the bias blocks' enable step at ss, -20 C, 1.08 V stopped with "timestep too small" at 5.1 us as the current generator's kick switched on, where gmin = gshunt of 5e-13, 2e-12 and 3e-12 and rshunt = 1e12 with gmin = 1e-12 ran through (I_src 0.7793 to 0.7870 uA).
   * - gmin = gshunt = 5e-13
     - In block runs the block DC at ff gave gp = 0.8389 V at every code, a transient from a source-stepped operating point stayed at 0.83891 V for 40 us, and the bias blocks' enable step and supply ramp ran through at the three corners.
   * - the same, `.ci/run` on a clean clone of commit aaf948d (stopped by hand after about 30 minutes)
     - trim_step gave 0.454 % block DC and 0.467 % whole circuit at tt and 0.416 % and 0.408 % at ff, but pvt's trim search at ss (code 95) and ff (code 47) found no operating point for a warm run with the PTAT cell only guided by .nodeset (dynamic gmin, true gmin and source stepping all failed at the 1-side npn13G2), while with the cell's nodes held by .ic the two decks converged by dynamic gmin stepping and moved by 0.06 % (ff, 0.95276 MHz) and 0.06 % (ss, 1.08953 MHz).
   * - the same, every bias node held by .ic (commit 0855a9f, `.ci/run` on a clean clone stopped by hand after about 55 minutes)
     - trim_step was met at every corner (block DC / whole circuit 0.454 / 0.468 % at tt, 0.508 / 0.535 % at ss, 0.416 / 0.407 % at ff), trimmed_typical gave 0.076 % at code 65, the pvt grid at ff stayed within -1.95 % at -20 C and every loop at tt had 63.5 to 71.6 degrees. Decks that start in power-down failed where gmin = 1e-11 had converged: the stability bench's v_hi settling deck at ss, -20 C, 1.08 V found no operating point, every stepping failing at the 1-side npn13G2 with both npn arrays at zero current (so the locked loop rows had no value at ss), one pvt grid run at ff (code 58, 27 C, 1.08 V) stopped at 1.47 us with "timestep too small", and one mismatch sample at tt (seed 29) stopped at 3.8 us at the PTAT cell's enable node. Both changes were reverted to rshunt = 1e12 and gmin = 1e-11.
   * - gmin = gshunt = 1e-11
     - Not run through the benches. It keeps gmin equal to gshunt and large enough for the npn13G2's zero-current operating points at ss, -20 C, and the bias blocks' enable step at ss ran with it (I_src 0.8083 uA against 0.7875 uA with rshunt = 1e12 and gmin = 1e-11, so 100 Gohm from every node, internal device nodes included, moves I_src by 2.6 % there). The v_hi settling deck at ss that had failed with 5e-13 found its operating point by dynamic gmin stepping and ran through when rerun alone, and so did the pvt grid run at ff that had stopped (from the same held state, so its drift says nothing).

Simulator stops
---------------

Stops in warm runs and start-up decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bipolar model stopped a warm run with "timestep too small" at tt, -20 C, 1.32 V and at ss, 85 C, 1.08 V, and mismatch samples at ss. rshunt = 1e12 (1 pA/V at each node) was added first. With it the tt grid point's deck ran through, pvt measured 1.55 to 2.82 % at the three corners and trimstep 0.43 to 0.62 % (`.ci/run` on commit 1921901), but one ss mismatch sample still stopped. gmin = 1e-11 cleared it when rerun alone and was added too. gmin has since gone back to ngspice's default (see the simulator options). In that same run the whole-circuit ramp of bias_start at ff stopped at 40.3 us with "timestep too small, cause unrecorded". In the next `.ci/run` (commit 24e0ffa, with gmin) the stability bench judged every loop at every corner, but the enable step of bias_start at tt stopped with "timestep too small" instead. The whole-circuit start-up decks are therefore still not robust, and this is open.

Stops in the PTAT cell's start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One mismatch sample at ss (seed 2) and two samples of the budget run at typical stopped with "timestep too small" at the first 1-side npn13G2, 3.8 to 4.7 us after enable, as the switch that shorts va and vb during the kick let go (local `signoff run` on commit b132253 and `make budget`). The supply ramp of bias_start at typical stopped at the same device. The kit's note that npn13G2 stalls at zero current fits, because the core passes through near-zero collector current while the kick and the va-vb short let go. code_margin stays open with that reason, and no convergence option was added.

- A va-vb switch lengthened from 0.5 to 4 um let the three samples and the ramp run through, but in the next `.ci/run` on a clean clone (commit 0a9a59c) three other mismatch samples stopped the same way 4.3 to 4.8 us after enable (ss seeds 8 and 25, ff seed 39), so the longer switch moved the stop rather than removing it.
- A trickle of a few nA into both sides of the core, which leaves the ratio of their currents alone, let the first failing deck run through in a test deck, but it was not built, because the speed-up changed the start-up.
- After the speed-up the enable step of bias_start at tt stopped the same way at 44 us, in steady state, in a `signoff sim` on an intermediate version of the cell (the later version ran through). One mismatch sample at ss stopped at 6.0 us as the gz kick's comparator snapped over, and two more at 5.5 and 7.4 us as the current generator's kick switched on. Each stop followed a sharp start-up edge elsewhere in the bias, and each failing deck, rerun alone, ran through once the inverter that drives that kick had long devices (10 um for the gz kick, 4 um for the current generator's kick), so that its edge takes about 100 ns. Both inverters are in the cells.
- In `.ci/run` on a clean clone of commit 50116f1 the stops were not gone. Mismatch sample 38 at tt stopped at 10.4 us with the trouble named at the PTAT cell's enable node, and the osc deck at ss stopped at 39.6 us, in steady oscillation, at the 1-side npn13G2 again, so function_corners, wake_pairs and cap_headroom had no value at ss.
- In `.ci/run` on a clean clone of commit 384c8b4 the osc deck ran through at ss, and mismatch sample 3 at ff stopped at 4.3 us at the 1-side npn13G2.

Stop at the current generator's kick
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With gmin at ngspice's default, the trim bench's bias-block start-up at tt, code 65 stopped on "timestep too small" at the 1-side npn13G2 xq1_0 at 4.26 us, as the current generator's kick switched on (bench trim outside signoff, on the rebuilt PTAT cell). The stop repeats with exactly that deck, and without the new d3 pull-down, and not with another stop time, which changes the step sequence. The cell's nodes move smoothly up to it, the largest change being the current generator's node sc. It was one of 48 such start-ups at codes 56 to 71 and the three corners. gmin at 2e-12, 5e-12 or 1e-11 ran the deck through, and a larger iteration limit (itl4 = 50) did not. The configuration therefore carries gmin = 2e-12.

The first `.ci/run` on a clean clone with gmin = 2e-12 (commit 1ac0a0b, stopped by hand after 29 minutes) met the same stop elsewhere: pvt's warm run at ss, code 70, 27 C, 1.2 V stopped at 3.43 us of the whole circuit, while the oscillator ran with its bias settled, and 3 of the first 56 mismatch samples stopped at 4.0 to 7.9 us of their start-up. Every stop named the 1-side instance xq1_0. The warm deck ran through with gmin = 1e-11 and with trapezoidal integration, and the two mismatch decks tried ran through with half the largest step. The 1-side instances are diode-connected, so their collector-base voltage sits near zero, where the bipolar model's quasi-saturation terms are least well conditioned; this is a guess that was not tested. The benches now repeat a transient that stops on "timestep too small" once with half its largest step, keeping the first log, and a second stop fails the run. The osc deck is run by the sign-off tool itself and is not repeated. The cause is open.

Comparator node o3
~~~~~~~~~~~~~~~~~~

Whole-circuit transients stop now and then with "timestep too small" at the comparator's node o3, the high-impedance node of its third stage that the output inverters and the hysteresis switches feed back on. The supply ramp of bias_start at ff stopped there in the local `signoff run` on commit b132253, and the osc deck at tt at 23.9 us in `.ci/run` on a clean clone of commit 0a9a59c, where the PTAT cell's start-up, and so the moment of the first events, had changed. osc at tt ran through before that change, and the rows that osc judges at tt were listed as open with that reason. In `.ci/run` on a clean clone of commit 50116f1, with the new PTAT cell, osc ran through at tt (1.0405 MHz) and ff and no deck stopped at o3. The comparator was not changed, so the stop may come back with other event timing. The comparator's regenerative third stage is the next block to examine, and no convergence option was added.

Mismatch operating points
~~~~~~~~~~~~~~~~~~~~~~~~~

Ten of 40 mismatch samples at typical failed to find an operating point, with a singular matrix at a PTAT resistor node and failed gmin and source stepping. The mismatch bench now starts the blocks from an enable step in a transient and checks that I_dis has settled to within 0.1 % over the last 10 us.

CI time
-------

Every figure of the specification comes from transistor-level runs, and the whole circuit runs at about 3.4 ms per Newton iteration on one thread. Of that, 85 % is device evaluation: about 6.4 us for each PSP instance, 3.8 us for each npn13G2 and 0.8 us for each rppd, per iteration (measured on 100 instances of each), and the whole circuit has about 450 PSP instances. A warm run of 6.5 us takes about 22,700 iterations, and a start-up of the bias blocks alone about 6,000, almost all of them in the first microseconds after enable. `.ci/run` on a clean clone of commit dbe9403 took 66 minutes and 273 CPU-minutes, on commit b76cf66 44 minutes and 305 CPU-minutes, on commit 060d177 40 minutes and 276 CPU-minutes, and on commit 7bc414e 67 minutes and 461 CPU-minutes, against 30 minutes and 150 CPU-minutes. The last run had one more whole-circuit case, bias_start's enable step at 1.32 V at ss, and the same leak run took 41 s on this machine before it and 51 s after it, so part of the rise is the machine's own speed. These were tried:

1. The pvt grid, the trim window, trimstep's two warm runs, bias_start's two cases and the stability loops run side by side (commits 4558cc6 and 5a521e2). That brought the wall time from 66 to 44 minutes but not the CPU time, which the rebuilt PTAT cell's 64 npn13G2 and its folded-cascode amplifier raised.
2. Each mismatch sample now runs codes 64 and 65 in one transient, with the second code switched in after the first has settled, since a one-code step costs a few hundred iterations against about 6,000 for a start-up (same needed code, 44.77, for seed 1 at tt). bias_start stops at 31 us after an enable step and at 48 us on the ramp instead of 50 us, and reports a settling time as a lower bound when the current is still moving at the end.
3. Looser simulator settings were measured on a warm run at tt and not taken: reltol at 1e-3 saved 26 % of the iterations but moved f by 0.03 % with 0.02 % between periods, and a largest step of 10 ns saved about 12 % and moved f by 0.014 %. Merging parallel unit devices into multi-finger devices would save only the start-up comparators' 30 or so instances, because the matched units must stay separate instances to keep their own mismatch draws.

The second attempt is in the run on commit 060d177, which also ran six warm points from an enable step at about five times a warm run's cost. The rest is the number of whole-circuit runs that the rows need at three corners: osc, bias_start's two cases (three at ss), the trim search in trim and again in pvt, pvt's eight grid points and trimstep's two runs. ci_time stays on the pending list with the times of the last clean-clone run.
