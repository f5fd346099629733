import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import periods
from .raw import RawFileError, read

RAW_NAME = "osc.raw"
VTH_NAME = "vth_cap.txt"
EN_SETTLE = 20e-6
MINIMUM_PAIRS = 4


class OscError(Exception):
    pass


@dataclass
class Figures:
    freq_mhz: float
    wake_error_pct: float
    idd_ua: float
    cap_headroom_mv: float
    short_half_periods: int
    reset_drops: int
    ready_time: float
    first_edge: float
    last_edge: float
    pairs: int

    def lines(self):
        return [
            f"freq_mhz = {self.freq_mhz:.7f}",
            f"wake_error_pct = {self.wake_error_pct:.4f}",
            f"idd_ua = {self.idd_ua:.3f}",
            f"cap_headroom_mv = {self.cap_headroom_mv:.2f}",
            f"short_half_periods = {self.short_half_periods}",
            f"reset_drops = {self.reset_drops}",
        ]


def read_vth(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise OscError(f"{path}: cannot read ({error.strerror})") from None
    match = re.search(r"^\s*vth_cap\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise OscError(f"{path}: no line 'vth_cap = number'")
    return float(match.group(1))


def vector(plot, name):
    try:
        return plot[name].real
    except KeyError as error:
        raise OscError(error.args[0]) from None


def time_average(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.interp(t, time, values)
    return np.sum((v[1:] + v[:-1]) * np.diff(t)) / (2.0 * (stop - start))


def measure(plot, vdd, vth_cap):
    time = plot.time
    threshold = vdd / 2.0
    phi = vector(plot, "v(xdut.phi)")
    ready = vector(plot, "v(ready)")
    enable = vector(plot, "v(en)")
    supply = vector(plot, "i(vdd)")
    ca = vector(plot, "v(xdut.ca)")
    cb = vector(plot, "v(xdut.cb)")
    reset = vector(plot, "v(xdut.rst_n)")

    ready_edges = periods.rising_edges(time, ready, threshold)
    if len(ready_edges) == 0:
        raise OscError("ready never rises")
    ready_time = ready_edges[0]

    rising = periods.rising_edges(time, phi, threshold, start=ready_time)
    pairs = len(rising) - 1
    if pairs < MINIMUM_PAIRS:
        raise OscError(f"{max(pairs, 0)} whole pairs of phi after ready at {ready_time * 1e6:.3f} us, "
                       f"{MINIMUM_PAIRS} needed")
    first, last = rising[0], rising[-1]
    freq = pairs / (last - first)

    # pairs passed by the wake gate, or late enough after enable
    enable_edges = periods.rising_edges(time, enable, threshold)
    earliest = ready_time
    if len(enable_edges):
        earliest = min(earliest, enable_edges[0] + EN_SETTLE)
    starts, pair_lengths = periods.pair_periods(time, phi, threshold)
    judged = starts >= earliest
    wake_error = periods.worst(np.abs(1.0 / (pair_lengths[judged] * freq) - 1.0)) * 100.0

    # ngspice gives the current into the source's positive pin, negative when it supplies
    idd = -time_average(time, supply, first, last)

    after = time >= ready_time
    headroom = min(ca[after].min(), cb[after].min()) - vth_cap

    half_starts, halves = periods.half_periods(time, phi, threshold)
    ends = half_starts + halves
    short = int(np.count_nonzero((ends < ready_time) & (halves < 0.5 / (2.0 * freq))))

    # the running sequencer must never be reset again
    release = periods.edges(time, reset, threshold)
    if len(release.rising) == 0:
        raise OscError("the sequencer's reset is never released")
    drops = int(np.count_nonzero(release.falling > release.rising[0]))

    return Figures(freq / 1e6, wake_error, idd * 1e6, headroom * 1e3, short, drops,
                   ready_time, first, last, pairs)


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else environ.get("SIGNOFF_DIR", "."))

    try:
        if "SIGNOFF_VDD" not in environ:
            raise OscError("SIGNOFF_VDD is not set")
        vdd = float(environ["SIGNOFF_VDD"])
        vth_cap = read_vth(folder / VTH_NAME)
        plot = read(folder / RAW_NAME)
        figures = measure(plot, vdd, vth_cap)
    except (OscError, RawFileError, KeyError, ValueError) as error:
        message = error.args[0] if isinstance(error, KeyError) else error
        print(f"lasosc.osc: {message}", file=sys.stderr)
        return 1

    corner = environ.get("SIGNOFF_CORNER", "unknown")
    temp = environ.get("SIGNOFF_TEMP", "unknown")
    print(f"# corner {corner} vdd {vdd:g} temp {temp}")
    print(f"# ready at {figures.ready_time * 1e6:.3f} us, {figures.pairs} pairs from "
          f"{figures.first_edge * 1e6:.3f} to {figures.last_edge * 1e6:.3f} us, vth_cap {vth_cap:.4f} V")
    for line in figures.lines():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
