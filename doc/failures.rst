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
- With no current in the bipolar transistors the power-down operating point did not converge at ss, -20 C. A trickle of about 0.1 uA per branch was added, which leaves 0.25 to 0.53 uA of supply current in power-down. This is still open.

Comparator and multiplexers
---------------------------

- A first comparator whose load latched directly took 40 ns from the input crossing to its output. The latched side rests near the rail and must slew back with sub-microampere currents.
- A mirror-load first stage with hysteresis fed back from the output took 27 ns, because its high-impedance output also rests near a rail. The present design uses a preamplifier of gain 8, a latch at 1.7 times its diodes and an output mirror. It reaches 20 to 27 ns, which is still above the latency budget.
- Minimum-size multiplexer switches left the negative input 5 mV off V_lo after 500 ns at ss, because at 0.58 V on a 1.08 V supply both devices of each transmission gate are nearly off. The switches were widened to 1 um (NMOS) and 2 um (PMOS).

Sequencer co-simulation
-----------------------

- With a d_cosim delay of 10 ps, ngspice shortened steps to times behind the Icarus time, and the shim printed 72 time-reversal errors in the 41 us osc run at typical. d_cosim cannot take a step back once Icarus has run past it. At 100 ps every output lands inside the delay, and the same run printed no reversal and no warning of an impossible delay.
- signoff replaces $ROOT in decks and in the files that they include, but not in cells listed in the library. The co-simulated sequencer is therefore included by the decks and by the command benches, which fill in the path themselves.
- Two d_cosim instances of the same sequencer in one ngspice process do not work, because the second instance found no ports. The start-up bench runs its enable step and its supply ramp as two decks.

Start-up on a supply ramp
-------------------------

On a 20 us supply ramp with en tied high the current generator did not start. Its discharge current crept to 0.35 uA by 49 us, so the copy of I_dis never exceeded half of I_Z, bias_good stayed low and the oscillator never left reset (`signoff sim` of bias_start at typical). With an enable step on a steady supply the same circuit started. This is open.

Mismatch samples
----------------

Ten of 40 mismatch samples at typical failed to find an operating point, with a singular matrix at a PTAT resistor node and failed gmin and source stepping. The mismatch bench now starts the blocks from an enable step in a transient and checks that I_dis has settled to within 0.1 % over the last 10 us.
