"""Bias start-up on the whole circuit, from an enable step and from a supply ramp with en high.

The cases run as separate decks, because the co-simulated sequencer allows one d_cosim
instance per ngspice process.
"""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches.common import BenchError, Corner, cosim_text, fail, run, trim_sources
from lasosc import periods, raw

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
save v(vdd) v(ready) v(clk) @n.xdut.xcgen.xdd.nsg13_lv_nmos[ids] @n.xdut.xptat.xosrc.nsg13_lv_pmos[ids]
run
echo "conditions: temp $temp C, code 64, {case}"
write {name}.raw v(vdd) v(ready) v(clk) @n.xdut.xcgen.xdd.nsg13_lv_nmos[ids] @n.xdut.xptat.xosrc.nsg13_lv_pmos[ids]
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

# At the slow corner the enable step is also run at the top of the supply range, where v_hi has
# the furthest to slew. That case judges only the pairs that the wake gate passes.
HIGH_SUPPLY = {"ss": 1.32}

# the final frequency is the mean over the last FINAL_US of the run
FINAL_US = 10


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


def passed_pairs(time, clk, ready, supply, start, stop):
    """Worst deviation of a clk period that the wake gate passed after start from the mean of
    the run's last FINAL_US, in percent, with the time of that period's first edge."""
    level = supply[-1] / 2
    try:
        frequency = periods.average_frequency(time, clk, level, start=stop - FINAL_US * 1e-6, minimum_pairs=4)
    except periods.WaveformError as error:
        raise BenchError(f"clk in the last {FINAL_US} us: {error}") from None

    # a period is passed when ready does not fall between its first edge and its last
    starts, lengths = periods.pair_periods(time, clk, level, start=start)
    falls = periods.edges(time, ready, level).falling
    passed = np.searchsorted(falls, starts, side="right") == np.searchsorted(falls, starts + lengths, side="left")
    if not passed.any():
        raise BenchError("the wake gate passed no whole clk period")
    errors = (1 / (lengths[passed] * frequency) - 1) * 100
    worst = np.argmax(np.abs(errors))
    return abs(errors[worst]), starts[passed][worst], frequency


def case(corner, name, high=None):
    """Runs one start-up case and returns its figure lines; with high, the enable step at that
    supply, judged on the passed pairs alone."""
    description, supply, enable, stop = CASES[name]
    header = corner.header
    label = name
    if high is not None:
        header = corner.header_at(vdd=high)
        description = f"{description} at {high:g} V"
        label = f"{name}_" + f"{high:g}".replace(".", "v")
    deck = DECK.format(case=description, header=header, cells=corner.netlist, cosim=cosim_text(),
                       supply=supply, enable=enable, trim=trim_sources(64), stop=stop, name=label)
    folder = corner.folder / label
    run(deck, folder, label)
    plot = raw.read(folder / f"{label}.raw")
    time = plot.time
    if name == "enable":
        start = ENABLE_US * 1e-6
    else:
        above = np.nonzero(plot["v(vdd)"] >= RAMP_START_V)[0]
        if not len(above):
            raise BenchError(f"{label}: supply never reached {RAMP_START_V} V")
        start = time[above[0]]
    discharge = plot["i(@n.xdut.xcgen.xdd.nsg13_lv_nmos[ids])"]
    ptat = plot["i(@n.xdut.xptat.xosrc.nsg13_lv_pmos[ids])"]
    ready = np.nonzero(plot["v(ready)"] > plot["v(vdd)"] / 2)[0]
    if not len(ready):
        raise BenchError(f"{label}: ready never rose in {stop} us")
    error, at, frequency = passed_pairs(time, plot["v(clk)"], plot["v(ready)"], plot["v(vdd)"], start, stop * 1e-6)
    lines = [f"# {label}: from {start * 1e6:.3f} us, I_dis {abs(discharge[-1]) * 1e6:.4f} uA, "
             f"I_R1 source {abs(ptat[-1]) * 1e6:.4f} uA at the end, ready at {time[ready[0]] * 1e6:.3f} us",
             f"# {label}: final {frequency / 1e6:.5f} MHz, worst passed pair at {at * 1e6:.3f} us"]
    if high is None:
        for figure, current_label, current in (("cgen_us", "I_dis", discharge), ("ptat_us", "I_R1 source", ptat)):
            value, flat = settling(time, current, start)
            if not flat:
                lines.append(f"# {label}: {current_label} still moving by more than {FLAT:.1%} over the last "
                             f"{FLAT_US} us, so {figure} is the run's length after the start, a lower bound")
            lines.append(f"{figure} = {value * 1e6:.3f}")
        lines.append(f"wake_us = {(time[ready[0]] - start) * 1e6:.3f}")
    lines.append(f"wake_pairs_pct = {error:.4f}")
    return lines


def main():
    corner = Corner()
    runs = [(name, None) for name in CASES]
    if corner.process in HIGH_SUPPLY:
        runs.append(("enable", HIGH_SUPPLY[corner.process]))
    corner.conditions(code=64, cases=", ".join(name if high is None else f"{name} at {high:g} V" for name, high in runs))

    # one ngspice process a case, side by side, each in its own folder
    with ThreadPoolExecutor(len(runs)) as pool:
        results = list(pool.map(lambda entry: case(corner, *entry), runs))
    for lines in results:
        print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
