"""Needed trim code of one mismatch sample, from block DC and the frequency equation.

Until the model exists the blocks' currents, swing and capacitance go through
f = I_dis / (2 C (dV + h/2) + 2 I_dis t_d), with the comparator's hysteresis and the event
latency at their design values.
"""

from benches.common import BenchError, Corner, bias, fail, need, run, trim_sources
from lasosc import trim

HYSTERESIS = 5e-3
LATENCY = 10e-9

# the bias starts from an enable step, so that no sample depends on the DC solver's luck
BLOCKS = """{header}
{cells}
.include cells/cgen.spice
{bias}
{trim}
xcmid 0 mid 0 0 sg13_lv_nmos w=10u l=9.5u
xclo 0 lo 0 0 sg13_lv_nmos w=10u l=9.5u
bmid mid 0 v = (v(v_hi) + v(v_lo)) / 2
blo lo 0 v = v(v_lo)
"""

SAVE = "save v(v_hi) v(v_lo) @n.xcgen.xdd.nsg13_lv_nmos[ids] @n.xref.xca1.nsg13_lv_nmos[cgg] @n.xcmid.nsg13_lv_nmos[cgg] @n.xclo.nsg13_lv_nmos[cgg]"

DECK = "blocks at code {code} for the frequency equation\n" + BLOCKS + """.tran 200n {stop}u
.control
""" + SAVE + """
run
let n = length(time) - 1
let current = abs(@n.xcgen.xdd.nsg13_lv_nmos[ids])
let idis = current[n]
let swing = v(v_hi)[n] - v(v_lo)[n]
let cap_hi = @n.xref.xca1.nsg13_lv_nmos[cgg][n]
let cap_mid = @n.xcmid.nsg13_lv_nmos[cgg][n]
let cap_lo = @n.xclo.nsg13_lv_nmos[cgg][n]
meas tran idis_before find @n.xcgen.xdd.nsg13_lv_nmos[ids] at={check}u
print idis swing cap_hi cap_mid cap_lo idis_before
.endc
.end
"""

# the bias blocks settle within 1 % in about 14 us at ss, -20 C, so a sample runs 60 us and its
# last 20 us must be flat
STOP_US = 60
CHECK_US = 40

# a one-code step settles far faster than a start-up, and costs a small share of its iterations
STEP_US = 20
STEP_CHECK_US = 10

PAIR = "blocks at codes {first} and {second} for the frequency equation\n" + BLOCKS + """.tran 200n {stop2}u
.control
""" + SAVE + """
run
let swing = v(v_hi) - v(v_lo)
let current = abs(@n.xcgen.xdd.nsg13_lv_nmos[ids])
{measures}
.endc
.end
"""


def equation(code, current, swing, high, middle, low, before, check, stop):
    if abs(before / current - 1) > 1e-3:
        raise BenchError(f"code {code}: I_dis still moving, {before * 1e6:.4f} uA at {check:g} us "
                         f"and {current * 1e6:.4f} uA at {stop:g} us")
    if current < 0.2e-6 or swing < 0.05:
        raise BenchError(f"bias not started: I_dis {current * 1e6:.3f} uA, swing {swing * 1e3:.1f} mV")

    # four unit devices, Simpson's rule over the swing
    capacitance = 4 * (high + 4 * middle + low) / 6
    return current / (2 * capacitance * (swing + HYSTERESIS / 2) + 2 * current * LATENCY) / 1e6


def frequency(corner, code, deck=DECK, header=None, name=None):
    deck = deck.format(code=code, header=header or corner.header, cells=corner.netlist,
                       bias=bias(enable=True), trim=trim_sources(code), stop=STOP_US, check=CHECK_US)
    figures = run(deck, corner.folder, name or f"code_{code}")
    current, swing, high, middle, low, before = need(figures, "idis", "swing", "cap_hi", "cap_mid",
                                                     "cap_lo", "idis_before")
    return equation(code, current, swing, high, middle, low, abs(before), CHECK_US, STOP_US)


def measures(points):
    """The pair deck's measurements at the end of each code's stretch."""
    lines = []
    printed = []
    for suffix, _, check, stop in points:
        lines += [f"meas tran idis{suffix} find current at={stop}u",
                  f"meas tran idis_before{suffix} find current at={check}u",
                  f"meas tran swing{suffix} find swing at={stop}u"]
        lines += [f"meas tran {name}{suffix} find @n.{device}.nsg13_lv_nmos[cgg] at={stop}u"
                  for name, device in (("cap_hi", "xref.xca1"), ("cap_mid", "xcmid"), ("cap_lo", "xclo"))]
        printed += [name + suffix for name in ("idis", "idis_before", "swing", "cap_hi", "cap_mid", "cap_lo")]
    return "\n".join(lines + ["print " + " ".join(printed)])


def pair(corner, first=64, second=65):
    """f at two codes from one start-up, the second code switched in once the first has settled."""
    if second != first ^ 1:
        raise BenchError(f"codes {first} and {second} must differ in bit 0 alone")
    levels = ["{vdd}" if code & 1 else "0" for code in (first, second)]
    switched = f"vt0 tx0 0 pwl(0 {levels[0]} {STOP_US}u {levels[0]} {STOP_US + 0.001:g}u {levels[1]})"
    trim = trim_sources(first).replace(f"vt0 tx0 0 {levels[0]}\n", switched + "\n", 1)
    if switched not in trim:
        raise BenchError("trim pin t0's source not found")
    points = (("1", first, CHECK_US, STOP_US), ("2", second, STOP_US + STEP_US - STEP_CHECK_US, STOP_US + STEP_US))
    deck = PAIR.format(header=corner.header, cells=corner.netlist, bias=bias(enable=True), trim=trim,
                       first=first, second=second, stop2=STOP_US + STEP_US, measures=measures(points))
    figures = run(deck, corner.folder, f"codes_{first}_{second}")
    frequencies = []
    for suffix, code, check, stop in points:
        names = [name + suffix for name in ("idis", "swing", "cap_hi", "cap_mid", "cap_lo", "idis_before")]
        current, swing, high, middle, low, before = need(figures, *names)
        frequencies.append(equation(code, abs(current), swing, high, middle, low, abs(before), check, stop))
    return frequencies


def main():
    corner = Corner()
    corner.conditions(seed=corner.seed or "none", method="block DC into the frequency equation",
                      codes="64, then 65 in the same run")
    f64, f65 = pair(corner)
    step = 2 * ((f65 / f64) ** 0.5 - 1)
    needed = trim.needed_code(f64, step_fraction=step)
    print(f"# {f64:.5f} MHz at code 64, {f65:.5f} MHz at code 65, {step * 100:.4f} % per code")
    print(f"code = {needed.real:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
