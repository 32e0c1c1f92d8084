import pathlib
import types

import numpy as np
import pytest

from shodac import bench, model, modulator

CASES = pathlib.Path(__file__).resolve().parent / "cases"
STANDIN = [bench.ROOT / "rtl" / "sequencer.sv", CASES / "model_standin.sv", bench.ROOT / "model" / "bench_tb.sv"]


def standin(tmp_path, codes, ramp=False):
    model.compile_model(tmp_path, STANDIN, ["RAMP"] if ramp else [])
    return model.run_model(tmp_path, "run", codes, tmp_path / "unused.par")


def test_testbench_windows_are_the_held_updates(tmp_path):
    means = standin(tmp_path, [0] * 6, ramp=True)
    centres = [sum(modulator.held(update)) / 2 for update in range(6)]
    # a clock's slip would move the centres by 20 ns
    assert means == pytest.approx(centres, abs=0.1)


def test_testbench_latches_each_code_before_its_update(tmp_path):
    # the window of update u shows code u + 1 for eleven clocks and code u + 2 in the last
    codes = [5, 100, 300, 7, 1023, 64]
    means = standin(tmp_path, codes)
    after = codes[1:] + [codes[-1]] * 2
    expected = [(11 * after[update] + after[update + 1]) / 12 for update in range(len(codes))]
    # one sample of a thousand may fall on either side of an edge
    assert means == pytest.approx(expected, abs=1.1)


def test_testbench_refuses_a_code_out_of_range(tmp_path):
    with pytest.raises(bench.BenchError):
        standin(tmp_path, [0, 1024, 5])


def test_model_runs_in_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "records").mkdir()
    model.compile_model(pathlib.Path("records"), STANDIN)
    means = model.run_model(pathlib.Path("records"), "run", [5, 6, 7], pathlib.Path("unused.par"))
    assert means.size == 3


def test_run_without_a_compiled_model_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        model.run_model(tmp_path, "run", [0, 1], tmp_path / "unused.par")


def test_model_schedule_reads_the_same_updates_as_the_transistors():
    steps = model.sequence()
    _, windows, _ = modulator.steps(steps)
    codes = model.model_codes(steps, model.MODEL_LEAD_UPDATES)
    last = np.cumsum([updates for _, updates in steps]) - 1
    assert [code for code, _, _ in windows] == model.COMPARE_CODES
    for (code, begin, _), update in zip(windows, last):
        assert codes[update + model.MODEL_LEAD_UPDATES] == code
        assert begin == pytest.approx(modulator.held(update)[0])
    assert codes[:model.MODEL_LEAD_UPDATES] == [model.COMPARE_CODES[0]] * model.MODEL_LEAD_UPDATES


def full_set():
    return {name: 1.0 for name in model.PARAMETERS}


def test_parameter_file_holds_every_name_once():
    text = model.parameter_text(full_set(), "tt_027C_1v80")
    names = [line.split()[0] for line in text.splitlines() if not line.startswith("#")]
    assert names == model.PARAMETERS
    assert len(names) == 24


@pytest.mark.parametrize("change", [lambda p: p.pop("int_pole"), lambda p: p.update(int_zero=0.0),
                                    lambda p: p.update(vtoi_gain=float("nan"))])
def test_parameter_file_with_a_missing_unknown_or_garbled_name_fails(change):
    parameters = full_set()
    change(parameters)
    with pytest.raises(bench.BenchError):
        model.parameter_text(parameters, "tt_027C_1v80")


def corner(tmp_path):
    return types.SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")


def test_loop_deck_keeps_one_point_of_pm_vtoi(tmp_path):
    text = model.loop_deck((bench.ROOT / "benches" / "pm_vtoi.sp").read_text(), corner(tmp_path))
    assert "foreach target 0.002\n" in text and "foreach pa 1.0\n" in text
    assert ".param vdd" not in text
    assert text.splitlines()[1] == f".include {tmp_path / 'header.spice'}"


def test_loop_deck_refuses_a_changed_pm_vtoi(tmp_path):
    text = (bench.ROOT / "benches" / "pm_vtoi.sp").read_text().replace("foreach pa 1.0 0.4", "foreach pa 0.4")
    with pytest.raises(bench.BenchError):
        model.loop_deck(text, corner(tmp_path))


def dnl_log(weights_mv):
    lines = ["trim of nothing"]
    lines += [f"bit {bit}: weight {weight:.5f} mV, dnl +0.0000 LSB" for bit, weight in enumerate(weights_mv)]
    return "\n".join(lines + ["dnl_lsb = 0.0100"]) + "\n"


def test_record_weights_come_from_the_dnl_log_as_shares_of_vref():
    weights_mv = [0.8 * 2 ** bit for bit in range(10)]
    weights_mv[9] = 410.0
    weights = model.dnl_weights(dnl_log(weights_mv))
    assert weights == pytest.approx(np.array(weights_mv) * 1e-3)
    text = "# fitted\nvref 0.8\ndac_zero -0.005\ndac_weight0 0.5\ndac_weight9 0.1\nint_pole 0.2\n"
    out = model.with_dnl_weights(text, weights, "dnl.log")
    values = dict(line.split() for line in out.splitlines() if not line.startswith("#"))
    assert float(values["dac_weight9"]) == pytest.approx(0.410 / 0.8)
    assert float(values["dac_weight0"]) == pytest.approx(0.0008 / 0.8)
    assert values["int_pole"] == "0.2" and values["dac_zero"] == "-0.005"
    assert sum(1 for line in out.splitlines() if line.startswith("dac_weight")) == 10


@pytest.mark.parametrize("change", ["missing", "twice", "garbled", "order"])
def test_a_missing_doubled_garbled_or_reversed_dnl_weight_fails(change):
    weights_mv = [0.8 * 2 ** bit for bit in range(10)]
    text = dnl_log(weights_mv)
    if change == "missing":
        text = text.replace("bit 4: weight", "bit four: weight")
    elif change == "twice":
        text += "bit 4: weight 12.80000 mV, dnl +0.0000 LSB\n"
    elif change == "garbled":
        text = text.replace("weight 12.80000 mV", "weight 12.8x mV")
    else:
        text = dnl_log(weights_mv[::-1])
    with pytest.raises(bench.BenchError):
        model.dnl_weights(text)


def test_record_weights_without_vref_fail():
    with pytest.raises(bench.BenchError):
        model.with_dnl_weights("dac_weight0 0.001\n", np.ones(10), "dnl.log")
