"""Synthetic osc bench output for test_osc.py, shaped like benches/osc.sp writes it."""

import numpy as np

from lasosc import raw

VDD = 1.2
RAMP = 50e-12
NAMES = ["time", "v(xdut.phi)", "v(clk)", "v(ready)", "v(xdut.ca)", "v(xdut.cb)",
         "v(xdut.v_hi)", "v(xdut.v_lo)", "i(vdd)", "v(en)", "v(xdut.rst_n)"]


def logic(time, edges, start_high=False):
    """Logic level with 50 ps ramps centred on each edge."""
    level = np.full_like(time, VDD if start_high else 0.0)
    for index, edge in enumerate(edges):
        rising = (index % 2 == 0) != start_high
        step = np.clip((time - edge) / RAMP + 0.5, 0.0, 1.0) * VDD
        level = level + (step if rising else -step)
    return level


def dip(time, centre, depth, width=0.1e-6):
    return depth * np.clip(1.0 - np.abs(time - centre) / width, 0.0, None)


def oscillation(halves_before, pairs_after, first_edge=2e-6, ready_delay=-10e-9, stop=None, ready=True):
    """Edges of phi, ready time and grid for halves before ready and (A, B) pairs after it."""
    halves = list(halves_before) + [half for pair in pairs_after for half in pair]
    edges = first_edge + np.concatenate([[0.0], np.cumsum(halves)])
    ready_time = edges[len(halves_before)] + ready_delay if ready else None
    stop = stop if stop is not None else edges[-1] + 0.2e-6
    return edges, ready_time, stop


def write(path, edges, ready_time, stop, enable=1e-6, vth=0.35, binary=True,
          idd_inside=35e-6, idd_outside=100e-6, resets=()):
    """Writes osc.raw; returns the rising edges of phi that bound the averaging window."""
    release = edges[0] - 0.1e-6
    marks = list(edges) + [enable, release] + list(resets) + ([ready_time] if ready_time is not None else [])
    dips = [1.5e-6, 1.6e-6] + ([ready_time + 1.0e-6, ready_time + 2.0e-6] if ready_time is not None else [])
    grid = np.arange(0.0, stop, 10e-9)
    ramps = np.concatenate([[mark - RAMP / 2, mark + RAMP / 2] for mark in marks])
    time = np.unique(np.concatenate([grid, ramps, dips, [stop]]))
    time = time[(time >= 0) & (time <= stop)]

    phi = logic(time, edges)
    en = logic(time, [enable])
    ready = logic(time, [ready_time]) if ready_time is not None else np.zeros_like(time)
    reset = logic(time, [release] + list(resets))

    rising = edges[0::2]
    after = rising[rising >= ready_time] if ready_time is not None else rising[:0]
    window = (after[0], after[-1]) if len(after) > 1 else (stop, stop)

    # supply current inside the window differs from outside it
    inside = logic(time, list(window)) / VDD
    idd = -(idd_outside + (idd_inside - idd_outside) * inside)

    # capacitors: deep dips before ready must be ignored
    ca = 0.75 - dip(time, 1.5e-6, 0.45)
    cb = 0.75 - dip(time, 1.6e-6, 0.45)
    if ready_time is not None:
        ca = ca - dip(time, dips[2], 0.20)
        cb = cb - dip(time, dips[3], 0.21)

    columns = [time, phi, phi, ready, ca, cb, np.full_like(time, 0.75), np.full_like(time, 0.56),
               idd, en, reset]
    raw.write(path, NAMES, columns, binary=binary,
              title="synthetic osc bench, written by tests/oscgen.py")
    (path.parent / "vth_cap.txt").write_text(f"vth_cap = {vth}\n")
    return window
