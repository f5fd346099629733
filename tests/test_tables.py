import numpy as np
import pytest

from lasosc import tables


def test_weights_for_alpha_1_5():
    p1, p2 = tables.weights(1.5)
    assert p1 == pytest.approx(0.89, abs=0.005)
    assert p2 == pytest.approx(0.28, abs=0.005)


def test_weights_for_alpha_2():
    p1, p2 = tables.weights(2.0)
    assert p1 == pytest.approx(1.0)
    assert p2 == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("alpha", [1.0, 1.3, 1.5, 1.8, 2.2])
def test_weights_solve_both_equations(alpha):
    p1, p2 = tables.weights(alpha)
    assert 0 <= p1 <= 1.2
    assert 2 * p1 - p2 == pytest.approx(alpha)
    assert 2 * p1 ** 2 - p2 ** 2 == pytest.approx(alpha)


def test_no_weights_below_alpha_1():
    with pytest.raises(ValueError):
        tables.weights(0.8)


def test_alpha_fit_of_an_exact_power_law():
    temps = np.arange(-20, 86, 5)
    k = 200e-6 * ((temps + 273.15) / 300.15) ** -1.7
    alpha, error = tables.fit_alpha(temps, k)
    assert alpha == pytest.approx(1.7)
    assert error < 1e-12
    assert tables.local_alpha(temps, k) == pytest.approx(1.7)


def test_k_from_two_overdrives_of_a_square_law():
    vgs = np.arange(0, 1.2, 0.002)
    current = 150e-6 * np.clip(vgs - 0.3, 0, None) ** 2
    assert tables.k_from_two_overdrives(vgs, current, 0.3) == pytest.approx(150e-6, rel=1e-6)
