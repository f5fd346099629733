"""Whole circuit from a warm start: bias at its operating point, en high, capacitors at v_hi.

With the sequencer in the loop and no guide, the DC solver failed at ss, -20 C, 1.08 V, where
the bipolar model's temperature limiting received NaN. The operating point is therefore guided
by the bias nodes' voltages at the end of a start-up transient of the bias blocks alone: the
current generator and the thresholds are held there by .ic, and the PTAT cell is guided by
.nodeset. With the PTAT cell held too, the slow PTAT loop started off its solution and drifted by
up to 6 % in the run; with every node only guided, the solver found a state 3.5 % off in f at
ss, code 60. uic is not used, because the kit's OSDI devices ignore it. d_cosim holds the
sequencer's outputs low at time zero and sends Icarus's reset values 100 ps later. The preset
makes the analog side agree with that reset: both capacitors at the settled v_hi, tdelay's
stages at phi high, and bias_good's latch cleared so that Icarus is reset at time zero and
released once the latch sets again.
"""

import re

import numpy as np

from benches.common import BenchError, cosim_text, run, settled_bias, trim_sources
from lasosc import periods, raw
from lasosc.osc import time_average
from lasosc.periods import WaveformError

# output periods skipped, then averaged: from a warm start at typical the first two pairs ran
# 3.2 and 0.8 % short, the third 0.04 % and every later one within 0.003 % of the rest
SETTLE_PAIRS = 3
AVERAGE_PAIRS = 2

# enough for those pairs near 1 MHz
STOP_US = 6.5

# A conductance present from time zero shifts the current without moving it, which a drift check
# cannot see, so the end of the run is held to the bias blocks' own settled current as well.
SETTLED_SHARE = 2e-3
FAILED_STEP = re.compile(r"stepping failed|gmin step failed", re.I)

DECK = """lasosc whole circuit from a warm start, code {code}
{header}
{cells}
.include cells/cgen.spice
{cosim}
.include cells/lasosc.spice

vdd vdd 0 {{vdd}}
ven enx 0 {enable}
ren enx en 1k
{trim}
xdut vdd 0 en t0 t1 t2 t3 t4 t5 t6 clk ready lasosc
cclk clk 0 50f
xload clkb clk vdd 0 sg13g2_inv_1

{preset}
.tran 2n {stop}u
.control
save v(vdd) v(xdut.phi) @n.xdut.xcgen.xdd.nsg13_lv_nmos[ids]
run
let supply = v(vdd)[0]
echo "conditions: temp $temp C, vdd $&supply V, code {code}, {start}"
write {name}.raw v(xdut.phi) @n.xdut.xcgen.xdd.nsg13_lv_nmos[ids]
.endc
.end
"""

# an enable step at 1 us, for the points whose warm operating point the DC solver cannot find
# directly; the run ends at twice the wake limit and the frequency is taken at its end
ENABLE = "pwl(0 0 1u 0 1.001u {vdd})"
COLD_STOP_US = 31


def frequency(corner, folder, code, temp=None, vdd=None, stop_us=None):
    """Average frequency in MHz over whole pairs after settling, with the bias checked."""
    stop_us = stop_us or STOP_US
    name = f"warm_{code}" + (f"_{temp:g}C_{vdd:g}V" if temp is not None else "")
    fields = dict(code=code, header=corner.header_at(temp, vdd), cells=corner.netlist,
                  trim=trim_sources(code), name=name, cosim=cosim_text())
    supply = vdd if vdd is not None else corner.vdd

    # the bias blocks' own start-up gives the initial state and the capacitors' preset
    guide, high, settled = settled_bias(corner, folder, name + "_bias", code, header=fields["header"])
    if not 0.3 < high < supply:
        raise BenchError(f"{name}: v_hi {high} V at the end of the bias start-up")
    preset = (f"{guide}\n.ic v(xdut.ca)={high:.6f} v(xdut.cb)={high:.6f} v(xdut.xcgen.seen)=0\n"
              ".ic v(xdut.xdel.a)=0 v(xdut.xdel.s)={vdd} v(xdut.xdel.t)=0")
    run(DECK.format(preset=preset, enable="{vdd}", stop=stop_us, start="warm start", **fields), folder, name)
    stepping = [line for line in (folder / f"{name}.log").read_text().splitlines() if FAILED_STEP.search(line)]
    if stepping:
        # the warm start is dropped, and the point runs from an enable step
        print(f"# {name}: the warm operating point needed a failed stepping ({stepping[0].strip()}), "
              "so the point ran from an enable step")
        cold = name + "_enable"
        run(DECK.format(preset="", enable=ENABLE, stop=COLD_STOP_US, start="enable step at 1 us",
                        **dict(fields, name=cold)), folder, cold)
        return measure(folder / f"{cold}.raw", cold, supply, settled, stop_us=COLD_STOP_US, first=None)
    return measure(folder / f"{name}.raw", name, supply, settled, stop_us=stop_us, first=0.0)


def measure(path, name, supply, settled, stop_us, first):
    """Frequency over AVERAGE_PAIRS whole pairs, after SETTLE_PAIRS from a warm start (first = 0)
    or at the end of a run from an enable step (first = None), with the discharge current held
    to the bias blocks' settled value."""
    plot = raw.read(path)
    time = plot.time
    phi = plot["v(xdut.phi)"]

    def hold(value, where):
        offset = abs(value / settled - 1)
        if offset > SETTLED_SHARE:
            raise BenchError(f"{name}: discharge current {value * 1e6:.4f} uA {where}, {offset:.2%} from the "
                             f"bias blocks' own {settled * 1e6:.4f} uA")

    # averages over 1 us step over the discharge current's short dips at each event
    current = np.abs(plot["i(@n.xdut.xcgen.xdd.nsg13_lv_nmos[ids])"])
    last = time_average(time, current, time[-1] - 1e-6, time[-1])
    if first is not None:
        start = time_average(time, current, first, first + 1e-6)
        drift = abs(start / last - 1)
        if drift > 0.01:
            raise BenchError(f"{name}: discharge current moved {drift:.1%} from its warm-start value")
    hold(last, "at the end")

    rising = periods.rising_edges(time, phi, supply / 2)
    if len(rising) < SETTLE_PAIRS + AVERAGE_PAIRS + 1:
        raise BenchError(f"{name}: {len(rising)} rising edges of phi in {stop_us} us")
    if first is None:
        window = rising[-(AVERAGE_PAIRS + 1):]
        hold(time_average(time, current, window[0], window[-1]), "over the last pairs")
    else:
        window = rising[SETTLE_PAIRS:SETTLE_PAIRS + AVERAGE_PAIRS + 1]
    try:
        periods.check_periods(time, phi, supply / 2, start=window[0], stop=window[-1])
    except WaveformError as error:
        raise BenchError(f"{name}: {error}")
    return AVERAGE_PAIRS / (window[-1] - window[0]) / 1e6
