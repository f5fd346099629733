from pathlib import Path

import numpy as np
import pytest

from lasosc import periods, raw

from conftest import CASES
THRESHOLD = 0.6


def wave(name):
    plot = raw.read(CASES / name)
    return plot.time, plot["v(xdut.phi)"]


def test_square_wave_edges():
    time, phi = wave("square_ascii.raw")
    found = periods.edges(time, phi, THRESHOLD)
    assert len(found.rising) == 11 and len(found.falling) == 10
    np.testing.assert_allclose(found.rising, 1e-6 + np.arange(11) * 1e-6, rtol=0, atol=1e-15)
    np.testing.assert_allclose(found.falling, 1.51e-6 + np.arange(10) * 1e-6, rtol=0, atol=1e-15)


def test_square_wave_periods_and_frequency():
    time, phi = wave("square_binary.raw")
    starts, halves = periods.half_periods(time, phi, THRESHOLD)
    np.testing.assert_allclose(halves, [0.51e-6, 0.49e-6] * 10, rtol=1e-9)
    starts, pairs = periods.pair_periods(time, phi, THRESHOLD)
    np.testing.assert_allclose(pairs, 1e-6, rtol=1e-9)
    _, freqs = periods.pair_frequencies(time, phi, THRESHOLD)
    np.testing.assert_allclose(freqs, 1e6, rtol=1e-9)
    assert periods.average_frequency(time, phi, THRESHOLD) == pytest.approx(1e6, rel=1e-12)
    assert periods.find_problems(time, phi, THRESHOLD, start_level="low") == []


def test_average_uses_whole_pairs_only():
    # the window ends 0.3 us into a pair and starts inside another
    time, phi = wave("square_doubled.raw")
    frequency = periods.average_frequency(time, phi, THRESHOLD, start=1.2e-6, stop=6.3e-6)
    # rising edges at 2, 3, 4, 5 and 6 us, the last before the doubled pair
    assert frequency == pytest.approx(1e6, rel=1e-12)
    with pytest.raises(periods.WaveformError, match="0 whole pairs"):
        periods.average_frequency(time, phi, THRESHOLD, start=1.2e-6, stop=2.5e-6)


def test_doubled_period_is_caught():
    time, phi = wave("square_doubled.raw")
    problems = periods.find_problems(time, phi, THRESHOLD, start_level="low")
    kinds = {problem.kind for problem in problems}
    assert "doubled period" in kinds
    doubled = [problem for problem in problems if problem.kind == "doubled period"]
    assert len(doubled) == 1 and doubled[0].time == pytest.approx(5e-6)
    with pytest.raises(periods.WaveformError, match="doubled period at 5.0000 us"):
        periods.check_periods(time, phi, THRESHOLD)


def test_missing_event_is_caught():
    time, phi = wave("square_missing.raw")
    problems = periods.find_problems(time, phi, THRESHOLD)
    missing = [problem for problem in problems if problem.kind == "missing event"]
    assert len(missing) == 1 and missing[0].time == pytest.approx(5e-6)
    # the pair that holds the long half is 1.51 us, so it counts as doubled too
    assert [problem.kind for problem in problems if problem.kind != "missing event"] == ["doubled period"]
    with pytest.raises(periods.WaveformError, match="missing event"):
        periods.check_periods(time, phi, THRESHOLD)


def test_inverted_polarity_is_caught():
    time, phi = wave("square_inverted.raw")
    problems = periods.find_problems(time, phi, THRESHOLD, start_level="low")
    assert [problem.kind for problem in problems] == ["inverted polarity"]
    assert periods.find_problems(time, phi, THRESHOLD, start_level="high") == []
    with pytest.raises(periods.WaveformError, match="starts high, expected low"):
        periods.check_periods(time, phi, THRESHOLD, start_level="low")


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    level = np.array([0.0, 0.2, 1.2, 0.0])
    found = periods.edges(time, level, 0.6)
    assert found.rising == pytest.approx([1.4])
    assert found.falling == pytest.approx([2.5])


@pytest.mark.parametrize("values, expected", [
    ([0.5, -2.0], -2.0),
    ([-2.0, 0.5], -2.0),
    ([2.0, -0.5], 2.0),
    ([-0.5, 2.0], 2.0),
    ([1.0, 3.0, -2.5], 3.0),
    ([-2.5, 3.0, 1.0], 3.0),
    ([-3.0, 2.9], -3.0),
    ([2.9, -3.0], -3.0),
])
def test_worst_of_unequal_values_in_both_orders(values, expected):
    assert periods.worst(values) == expected
    assert values[periods.worst_index(values)] == expected


def test_worst_of_nothing():
    with pytest.raises(ValueError):
        periods.worst([])
