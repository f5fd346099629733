import math
from dataclasses import dataclass, field

LOWEST_CODE = 0
HIGHEST_CODE = 127
MID_CODE = 64
TARGET_MHZ = 1.0


class TrimError(Exception):
    pass


@dataclass
class TrimResult:
    code: int
    freq_mhz: float
    error_pct: float
    place: int
    calls: int
    centre: int
    window: dict = field(default_factory=dict)


@dataclass
class NeededCode:
    real: float
    rounded: int


class CachedOracle:
    """Frequencies by code, each asked of the oracle once.

    mapper evaluates a list of codes for fill(); a pool's map runs them side by side.
    """

    def __init__(self, oracle, mapper=map):
        self.oracle = oracle
        self.mapper = mapper
        self.values = {}

    def __call__(self, code):
        code = self.checked(code)
        if code not in self.values:
            self.store(code, self.oracle(code))
        return self.values[code]

    def fill(self, codes):
        missing = [code for code in dict.fromkeys(self.checked(code) for code in codes)
                   if code not in self.values]
        for code, value in zip(missing, self.mapper(self.oracle, missing)):
            self.store(code, value)

    @staticmethod
    def checked(code):
        code = int(code)
        if not LOWEST_CODE <= code <= HIGHEST_CODE:
            raise TrimError(f"code {code} is outside {LOWEST_CODE} to {HIGHEST_CODE}")
        return code

    def store(self, code, value):
        if value is None or not math.isfinite(value) or value <= 0:
            raise TrimError(f"oracle gave no frequency at code {code}: {value!r}")
        self.values[code] = float(value)

    @property
    def calls(self):
        return len(self.values)


def error_pct(freq_mhz, target_mhz=TARGET_MHZ):
    return (freq_mhz / target_mhz - 1.0) * 100.0


def bisect(oracle, target_mhz=TARGET_MHZ, low=LOWEST_CODE, high=HIGHEST_CODE):
    """Code whose frequency is nearest the target, for a frequency rising with code."""
    while high - low > 1:
        middle = (low + high) // 2
        if oracle(middle) < target_mhz:
            low = middle
        else:
            high = middle
    below, above = oracle(low), oracle(high)
    return low if abs(below - target_mhz) <= abs(above - target_mhz) else high


def predict(oracle, target_mhz=TARGET_MHZ, step_fraction=0.004):
    """Code nearest the target from code 64 and one secant step of the V_R1-squared law.

    Returns None where the law does not hold: a step that is not positive, or a code outside the
    range, so that the caller can fall back to bisection.
    """
    f_mid = oracle(MID_CODE)
    first = min(HIGHEST_CODE, max(LOWEST_CODE, needed_code(f_mid, step_fraction, target_mhz).rounded))
    if first == MID_CODE:
        return first
    step = 2.0 * (math.sqrt(oracle(first) / f_mid) - 1.0) / (first - MID_CODE)
    if not step > 0:
        return None
    centre = needed_code(f_mid, step, target_mhz).rounded
    return centre if LOWEST_CODE <= centre <= HIGHEST_CODE else None


def search(oracle, target_mhz=TARGET_MHZ, reach=2, secant=False):
    """Bisection (or the secant prediction), then the best of the centre and `reach` codes on each side.

    With secant, a best code at the window's edge widens the window on that side until the best
    code has a worse neighbour beyond it or reaches the end of the range.
    """
    cached = oracle if isinstance(oracle, CachedOracle) else CachedOracle(oracle)
    centre = predict(cached, target_mhz) if secant else None
    if centre is None:
        centre = bisect(cached, target_mhz)

    low, high = max(LOWEST_CODE, centre - reach), min(HIGHEST_CODE, centre + reach)
    cached.fill(range(low, high + 1))
    window = {code: cached(code) for code in range(low, high + 1)}

    # nearest first, then the code nearer the centre on a tie
    def best_code():
        return min(window, key=lambda code: (abs(window[code] / target_mhz - 1.0), abs(code - centre)))

    best = best_code()
    while secant and (best == low > LOWEST_CODE or best == high < HIGHEST_CODE):
        if best == low:
            low -= 1
            window[low] = cached(low)
        else:
            high += 1
            window[high] = cached(high)
        best = best_code()
    return TrimResult(best, window[best], error_pct(window[best], target_mhz), best - centre,
                      cached.calls, centre, dict(sorted(window.items())))


def frequency_at(code, f_at_64_mhz, step_fraction=0.004):
    """f follows V_R1 squared, and one code moves V_R1 by half of step_fraction."""
    return f_at_64_mhz * (1.0 + (code - MID_CODE) * step_fraction / 2.0) ** 2


def needed_code(f_at_64_mhz, step_fraction=0.004, target_mhz=TARGET_MHZ):
    if f_at_64_mhz <= 0 or step_fraction <= 0:
        raise ValueError("frequency and step must be positive")
    real = MID_CODE + 2.0 * (math.sqrt(target_mhz / f_at_64_mhz) - 1.0) / step_fraction
    return NeededCode(real, math.floor(real + 0.5))
