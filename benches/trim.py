"""Trim search at 27 C and 1.2 V on the whole circuit: a secant prediction from code 64, refined over
two codes each side."""

from concurrent.futures import ThreadPoolExecutor

from benches import warm
from benches.common import BenchError, Corner, fail
from lasosc import trim

TEMP = 27
VDD = 1.2

# the refinement window's codes run side by side, each ngspice process in its own folder
WINDOW_JOBS = 5


def search(corner, folder):
    def frequency(code):
        return warm.frequency(corner, folder / f"code_{code}", code, temp=TEMP, vdd=VDD)

    with ThreadPoolExecutor(WINDOW_JOBS) as pool:
        result = trim.search(trim.CachedOracle(frequency, mapper=pool.map), secant=True)
    for code, freq in sorted(result.window.items()):
        print(f"# code {code}: {freq:.5f} MHz")
    return result


def main():
    corner = Corner()
    corner.conditions(trim_temp="27 C", trim_vdd="1.2 V", search="secant from code 64 then two codes each side, whole circuit")
    result = search(corner, corner.folder / "trim")
    print(f"code = {result.code}")
    print(f"place = {result.place}")
    print(f"calls = {result.calls}")
    print(f"freq_error_pct = {abs(result.error_pct):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError) as error:
        fail(str(error))
