import numpy as np
import pytest

from benches.bias_start import settling


def first_order(tau, start=1e-6, stop=31e-6, final=2e-6):
    time = np.linspace(0, stop, 20001)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_first_order_settles_after_its_time_constants():
    time, value = first_order(1e-6)
    measured, flat = settling(time, value, 1e-6)
    # 1 % after about 4.6 time constants, and the 1 us running average lags by half a window
    assert flat
    assert 4.6e-6 < measured < 5.6e-6
    slower, _ = settling(*first_order(2e-6), 1e-6)
    assert slower > 1.8 * measured


def test_a_current_still_moving_gives_the_run_length():
    time = np.linspace(0, 31e-6, 20001)
    value = 1e-6 * (1 + 0.05 * time / 31e-6)
    measured, flat = settling(time, value, 1e-6)
    assert not flat
    assert measured == pytest.approx(30e-6)


def test_the_sign_of_the_current_does_not_matter():
    time, value = first_order(1e-6)
    assert settling(time, -value, 1e-6) == settling(time, value, 1e-6)
