import pytest

from shodac import bench, modulator


def test_steps_read_the_last_held_update_of_each_code():
    schedule, windows, stop = modulator.steps([(0, 3), (128, 4), (1023, 5)])
    assert schedule == [(0.0, 0), (bench.latch(3) - bench.UPDATE_NS / 2, 128),
                        (bench.latch(7) - bench.UPDATE_NS / 2, 1023)]
    assert [code for code, _, _ in windows] == [0, 128, 1023]
    # update 2 converts the last 0; its result is held from phi2 of clock 1 of update 3 to that of update 4
    half = bench.CLOCK_NS / 2
    assert windows[0][1:] == pytest.approx((bench.update_start(3) + half, bench.update_start(4) + half))
    assert windows[2][1:] == pytest.approx((bench.update_start(12) + half, bench.update_start(13) + half))
    assert stop == pytest.approx(bench.update_start(13) + half + 1.0)


def test_a_code_without_updates_fails():
    with pytest.raises(bench.BenchError):
        modulator.steps([(0, 3), (128, 0)])
