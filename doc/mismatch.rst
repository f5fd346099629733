Mismatch budget
===============

The frequency's spread before trim comes from the bias blocks, since the comparator's offset is chopped out of every pair of periods. `make budget` runs the mismatch bench's deck at code 64 at typical, 27 C and 1.2 V, once with every device drawn and once for each group of devices with the others' mismatch switched off (mm_ok=0 on every instance outside the group). The kit still draws every device's numbers in each run, so a group's sample keeps the draws of the full sample with the same seed. The frequency comes from the bench's frequency equation with the blocks' own currents, swing and capacitance.

The table below is from `python3 -m benches.budget --samples 10 --jobs 2` on commit fadec87, so each figure rests on 10 samples and is known to about ±25 %. One sample of the PTAT group and one of the M1/M3 group stopped on "timestep too small" at the 1-side npn13G2 during start-up and are left out of those two figures, as the table's samples column shows. That stop was fixed afterwards by the gentler release of the va-vb short (see the design failures), and the table was not run again.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 10

   * - Group (the plan's line)
     - σ of f, %
     - plan, %
     - samples
   * - npn13G2 area, 16 against 128 unit instances
     - 1.48
     - 2.5
     - 10
   * - PTAT cell MOS devices and resistors: amplifier offset, copies into I_R1, I_th and I_Z, constant part and DAC (I_R1's MOS path)
     - 0.71
     - 0.8
     - 9
   * - thresholds: divider, V_lo device, v_hi buffer (swing; the I_th copy is in the PTAT group)
     - 0.92
     - 0.5
     - 10
   * - 2:1 mirror, M5 and the I_dis mirror
     - 0.63
     - 0.6
     - 10
   * - M1/M3 and R1
     - 0.61
     - 0.6
     - 9
   * - current generator amplifiers, start-up and bias_good
     - 0.05
     - (none)
     - 10
   * - reference capacitors
     - 0.03
     - 0.2
     - 10
   * - root sum of squares of the groups
     - 2.08
     - 2.8
     -
   * - every device drawn
     - 3.08
     - 3 (target)
     - 10

The threshold block is the one group over its share. Its divider and V_lo device are small against the plan's 0.5 %, and the v_hi buffer's offset is the likely part, which the corners' issue takes with the buffer's gain. The full samples spread more than the root sum of the groups, which 10 samples cannot resolve from sampling error. The mismatch bench's own 40 samples at each corner gave needed codes of 28.4 to 55.3 over the three corners in the local `signoff run` on commit b132253 (119 of 120 samples, the one left having stopped at the npn start-up before the fix), inside the 13 to 114 of code_margin.

The PTAT cell's own split, from block DC runs of 12 seeds at typical outside the benches, put σ(I_src) at 1.56 % with every device drawn: 1.12 % from the npn13G2 pair, 0.78 % from the PTAT amplifier (pair, loads and tail), 0.23 % from the core's PMOS units, 0.13 % from R_P, 0.12 % from the DAC and 0.05 % from the source units. σ(I_th) was 0.85 %, of which 0.63 % came from the npn pair, 0.41 % from the amplifier and 0.29 % from the I_Z branch. The amplifier's share is larger than its 0.26 mV of input offset explains, which points at the PTAT loop's low gain (a return ratio of 12 to 15 at DC).
