"""Shared pieces of the command benches: run folders, ngspice runs and netlist edits."""

import os
import re
import subprocess
import sys
from pathlib import Path

from lasosc import raw

ROOT = Path(__file__).resolve().parent.parent
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(RuntimeError):
    pass


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr)
    sys.exit(1)


class Corner:
    """The corner that the sign-off tool set in the environment."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except (KeyError, ValueError, OSError) as error:
            fail(f"corner environment incomplete: {error}")
        self.seed = os.environ.get("SIGNOFF_SEED", "")

    def conditions(self, **more):
        words = [f"corner {self.name}", f"vdd {self.vdd:g} V", f"temp {self.temp:g} C"]
        words += [f"{key} {value}" for key, value in more.items()]
        print("# ran at " + ", ".join(words))

    def header_at(self, temp=None, vdd=None):
        """The corner's header with temperature and supply moved for a grid point."""
        text = self.header
        if temp is not None:
            text = re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", text)
        if vdd is not None:
            text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)
        return text


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def simulate(deck, folder):
    """One ngspice run of a written deck; returns its log and the lines that fail it."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|timestep too small|no convergence", line, re.I)]
    if result.returncode != 0 and not bad:
        bad = [f"ngspice exit {result.returncode}, no message"]
    return log, bad


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TRAN = re.compile(r"(?mi)^\.tran[ \t]+(\d+(?:\.\d*)?)([fpnum]?)[ \t]+(\S+)[ \t]*$")
STOPPED = re.compile(r"TRAN:\s+Timestep too small", re.I)


def finer(deck_text):
    """The deck with its transient's largest step set to half its print step, or None."""
    match = TRAN.search(deck_text)
    if not match:
        return None
    step = float(match.group(1)) * SPICE_SCALE.get(match.group(2).lower(), 1.0)
    line = f".tran {match.group(1)}{match.group(2)} {match.group(3)} 0 {step / 2:g}"
    return deck_text[:match.start()] + line + deck_text[match.end():]


def run(deck_text, folder, name):
    """Runs one deck on one thread and returns its figures; any error fails the run.

    The bipolar model stops a few percent of the transients with "timestep too small" at a
    1-side npn13G2 while every node moves smoothly, and the same deck runs through with another
    step sequence (design failure notes). Such a run is repeated once with half the largest step,
    and the first log is kept beside the second. Any other error, or a second stop, fails.
    """
    folder = prepare(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log, bad = simulate(deck, folder)
    retry = finer(deck_text) if any(STOPPED.search(line) for line in bad) else None
    if retry is not None:
        (folder / f"{name}.first.log").write_text(log)
        deck.write_text(retry)
        log, bad = simulate(deck, folder)
        bad = [f"after a repeat with half the step: {line}" for line in bad]
    (folder / f"{name}.log").write_text(log)
    if bad:
        raise BenchError(f"{deck}: {bad[0]}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"measurement missing: {', '.join(missing)}")
    return [figures[name] for name in names]


def subckt(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise BenchError(f"subcircuit {name} not found")
    return match.group(0)


def cell_text(name):
    """A parent block read from cells/, for the benches that rebuild it around a probe."""
    return (ROOT / "cells" / f"{name}.spice").read_text()


def break_net(text, name, net, instances, suffix="_load"):
    """Copy of subcircuit name with net cut at the given instances' pins.

    An instance is named alone, when every pin of it on net moves, or as (name, position), when
    only the pin at that position (1 for the first node) moves. The moved pins go to net+suffix.
    Both halves become ports at the end of the port list, unless net is a port already, so that
    a bench can put a probe between them.
    """
    pins = {}
    for entry in instances:
        instance, position = (entry, None) if isinstance(entry, str) else entry
        pins.setdefault(instance.lower(), set()).add(position)
    body = subckt(text, name)
    lines = body.splitlines()
    ports = lines[0].split()[2:]
    added = [net + suffix] if net in ports else [net, net + suffix]
    header = [".subckt", f"{name}_cut"] + ports + added
    out = [" ".join(header)]
    found = set()
    for line in lines[1:]:
        code, _, comment = line.partition(";")
        tokens = code.split()
        wanted = pins.get(tokens[0].lower()) if tokens else None
        if wanted:
            last = max(i for i, token in enumerate(tokens) if "=" not in token)
            for i in range(1, last):
                if tokens[i] == net and (None in wanted or i in wanted):
                    tokens[i] = net + suffix
                    found.add(tokens[0].lower())
            line = " ".join(tokens) + (" ;" + comment if comment else "")
        out.append(line)
    missing = set(pins) - found
    if missing:
        raise BenchError(f"net {net} not found on {', '.join(sorted(missing))} in {name}")
    return "\n".join(out) + "\n"


# bias blocks in the reset state: both recharge switches closed, I_dis into C_A at v_hi
BIAS = """
xptat vdd 0 en t0 t1 t2 t3 t4 t5 t6 g3 g1 i_th i_z ib_cgen ib_thr ib_cmp zk {ptat}
xcgen vdd 0 en g3 g1 i_z ib_cgen v_hi v_mid zk i_dis bias_good {cgen}
xthr vdd 0 en i_th ib_thr v_hi v_lo v_mid {thresholds}
xref vdd 0 v_hi i_dis {rch} {rch} vdd 0 ca cb refcap
xcmpbias ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u
vdd vdd 0 {{vdd}}
ven enx 0 {enable}
ren enx en 1k
"""


def trim_sources(code):
    """Trim pins at a code, through 1 kohm as on every bench."""
    lines = []
    for bit in range(7):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"vt{bit} tx{bit} 0 {level}", f"rt{bit} tx{bit} t{bit} 1k"]
    return "\n".join(lines)


def bias(rch="vdd", enable=False, **cut):
    """The bias blocks with en high, or stepped high at 1 us for a transient start."""
    names = {"ptat": "ptat", "cgen": "cgen", "thresholds": "thresholds"}
    names.update(cut)
    level = "pwl(0 0 1u 0 1.001u {vdd})" if enable else "{vdd}"
    return BIAS.format(rch=rch, enable=level, **names)


def nodeset(path, inside=None, prefix="", card="nodeset", outside=()):
    """A .nodeset (or .ic) line for node voltages at the end of a transient.

    With inside, only the nodes whose names start with one of its entries are taken, less
    those in outside, and prefix is put before each name, so that a block bench can guide the
    whole circuit.
    """
    plot = raw.read(path)
    lines = []
    for name, kind in zip(plot.names, plot.kinds):
        if kind != "voltage" or name.lower() == "time":
            continue
        node = name[2:-1] if name.lower().startswith("v(") else name
        if node in outside:
            continue
        if inside is None or any(node == entry or node.startswith(entry + ".") for entry in inside):
            lines.append(f".{card} v({prefix}{node})={plot[name].real[-1]:.6g}")
    if not lines:
        raise BenchError(f"{path}: no node voltages")
    return "\n".join(lines)


# bias nets and blocks that the whole circuit shares with the bias bench, by the same names
SHARED = ["xptat", "zk", "xcgen", "xthr", "g1", "g3", "i_th", "i_z", "ib_cgen", "ib_thr", "v_hi", "v_lo", "v_mid",
          "i_dis"]

# bias_good's latch and gate stay free, so that the warm start can clear the latch
LOGIC = ["xcgen.seen", "xcgen.qb", "xcgen.qp1", "xcgen.qp2", "xcgen.bgn", "xcgen.gn1"]

SETTLE = """bias blocks settling from an enable step
{header}
{cells}
.include cells/cgen.spice
{bias}
{trim}
.tran 200n {stop}u
.control
save all @n.xcgen.xdd.nsg13_lv_nmos[ids]
run
write {name}.raw all
meas tran idis_before find @n.xcgen.xdd.nsg13_lv_nmos[ids] at={check}u
let current = abs(@n.xcgen.xdd.nsg13_lv_nmos[ids])
let idis = current[length(time) - 1]
print idis idis_before
.endc
.end
"""

# the settled discharge current must hold within this share over the last CHECK_US
FLAT = 1e-3
CHECK_US = 10


def settled_bias(corner, folder, name, code, header=None, stop_us=80):
    """Operating-point guide from the bias blocks' start-up at a code, with v_hi and I_dis at its end."""
    deck = SETTLE.format(header=header or corner.header, cells=corner.netlist, bias=bias(enable=True),
                         trim=trim_sources(code), stop=stop_us, name=name, check=stop_us - CHECK_US)
    current, before = need(run(deck, folder, name), "idis", "idis_before")
    if abs(abs(before) / current - 1) > FLAT:
        raise BenchError(f"{name}: I_dis still moving, {abs(before) * 1e6:.4f} uA at {stop_us - CHECK_US} us "
                         f"and {current * 1e6:.4f} uA at {stop_us} us")
    path = Path(folder) / f"{name}.raw"
    high = float(raw.read(path)["v_hi"].real[-1])
    held = nodeset(path, inside=[net for net in SHARED if net not in ("xptat", "zk")], prefix="xdut.", card="ic",
                   outside=LOGIC)
    return nodeset(path, inside=["xptat", "zk"], prefix="xdut.") + "\n" + held, high, current


def cosim_text():
    """The sequencer cell with the project root filled in, as the tool does for decks."""
    text = cell_text("sequencer_cosim").replace("$ROOT", str(ROOT))
    if not (ROOT / "build/rtl/sequencer.vvp").exists():
        raise BenchError("build/rtl/sequencer.vvp is missing: run make rtl")
    return text
