"""Shift of f at code 64 when every node gains 10 pA/V to ground, from the bias blocks.

rshunt is on every node's diagonal, internal device nodes included, in every analysis; gshunt
reaches the matrix only at the end of gmin stepping, so a run that converges directly would
never see it.
"""

import re

from benches.common import BenchError, Corner, fail
from benches.mismatch import frequency

TIGHT = "rshunt=1e12"
LEAKY = "rshunt=1e11"


def main():
    corner = Corner()
    corner.conditions(code=64, method=f"bias blocks with {TIGHT} and {LEAKY} into the frequency equation")
    option = re.compile(rf"(?m)^(\.options?\b.*?)\b{TIGHT}\b")
    if not option.search(corner.header):
        raise BenchError(f"the corner's header sets no {TIGHT}")
    leaky = option.sub(rf"\g<1>{LEAKY}", corner.header)
    tight_mhz = frequency(corner, 64, name="tight")
    leaky_mhz = frequency(corner, 64, header=leaky, name="leaky")
    print(f"# {tight_mhz:.5f} MHz with {TIGHT}, {leaky_mhz:.5f} MHz with {LEAKY}")
    print(f"shift_pct = {abs(leaky_mhz / tight_mhz - 1) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
