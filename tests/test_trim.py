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


def square_law(f_at_64, step=0.004):
    return lambda code: trim.frequency_at(code, f_at_64, step)


@pytest.mark.parametrize("f_at_64, step", [(0.94, 0.004), (1.08, 0.0046), (0.86, 0.0033), (1.0, 0.004)])
def test_secant_finds_the_code_in_few_calls(f_at_64, step):
    oracle = Counting(square_law(f_at_64, step))
    result = trim.search(oracle, secant=True)
    wanted = trim.needed_code(f_at_64, step).rounded
    assert result.code == wanted
    assert result.place == 0
    assert result.calls <= 7
    assert len(oracle.codes) == len(set(oracle.codes))


def test_secant_agrees_with_bisection_on_every_target():
    for wanted in range(128):
        def oracle(code, wanted=wanted):
            return 1.0 + (code - wanted) * 0.004 + 0.0001
        assert trim.search(oracle, secant=True).code == trim.search(oracle).code == wanted


def test_secant_widens_the_window_past_its_edge():
    # a flat stretch from code 36 to 50 puts the prediction at 43 and 1.000 MHz at 46
    def flattened(code):
        return 0.99 + 0.002 * (code - 41) if 36 <= code <= 50 else square_law(1.1)(code)
    result = trim.search(flattened, secant=True)
    assert result.centre == 43
    assert result.code == 46 and result.place == 3
    assert sorted(result.window) == list(range(41, 48))


def test_secant_falls_back_to_bisection_when_f_falls_with_code():
    falling = lambda code: 1.2 - 0.003 * code
    oracle = Counting(falling)
    result = trim.search(oracle, secant=True)
    assert result.centre == trim.bisect(falling)
    assert 64 in oracle.codes


def test_secant_clipped_at_code_127():
    result = trim.search(square_law(0.6), secant=True)
    assert result.code == 127 and result.place == 0


def test_fill_asks_each_missing_code_once_through_the_mapper():
    batches = []

    def mapper(function, codes):
        batches.append(list(codes))
        return [function(code) for code in codes]

    oracle = Counting(linear(1.0))
    cached = trim.CachedOracle(oracle, mapper=mapper)
    cached(64)
    cached.fill([63, 64, 65, 65, 66])
    assert batches == [[63, 65, 66]]
    assert oracle.codes == [64, 63, 65, 66]
    assert cached(65) == linear(1.0)(65)


def test_fill_rejects_a_failed_value_and_a_code_out_of_range():
    cached = trim.CachedOracle(lambda code: 0.0 if code == 70 else 1.0)
    with pytest.raises(trim.TrimError, match="no frequency at code 70"):
        cached.fill([69, 70])
    with pytest.raises(trim.TrimError, match="outside"):
        cached.fill([127, 128])


def test_search_with_a_mapper_gives_the_same_result():
    plain = trim.search(square_law(0.93), secant=True)
    pooled = trim.search(trim.CachedOracle(square_law(0.93), mapper=lambda f, codes: list(map(f, codes))),
                         secant=True)
    assert (pooled.code, pooled.centre, pooled.window) == (plain.code, plain.centre, plain.window)
