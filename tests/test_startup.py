import numpy as np
import pytest

from shodac import startup


def step(tau_ns, release=1000.0, end=5000.0, final=20.0, start=0.65):
    time = np.arange(0.0, end + 0.5, 0.5)
    current = np.where(time < release, start, final - (final - start) * np.exp(-(time - release) / tau_ns))
    return time, current


def test_known_settling_time():
    # 19.35 mA falls to 0.2 mA after ln(19.35 / 0.2) time constants
    time, current = step(tau_ns=200.0)
    expected = 200.0 * np.log(19.35 / 0.2) / 1000.0
    assert startup.settle_us(time, current, 1000.0, 5000.0) == pytest.approx(expected, abs=0.002)


def test_falling_and_rising_count_the_same():
    rising = startup.settle_us(*step(tau_ns=200.0), 1000.0, 5000.0)
    falling = startup.settle_us(*step(tau_ns=200.0, final=0.65, start=20.0), 1000.0, 5000.0)
    assert rising == pytest.approx(falling, abs=0.002)


def test_late_excursion_counts():
    time, current = step(tau_ns=50.0)
    current = current + 1.0 * ((time > 3000.0) & (time < 3002.0))
    assert startup.settle_us(time, current, 1000.0, 5000.0) == pytest.approx(2.002, abs=0.002)


def test_never_settled_fails():
    time, current = step(tau_ns=5000.0)
    with pytest.raises(ValueError):
        startup.settle_us(time, current, 1000.0, 5000.0)
    with pytest.raises(ValueError):
        startup.settle_us(time, current, 6000.0, 7000.0)
