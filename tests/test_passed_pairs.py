import numpy as np
import pytest

from benches.bias_start import passed_pairs
from benches.common import BenchError

STEP = 1e-9
VDD = 1.2


def square(time, edges, width):
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = VDD
    return wave


def clock_run(burst=True, stop=48e-6):
    """clk and ready of a start-up: an optional burst with ready high, then a 1 MHz clock."""
    time = np.arange(0, stop, STEP)
    edges = list(np.arange(20e-6, stop - 0.5e-6, 1e-6))
    ready = np.where(time >= 19.9e-6, VDD, 0.0)
    if burst:
        edges = list(18.0e-6 + 13.6e-9 * np.arange(7)) + edges
        ready = np.where((time >= 17.99e-6) & (time < 18.2e-6), VDD, ready)
    clk = square(time, edges, 5e-9)
    return time, clk, ready, np.full_like(time, VDD)


def test_a_clean_start_passes_only_whole_periods():
    time, clk, ready, supply = clock_run(burst=False)
    error, at, frequency = passed_pairs(time, clk, ready, supply, 1e-6, time[-1])
    assert frequency == pytest.approx(1e6, rel=1e-3)
    assert error < 0.2


def test_a_burst_with_ready_high_is_judged():
    time, clk, ready, supply = clock_run()
    error, at, _ = passed_pairs(time, clk, ready, supply, 1e-6, time[-1])
    assert error == pytest.approx((1 / 13.6e-9 / 1e6 - 1) * 100, rel=0.05)
    assert 18e-6 <= at < 18.1e-6


def test_the_gap_where_ready_fell_is_no_period():
    time, clk, ready, supply = clock_run()
    # judged from after the burst, the long gap to the first proper edge spans a fall of ready
    error, _, _ = passed_pairs(time, clk, ready, supply, 18.1e-6, time[-1])
    assert error < 0.2


def test_a_run_with_too_few_final_edges_fails():
    time, clk, ready, supply = clock_run(burst=False, stop=23e-6)
    with pytest.raises(BenchError):
        passed_pairs(time, clk, ready, supply, 1e-6, 23e-6)
