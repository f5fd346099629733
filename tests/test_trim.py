import pytest

from lasosc import trim


class Counting:
    def __init__(self, function):
        self.function = function
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.function(code)


def linear(f_at_64, step=0.004):
    return lambda code: f_at_64 * (1 + (code - 64) * step)


def test_finds_the_nearest_code():
    # 0.94 MHz at code 64 and 0.4 % a code: 1.000 MHz near code 79.96
    oracle = Counting(linear(0.94))
    result = trim.search(oracle)
    assert result.code == 80
    assert result.error_pct == pytest.approx((0.94 * (1 + 16 * 0.004) - 1) * 100)
    assert result.place == 0
    assert result.calls == len(set(oracle.codes)) == len(oracle.codes)
    assert sorted(result.window) == [78, 79, 80, 81, 82]


def test_window_can_beat_the_bisection():
    # 1.000 MHz falls near code 41.3, and a bump makes code 43 the best
    def bumpy(code):
        return 1.0002 if code == 43 else linear(1.1)(code)
    result = trim.search(bumpy)
    assert result.centre == 41
    assert result.code == 43 and result.place == 2
    assert result.error_pct == pytest.approx(0.02)


def test_clipped_at_code_0():
    result = trim.search(linear(1.5))
    assert result.centre == 0 and result.code == 0
    assert sorted(result.window) == [0, 1, 2]
    assert result.error_pct == pytest.approx((1.5 * (1 - 64 * 0.004) - 1) * 100)


def test_clipped_at_code_127():
    result = trim.search(linear(0.6))
    assert result.centre == 127 and result.code == 127
    assert sorted(result.window) == [125, 126, 127]
    assert result.place == 0


def test_every_target_code_is_found():
    for wanted in range(128):
        def oracle(code, wanted=wanted):
            return 1.0 + (code - wanted) * 0.004 + 0.0001
        result = trim.search(oracle)
        assert result.code == wanted
        assert result.calls <= 12


def test_calls_are_cached():
    oracle = Counting(linear(1.0))
    cached = trim.CachedOracle(oracle)
    trim.search(cached)
    trim.search(cached)
    assert len(oracle.codes) == len(set(oracle.codes)) == cached.calls


def test_failed_oracle():
    with pytest.raises(trim.TrimError, match="no frequency at code"):
        trim.search(lambda code: float("nan"))


@pytest.mark.parametrize("f_at_64", [0.8, 0.92, 1.0, 1.07, 1.25])
def test_needed_code_inverts_the_equation(f_at_64):
    needed = trim.needed_code(f_at_64)
    assert trim.frequency_at(needed.real, f_at_64) == pytest.approx(1.0, rel=1e-12)
    assert abs(needed.rounded - needed.real) <= 0.5
    assert trim.frequency_at(64, f_at_64) == f_at_64


def test_needed_code_known_values():
    assert trim.needed_code(1.0).real == pytest.approx(64.0)
    assert trim.needed_code(1.0).rounded == 64
    # 0.9 MHz at code 64: sqrt(1/0.9) = 1.054093, so 64 + 2 * 0.054093 / 0.004
    assert trim.needed_code(0.9).real == pytest.approx(91.0463, abs=1e-3)
    assert trim.needed_code(0.9).rounded == 91
    # outside the range of the trim the code is still given
    assert trim.needed_code(0.6).rounded > 127
