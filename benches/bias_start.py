"""Bias start-up on the whole circuit, from an enable step and from a supply ramp with en high.

The two cases run as separate decks, because the co-simulated sequencer allows one d_cosim
instance per ngspice process.
"""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches.common import BenchError, Corner, cosim_text, fail, run, trim_sources
from lasosc import raw

ENABLE_US = 1.0

# 99 % of the lowest operating supply
RAMP_START_V = 1.069

DECK = """lasosc bias start-up, {case}
{header}
{cells}
.include cells/cgen.spice
{cosim}
.include cells/lasosc.spice

vdd vdd 0 {supply}
ven enx 0 {enable}
ren enx en 1k
{trim}
xdut vdd 0 en t0 t1 t2 t3 t4 t5 t6 clk ready lasosc
cclk clk 0 50f
xload clkb clk vdd 0 sg13g2_inv_1

.tran 5n {stop}u
.control
save v(vdd) v(ready) @n.xdut.xcgen.xdd.nsg13_lv_nmos[ids] @n.xdut.xptat.xosrc.nsg13_lv_pmos[ids]
run
echo "conditions: temp $temp C, code 64, {case}"
write {name}.raw v(vdd) v(ready) @n.xdut.xcgen.xdd.nsg13_lv_nmos[ids] @n.xdut.xptat.xosrc.nsg13_lv_pmos[ids]
.endc
.end
"""

# each case stops about twice the wake limit after its start
CASES = {
    "enable": ("enable step at 1 us on a steady supply", "{vdd}",
               "pwl(0 0 1u 0 1.001u {vdd})", 31),
    "ramp": ("20 us supply ramp with en tied high", "pwl(0 0 20u {vdd})",
             "pwl(0 0 20u {vdd})", 48),
}


# The discharge current dips for a few ns at every event, while its drain node is open, so
# both currents are judged as running averages over about one output period.
WINDOW = 1e-6


# the running average must hold within this share over the end of the run, or the settling
# time is only known to be at least the run's length after the start
FLAT = 2e-3
FLAT_US = 5


def settling(time, values, start):
    """Time after start when the running average last left 1 % of its final value, and whether
    the average was flat at the end."""
    grid = np.arange(time[0], time[-1], 5e-9)
    values = np.interp(grid, time, np.abs(values))
    width = int(round(WINDOW / 5e-9))
    average = np.convolve(values, np.ones(width) / width, mode="valid")
    centres = grid[width // 2:width // 2 + len(average)]
    tail = average[centres >= centres[-1] - FLAT_US * 1e-6]
    if np.max(np.abs(tail / average[-1] - 1)) > FLAT:
        return max(0.0, time[-1] - start), False
    outside = np.nonzero(np.abs(average / average[-1] - 1) > 0.01)[0]
    last = centres[outside[-1] + 1] if len(outside) else centres[0]
    return max(0.0, last - start), True


def case(corner, name):
    """Runs one start-up case and returns its figure lines."""
    description, supply, enable, stop = CASES[name]
    deck = DECK.format(case=description, header=corner.header, cells=corner.netlist, cosim=cosim_text(),
                       supply=supply, enable=enable, trim=trim_sources(64), stop=stop, name=name)
    folder = corner.folder / name
    run(deck, folder, name)
    plot = raw.read(folder / f"{name}.raw")
    time = plot.time
    if name == "enable":
        start = ENABLE_US * 1e-6
    else:
        above = np.nonzero(plot["v(vdd)"] >= RAMP_START_V)[0]
        if not len(above):
            raise BenchError(f"{name}: supply never reached {RAMP_START_V} V")
        start = time[above[0]]
    discharge = plot["i(@n.xdut.xcgen.xdd.nsg13_lv_nmos[ids])"]
    ptat = plot["i(@n.xdut.xptat.xosrc.nsg13_lv_pmos[ids])"]
    ready = np.nonzero(plot["v(ready)"] > plot["v(vdd)"] / 2)[0]
    if not len(ready):
        raise BenchError(f"{name}: ready never rose in {stop} us")
    lines = [f"# {name}: from {start * 1e6:.3f} us, I_dis {abs(discharge[-1]) * 1e6:.4f} uA, "
             f"I_R1 source {abs(ptat[-1]) * 1e6:.4f} uA at the end"]
    for figure, label, current in (("cgen_us", "I_dis", discharge), ("ptat_us", "I_R1 source", ptat)):
        value, flat = settling(time, current, start)
        if not flat:
            lines.append(f"# {name}: {label} still moving by more than {FLAT:.1%} over the last {FLAT_US} us, "
                         f"so {figure} is the run's length after the start, a lower bound")
        lines.append(f"{figure} = {value * 1e6:.3f}")
    lines.append(f"wake_us = {(time[ready[0]] - start) * 1e6:.3f}")
    return lines


def main():
    corner = Corner()
    corner.conditions(code=64, cases="enable step, 20 us supply ramp with en high")

    # one ngspice process a case, side by side, each in its own folder
    with ThreadPoolExecutor(len(CASES)) as pool:
        results = list(pool.map(lambda name: case(corner, name), CASES))
    for lines in results:
        print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
