Design review
=============

The plan was reviewed before any design work by reviewers who were given only the requirements and the plan, and who worked failing cases through it by hand. Their faults and the fixes taken into the plan are listed below, followed by the cases of a second reading of the plan. The status column says whether the covering test or run exists in this tree and what it showed in the runs recorded in the README.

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
