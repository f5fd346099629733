"""Loop gain of the bias loops by Middlebrook's double injection, one ngspice run per loop."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches.common import BenchError, Corner, bias, break_net, cell_text, fail, nodeset, run, trim_sources

# figure, parent cell, net, instances (or an instance and a pin position) moved to the probe's
# far side, which side they are
LOOPS = {
    "mirror": ("mirror", "cgen", "gp", ["xotam"], "driver"),
    "diode": ("diode", "cgen", "i_r1_snk", [("xotad", 6)], "driver"),
    "ptat": ("ptat", "ptat", "gp", ["xc2", "xnc2", "xkick", "xpdgp"], "driver"),
    "vbe": ("ptat", "ptat", "gz", ["xi4a", "xl4", "xpdgz", "xrcz"], "driver"),
    "vhi": ("vhi", "thresholds", "v_hi", ["xin1"], "load"),
}

# nets outside the parent that a port of it reaches
OUTSIDE = {("cgen", "i_r1_snk"): "g1", ("thresholds", "v_hi"): "v_hi"}

# the operating point is guided by the end of a start-up transient of the same circuit,
# because the DC solver alone found an equilibrium with the diode loop reversed at ff, 85 C
SETTLE_US = 80

JOBS = 3

CIRCUIT = """{header}
{cells}
.include cells/cgen.spice
{cut}
{bias}
vprobe {load} {driver} dc 0 ac 0
iprobe 0 {driver} dc 0 ac 0
"""

SETTLE = """start-up of the {loop} loop
{circuit}
.tran 20n {stop}u
.control
run
write {loop}_settle.raw all
.endc
.end
"""

DECK = """loop gain of the {loop} loop
{circuit}
{nodeset}
.control
op
alter vprobe acmag=1
ac dec 40 10 1g
let tv = -v({driver}) / v({load})
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
let iload = -i(vprobe)
let ti = (1 - iload) / iload
let t = ({plot}.tv * ti - 1) / ({plot}.tv + ti + 2)
wrdata {loop}.txt t
.endc
.end
"""


def margin(path):
    """Phase margin, unity-gain frequency and the return ratio at the lowest frequency."""
    data = np.loadtxt(path)
    frequency, gain = data[:, 0], data[:, 1] + 1j * data[:, 2]
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise BenchError(f"{path}: loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz, no loop")
    if gain[0].real <= 0:
        raise BenchError(f"{path}: return ratio {gain[0].real:.3g} at {frequency[0]:g} Hz, "
                         "not negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise BenchError(f"{path}: no unity-gain crossing below 1 GHz")
    k = below[0]
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossing = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share

    # lag at the crossing, interpolated on the short way round and wrapped to one turn
    step = np.angle(gain[k] / gain[k - 1])
    angle = np.angle(gain[k - 1]) + share * step
    lag = np.degrees(-angle) % 360
    return 180 - lag, crossing, gain[0].real


def loop_gain(corner, loop, rch):
    """Runs one loop's start-up and AC decks in its own folder and returns the path of its data."""
    figure, parent, net, moved, side = LOOPS[loop]
    source = corner.netlist if parent in ("ptat", "thresholds") else cell_text(parent)
    cut = break_net(source, parent, net, moved, suffix="_cut")
    near = OUTSIDE.get((parent, net), f"{net}_probe")
    ports = f"{net}_cut" if (parent, net) in OUTSIDE else f"{near} {net}_cut"
    driver, load = (f"{net}_cut", near) if side == "driver" else (near, f"{net}_cut")
    tag = f"{loop}_{'cap' if rch == 'vdd' else 'open'}"
    folder = corner.folder / tag
    fields = dict(header=corner.header, cells=corner.netlist, cut=cut, load=load, driver=driver)
    cuts = {parent: f"{ports} {parent}_cut"}
    settle = CIRCUIT.format(bias=bias(rch, enable=True, **cuts) + trim_sources(64), **fields)
    run(SETTLE.format(loop=tag, circuit=settle, stop=SETTLE_US), folder, tag + "_settle")
    circuit = CIRCUIT.format(bias=bias(rch, **cuts) + trim_sources(64), **fields)
    deck = DECK.format(loop=tag, circuit=circuit, plot="ac1", load=load, driver=driver,
                       nodeset=nodeset(folder / f"{tag}_settle.raw"))
    run(deck, folder, tag)
    return tag, folder / f"{tag}.txt"


def main():
    corner = Corner()
    corner.conditions(code=64, state="reset, both recharge switches closed, dis_a on")
    figures, gains, failed = {}, [], []
    cases = [(loop, "vdd") for loop in LOOPS] + [("vhi", "0")]

    # loops run side by side, each ngspice process on one thread in its own folder
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda case: loop_gain(corner, *case), cases))

    for (loop, rch), (tag, path) in zip(cases, results):
        figure = LOOPS[loop][0]
        try:
            pm, crossing, low = margin(path)
        except BenchError as error:
            failed.append(str(error))
            print(f"# {tag}: not judged: {error}")
            continue
        print(f"# {tag}: return ratio {low:.4g} at 10 Hz, unity gain at {crossing / 1e3:.1f} kHz")
        figures.setdefault(figure, []).append(pm)
        if figure == "ptat":
            gains.append(20 * np.log10(low))
    for loop, values in figures.items():
        for value in values:
            print(f"pm_{loop}_deg = {value:.2f}")
    for gain in gains:
        print(f"ptat_gain_db = {gain:.2f}")
    if failed:
        raise BenchError(f"{len(failed)} of {len(cases)} loops not judged: {failed[0]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
