"""Trim steps from the PTAT cell at every code, confirmed on the whole circuit at the largest."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import warm
from benches.common import BenchError, Corner, fail, nodeset, run

CODES = range(128)

# the PTAT cell settles within 1 % in about 13 us at ss, -20 C
SETTLE_US = 40

# The PTAT cell alone is swept, with g1 and g3 held near their operating points and its
# other outputs on diode loads, because the current generator's loops made the DC solver fail
# at the step from code 63 to 64. The code is one swept voltage decoded into the seven pins,
# so that each point starts from the solution at the code before it. The first point is guided
# by the end of the same cell's start-up transient at code 0, because the DC solver alone failed
# to find the running state at ss, -20 C.
CIRCUIT = """{header}
{cells}
xptat vdd 0 en t0 t1 t2 t3 t4 t5 t6 g3 g1 i_th i_z ib_cgen ib_thr ib_cmp zk ptat
vg1 g1 0 0.5
vg3 g3 0 0.62
xlth i_th i_th 0 0 sg13_lv_nmos w=1u l=26u
xlz i_z i_z 0 0 sg13_lv_nmos w=2u l=4u
xlcgen ib_cgen ib_cgen 0 0 sg13_lv_nmos w=2u l=4u
xlthr ib_thr ib_thr 0 0 sg13_lv_nmos w=2u l=4u
xlcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u
vdd vdd 0 {{vdd}}
ven enx 0 {enable}
ren enx en 1k
vcode code 0 0
{pins}
"""

SETTLE = """start-up of the PTAT cell at code 0
{circuit}
.tran 100n {stop}u
.control
run
write codes_settle.raw all
.endc
.end
"""

DECK = """trim current at every code
{circuit}
{guide}
.dc vcode 0 127 1
.control
save i(vg3)
run
wrdata codes.txt i(vg3)
.endc
.end
"""


def pins():
    lines = []
    for bit in range(7):
        low, high = 2 ** bit, 2 ** (bit + 1)
        level = f"floor((v(code) + 0.5) / {low}) - 2 * floor((v(code) + 0.5) / {high})"
        lines += [f"bt{bit} tx{bit} 0 v = {{vdd}} * ({level})", f"rt{bit} tx{bit} t{bit} 1k"]
    return "\n".join(lines)


def main():
    corner = Corner()
    corner.conditions(codes="0 to 127 in block DC, whole circuit at the largest step")
    fields = dict(header=corner.header, cells=corner.netlist, pins=pins())
    settle = SETTLE.format(circuit=CIRCUIT.format(enable="pwl(0 0 1u 0 1.001u {vdd})", **fields),
                           stop=SETTLE_US)
    run(settle, corner.folder, "codes_settle")
    guide = nodeset(corner.folder / "codes_settle.raw", inside=["xptat", "zk"])
    deck = DECK.format(circuit=CIRCUIT.format(enable="{vdd}", **fields), guide=guide)
    run(deck, corner.folder, "codes")
    data = np.loadtxt(corner.folder / "codes.txt", ndmin=2)
    if data.shape[0] != len(CODES) or not np.allclose(data[:, 0], CODES):
        raise BenchError(f"codes.txt holds {data.shape[0]} points, {len(CODES)} expected")
    current = np.abs(data[:, 1])
    if current.min() < 0.2e-6:
        raise BenchError(f"I_R1 {current.min() * 1e6:.3f} uA at some code, bias not started")

    # f follows V_R1 squared
    steps = ((current[1:] / current[:-1]) ** 2 - 1) * 100
    largest = int(np.argmax(np.abs(steps)))
    print(f"# block DC: I_R1 {current[0] * 1e6:.4f} uA at code 0, {current[64] * 1e6:.4f} at 64, "
          f"{current[127] * 1e6:.4f} at 127")
    print(f"# block DC: largest step {steps[largest]:+.4f} % from code {largest} to {largest + 1}")
    if steps.min() <= 0:
        print(f"# block DC: frequency falls from code {int(np.argmin(steps))}")
    print(f"max_step_pct = {abs(steps[largest]):.4f}")

    # a warm run needs six rising edges of phi, so a run at a low code is lengthened by the
    # block DC's ratio of f to code 64, which is allowed to run 10 % slow itself
    def frequency(code):
        stop_us = warm.STOP_US * max(1.0, (current[64] / current[code]) ** 2 / 0.9)
        return warm.frequency(corner, corner.folder / f"circuit_{code}", code, stop_us=round(stop_us, 1))

    with ThreadPoolExecutor(2) as pool:
        low, high = pool.map(frequency, (largest, largest + 1))
    print(f"# whole circuit: {low:.5f} MHz at code {largest}, {high:.5f} MHz at {largest + 1}")
    print(f"max_step_pct = {abs(high / low - 1) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
