"""Trim at 27 C and 1.2 V, then the 3 x 3 grid of temperature and supply at that code."""

from benches import warm
from benches.common import BenchError, Corner, fail
from benches.trim import search
from lasosc import periods, trim

TEMPS = (-20, 27, 85)
SUPPLIES = (1.08, 1.2, 1.32)


def main():
    corner = Corner()
    corner.conditions(grid="-20, 27, 85 C by 1.08, 1.2, 1.32 V", trim="27 C, 1.2 V")
    code = search(corner, corner.folder / "trim").code
    errors = []
    for temp in TEMPS:
        for vdd in SUPPLIES:
            freq = warm.frequency(corner, corner.folder / "grid", code, temp=temp, vdd=vdd)
            errors.append(trim.error_pct(freq))
            print(f"# code {code}, {temp} C, {vdd} V: {freq:.5f} MHz, {errors[-1]:+.3f} %")
    print(f"code = {code}")
    print(f"freq_error_pct = {abs(periods.worst(errors)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError) as error:
        fail(str(error))
