import numpy as np
import pytest

from shodac import bench, settling

UPDATE = bench.UPDATE_NS


def record(tau_ns, amplitude=10e-3, glitch=0.0, latch=500.0, end=4000.0):
    time = np.arange(0.0, end + 1.0, 0.5)
    current = 20e-3 - amplitude * np.exp(-np.clip(time - latch, 0, None) / tau_ns)
    # a 10 ns pulse at every update
    current += glitch * (((time - 31.25) % UPDATE) < 10.0)
    return time * 1e-9, current


def test_known_exponential():
    time, current = record(tau_ns=300.0)
    expected = 10e-3 * np.exp(-1500.0 / 300.0) / 20e-3 * 100
    value = settling.error_pct(time, current, latch_ns=500.0, end_ns=4000.0)
    assert value == pytest.approx(expected, rel=0.02)


def test_slow_loop_fails_and_fast_loop_passes():
    slow = settling.error_pct(*record(tau_ns=600.0), latch_ns=500.0, end_ns=4000.0)
    fast = settling.error_pct(*record(tau_ns=150.0), latch_ns=500.0, end_ns=4000.0)
    assert slow > 1.0 > fast


def test_falling_step_counts_the_same():
    time, current = record(tau_ns=300.0, amplitude=-10e-3)
    expected = 10e-3 * np.exp(-5.0) / 20e-3 * 100
    assert settling.error_pct(time, current, 500.0, 4000.0) == pytest.approx(expected, rel=0.02)


def test_a_glitch_at_every_update_counts_in_full():
    # settled at once; the pulse stands 2 mA above a mean that it raises by 2 mA x 10/250
    time, current = record(tau_ns=1.0, glitch=2e-3)
    expected = 2e-3 * (1 - 10.0 / UPDATE) / 20e-3 * 100
    assert settling.error_pct(time, current, 500.0, 4000.0) == pytest.approx(expected, rel=0.01)


def test_late_glitch_is_an_error():
    time, current = record(tau_ns=100.0)
    current = current + 1e-3 * ((time * 1e9 > 2100.0) & (time * 1e9 < 2105.0))
    assert settling.error_pct(time, current, 500.0, 4000.0) == pytest.approx(5.0, rel=0.01)


def test_mean_of_a_ramp():
    time = np.array([0.0, 10.0, 20.0])
    assert settling.mean_over(time, np.array([0.0, 1.0, 2.0]), 5.0, 15.0) == pytest.approx(1.0)


def test_short_or_garbled_record_fails():
    time, current = record(tau_ns=300.0)
    with pytest.raises(ValueError):
        settling.error_pct(time[:1000], current[:1000], 500.0, 4000.0)
    bad = current.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        settling.error_pct(time, bad, 500.0, 4000.0)
    with pytest.raises(ValueError):
        settling.error_pct(time[::-1], current, 500.0, 4000.0)
