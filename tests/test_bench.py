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


def test_cosim_load_failure_is_found():
    log = "\nmissing/seq.vvp: Unable to open input file.\n\nCircuit: whole modulator\n"
    assert bench.cosim_trouble(log) == ["missing/seq.vvp: Unable to open input file."]
    mismatch = "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 12/0."
    assert bench.cosim_trouble(mismatch) == [mismatch]
    assert bench.cosim_trouble("Circuit: whole modulator\nNo. of Data Rows : 1187\n") == []


def test_stepping_that_recovers_is_no_trouble():
    recovered = "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n"
    assert bench.solver_trouble(recovered) == []
    lost = "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
    assert len(bench.solver_trouble(lost)) == 2
    assert bench.solver_trouble("Error: no such vector vdac\n") == ["Error: no such vector vdac"]
    assert bench.solver_trouble("doAnalyses: TRAN:  Timestep too small\n") != []


def test_cosim_load_failure_fails_the_run(tmp_path, monkeypatch):
    class Done:
        returncode = 0

    def fake_ngspice(command, cwd, stdout, stderr):
        stdout.write("missing/seq.vvp: Unable to open input file.\nfs = 1.0\n")
        return Done()

    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice)
    corner = type("Corner", (), {"folder": tmp_path})()
    with pytest.raises(bench.BenchError):
        bench.run(corner, "deck", "title\n.end\n")


def test_idle_sequencer_fails():
    bench.sequencer_moved({"sequencer_swing": 1.8}, 1.8)
    with pytest.raises(bench.BenchError):
        bench.sequencer_moved({"sequencer_swing": 0.0}, 1.8)
    with pytest.raises(bench.BenchError):
        bench.sequencer_moved({}, 1.8)
