"""Trim steps from block DC at every code, confirmed on the whole circuit at the largest."""

from benches import warm
from benches.common import BenchError, Corner, bias, fail, need, run, trim_sources

CODES = range(128)

DECK = """discharge current at every trim code
{header}
{cells}
.include cells/cgen.spice
{bias}
{trim}
.control
{sweep}
.endc
.end
"""


def sweep_lines():
    lines = []
    for code in CODES:
        for bit in range(7):
            level = "$&v(vdd)" if code >> bit & 1 else "0"
            lines.append(f"alter vt{bit} dc = {level}")
        lines += ["op", f"let idis_{code} = @n.xcgen.xdd.nsg13_lv_nmos[ids]", f"print idis_{code}"]
    return "\n".join(lines)


def main():
    corner = Corner()
    corner.conditions(codes="0 to 127 in block DC, whole circuit at the largest step")
    deck = DECK.format(header=corner.header, cells=corner.netlist, bias=bias(), trim=trim_sources(0),
                       sweep=sweep_lines().replace("$&v(vdd)", f"{corner.vdd:g}"))
    figures = run(deck, corner.folder, "codes")
    current = [abs(value) for value in need(figures, *(f"idis_{code}" for code in CODES))]
    if min(current) < 0.2e-6:
        raise BenchError(f"discharge current {min(current) * 1e6:.3f} uA at some code, bias not started")

    # frequency follows I_dis with the swing fixed by the trim-free threshold chain
    steps = [(current[code + 1] / current[code] - 1) * 100 for code in CODES[:-1]]
    largest = max(range(len(steps)), key=lambda code: abs(steps[code]))
    print(f"# block DC: I_dis {current[0] * 1e6:.4f} uA at code 0, {current[64] * 1e6:.4f} at 64, "
          f"{current[127] * 1e6:.4f} at 127")
    print(f"# block DC: largest step {steps[largest]:+.4f} % from code {largest} to {largest + 1}")
    if min(steps) <= 0:
        print(f"# block DC: current falls from code {min(range(len(steps)), key=lambda c: steps[c])}")
    print(f"max_step_pct = {abs(steps[largest]):.4f}")

    low = warm.frequency(corner, corner.folder / "circuit", largest)
    high = warm.frequency(corner, corner.folder / "circuit", largest + 1)
    print(f"# whole circuit: {low:.5f} MHz at code {largest}, {high:.5f} MHz at {largest + 1}")
    print(f"max_step_pct = {abs(high / low - 1) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
