# lasosc

lasosc is a 1 MHz relaxation oscillator for the always-on domain of an application processor on IHP SG13G2. It clocks the processor at boot, before any PLL has locked, and runs its sleep timer. Its period follows electron mobility: a current set by μn·Cox and a gate offset V_R1 between two matched sg13_lv_nmos devices discharges two MOS-gate capacitors in turn, so that Cox cancels. It is trimmed once at 27 C by a 7-bit code on pins and must then hold ±4 % from -20 to 85 C at 1.08 to 1.32 V.

This tree holds the first cut in transistors of every analog block, the sequencer logic that runs it, the benches that judge it and the Python that measures it. The Verilog-A model, the layout of the current generator, the sequencer's place-and-route flow, the planted faults and the datasheet are not built yet (see the pending list).

## Block diagram

```
 trim[6:0], en
      |
 +----v-----+  i_r1_src, i_r1_snk, i_z, ib   +---------------------------------+
 | ptat     |------------------------------->| cgen: M1/M3, R1, 2:1 mirror,    |
 | I_P, I_Z,|                                | ota_mirror, ota_diode, start-up,|
 | trim DAC |  i_th, ib                      | bias_good                       |
 +----+-----+------------+                   +----+-------------------+--------+
      |                  |                        | i_dis             | bias_good
      |            +-----v------+  v_hi, v_lo     |                   |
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
| thresholds | cells/thresholds.spice | rppd divider carried by i_th, V_lo device, v_hi buffer |
| refcap | cells/refcap.spice | C_A and C_B (4.5 pF MOS gates), recharge, discharge and dump switches |
| chopmux | cells/chopmux.spice | two transmission-gate multiplexers |
| comparator | cells/comparator.spice | preamplifier, latch with designed hysteresis, output stage |
| tdelay | cells/tdelay.spice | current-starved and Schmitt inverters, 3 to 6 ns |
| sequencer | rtl/sequencer.sv | logic on sg13g2_stdcell, run in ngspice through d_cosim and Icarus |

Every inner net of a cell carries an estimated wire load of 2 fF to vss, named cw_NET, until the block is drawn.

## Results

The figures below come from `.ci/run` on a clean clone of commit 384c8b4 (2026-12-23), all from transistor-level schematics with estimated wire loads; none is extracted. That run ended SIGNOFF OPEN after 61 minutes on 8 cores, with other simulations sharing the machine for part of it; one warm run of pvt alone crawled for more than 36 minutes (the target for the whole run is 30): every row that is not met, or that has runs with no value, is on the pending list; the rows with no value are below. Where a figure comes from the earlier `.ci/run` on commit 50116f1, it says so. Limits are the specification's. The pending list holds every row that is not met, with its reason.

| row | limit | tt 27 C 1.2 V | ss -20 C 1.08 V | ff 85 C 1.32 V | state |
|---|---|---|---|---|---|
| function_typical, frequency at code 64 | 0.9 to 1.1 MHz | 1.0081 | | | met |
| function_corners | 0.75 to 1.25 MHz | 1.0081 | 0.9670 | 1.0295 | met |
| trimmed_typical, error at the trimmed code | ±0.5 % | 0.019 (code 62) | | | met on transistors, the model is not built |
| trimmed_pvt, worst over -20 to 85 C, 1.08 to 1.32 V | 4 % | no value (a warm start drifted by 5.0 %) | no value (a warm run's operating point failed) | no value (a warm start drifted by 3.3 %) | open |
| code_margin, needed code over 40 samples | 13 to 114 | 33.3 to 66.4 | 34.1 to 69.6 | 32.9 to 63.1 (39 samples) | 119 of 120 samples inside, one stopped |
| trim_step, block DC / whole circuit | 0.8 % | 0.452 / 0.465 | 0.504 / no value (warm start drifted by 6.0 %) | 3.07 (one DC point off) / no value | open |
| wake_pairs | 2 % | 0.18 | 0.14 | 0.47 | met |
| supply_current | 50 uA | 42.5 | | | met |
| cap_headroom | 150 mV | | 342.9 | | met |
| pm_mirror_loop, and the project's row at tt and ff | 60 deg | 66.6 | 71.5 | 62.6 | met |
| pm_diode_loop, and the project's row at tt and ff | 60 deg | 69.3 | 71.6 | 79.6 | met |
| pm_ptat_loop (PTAT and VBE/R loops) | 60 deg | 71.4, 66.4 | 74.6, 65.4 | 69.4, 66.7 | met |
| pm_vhi_loop (with and without a capacitor) | 60 deg | 63.5, 66.8 | 65.2, 68.2 | 62.6, 65.9 | met |
| start_cgen, enable step / supply ramp | 10 us | 13.7 / 18.4 | 18.2 / 18.7 | 12.4 / 18.8 | open |
| start_ptat, enable step / supply ramp | 10 us | 6.8 / 7.1 | 13.0 / 11.3 | 6.2 / 3.8 | met at tt and ff |
| sequencer_bench, sequencer_reset | 0 | 0, 0 | | | met |
| wake_after_start (project's own), enable step / supply ramp | 15 us | 15.4 / 20.3 | 21.4 / 20.3 | 12.3 / 18.9 | open |
| no_reset_in_run (project's own) | 0 | 0 | 0 | 0 | met |

The PTAT cell was rebuilt for speed in this round (doc/failures.rst, "PTAT cell, speed-up"): a small bias diode, degenerated matched copies, a weak-inversion amplifier pair with a three-unit tail, a zero on gz and a gz kick built from unit devices. Against the local run on commit b132253 before it, the PTAT cell settles in 4 to 13 us instead of 18 to 39 us, the current generator in 12 to 19 us instead of 29 to 43 us, and the wake gate's worst pair is within 0.5 % at every corner instead of 14 to 75 % off. In the earlier `.ci/run` on commit 50116f1 (four-unit tail) the osc deck at ss had stopped on "timestep too small" at the 1-side npn13G2; on 384c8b4 it ran through.

The runs that gave no value: mismatch sample 3 at ff stopped at 4.3 us on "timestep too small" at the PTAT cell's 1-side npn13G2; pvt's warm starts at tt (-20 C, 1.2 V, code 62, after crawling for more than 36 minutes) and ff (code 63) and trimstep's at ss (code 1) and ff (code 0) drifted by 3.3 to 6.0 %, pvt's warm run at ss, -20 C, 1.08 V (code 68) found no operating point, and trimstep's block DC at ff put code 0 on another solution (a step of 3.07 %). They follow from a fault of the simulator options, found afterwards: ngspice's source stepping leaves gmin (1e-11 S here) on every node's diagonal for the analyses that follow it in the same run, which moves the PTAT cell's source current by about 1 % in any warm start or DC sweep whose operating point needed source stepping (doc/failures.rst, "Two operating points of the PTAT cell from the DC solver"; doc/simulator.rst). With gmin and gshunt both at 5e-13 and every bias node held in warm starts, `.ci/run` on a clean clone of commit 0855a9f (stopped by hand before its end) met trim_step at every corner (0.468, 0.535 and 0.407 % whole circuit at tt, ss and ff), but the stability bench's power-down operating point failed at ss, so those options were reverted and the figures in the table are from the configuration as it stands. The stretch goal of ±1.5 % over temperature and supply was not measured.

The mismatch budget by contributor is in doc/mismatch.rst; it was run on the cell before this round's speed-up and not again.

The first whole-circuit deck, osc at tt_27C_1v20 for 41 us, took 184 s on one thread when run alone with `signoff sim` on commit 95fd25f (4.5 s per simulated microsecond, against the plan's 5 s).

The mobility exponent was fitted by `make tables` from a 10 by 10 um sg13_lv_nmos over -20 to 85 C. The square-law factor gives 2.19 at every process corner (2.195, 2.190, 2.200 at tt, ss, ff), and the current at a fixed 280 mV overdrive gives 1.85. The weights solve 2·p1 − p2 = α and 2·p1² − p2² = α: p1 = 1.05 and p2 = −0.10 for 2.19, and p1 = 1 and p2 = 0 for 2.0. The design uses p1 = 1 and p2 = 0, a purely PTAT V_R1 and a constant swing, and the pvt figures of the local `signoff run` on commit b132253 (1.60 % at tt, 2.12 % at ff) show what that leaves; the clean-clone runs of this round gave none.

![osc at typical](doc/osc_tt.png)

The plot is the osc bench at tt_27C_1v20 from the same `.ci/run` on commit 384c8b4, drawn by `python3 -m lasosc.plot`.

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
| bias_start | command, benches/bias_start.py | enable step (to 31 us) and 20 us supply ramp with en high (to 48 us), whole circuit |
| leak | command, benches/leak.py | bias blocks at code 64 with rshunt 1e12 and 1e11 into the frequency equation |
| seq_bench, seq_reset | command | self-checking sequencer testbench and reset test in Icarus |

Command benches build their decks from the netlist and header that signoff gives them, run one ngspice process on one thread in their own folder, and exit non-zero when a simulation or a measurement fails. Warm runs start from the operating point with en high. Such a run fails if its discharge current moves by more than 1 % in the run, or if it ends more than 0.2 % from the bias blocks' own settled current at the same code, temperature and supply. A point whose warm operating point needed a failed stepping runs instead from an enable step to 31 us, and its frequency is taken over the last two pairs, with the same check of the discharge current. pvt's grid, the trim window, trimstep's two warm runs, bias_start's two cases and the stability loops run side by side, each ngspice process on one thread in its own folder.
