Mismatch budget
===============

The frequency's spread before trim comes from the bias blocks, since the comparator's offset is chopped out of every pair of periods. `make budget` runs the mismatch bench's deck at code 64 at typical, 27 C and 1.2 V, once with every device drawn and once for each group of devices with the others' mismatch switched off (mm_ok=0 on every instance outside the group). The kit still draws every device's numbers in each run, so a group's sample keeps the draws of the full sample with the same seed. The frequency comes from the bench's frequency equation with the blocks' own currents, swing and capacitance.

The table is from `make budget JOBS=8` (40 seeds a group) on the cells of commit 5f3d402: the PTAT core of 32 npn13G2 of Nx 1 against 32 of Nx 8 with its folded-cascode amplifier, and the VBE/R amplifier on a degenerated two-copy tail. Every sample ran. The v_hi buffer has changed since, to a 2 uA tail and mirror loads of 8/4 um, and the table has not been rerun with 40 seeds. With 12 seeds at tt (`python3 -m benches.budget --samples 12`, outside CI) the swing group gives 1.88 % on commit 013c007 and 1.67 % on commit 264d590, and all devices 2.43 and 2.82 %.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 10

   * - Group (the plan's line)
     - σ of f, %
     - plan, %
     - samples
   * - npn13G2 area, 32 against 32 instances
     - 1.65
     - 2.5
     - 40
   * - PTAT cell MOS devices and resistors: amplifier offsets, copies into I_R1, I_th and I_Z, constant part and DAC
     - 1.16
     - 0.8
     - 40
   * - thresholds: divider, V_lo device, v_hi buffer (swing; the I_th copy is in the PTAT group)
     - 2.15
     - 0.5
     - 40
   * - 2:1 mirror, M5 and the I_dis mirror
     - 0.64
     - 0.6
     - 40
   * - M1/M3 and R1
     - 0.78
     - 0.6
     - 40
   * - current generator amplifiers, start-up and bias_good
     - 0.08
     - (none)
     - 40
   * - reference capacitors
     - 0.04
     - 0.2
     - 40
   * - root sum of squares of the groups
     - 3.12
     - 2.8
     -
   * - every device drawn
     - 2.89
     - 3 (target)
     - 40

The full samples spread by 2.89 %, inside the 3 % target, and the groups add up to 3.12 %, which says that the groups' errors partly cancel in f. The thresholds are the one group far over their line. Their v_hi buffer has an input pair of 4 by 1 um, about 2.8 mV of σ against a swing of about 190 mV, and is the likely part. The buffer's gain and offset are the corners' work, and its pair is sized there. The PTAT group is over its line by half. Its amplifiers are in it, and the cell's own 40 seeds at typical gave σ(I_src) of 1.37 % and σ(I_th) of 0.74 %.

The mismatch bench's own 40 samples at each corner give the needed code. On a clean clone of commit b76cf66 (the same PTAT core, with the 1.2-copy VBE/R tail) all 120 samples ran and needed codes of 35.6 to 65.9 at tt, 36.3 to 68.9 at ss and 35.3 to 62.7 at ff, inside the 13 to 114 of code_margin.
