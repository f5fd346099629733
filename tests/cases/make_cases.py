"""Writes the raw files that the tests read, into build/tests/cases unless told otherwise:

    python3 tests/cases/make_cases.py [FOLDER]

The rc_*, ac_* and both_binary files are ngspice's own output of rc.sp, run in that folder.
"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from lasosc import raw  # noqa: E402

VDD = 1.2
RAMP = 50e-12


def square(edge_times, stop, start_high=False):
    """Piecewise-linear logic wave with 50 ps ramps centred on the edges."""
    time, level = [0.0], [VDD if start_high else 0.0]
    high = start_high
    for edge in edge_times:
        time += [edge - RAMP / 2, edge + RAMP / 2]
        level += [level[-1], 0.0 if high else VDD]
        high = not high
    time.append(stop)
    level.append(level[-1])
    return np.array(time), np.array(level)


def edges_from_halves(first, halves):
    return first + np.concatenate([[0.0], np.cumsum(halves)])


def write_square(out, name, halves, start_high=False, binary=False, title=""):
    edges = edges_from_halves(1e-6, halves)
    time, level = square(edges, edges[-1] + 0.3e-6, start_high)
    raw.write(out / name, ["time", "v(xdut.phi)"], [time, level], binary=binary,
              title=f"{title}, written by tests/cases/make_cases.py")
    return time, level


def simulate(out):
    """ngspice's own raw files of rc.sp; a missing or failing ngspice stops the tests."""
    shutil.copy(HERE / "rc.sp", out / "rc.sp")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=out, check=True, capture_output=True)


OUT = HERE.parents[1] / "build" / "tests" / "cases"


def main(out=OUT):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    simulate(out)

    # 1 MHz, chopped 0.51/0.49 us, ten pairs
    halves = [0.51e-6, 0.49e-6] * 10
    write_square(out, "square_ascii.raw", halves, binary=False, title="square wave 1 MHz")
    write_square(out, "square_binary.raw", halves, binary=True, title="square wave 1 MHz")

    # faults
    doubled = [0.51e-6, 0.49e-6] * 4 + [1.02e-6, 0.98e-6] + [0.51e-6, 0.49e-6] * 4
    write_square(out, "square_doubled.raw", doubled, title="square wave 1 MHz, fifth pair doubled")
    missing = [0.51e-6, 0.49e-6] * 4 + [1.0e-6] + [0.51e-6, 0.49e-6] * 4
    write_square(out, "square_missing.raw", missing, title="square wave 1 MHz, one event missing")
    write_square(out, "square_inverted.raw", halves, start_high=True, title="square wave 1 MHz, starts high")

    # truncated and garbled copies of the square wave
    text = (out / "square_ascii.raw").read_text().splitlines(keepends=True)
    (out / "truncated_ascii.raw").write_text("".join(text[:120]))
    blob = (out / "square_binary.raw").read_bytes()
    (out / "truncated_binary.raw").write_bytes(blob[:-100])
    garbled = list(text)
    garbled[100] = "\t1.2000000000000000e+00x\n"
    (out / "garbled_value.raw").write_text("".join(garbled))
    garbled = list(text)
    garbled[4] = "No. Points: forty\n"
    (out / "garbled_header.raw").write_text("".join(garbled))
    noise = np.random.default_rng(1).integers(0, 256, 600, dtype=np.uint8).tobytes()
    (out / "garbled_binary.raw").write_bytes(noise)


if __name__ == "__main__":
    main(*sys.argv[1:])
