import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]

CLOCK_NS = 1000.0 / 48.0
UPDATE_NS = 12 * CLOCK_NS
FIRST_RISING_NS = CLOCK_NS / 2
FIRST_UPDATE_NS = 1.5 * CLOCK_NS
FIRST_LATCH_NS = CLOCK_NS
CODE_BITS = 10
TRIM_TEMP = 27.0
TRIM_VDD = 1.8

COSIM_FILE = "sequencer_cosim.vvp"
COSIM_FAILURE = re.compile(r"unable to open input file|mismatched xspice/co-simulator", re.I)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(RuntimeError):
    pass


def update_start(n):
    """Rising edge of clock 1 of update n; update 0 converts the code on the pins at reset."""
    return FIRST_UPDATE_NS + n * UPDATE_NS


def latch(n):
    """Falling edge in clock 12 before update n, where the code for update n is latched."""
    return FIRST_LATCH_NS + n * UPDATE_NS


class Corner:
    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set; run the bench through signoff") from None
        except ValueError as bad:
            raise BenchError(f"corner setting is not a number: {bad}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)


def sequencer_view(corner):
    """The d_cosim view of the sequencer, with the compiled sequencer linked into the run folder.

    ngspice lowercases the path in sim_args, so the file is named by a relative lowercase name."""
    vvp = ROOT / "build" / "rtl" / "sequencer_cosim.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing; run make first")
    link = corner.folder / COSIM_FILE
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)
    text = (ROOT / "cells" / "sequencer_cosim.spice").read_text()
    text = text.replace("$ROOT/build/rtl/sequencer_cosim.vvp", COSIM_FILE)
    if COSIM_FILE not in text:
        raise BenchError("cells/sequencer_cosim.spice no longer names the compiled sequencer")
    path = corner.folder / "sequencer_cosim.spice"
    path.write_text(text)
    return path


def cosim_trouble(log_text):
    """Lines of an ngspice log that show a co-simulation that never ran."""
    return [line.strip() for line in log_text.splitlines() if COSIM_FAILURE.search(line)]


def sequencer_moved(figures, vdd):
    """The sequencer's SHARE output must swing rail to rail, or the DAC never switched."""
    (swing,) = need(figures, "sequencer_swing")
    if swing < 0.5 * vdd:
        raise BenchError(f"the sequencer outputs never toggled (SHARE swing {swing:.3f} V)")


def code_sources(schedule, vdd_expression="{vdd}", edge_ns=0.2):
    """PWL sources for the CODE pins from [(time_ns, code), ...], first entry at time 0."""
    lines = []
    for bit in range(CODE_BITS):
        points = []
        level = None
        for time_ns, code in schedule:
            if not 0 <= code < 1 << CODE_BITS:
                raise BenchError(f"code {code} is out of range")
            new = (code >> bit) & 1
            if level is None:
                points.append(f"0 {{{new}*vdd}}")
            elif new != level:
                points.append(f"{time_ns:.4f}n {{{level}*vdd}} {time_ns + edge_ns:.4f}n {{{new}*vdd}}")
            level = new
        lines.append(f"vcode{bit} code{bit}_source 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def solver_trouble(log_text):
    """Lines of an ngspice log that show a failed simulation. A gmin or source stepping that
    fails is harmless when a later stepping of the same operating point completes."""
    lines = log_text.splitlines()
    trouble = []
    for index, line in enumerate(lines):
        if not re.search(r"\berror\b|failed|singular|timestep too small|no convergence", line, re.I):
            continue
        if re.search(r"stepping failed", line, re.I) and any(
                re.search(r"stepping completed", later, re.I) for later in lines[index + 1:index + 4]):
            continue
        trouble.append(line)
    return trouble


def run(corner, name, text):
    """Run one deck in the corner's folder; returns the `name = value` figures it printed."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                              stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    trouble = cosim_trouble(output) + solver_trouble(output)
    if done.returncode != 0 or trouble:
        raise BenchError(f"{name}: ngspice exit {done.returncode}; " + "; ".join(trouble[:3]) + f"; see {log}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return [figures[name] for name in names]


def main(body):
    try:
        body(Corner())
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
