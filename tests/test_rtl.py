import re
import subprocess

import pytest

from shodac import rtl
from shodac.bench import ROOT, BenchError

LOG = """checked 10336 enables and 212 levels
failures = 3
rtl/sequencer_tb.sv:166: $finish called at 53845473 (1ps)
"""


def test_known_output_parses():
    assert rtl.count(LOG, "failures") == 3
    assert rtl.count("sampled 210 edges\nunknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "checked 10336 enables and 212 levels\n",
    "failures = \n",
    "failures = 3x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 0\nfailures = 0\n",
    "all failures = 0\n",
])
def test_missing_or_garbled_line_fails(text):
    with pytest.raises(BenchError):
        rtl.count(text, "failures")


def test_simulator_errors_are_found():
    assert rtl.trouble("VVP ERROR: %cmp/u operand width mismatch: lval=0'b\n") != []
    assert rtl.trouble("FATAL: model/shodac.sv:95: model.par:2: unknown parameter vreff\n") != []
    assert rtl.trouble("ERROR: rtl/sequencer_tb.sv:132: $urandom's seed must be a variable\n") != []
    assert rtl.trouble(LOG) == []


def test_tool_exit_fails_the_bench(tmp_path):
    with pytest.raises(BenchError):
        rtl.execute(["false"], tmp_path, "false.log")
    with pytest.raises(BenchError):
        rtl.execute(["no-such-simulator"], tmp_path, "missing.log")


def test_simulator_error_fails_a_run_that_exits_cleanly(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl, "execute", lambda *arguments, **keywords: "VVP ERROR: bad operand\nfailures = 0\n")
    with pytest.raises(BenchError):
        rtl.simulate(tmp_path, "sequencer_tb")


# the model's parameter file, through a small testbench at code 1023
def model_current(tmp_path, parameters=None, path=None):
    vvp = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl" / "sequencer.sv"),
                    str(ROOT / "model" / "shodac.sv"), str(ROOT / "tests" / "cases" / "model_tb.sv")], check=True)
    command = ["vvp", "-n", str(vvp)]
    if parameters is not None:
        path = tmp_path / "model.par"
        path.write_text(parameters)
    if path is not None:
        command.append(f"+parameters={path}")
    done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    match = re.search(r"^iout = (\S+)$", done.stdout, re.M)
    if done.returncode != 0 or match is None:
        raise BenchError(done.stdout)
    return float(match.group(1))


def test_model_full_scale_at_nominal(tmp_path):
    assert model_current(tmp_path) == pytest.approx(20e-3 * 1023 / 1024, abs=1e-7)


def test_model_reads_a_partial_file(tmp_path):
    current = model_current(tmp_path, "# reference only\npartial 1\nvref 0.9\n\nint_offset 1e-3\n")
    assert current == pytest.approx(0.2 * (1e-3 + 0.125 * 0.9 * 1023 / 1024), abs=1e-7)


def test_model_takes_the_bit_weights_by_share(tmp_path):
    current = model_current(tmp_path, "partial 1\ndac_weight9 0.6\ndac_zero 0.01\n")
    assert current == pytest.approx(0.2 * 0.125 * 0.8 * (0.01 + 0.6 + 511 / 1024), abs=1e-7)


@pytest.mark.parametrize("parameters", [
    "partial 1\nvreff 0.8\n",
    "partial 1\nvref 0.8 volts\n",
    "partial 1\nvref\n",
    "partial 1\nvref 0.8\nvref 0.9\n",
    "vref 0.8\n",
])
def test_model_rejects_a_bad_file(tmp_path, parameters):
    with pytest.raises(BenchError):
        model_current(tmp_path, parameters)


def test_model_rejects_a_missing_file(tmp_path):
    with pytest.raises(BenchError):
        model_current(tmp_path, path=tmp_path / "absent.par")
