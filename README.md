# lasosc

lasosc is a 1 MHz relaxation oscillator for the always-on domain of an application processor on IHP SG13G2. It clocks the processor at boot, before any PLL has locked, and runs its sleep timer. Its period follows electron mobility: a current set by μn·Cox and a gate offset V_R1 between two matched sg13_lv_nmos devices discharges two MOS-gate capacitors in turn, so that Cox cancels. It is trimmed once at 27 C by a 7-bit code on pins and must then hold ±4 % from -20 to 85 C at 1.08 to 1.32 V.

This tree holds the first cut in transistors of every analog block, the sequencer logic that runs it, the benches that judge it and the Python that measures it. The Verilog-A model, the layout of the current generator, the sequencer's place-and-route flow, the planted faults and the datasheet are not built yet (see the pending list).

## Block diagram

```
 trim[6:0], en
      |
 +----v-----+  i_r1_src/snk, i_z, ib, zk     +---------------------------------+
 | ptat     |------------------------------->| cgen: M1/M3, R1, 2:1 mirror,    |
 | I_P, I_Z,|                                | ota_mirror, ota_diode, start-up,|
 | trim DAC |  i_th, ib                      | bias_good                       |
 +----+-----+------------+                   +----+-------------------+--------+
      |                  |                        | i_dis             | bias_good
      |            +-----v------+  v_hi, v_mid    |                   |
      |            | thresholds |-----------------+                   |
      |            +-----+------+                 |                   |
      |                  | v_hi, v_lo       +-----v-----+             |
      |                  +----------------->| refcap    |             |
      |                                     | C_A, C_B  |             |
      |                                     +-----+-----+             |
      |                                           | ca, cb            |
      |                        +---------+  inp   +-------+-----+     |
      |                        | chopmux |------->| comparator  |     |
      |                        +----^----+  inn   +------+------+     |
      |                             | sel_a, sel_b       | cmp        |
      |                        +----+--------------------v------------v----+
      |                        | sequencer (SystemVerilog in d_cosim):     |
      |                        | release latch, evt = cmp ^ phi_d, toggle, |
      |                        | decoder, wake gate       --> clk, ready   |
      |                        +----+------------------------^-------------+
      |                             | phi                    | phi_d
      |                             +------> tdelay ---------+
```

A half-period is one capacitor ramp from V_hi to V_lo. The multiplexers swap the comparator's inputs between the two capacitors, so that its offset lengthens one half-period and shortens the other, and the frequency is always averaged over whole pairs. V_R1 is PTAT and the swing V_hi − V_lo is constant, because the kit's mobility exponent is close to 2 (see the tables below). The trim moves only the constant part of V_R1.

V_R1 is set by the PTAT cell's source current alone. The diode amplifier drives g1, the lower end of R1, so the current into g3 (1.0 uA at code 64, through 115 kohm) is the whole of R1's current, and the sink at g1 only has to carry about as much. Both amplifiers of the current generator compare their drain with a tap three quarters up R1, which keeps M1 and M3 at equal drain voltages and gives M3 room over its saturation voltage at ff, 85 C. Between the two discharge phases the discharge current is drawn from v_hi through a dump switch, so its drain node never floats.

| block | file | contents |
|---|---|---|
| ptat | cells/ptat.spice | ΔVBE cell of 32 npn13G2 of Nx 1 against 32 of Nx 8 at 20 nA or more each, folded-cascode amplifier, degenerated PMOS units, VBE/R loop for I_Z, steered 7-bit DAC, I_R1 source and sink, output copies |
| cgen | cells/cgen.spice | parent of cgen_core, ota_mirror and ota_diode, MIM compensation, start-up, power-down, I_dis mirror, bias_good |
| cgen_core | cells/cgen_core.spice | M1/M3 as series stacks of 256 um2, R1 in rppd with its sense tap, 2:1 mirror and M5 of 204 um2 units |
| thresholds | cells/thresholds.spice | rppd divider carried by i_th with its midpoint v_mid, V_lo device, v_hi buffer |
| refcap | cells/refcap.spice | C_A and C_B (4.5 pF MOS gates), recharge, discharge and dump switches |
| chopmux | cells/chopmux.spice | two transmission-gate multiplexers |
| comparator | cells/comparator.spice | preamplifier, latch with designed hysteresis, output stage |
| tdelay | cells/tdelay.spice | current-starved and Schmitt inverters, 3 to 6 ns |
| sequencer | rtl/sequencer.sv | logic on sg13g2_stdcell, run in ngspice through d_cosim and Icarus |

Every inner net of a cell carries an estimated wire load of 2 fF to vss, named cw_NET, until the block is drawn.

## Results

The figures come from `.ci/run` on a clean clone of commit 264d590, all from transistor-level schematics with estimated wire loads; none is extracted. That run ended SIGNOFF OPEN after 38 minutes and 264 CPU-minutes on 8 cores. Limits are the specification's, and the pending list, signoff/pending, holds every row that is not met with its best figure.

| row | limit | tt 27 C 1.2 V | ss -20 C 1.08 V | ff 85 C 1.32 V | state |
|---|---|---|---|---|---|
| function_typical, frequency at code 64 | 0.9 to 1.1 MHz | 1.0003 | | | met |
| function_corners | 0.75 to 1.25 MHz | 1.0003 | 0.9595 | 1.0147 | met |
| trimmed_typical, error at the trimmed code | ±0.5 % | 0.030 (code 64) | | | met on transistors, the model is not built |
| trimmed_pvt, worst over -20 to 85 C, 1.08 to 1.32 V | 4 % (stretch 1.5 %) | 1.56 | 1.93 | 1.31 | met, stretch missed |
| code_margin, needed code over 40 samples | 13 to 114 | 34.4 to 71.3 | 35.0 to 74.8 | 34.2 to 67.6 | met, 120 of 120 samples; the codes read 11 to 16 low (below) |
| trim_step, block DC / whole circuit | 0.8 % | 0.453 / 0.470 | 0.503 / 0.532 | 0.419 / 0.412 | met |
| wake_pairs | 2 % | 0.05 | 0.02 | 0.03 | met |
| supply_current | 50 uA | 46.11 | | | met |
| cap_headroom | 150 mV | | 341.2 | | met |
| pm_mirror_loop, and the project's row at tt and ff | 60 deg | 82.5 | 86.1 | 80.1 | met |
| pm_diode_loop, and the project's row at tt and ff | 60 deg | 85.1 | 86.5 | 94.7 | met |
| pm_ptat_loop (ΔVBE and VBE/R loops) | 60 deg | 76.7, 71.4 | 76.4, 70.5 | 77.1, 70.7 | met |
| pm_vhi_loop (with and without a capacitor) | 60 deg | 69.0, 72.5 | 72.5, 75.5 | 65.8, 69.4 | met |
| start_cgen, enable step / supply ramp | 10 us | 10.95 / 9.75 | 12.57 / 11.48 | 9.77 / 8.23 | open |
| start_ptat, enable step / supply ramp | 10 us | 5.31 / 3.67 | 5.87 / 4.12 | 5.38 / 2.04 | met |
| sequencer_bench, sequencer_reset | 0 | 0, 0 | | | met |
| wake_after_start (project's own), enable step / supply ramp | 15 us | 13.20 / 12.06 | 14.35 / 13.22 | 12.80 / -2.70, the edge of a 0.17 us pulse of ready at 0.89 V (below); ready rises for good 10.98 us after the supply passes 1.069 V, a rise the bench does not time | met |
| wake_pairs_start (project's own), periods passed in bias_start's enable step / ramp, the ramp's from 1.069 V | 2 % | 0.058 / 0.094 | 0.018 / 0.087, and 0.066 at 1.32 V | 0.036 / 0.061 | met |
| no_reset_in_run (project's own) | 0 | 0 | 0 | 0 | met |
| leak_shift (project's own) | 0.5 % | 0.116 | 0.192 | 0.058 | met |
| ptat_loop_gain (project's own), ΔVBE / VBE/R loop | 40 dB | 56.7 / 51.5 | 58.4 / 53.4 | 45.6 / 51.4 | met |

code_margin's codes come from the frequency equation, which takes the comparator's hysteresis and latency at their design values. At code 64 with no mismatch the equation gives 1.0607, 1.0325 and 1.0527 MHz at tt, ss and ff, and at tt a needed code of 49.6 (`signoff sim signoff/lasosc.toml mismatch --samples 0` at each corner on commit e56c765). That is 3.7 to 7.6 % above the whole circuit at the same code (function_corners above), so its needed codes sit below the transistor trim, by about 11 (ff), 15 (tt) and 16 codes (ss) at the equation's own step per code, and the trim bench lands on code 64 at tt. The ranges above are therefore no production trim window.

bias_good rises once the PTAT cell's gz kick has ended and v_hi leads the divider's midpoint, v_mid, by about 25 mV. It falls with en, or when a quarter of I_dis drops below an eighth of I_Z, and a fall clears its latch, which sets again only on the midpoint test. With the supply at 1.069 V or more, the wake gate therefore opens on a swing of two thirds or more of its final value, with the oscillator below its final frequency, and every pair that it passes in bias_start's cases at the three corners is within 0.1 % of the final frequency (wake_pairs_start). Below 1.069 V neither holds, because both of bias_good's tests are ratios. On the 20 us ramp at ff, with the supply at 0.89 V, ready is high for 0.17 us while clk gives six pulses 28 to 29 ns apart, about 34 times its final 1.0147 MHz, then falls, and it rises for good 10.98 us after the supply passes 1.069 V (the ff ramp's raw file of `.ci/run` on a clean clone of commit fa2f42f, whose cells are those of 264d590). The negative wake time is the edge of that pulse, so ready must not be used as a clock-valid signal before the supply is in range. On a 100 us ramp at ss the gate opens before the supply reaches 1.069 V and passes pairs 6.2 % off (slow_ramp_wake, on the pending list; Design failures, bias_good before the bias is final). The discharge current needs 10.9 and 12.6 us after enable at tt and ss to come within 1 % (start_cgen), because at ss g1 and g3 rise together through R1 for about 6 us after v_hi comes up. Warm runs whose operating point needed a failed stepping ran from an enable step instead, as the pvt and trimstep logs say: at -20 C, one pvt point at tt (1.32 V) and two at ss (1.2 and 1.32 V), and trimstep's two runs at ss. CI stays over its 30 minutes and 150 CPU-minutes (Design failures, CI time). The mismatch budget by contributor is in the Mismatch budget document.

The mobility exponent was fitted by `make tables` from a 10 by 10 um sg13_lv_nmos over -20 to 85 C. The square-law factor gives 2.19 at every process corner (2.195, 2.190, 2.200 at tt, ss, ff), and the current at a fixed 280 mV overdrive gives 1.85. The design uses a purely PTAT V_R1 and a constant swing (p1 = 1, p2 = 0), and the trimmed_pvt figures above show what that leaves: the frequency falls at both ends of the temperature range. At 85 C the frequency at 1.08 V sits 0.16 to 0.77 % above that at 1.2 V. Part of that is the v_hi buffer's offset, which grows by 1.3 mV from 1.2 to 1.08 V at 85 C at tt as its pass device loses headroom, and would alone raise f by about 0.7 % (transients of the bias blocks to 40 us on the cells of commit 264d590, outside the benches); the rest is not traced.

![osc at typical](doc/osc_tt.png)

The plot is the osc bench at tt_27C_1v20 from `.ci/run` on commit 264d590, drawn by `python3 -m lasosc.plot`.

## Use

Two commands set up and check a fresh machine that has ngspice 45, Icarus Verilog, the SG13G2 PDK in $PDK_ROOT and signoff on its path:

```
make sim     # typical oscillator at code 64: frequency and current, plot in build/
make test    # unit tests of the Python code and the sequencer build
```

Every deck runs with the simulator options of the configuration's [spice] table; doc/simulator.rst says why each is there.

`make tables` writes the gm/ID tables and the mobility fit into build/tables. `make budget` splits the mismatch spread of f by contributor (doc/mismatch.rst). `make signoff` runs `signoff run signoff/lasosc.toml`.

signoff is a required tool. It runs every bench at its corners and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which .ci/run prints.

## Benches

| bench | kind | what it does |
|---|---|---|
| osc | deck, benches/osc.sp | whole circuit from power-down at code 64 for 41 us |
| trim | command, benches/trim.py | secant prediction from code 64 and refinement over two codes each side at 27 C and 1.2 V, whole circuit |
| pvt | command, benches/pvt.py | the corner's trim, then -20, 27, 85 C by 1.08, 1.2, 1.32 V from a warm start |
| trimstep | command, benches/trimstep.py | block DC at all 128 codes, whole circuit at the largest step |
| mismatch | command, benches/mismatch.py | 40 fixed-seed samples of the bias blocks at codes 64 and 65, in one transient each, into the frequency equation |
| stability | command, benches/stability.py | loop gain of the mirror, diode, PTAT, VBE/R and v_hi loops by Middlebrook's method |
| bias_start | command, benches/bias_start.py | enable step (to 31 us) and 20 us supply ramp with en high (to 48 us), and at the slow corner an enable step at 1.32 V, whole circuit, with every clk period that the wake gate passes judged against the mean of the last 10 us |
| leak | command, benches/leak.py | bias blocks at code 64 with rshunt 1e12 and 1e11 into the frequency equation |
| seq_bench, seq_reset | command | self-checking sequencer testbench and reset test in Icarus |

Command benches build their decks from the netlist and header that signoff gives them, run one ngspice process on one thread in their own folder, and exit non-zero when a simulation or a measurement fails. Warm runs start from the operating point with en high. Such a run fails if its discharge current moves by more than 1 % in the run, or if it ends more than 0.2 % from the bias blocks' own settled current at the same code, temperature and supply. A point whose warm operating point needed a failed stepping runs instead from an enable step to 31 us, and its frequency is taken over the last two pairs, with the same check of the discharge current. pvt's grid, the trim window, trimstep's two warm runs, bias_start's cases and the stability loops run side by side, each ngspice process on one thread in its own folder.
