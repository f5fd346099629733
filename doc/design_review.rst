Design review
=============

The plan was reviewed before any design work by reviewers who were given only the requirements and the plan, and who worked failing cases through it by hand. Later readings took the measured cells and each change of the plan. The last column names the test or run that covers each case, whether it exists in this tree and what it showed in the runs recorded in the README. The cases of the fourth reading are marked open until the runs of the revised cells are recorded.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, status
   * - 1
     - With the swing proportional to V_R1 the frequency goes as mobility times V_R1, and a linear PTAT-plus-constant V_R1 cannot follow the mobility's power law. The bow leaves the frequency 0.9 % to 2.5 % low at both ends of the temperature range.
     - blocks trimmed_pvt
     - V_R1 and the swing are different weighted sums of the PTAT and constant currents across matched rppd, so the frequency goes as mobility times V_R1 squared over the swing. The weights come from the refitted exponent. The fit of `make tables` gives 2.19 from the square-law factor of a 10 by 10 um device and 1.85 from its current at a fixed 280 mV overdrive, the same within 0.01 at every process corner. The first cut takes 2.0 between the two, which gives a purely PTAT V_R1 and a constant swing, and the pvt bench shows what is left.
     - pvt over the 3 by 3 grid at every corner (exists). The model's 1 C record (not built yet).
   * - 2
     - With a divider current that grows with temperature, V_hi rose past vdd less 150 mV at ss, 85 C, 1.08 V, and the mirror's drain-source voltage shrank when hot.
     - blocks trimmed_pvt at one grid point
     - The constant swing keeps V_hi flat. Every stack is sized at ss, 85 C, 1.08 V as well as at the slow corner.
     - cap_headroom in osc (exists). The crossing run at ss, 85 C, 1.08 V (not run yet).
   * - 3
     - At enable both capacitors sit at vss, the state alternates every few tens of ns, and the wake gate's 16 counts are spent before the bias settles, so clk bursts at tens of MHz.
     - blocks wake_pairs
     - The sequencer is held in reset until en and bias_good are high. In reset both recharge switches are closed and I_dis flows into C_A held at v_hi, so every counted event is a real half-period.
     - osc from power-down at every corner, with the count of half-periods before ready shorter than half the final one (exists).
   * - 4
     - Reset was released with cmp and phi_d disagreeing, and the first edge came one gate delay after reset, inside the toggle's recovery window. A lost edge leaves the clock dead.
     - blocks function_corners in silicon
     - The released state agrees by construction, so evt is low at release and the first edge is a real crossing.
     - The sequencer bench case that releases reset with cmp disagreeing (exists). osc from power-down (exists).
   * - 5
     - With en tied high during a supply ramp nothing resets the toggle and the wake counter.
     - blocks wake_pairs
     - bias_good also serves as the power-on reset.
     - bias_start's supply ramp with en high on the whole circuit (exists).
   * - 6
     - At ss, -20 C and code 0 the overdrive of M1 fell to moderate inversion and the trim step exceeded 0.8 %.
     - blocks trim_step
     - V_R1 is 115 mV at 27 C and the trim reach is plus or minus 10 % of V_R1, so M1 stays in strong inversion at every code and corner.
     - trimstep at all 128 codes at every corner (exists).
   * - 7
     - Two codes on each side cover too little when the model may be 1.5 % off.
     - blocks trimmed_typical
     - The model is held to 0.5 % at 27 C at each corner's trimmed code, and a step of 0.4 % gives a window of plus or minus 0.8 %. The trim bench prints where the best code lies in the window.
     - trim (exists, searching on transistors). model (not built yet).
   * - 8
     - Small M1/M3 and PTAT amplifier devices put the mismatch spread of the frequency at about 3 % sigma, so one corner ran out of codes.
     - blocks code_margin
     - M1 and M3 are 128 um2 series stacks, the PTAT amplifier's input pair is at least 150 um2, and code 64 is centred at typical.
     - mismatch, 40 samples at each corner (exists).
   * - 9
     - Whole-circuit transients from power-down for every trim and grid point would not finish inside CI's time on a two-core machine.
     - erodes the CI margin
     - The trim, pvt, trimstep and model runs start warm and average 4 output periods after 2 settling ones. Only osc and bias_start start from power-down.
     - The warm start in every command bench that runs the whole circuit (exists). The time of the whole-circuit deck per simulated microsecond is in the README (exists).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, status
   * - 1
     - On a slow supply ramp with en high, bias_good can rise with v_hi only just above v_lo while the comparator still reads low, so evt is high at release and no rising edge ever comes.
     - dead clock
     - The sequencer releases its reset only when bias_good is high and cmp is high, and latches the release.
     - The sequencer bench's release case (exists). bias_start's 20 us supply ramp with en high on the whole circuit, with the project's row wake_after_start on the time to ready (exists). A ramp of 1 ms is not built yet and is listed.
   * - 2
     - On a 1 ms supply ramp with en high the swing is limited by vdd, the half-periods are several times short, and the wake gate passes a fast clock.
     - wake_pairs on a slow ramp
     - Not fixed yet. The wake count must wait for a full swing as well as for bias_good.
     - Listed as open in the pending list.
   * - 3
     - Each recharge pulls v_hi towards v_lo, and a live v_hi above v_lo condition in bias_good could reset the running sequencer.
     - reset in mid-run
     - The v_hi above v_lo condition is latched once met after enable and cleared only by en low or loss of current. Only the current comparison stays live. The 19 pF reservoir on v_hi keeps the dip near 20 mV.
     - osc counts every fall of the sequencer's reset after its first release, judged by the project's row no_reset_in_run (exists).
   * - 4
     - The OTAs, start-up and power-down switches of the current generator are never drawn, and no configuration runs DRC or LVS.
     - extracted rows judged on schematics
     - Not built yet. The whole current generator is to be drawn, with a configuration of kind analog.
     - Listed as not built yet.

Third reading: the first cut, measured
--------------------------------------

The first cut was read as netlists and run at its corners and between them. These cases were shown by simulation. The plan was revised for each, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, status
   * - 10
     - At code 64 the 40 mismatch samples at typical spread from 0.79 to 1.48 MHz (σ of f 12.4 %). I_R1 reached R1 through three small copies in weak inversion, each adding 2 to 4 %, and the npn pair was one instance against eight.
     - blocks code_margin at every corner
     - The ΔVBE pair is built from 16 unit instances against 128. I_R1 reaches R1 as the PTAT cell's source current through one PMOS mirror from the core, whose units are degenerated by 180 mV of rppd, and I_th reaches the divider through one mirror from the I_Z branch's own 200 um2 device at gm/ID of 10. The PTAT amplifier's input pair is 1000 um2, and M1/M3 256 um2 each. The budget by contributor gives 3.1 % σ of f over 10 samples.
     - mismatch, 40 samples at every corner (exists). The budget by contributor, `make budget`, recorded in the mismatch budget document (exists).
   * - 11
     - At 85 C the swing fell by 5 mV (tt) and 8 mV (ss) from 1.2 to 1.08 V, so f rose 2.5 % and 3.9 %, because the v_hi buffer's amplifier lost its gain at low supply.
     - the worst point of trimmed_pvt, blocks the stretch row
     - Buffer loop gain of 60 dB or more at 1.08 V, swing within 0.2 % of the divider's drop from 1.08 to 1.32 V, supply rejection of 40 dB or more to 1 MHz.
     - pvt's grid (exists). A project row on the swing error and the buffer's supply rejection in the stability bench (not built yet, listed).
   * - 12
     - At 1.2 V the trimmed error was -1.3 % at both -20 and 85 C at typical, because the weights were set for a single exponent of 2 and the curvature of the kit's I1(T) stayed.
     - blocks the stretch row
     - Weights fitted to the current generator's own I1(T) in slope and curvature at each corner.
     - pvt (exists). The fit, recorded in the documents (not built yet, listed).
   * - 13
     - At ff, 85 C, 1.32 V the diode loop's return ratio read -74 at DC, 3 of 40 mismatch samples had a limit cycle, and settling took 15 to 24 us. Dead-zone boost pairs sat inside the mirror loop, and a 25 pF lv-PMOS gate capacitor on gp leaked 13 nA.
     - blocks start_cgen, wake_pairs and code_margin at ff
     - Linear single-stage amplifiers with no boost, compensation on MIM capacitors, 60 degrees or more for every loop at every corner, settling within 10 us. The loops are linear and stable at every corner (`.ci/run` on commit 384c8b4), but the current generator still took 12.4 to 18.8 us to settle there, and start_cgen is open.
     - stability at every corner, with the project's rows pm_mirror_loop_tt_ff and pm_diode_loop_tt_ff (exists). Every mismatch sample settled (exists). bias_start at every corner (exists, rows open).
   * - 14
     - The i_dis node floated during the break-before-make gap, so I_dis dipped 3.5 % at each event and whole-circuit transients stopped on 'timestep too small' at that node.
     - no value for the start-up rows, and an error in f that moves with the corner
     - A dump branch near V_lo takes I_dis during the gap.
     - bias_start and every whole-circuit deck at every corner with no simulator stop. A dump switch in refcap draws I_dis from v_hi while neither discharge switch is closed (built). A dump branch held near V_lo, as the plan has it, is not built.
   * - 15
     - The comparator's latency was 13 to 14 ns at the slow corner, against 12 ns in the plan.
     - erodes trimmed_pvt
     - Kept as a budget, with its drift in the error table.
     - The latency printed by the model bench (not built yet, listed).
   * - 16
     - CI took 24 minutes with pvt as its critical path, because each warm run began with an 80 us bias transient.
     - CI over 30 minutes once the layout and the model come
     - Bias settling within 10 us allows bias transients of 30 us.
     - .ci/run's time (exists). The mismatch samples and the warm starts keep 100 us and 80 us of bias transient until the bias settles within 10 us (open with start_cgen).

Review of the revision
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, status
   * - 17
     - Each npn13G2 instance has 10 % σ of area whatever its Nx, so one device against eight gives σ(ΔVBE) of 2.8 to 3.7 mV, 10 to 14 % of f, which no larger MOS copy can remove.
     - blocks code_margin at every corner, and about 0.16 times it as temperature error after trim
     - 16 unit instances on the 1 side and 128 on the 8 side, about 0.7 mV and 2.5 % of f. The mismatch target becomes 3 %.
     - A 40-sample run of the bias blocks at typical before the sizes were final, and mismatch at every corner (exists).
   * - 18
     - The mirror OTA sensed d3 against d1. With the diode loop open, the plant from gp to d3 − d1 has its sign set by 2·gds1 − gds3, and gds3 exceeds 2·gds1 at 85 C, so the loop's DC sign reversed.
     - row 5, start-up, limit cycles at ff
     - The mirror OTA compares d3 with g1, so both loops have a fixed sign. M3's V_DS − V_DSsat of 50 mV or more at ff, 85 C, code 127 is checked by block DC.
     - stability at every corner, which fails on a return ratio of the wrong sign at DC (exists).
   * - 19
     - The kit's I1(T) at a fixed PTAT V_R1 fits a single exponent near 2, so one-parameter weights leave -2.1 to -2.3 % at both ends of the range.
     - trimmed_pvt at risk, the stretch row out of reach
     - p1 and p2 from slope and curvature together, about 0.68 and -0.63 at typical, so I_th carries a negative PTAT share.
     - pvt at every corner (exists). The fit recorded, and the model's 1 C record (not built yet, listed).
   * - 20
     - A warm start begins where bias_good is already high, so the sequencer would never see a reset.
     - no value from warm runs
     - Every latch of bias_good is cleared by an initial condition, and a run whose sequencer outputs are still unknown 100 ns after release fails.
     - Every warm run clears the latch (exists). The check of unknown outputs (not built yet, listed).
   * - 21
     - Middlebrook's method needs a cut in one wire of each loop, but a drawn cgen holds g1, g3 and gp inside.
     - row 5 on the extracted netlist
     - The drawn cgen brings each break point out as a pair of pins, joined by the parent.
     - stability on the extracted cgen (the layout is not built yet, listed).

Change: the diode amplifier drives g1
-------------------------------------

ota_diode holds d1 equal to g1 by driving g1, the lower end of R1, instead of g3. R1's upper end then carries only M3's gate and the PTAT cell's source current, so V_R1 is set by I_src alone, and I_src reaches R1 through one PMOS mirror from the PTAT core. The sink at g1 carries about the same current and the amplifier supplies the difference. The change was reviewed by reading, with the specification and the changed plan only, before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, status
   * - C1
     - A cut at M3's gate no longer opens the diode loop, and reads a loop through both amplifiers with a return ratio of -0.72 at typical. g1 is also the diode amplifier's inverting input, so a cut that moves that pin with the output closes the local path and reads 67 dB as 27 dB.
     - blocks pm_diode_loop
     - The stability bench cuts only the amplifier's output pin against g1, with voltage and current injection, and fails on a return ratio that is not positive at DC.
     - stability at every corner (exists).
   * - C2
     - The amplifier's output g1 carries M1's gate (about 2 pF) while d1 carries about 0.1 pF, so both poles fall below the crossover. A capacitor from g1 to ground leaves 12 to 23 degrees. When both loops cross near the same frequency both fall to 19 to 41 degrees at ff, 85 C.
     - blocks row 5
     - The diode loop is compensated by MIM from g1 to d1, never at g1 alone, and the two loops' unity-gain frequencies are kept apart.
     - stability at every corner, with the project's rows at tt and ff (exists). Every mismatch sample settles (exists).
   * - C3
     - M3's 250 um2 gate now hangs on g3, and its gate current (1.3 nA at typical, up to 6.2 nA at ff, 85 C at a high code) is taken from I_src. At 0.5 uA that moved f by -0.3 to -0.6 % at 85 C.
     - erodes trimmed_pvt and the stretch row
     - I_R1 is raised to 1.0 uA and R1 lowered to 115 kohm, which halves the share. The rest is a line of the error budget at 85 C.
     - pvt at every corner (exists). A block DC comparison of the current in R1 against I_src at 85 C (not built yet).
   * - C4
     - A minimum-length PMOS trim switch leaks 0.6 to 0.9 nA at ff, 85 C against an LSB of 1 to 2 nA, which made the step from code 63 to 64 three LSBs (1.3 % of f), above the 0.8 % of row 3.
     - blocks trim_step at ff
     - Trim switches of 1 um length or more, DAC currents steered rather than cut, and a DAC unit sized for monotonic steps.
     - trimstep at all 128 codes at every corner, ff at 85 C and 1.32 V (exists).
   * - C5
     - The core's PMOS drains sit at the 1-side VBE (0.66 to 0.48 V from -20 to 85 C) while the copy into g3 sits near 0.5 to 0.65 V, so channel-length modulation moves f by about ±0.25 % over temperature.
     - erodes trimmed_pvt
     - Open. The copy's drain does not follow the core's yet. The weights are to be fitted on the PTAT cell and the current generator together, which takes the linear part, or the core and the copy cascoded.
     - pvt at every corner (exists).
   * - C6
     - The plan still listed an R1 bias source and sink inside cgen and never stated I_R1, so the LSB and the leakage shares could not be budgeted.
     - erodes code_margin
     - I_R1 is 1.0 uA and R1 115 kohm. The source and the sink are output copies of the PTAT cell, and their current is booked there.
     - mismatch (exists). trimstep prints I_src at codes 0, 64 and 127 (exists).

Change: a dump switch into v_hi
-------------------------------

While neither discharge switch is closed, I_dis is drawn from v_hi through a dump switch in refcap, so its drain node never floats. The switch is a copy of a discharge switch, closed by a NOR of the two discharge drivers' outputs. It replaces the dump branch near V_lo, which needed a source able to supply I_dis at V_lo and the switch timing that cgen does not have. The change was reviewed by reading before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, status
   * - D1
     - Where the dump switch is weaker than a discharge switch, or v_hi small, the drain node waits tens of mV below where a running ramp holds it, and the next capacitor gives up 4 to 8 fC at the make, +0.4 to +1.3 % of f with a spread of about 0.45 % after trim (with 0.3 pF on v_hi).
     - erodes trimmed_pvt
     - The dump switch is a copy of a discharge switch, so the node waits where a ramp from V_hi holds it, and v_hi carries a 19 pF reservoir, so the dump's 24 to 30 fC per gap moves it by about 1.5 mV, which the buffer restores before the next release.
     - pvt at every corner (exists). An edge bench of refcap, thresholds and the I_dis output stage that measures each ramp's start against v_hi (not built yet).
   * - D2
     - An overlap of the dump with a discharge switch joins the capacitor being discharged and the one just released through v_hi. With 0.3 pF on v_hi and 0.5 ns of overlap that cost 0.3 % at each edge, and at 1 ns the released capacitor could be lifted back through the comparator's threshold.
     - erodes trimmed_pvt
     - The dump closes one gate after both discharge drivers' outputs are low, so it never overlaps the switch that breaks. At the make it overlaps the new switch by about three gate delays, joining a capacitor at V_hi to the 19 pF reservoir, which has dipped by about 1 mV by then, so the estimated loss is below 0.01 %.
     - pvt at every corner (exists). The edge bench above (not built yet).

Change: the amplifiers sense a tap on R1
----------------------------------------

Both amplifiers of the current generator compare their drain with a tap named sense, three quarters up R1 from g1, instead of with g1. d1 and d3 then sit 0.75·V_R1 above g1, which gives M3's top device 88 mV over its saturation voltage at ff, 85 C, code 64 (it had -19 mV with d3 at g1), and M1 and M3 keep equal drain voltages. The change was made while the current generator was rebuilt and was reviewed by reading afterwards, with the specification and the changed plan only. The review found the faults below. The figures in the last column come from block DC runs outside the benches on the current generator's branch, unless a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, status
   * - S1
     - The diode amplifier's output-side input device has its gate on sense and its drain on g1, 0.75·V_R1 lower. At ff, 85 C, 1.32 V, code 127 that is 109 mV against a threshold near 0.13 V, so a weakly inverted pair leaves saturation, d1 settles below sense, and d1 − d3 can drift by tens of mV from 27 to 85 C, about 0.65 % of f.
     - erodes trimmed_pvt
     - Open. The margin of every amplifier device over its saturation voltage and d1 − d3 are to be measured by block DC at ff and ss, 85 C, at codes 0 and 127, and the pair strongly inverted or the amplifier made symmetrical if they fall short.
     - pvt at every corner (exists). The block DC check of d1 − d3 (not built yet).
   * - S2
     - The mirror's drain-source voltage loses 0.75·V_R1, 66 to 108 mV, which by the review's estimate leaves 142 to 184 mV against the plan's 250 mV at 1.08 V.
     - the mirror bound of the plan
     - None needed on this design: block DC gave 511 mV at ss, -20 C, 466 mV at ss, 85 C, 1.08 V, code 64, and 419 mV at code 127.
     - Block DC at ss, -20 C and ss, 85 C, 1.08 V (run outside the benches, not a bench yet).
   * - S3
     - The plan's budget row still says that the mirror amplifier senses d3 against g1. Built to that text, M3 would be in triode at ff, 85 C.
     - M3's bound
     - The cells and the README describe the tap. The plan's row is to be corrected in its next revision.
     - Reading of cells/cgen.spice (done).
   * - S4
     - A break at g3 sits on a current source that no loop passes through, and would read a return ratio near zero.
     - pm_diode_loop
     - The stability bench cuts the diode loop at the amplifier's output pin on g1 only, and fails on a return ratio that is not positive or has no crossing.
     - stability at every corner (exists).
   * - S5
     - The amplifiers' reference input now sees sense through 86 kohm to g1 and 29 kohm to g3, a path with a pole near 433 kHz, up to 24 degrees of lag near the diode loop's crossing.
     - pm_diode_loop
     - 1 pF of MIM from sense to g1. The diode loop keeps 72 to 81 degrees at the three corners.
     - stability at every corner (exists).
   * - S6
     - The diode amplifier supplies I_snk − I_src at g1, up to ±0.15 uA, which needs an input offset of up to 21 mV with a 0.5 uA tail, so d1 and d3 differ by that much.
     - erodes trimmed_pvt and code_margin
     - The amplifier's tail is 2 uA with about 28 uS per side, and the sink stays within 0.976 to 1.076 of the source at every code and corner, so the offset is about 3 mV at most.
     - The sink against the source over all codes at the three corners (block DC outside the benches, done once). pvt at every corner (exists).

Fourth reading: the matched bias core, measured
-----------------------------------------------

The tree with the matched bias core was run on a clean clone, and its bias blocks were rerun with changed shunt conductances. That `.ci/run` ended SIGNOFF OPEN with 15 of 25 items after 66 minutes and 273 CPU-minutes on 8 cores. Cases 27 to 30 were then worked on the revised plan with short runs of single npn13G2 instances and of a PTAT loop. No requirement was eased.

The last column gives each case's state after the rebuilt PTAT cell, from `.ci/run` on clean clones of commits b76cf66, 5f3d402, 060d177, 7bc414e and 264d590.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, status
   * - 22
     - With rshunt at 1e11 instead of 1e12, which adds 10 pA/V from every node to ground (internal device nodes included), the bias blocks' I_dis rose by 4.0 % at tt, 5.8 % at ss and 2.4 % at ff, and V_R1 by 2.0 % at tt. The frequency moved by about 3.0, 4.6 and 1.7 %. The same conductance on the 96 named nodes of the PTAT cell alone moved V_R1 by 0.001 %. Each N-side npn13G2 unit carries 1.7 nA, so the conductances inside the device models (VBIC's internal nodes and gmin across each junction) are a share of its current. This is why warm runs that needed stepping drifted by 2.6 to 6 % and why the block DC found several states.
     - trimmed_pvt and trim_step have no value at ss and ff, and every figure is uncertain by a few percent
     - Every npn unit carries 20 nA or more as a start, with the density ratio set by emitter area, by the ratio of the PMOS sources or by both. The rest of the sensitivity is found by doubling the npn current once.
     - The project's row leak_shift (bench leak), which runs the bias blocks at code 64 with rshunt 1e12 and then 1e11 through the frequency equation and allows at most 0.5 % change of f at every corner. Met at every corner, 0.06 to 0.19 % (`.ci/run` on clean clones of commits b76cf66 and 5f3d402). Every npn13G2 instance of the rebuilt cell carries 20.8 nA or more at ss, -20 C (block DC).
   * - 23
     - The PTAT loop's DC return ratio is 7 to 15. Its slow recovery sets start_ptat at ss (13.0 us), is part of the amplifier's share of σ(I_src), and is why a warm run that starts off its solution takes tens of microseconds to correct.
     - blocks start_ptat, erodes trimmed_pvt
     - A return ratio of 40 dB or more at every corner, with the crossing at 200 kHz or more (see 29).
     - The stability bench prints each PTAT loop's DC return ratio at every corner, and the project's row ptat_loop_gain holds it at 40 dB or more (figure stability.ptat_gain_db): 45.6 to 58.4 dB, met. start_ptat met at every corner, 6.3 us at most. pvt's grid at 1.08 V met (1.7 % at most).
   * - 24
     - trimmed_pvt and trim_step were met on the landed tree (1.55 to 2.82 % and 0.43 to 0.62 % in `.ci/run` on commit 1921901) and were moved to the pending list when later runs gave no value. A row that has been met must fail CI when it is missed.
     - a gate eased
     - Both rows come off the pending list as soon as the runs give values again.
     - trimmed_pvt and trim_step from pvt and trimstep at every corner, both off the pending list. A warm run fails when its discharge current differs by more than 0.2 % from the bias blocks' own settled value, and a point whose warm operating point needed a failed stepping runs from an enable step (exists).
   * - 25
     - The current generator settles in 12.4 to 18.8 us and the wake gate opens 12.3 to 21.4 us after enable. The current generator's own start-up overshoots by 26 % about 7 us after enable.
     - blocks start_cgen and wake_after_start
     - The bias settles within 1 % in 10 us after enable and after a supply ramp at every corner.
     - bias_start at every corner, rows start_cgen, start_ptat and wake_after_start. start_ptat and wake_after_start are met, start_cgen is open at 12.6 us at ss (Design failures, Settling of the current generator).
   * - 26
     - CI took 85 minutes on the last landing and 66 minutes on the clean clone of this reading, where one warm run of pvt alone crawled for about 45 minutes. CI must also land on a machine of 2 cores within its 120 minutes.
     - no landing on a smaller machine
     - CI within 30 minutes on 8 cores and within 150 CPU-minutes, with both times printed.
     - The wall and CPU time that .ci/run prints (exists). Open: 38 minutes and 264 CPU-minutes on the clean clone of commit 264d590 (Design failures, CI time).
   * - 27
     - gshunt reaches the matrix only at the end of gmin stepping. With gshunt at 1e-11 a single npn13G2 did not move at -20 and 27 C, where its operating point converged directly, so a leakage check built on gshunt would pass without being exercised.
     - the leakage check could not fail
     - The check uses rshunt, which is on every node in every analysis.
     - leak_shift at every corner (met).
   * - 28
     - With units at 20 nA against 160 nA, the pair alone moves ΔVBE by 0.06 to 0.08 % under that conductance, which is 0.16 % of f at the floor. The pair accounts for only about a third of the measured sensitivity, and the rest, scaled as 1/I, gives 0.25 to 0.37 % at a 20 nA floor.
     - the plan's 0.2 % cannot be reached at 20 nA
     - The bound is 0.5 % and the aim 0.2 %. The npn current is doubled once to find the part that does not scale with it.
     - leak_shift at every corner, 0.06 to 0.19 %, inside the 0.2 % aim (met). The npn instances at 20 nA or more at ss, -20 C (done).
   * - 29
     - A five-transistor stage with NMOS inputs cannot give 40 dB at ss, -20 C, 1.08 V. Its inputs sit at the 1-side VBE (about 0.69 V) and its output at the core PMOS gate (about 0.49 V), so the output-side input device has 76 mV of V_DS against about 90 mV of V_DSsat. Simulated return ratios were 3 with a 400 um2 pair and up to 32 at ff. With a smaller pair the input offset moved by 1.4 to 1.75 mV with supply, about 1.1 % of f.
     - blocks the loop-gain bound, start_ptat and the supply line of the error budget
     - An NMOS-input folded cascode with about 1.3 uA in the folding branches and 1.1 to 2 uA of tail, and the VBE/R amplifier checked for its own gain at the same corner. The PTAT cell's line of the supply budget becomes 11 uA.
     - The stability bench's DC return ratio of each PTAT loop at every corner and the row ptat_loop_gain (met). pvt's grid at 1.08 V (met). The PTAT cell draws 11.5 uA at tt.
   * - 30
     - 200 CPU-minutes on 2 cores is 100 minutes even with perfect packing, and trim, pvt, the model, DRC, LVS and the flow do not pack perfectly.
     - no landing on a machine of 2 cores
     - The whole of CI within 150 CPU-minutes, with wall and CPU time printed.
     - The wall and CPU time that .ci/run prints (exists). Open: 38 minutes and 264 CPU-minutes on the clean clone of commit 264d590 (Design failures, CI time).
   * - 31
     - code_margin's codes come from the frequency equation, 3.4 to 7.3 % above the whole circuit at code 64, so they sit 10 to 15 codes below the transistor trim.
     - a misleading trim window
     - Said beside the row in the README.
     - README (done).
   * - 32
     - bias_good released the sequencer on a partial swing; the wake gate passed clk bursts near 74 MHz on supply ramps.
     - blocks wake_pairs
     - bias_good waits for the gz kick's end and v_hi above v_mid (K1 to K6).
     - bias_start, wake_pairs_start (met at every corner, 0.018 to 0.094 %).
   * - 33
     - On the 20 us ramp at ff, ready pulsed on a fast clk burst below 1.069 V, and the documents called its edge the wake time.
     - misleading documents
     - Claims narrowed to the supply range.
     - README (done).

Change: bias_good waits for the kick and the midpoint
-----------------------------------------------------

bias_good's current test is held false while the PTAT cell's gz kick runs, its latch is set by v_hi leading the divider's midpoint v_mid by about 25 mV instead of v_lo, and a PMOS switch ties gz's compensation capacitor to gz during the kick. ptat gains the port zk, thresholds the port v_mid, and cgen takes v_mid and zk in place of v_lo. The change was reviewed by reading, with the specification and the changed plan only, before its sizes were final. The last column's figures come from `.ci/run` on a clean clone of commit 264d590, unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, status
   * - K1
     - At ss, -20 C, 1.08 V the kick lets go at about half of I_Z. With the swing at a quarter of its final value, v_hi can lead v_mid by the 25 mV while the oscillator runs at about 2.6 times its final frequency, and the 16 masked half-periods end before the bias settles.
     - blocks row 4
     - No timer was added, because wake_after_start leaves no room for one. The midpoint is taken from the divider's present swing, and the switch keeps the divider's top close to I_Z's own value, so that, with the supply at 1.069 V or more, the oscillator runs below its final frequency while the gate counts.
     - bias_start at every corner and at ss, 1.32 V, row wake_pairs_start (met: worst passed pair 0.094 % at tt, 0.087 % at ss, 0.066 % at ss, 1.32 V, 0.061 % at ff).
   * - K2
     - V_lo is 50 to 105 mV higher at -20 C than at 85 C. If v_hi is clipped below the divider's top at ss, -20 C, 1.08 V, the midpoint test never passes and the oscillator stays in reset.
     - blocks rows 2 and 4
     - The v_hi buffer reaches the divider's top at that corner.
     - bias_start and osc at ss, cap_headroom (met: bias_good rose in each of bias_start's three cases at ss and in each of K6's 40 samples).
   * - K3
     - On a slow supply ramp every test is a ratio, so bias_good rises on the swing that a supply near 0.9 V allows, and the gate passes pairs at the wrong frequency as the supply rises further.
     - blocks row 4 on slow ramps
     - Open. It needs an absolute headroom test, such as a replica of the i_th source at a low drain voltage.
     - slow_ramp_wake on the pending list (open: 6.18 % on the 100 us ramp, bias_start's deck run outside the benches).
   * - K4
     - At ss, -20 C the PMOS switch sees little gate drive near the end of the kick, when gz is near 0.5 V.
     - erodes the start-up time
     - The switch is weak on purpose. A 1/0.5 um switch let the kick carry I_Z to three times its final value, and an NMOS half added to it made the wake at ss later (15.51 us against 14.88 us).
     - bias_start at ss (start_cgen 12.57 us at ss, open as before; wake 14.35 us).
   * - K5
     - bias_good at 10 us plus 16 half-periods of 0.52 us puts ready at 18.3 us, past the plan's 15 us and inside the specification's 20 us.
     - erodes the wake margin
     - The project's row wake_after_start holds 15 us at every corner.
     - bias_start, row wake_after_start (met: 13.20, 14.35 and 12.80 us after an enable step at tt, ss and ff; 12.06, 13.22 and -2.70 us on the 20 us ramp; the last is the edge of a 0.17 us pulse of ready with the supply at 0.89 V, as K3, and ready rises for good 10.98 us after the supply passes 1.069 V, read from the ff ramp's raw file of `.ci/run` on a clean clone of commit fa2f42f).
   * - K6
     - The comparator's 1 um2 input devices give 14 mV of 3-sigma offset against a 25 mV lead.
     - erodes the lead
     - Input devices of 8 and 16 um2, 1.7 mV of sigma for the pair.
     - 40 mismatch samples of the bias blocks from an enable step at ss, -20 C, 1.08 V, code 64 (seeds 1 to 40, decks of the mismatch bench's kind, run outside the benches on the cells of commit 264d590): bias_good rose for good 4.94 to 6.02 us after enable in each, with v_hi 57 to 76 mV above v_mid (83 to 96 mV at the end) and the swing at 69 to 81 % of its final value, so the kick's end, not the lead, decided it. Seeds 15, 20 and 32 also gave one pulse of 6 to 14 ns each, two with v_hi below v_mid, where ngspice flipped the latch with no input at the deck's own time steps; with steps of 2 ns or less the same decks have no pulse (Design failures, bias_good before the bias is final).
