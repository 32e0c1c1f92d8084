import pytest

from shodac import bench


def test_update_timing():
    assert bench.update_start(0) == pytest.approx(31.25)
    assert bench.update_start(4) - bench.update_start(3) == pytest.approx(250.0)
    assert bench.latch(1) == pytest.approx(bench.update_start(1) - bench.CLOCK_NS / 2)


def test_code_sources_follow_the_schedule():
    text = bench.code_sources([(0.0, 0b0000000101), (100.0, 0b1000000001)])
    lines = dict(line.split(" ", 1) for line in text.splitlines())
    assert lines["vcode0"] == "code0_source 0 pwl(0 {1*vdd})"
    assert lines["vcode2"] == "code2_source 0 pwl(0 {1*vdd} 100.0000n {1*vdd} 100.2000n {0*vdd})"
    assert lines["vcode9"] == "code9_source 0 pwl(0 {0*vdd} 100.0000n {0*vdd} 100.2000n {1*vdd})"
    assert lines["vcode1"] == "code1_source 0 pwl(0 {0*vdd})"


def test_code_out_of_range_fails():
    with pytest.raises(bench.BenchError):
        bench.code_sources([(0.0, 1024)])


def test_corner_without_signoff_fails():
    with pytest.raises(bench.BenchError):
        bench.Corner({})


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.need({"fs": 1.0}, "fs", "fs_low")
