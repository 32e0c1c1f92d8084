"""Sequencer testbenches in Icarus around the model, and the reset test on the RTL and its gates."""
import os
import pathlib
import re
import subprocess
import sys

from .bench import ROOT, BenchError

CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
POWER_UP_STATES = 32
TIME_LIMIT_S = 600
TROUBLE = re.compile(r"\bERROR\b|\bFATAL\b|sorry: .*not supported|Unable to open", re.I)


def count(text, name):
    """The one `name = N` line of a testbench log."""
    values = re.findall(rf"^{name} = (\S*)\s*$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not values[0].isdigit():
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def trouble(text):
    return [line.strip() for line in text.splitlines() if TROUBLE.search(line)]


def execute(command, folder, log_name, environment=None):
    """Run one tool in the run folder; its output goes to `log_name` and is returned."""
    log = folder / log_name
    try:
        with open(log, "w") as out:
            done = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  env=environment, timeout=TIME_LIMIT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{log_name}: no end after {TIME_LIMIT_S} s") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{log_name}: exit {done.returncode}; see {log}")
    return text


def simulate(folder, name, plusargs=()):
    text = execute(["vvp", "-n", f"{name}.vvp", *plusargs], folder, f"{name}{''.join(plusargs)}.log")
    found = trouble(text)
    if found:
        raise BenchError(f"{name}: " + "; ".join(found[:3]))
    return text


def compile_bench(folder, name, sources, defines=()):
    execute(["iverilog", "-g2012", *defines, "-o", f"{name}.vvp", *map(str, sources)], folder, f"{name}.compile.log")


def synthesise(folder):
    """The gate netlist, made by the project's own synthesis script in the run folder."""
    rtl = folder / "rtl"
    if rtl.is_symlink() or rtl.exists():
        rtl.unlink()
    rtl.symlink_to(ROOT / "rtl")
    (folder / "build" / "rtl").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, LIBERTY=str(LIBERTY))
    execute(["yosys", "-q", "-c", "rtl/synth.tcl"], folder, "synth.log", environment)
    netlist = folder / "build" / "rtl" / "sequencer_gates.v"
    if not netlist.is_file():
        raise BenchError("synthesis wrote no gate netlist")
    return netlist


def unknown_outputs(folder, name, with_unknown_start):
    """Unknown outputs of the reset test from every power-up state of the flops without a reset,
    and from an all-unknown start where the netlist can resolve one."""
    runs = [(f"+power_up={state}",) for state in range(POWER_UP_STATES)]
    if with_unknown_start:
        runs.append(())
    return sum(count(simulate(folder, name, plusargs), "unknown_outputs") for plusargs in runs)


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    rtl = ROOT / "rtl"

    compile_bench(folder, "sequencer_tb", [rtl / "sequencer.sv", ROOT / "model" / "shodac.sv", rtl / "sequencer_tb.sv"])
    failures = count(simulate(folder, "sequencer_tb"), "failures")

    compile_bench(folder, "reset_tb", [rtl / "sequencer.sv", rtl / "reset_tb.sv"])
    unknowns = unknown_outputs(folder, "reset_tb", with_unknown_start=True)

    # the update count has no reset, so a gate netlist from an all-unknown start never resolves it
    netlist = synthesise(folder)
    models = CELLS / "verilog"
    compile_bench(folder, "reset_gates", [models / "primitives.v", models / "sky130_fd_sc_hd.v", netlist, rtl / "reset_tb.sv"],
                  defines=["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
    unknowns += unknown_outputs(folder, "reset_gates", with_unknown_start=False)

    return failures, unknowns


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("bench failed: SIGNOFF_DIR is not set", file=sys.stderr)
        sys.exit(1)
    try:
        failures, unknowns = run(folder.resolve())
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")


if __name__ == "__main__":
    main()
