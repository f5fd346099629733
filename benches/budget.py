"""Mismatch budget by contributor, from the mismatch bench's samples with one group of devices drawn.

Every device outside the group gets mm_ok=0, which the kit's models read as no mismatch. The kit
still draws each device's numbers, so a group's sample keeps the draws that the full sample has.
"""

import argparse
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from benches import mismatch
from benches.common import ROOT, BenchError

CELLS = ["ptat", "cgen_core", "ota_mirror", "ota_diode", "thresholds", "refcap", "cgen"]
# the cgen parent is part of the masked netlist, so the deck does not include it again
DECK = mismatch.DECK.replace(".include cells/cgen.spice\n", "")
DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "npn13G2", "rppd", "rhigh", "cap_cmim"}


def group_of(cell, name, device):
    """The plan's mismatch lines, mapped on cells and instance names."""
    if device == "npn13G2":
        return "npn"
    if cell == "ptat":
        return "ptat"
    if cell == "thresholds":
        return "swing"
    if cell == "cgen_core":
        return "pair" if re.match(r"x(m1|m3|r1)", name) else "mirror"
    if cell == "cgen" and re.match(r"xd[do]", name):
        return "mirror"
    if cell == "refcap":
        return "capacitors"
    return "loops"


GROUPS = {
    "npn": "npn13G2 area",
    "ptat": "PTAT cell MOS devices and resistors (I_R1, I_th and I_Z paths, amplifier offset, DAC)",
    "swing": "thresholds: divider, V_lo device, v_hi buffer",
    "mirror": "2:1 mirror, M5 and the I_dis mirror",
    "pair": "M1/M3 and R1",
    "loops": "current generator amplifiers, start-up and bias_good",
    "capacitors": "reference capacitors",
}


def masked(text, keep):
    """Cells' text with mm_ok=0 on every device instance outside the groups in keep."""
    out = []
    cell = None
    for line in text.splitlines():
        tokens = line.split(";")[0].split()
        if tokens and tokens[0].lower() == ".subckt":
            cell = tokens[1]
        elif tokens and tokens[0][0].lower() == "x":
            positional = [token for token in tokens if "=" not in token]
            device = positional[-1]
            if device in DEVICES and group_of(cell, tokens[0].lower(), device) not in keep:
                code, mark, comment = line.partition(";")
                line = f"{code.rstrip()} mm_ok=0" + (f" {mark}{comment}" if mark else "")
        out.append(line)
    return "\n".join(out) + "\n"


def header(process, seed, options):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    corner = {"tt": "typ", "ss": "wcs", "ff": "bcs"}[process]
    lines = [f"* mismatch budget, {process}, sample {seed}",
             f".lib {models}/cornerMOSlv.lib mos_{process}_mismatch",
             f".lib {models}/cornerMOShv.lib mos_{process}_mismatch",
             f".lib {models}/cornerRES.lib res_{corner}_mismatch",
             f".lib {models}/cornerCAP.lib cap_{corner}_mismatch",
             f".lib {models}/cornerHBT.lib hbt_{corner}_mismatch",
             f".lib {models}/cornerDIO.lib dio_{process}",
             f".option seed={seed} {options}",
             ".temp 27",
             ".param vdd=1.2"]
    return "\n".join(lines) + "\n"


def sample(process, group, seed, folder, text, options):
    keep = set(GROUPS) if group == "all" else {group}
    corner = SimpleNamespace(header=header(process, seed, options), netlist=masked(text, keep),
                             folder=folder / group / f"sample_{seed}")

    # a sample that fails is counted and named in the table, never dropped silently
    try:
        return mismatch.frequency(corner, 64, deck=DECK)
    except BenchError as error:
        print(f"# {group}, sample {seed}: {error}", file=sys.stderr)
        return float("nan")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/budget")
    args = parser.parse_args(argv)
    folder = (ROOT / args.out).resolve()

    text = "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS)
    options = tomllib.loads((ROOT / "signoff/lasosc.toml").read_text())["spice"]["options"]

    names = ["all"] + list(GROUPS)
    jobs = [(group, seed) for group in names for seed in range(1, args.samples + 1)]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: sample(args.process, *job, folder, text, options), jobs))
    table = dict(zip(jobs, results))

    print(f"# {args.process}, 27 C, 1.2 V, code 64, seeds 1 to {args.samples}, f from the frequency equation")
    print(f"{'group':<12} {'sigma_f_pct':>11} {'samples':>8}  contents")
    shares = []
    for group in names:
        values = np.array([table[group, seed] for seed in range(1, args.samples + 1)])
        good = values[np.isfinite(values)]
        if len(good) < 2:
            raise BenchError(f"{group}: {len(good)} of {args.samples} samples ran")
        sigma = good.std(ddof=1) / good.mean() * 100
        if group != "all":
            shares.append(sigma)
        used = f"{len(good)}/{args.samples}"
        print(f"{group:<12} {sigma:11.2f} {used:>8}  {GROUPS.get(group, 'every device drawn')}")
    print(f"{'rss':<12} {np.sqrt(np.sum(np.square(shares))):11.2f}  root sum of squares of the groups")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"budget failed: {error}", file=sys.stderr)
        sys.exit(1)
