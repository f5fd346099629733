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
    def __init__(self, oracle):
        self.oracle = oracle
        self.values = {}

    def __call__(self, code):
        code = int(code)
        if not LOWEST_CODE <= code <= HIGHEST_CODE:
            raise TrimError(f"code {code} is outside {LOWEST_CODE} to {HIGHEST_CODE}")
        if code not in self.values:
            value = self.oracle(code)
            if value is None or not math.isfinite(value) or value <= 0:
                raise TrimError(f"oracle gave no frequency at code {code}: {value!r}")
            self.values[code] = float(value)
        return self.values[code]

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


def search(oracle, target_mhz=TARGET_MHZ, reach=2):
    """Bisection, then the best of the centre and `reach` codes on each side."""
    cached = oracle if isinstance(oracle, CachedOracle) else CachedOracle(oracle)
    centre = bisect(cached, target_mhz)

    codes = range(max(LOWEST_CODE, centre - reach), min(HIGHEST_CODE, centre + reach) + 1)
    window = {code: cached(code) for code in codes}

    # nearest first, then the code nearer the centre on a tie
    best = min(codes, key=lambda code: (abs(window[code] / target_mhz - 1.0), abs(code - centre)))
    return TrimResult(best, window[best], error_pct(window[best], target_mhz), best - centre,
                      cached.calls, centre, window)


def frequency_at(code, f_at_64_mhz, step_fraction=0.004):
    """f follows V_R1 squared, and one code moves V_R1 by half of step_fraction."""
    return f_at_64_mhz * (1.0 + (code - MID_CODE) * step_fraction / 2.0) ** 2


def needed_code(f_at_64_mhz, step_fraction=0.004, target_mhz=TARGET_MHZ):
    if f_at_64_mhz <= 0 or step_fraction <= 0:
        raise ValueError("frequency and step must be positive")
    real = MID_CODE + 2.0 * (math.sqrt(target_mhz / f_at_64_mhz) - 1.0) / step_fraction
    return NeededCode(real, math.floor(real + 0.5))
