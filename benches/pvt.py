"""Trim at 27 C and 1.2 V, then the 3 x 3 grid of temperature and supply at that code."""

from concurrent.futures import ThreadPoolExecutor

from benches import trim as trim_bench
from benches import warm
from benches.common import BenchError, Corner, fail
from lasosc import periods, trim

TEMPS = (-20, 27, 85)
SUPPLIES = (1.08, 1.2, 1.32)

# grid points run side by side, each ngspice process on one thread in its own folder
GRID_JOBS = 4


def main():
    corner = Corner()
    corner.conditions(grid="-20, 27, 85 C by 1.08, 1.2, 1.32 V", trim="27 C, 1.2 V")
    result = trim_bench.search(corner, corner.folder / "trim")
    code = result.code

    def frequency(point):
        temp, vdd = point
        # the trim search ran this very deck at its own conditions
        if point == (trim_bench.TEMP, trim_bench.VDD):
            return result.freq_mhz
        return warm.frequency(corner, corner.folder / f"grid_{temp:g}C_{vdd:g}V", code, temp=temp, vdd=vdd)

    points = [(temp, vdd) for temp in TEMPS for vdd in SUPPLIES]
    with ThreadPoolExecutor(GRID_JOBS) as pool:
        frequencies = list(pool.map(frequency, points))
    errors = []
    for (temp, vdd), freq in zip(points, frequencies):
        errors.append(trim.error_pct(freq))
        print(f"# code {code}, {temp} C, {vdd} V: {freq:.5f} MHz, {errors[-1]:+.3f} %")
    print(f"code = {code}")
    print(f"freq_error_pct = {abs(periods.worst(errors)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError) as error:
        fail(str(error))
