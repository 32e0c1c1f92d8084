import numpy as np
import pytest

from shodac import bench, startup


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


def test_clock_stop_ends_fall_before_a_rising_edge():
    for time_ns in (startup.STOP_NS, startup.RESTART_NS):
        phase = (time_ns - bench.FIRST_RISING_NS) % bench.CLOCK_NS
        assert phase == pytest.approx(bench.CLOCK_NS - startup.EDGE_LEAD_NS, abs=1e-6)
    assert startup.before_rising_edge(0.0) == pytest.approx(bench.CLOCK_NS / 2 - 0.6)
    assert startup.before_rising_edge(bench.CLOCK_NS / 2) == pytest.approx(1.5 * bench.CLOCK_NS - 0.6)


def test_timeline_order():
    assert startup.RAMP_NS < startup.FIRST_RELEASE_NS < startup.POWERUP_END_NS
    assert startup.RESET_NS < startup.STOP_NS < startup.RESTART_NS < startup.SECOND_RELEASE_NS < startup.END_NS
    assert startup.RESTART_NS - startup.STOP_NS == pytest.approx(1000.0)
    assert startup.SECOND_RELEASE_NS - startup.RESTART_NS == pytest.approx(2000.0)


def test_a_settling_time_near_the_limit_fits_after_each_release():
    # a current that enters the band 2.95 us after the release is read, not refused
    for release, end in ((startup.FIRST_RELEASE_NS, startup.POWERUP_END_NS),
                         (startup.SECOND_RELEASE_NS, startup.END_NS)):
        time = np.arange(0.0, end + 0.5, 0.5)
        current = np.where((time >= release) & (time < release + 2950.0), 5.0, 20.0)
        assert startup.settle_us(time, current, release, end) == pytest.approx(2.95, abs=0.002)


def test_the_restart_peak_counts_from_the_reset_fall_on():
    time = np.linspace(0.0, 2000.0, 2001)
    current = np.full_like(time, 20.0)
    current[500] = 20.9
    current[1500] = 20.4
    assert startup.judged_peak(time, current, 1000.0) == pytest.approx(20.4)
    assert startup.judged_peak(time, current, 0.0) == pytest.approx(20.9)
    with pytest.raises(bench.BenchError):
        startup.judged_peak(time, current, 2500.0)


def test_the_restart_run_stops_the_clock_one_update_after_the_reset_fall():
    assert startup.RESET_NS == pytest.approx(startup.SETTLED_UPDATES * bench.UPDATE_NS)
    assert 0.0 <= startup.STOP_NS - (startup.RESET_NS + bench.UPDATE_NS) < bench.CLOCK_NS
    assert startup.SECOND_RELEASE_NS - startup.RESTART_NS == pytest.approx(startup.RESTART_RESET_NS)
