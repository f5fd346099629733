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

| block | file | contents |
|---|---|---|
| ptat | cells/ptat.spice | npn13G2 1:8 ΔVBE cell, VBE/R loop for I_Z, 7-bit DAC into I_R1, output copies |
| cgen | cells/cgen.spice | parent of cgen_core, ota_mirror and ota_diode, start-up, power-down, I_dis mirror, bias_good |
| cgen_core | cells/cgen_core.spice | M1/M3 as series stacks, R1 in rppd, 2:1 mirror and M5 |
| thresholds | cells/thresholds.spice | rppd divider carried by i_th, V_lo device, v_hi buffer |
| refcap | cells/refcap.spice | C_A and C_B (4.5 pF MOS gates), recharge and discharge switches |
| chopmux | cells/chopmux.spice | two transmission-gate multiplexers |
| comparator | cells/comparator.spice | preamplifier, latch with designed hysteresis, output stage |
| tdelay | cells/tdelay.spice | current-starved and Schmitt inverters, 3 to 6 ns |
| sequencer | rtl/sequencer.sv | logic on sg13g2_stdcell, run in ngspice through d_cosim and Icarus |

Every inner net of a cell carries an estimated wire load of 2 fF to vss, named cw_NET, until the block is drawn.

## Results

RESULTS_TABLE

## Use

Two commands set up and check a fresh machine that has ngspice 45, Icarus Verilog, the SG13G2 PDK in $PDK_ROOT and signoff on its path:

```
make sim     # typical oscillator at code 64: frequency and current, plot in build/
make test    # unit tests of the Python code and the sequencer build
```

`make tables` writes the gm/ID tables and the mobility fit into build/tables. `make signoff` runs `signoff run signoff/lasosc.toml`.

signoff is a required tool. It runs every bench at its corners and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which .ci/run prints.

## Benches

| bench | kind | what it does |
|---|---|---|
| osc | deck, benches/osc.sp | whole circuit from power-down at code 64 for 41 us |
| trim | command, benches/trim.py | bisection and refinement over two codes each side at 27 C and 1.2 V, whole circuit |
| pvt | command, benches/pvt.py | the corner's trim, then -20, 27, 85 C by 1.08, 1.2, 1.32 V from a warm start |
| trimstep | command, benches/trimstep.py | block DC at all 128 codes, whole circuit at the largest step |
| mismatch | command, benches/mismatch.py | 40 fixed-seed samples of the bias blocks into the frequency equation |
| stability | command, benches/stability.py | loop gain of the mirror, diode, PTAT, VBE/R and v_hi loops by Middlebrook's method |
| bias_start | command, benches/bias_start.py | enable step and 20 us supply ramp with en high, whole circuit |
| seq_bench, seq_reset | command | self-checking sequencer testbench and reset test in Icarus |

Command benches build their decks from the netlist and header that signoff gives them, run one ngspice process on one thread in their own folder, and exit non-zero when a simulation or a measurement fails. Warm runs start from the operating point with en high and check that the discharge current there is within 1 % of its value at the end.
