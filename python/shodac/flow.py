import os
import pathlib
import re
import shutil
import subprocess
import sys

CONFIG = pathlib.Path("flow/config.mk")
SDC = pathlib.Path("flow/sequencer.sdc")
SLACK_SCRIPT = pathlib.Path("flow/slack.tcl")
WORK = pathlib.Path("build/flow")
CORNERS = ("slow", "fast")

ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.MULTILINE)
SLACK_LINE = re.compile(r"^(setup|hold)_slack_ns = (.*)$", re.MULTILINE)
# errors, and warnings on a line of an input file such as a SPEF net that is not in the netlist
TIMING_TROUBLE = re.compile(r"^(Error.*|Warning \d+: .* line \d+, .*)$", re.MULTILINE)


class FlowError(Exception):
    pass


def route_violations(log):
    counts = ROUTE_VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("the detailed router printed no violation count")
    last = counts[-1]
    if not last.isdigit():
        raise FlowError(f"unreadable violation count: {last}")
    return int(last)


def worst_slack(report):
    trouble = TIMING_TROUBLE.findall(report)
    if trouble:
        raise FlowError(f"OpenSTA: {trouble[0]}" + (f" and {len(trouble) - 1} more" if len(trouble) > 1 else ""))

    slacks = {}
    for kind, value in SLACK_LINE.findall(report):
        if kind in slacks:
            raise FlowError(f"{kind} slack printed twice")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise FlowError(f"unreadable {kind} slack: {value.strip()}") from None
        # no path of that kind gives an infinite slack
        if not -1e3 < slacks[kind] < 1e3:
            raise FlowError(f"{kind} slack of {value.strip()} ns: no path was timed")
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise FlowError(f"no {kind} slack in the timing report")
    return min(slacks["setup"], slacks["hold"]), slacks


def run(command, log, environment=None):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exit {done.returncode}; see {log}")
    return log.read_text()


def flow_variables(make, names):
    done = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"the flow's make could not read {CONFIG}: {done.stderr.strip()[-300:]}")
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow does not set {name}")
    return values


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts")
    for tool in ("openroad", "yosys", "sta", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG.resolve()}",
            f"NUM_CORES={os.environ.get('FLOW_CORES', '2')}"]
    names = ["RESULTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    paths = flow_variables(make, names)

    # the flow's make rebuilds by file dates only, so a changed config would leave old results
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    run(make, WORK / "flow.log")

    results = pathlib.Path(paths["RESULTS_DIR"])
    route_log = pathlib.Path(paths["LOG_DIR"]) / "5_2_route.log"
    for needed in (route_log, results / "6_final.v", results / "6_final.spef"):
        if not needed.is_file():
            raise FlowError(f"{needed} is missing after the flow")
    violations = route_violations(route_log.read_text())

    figures = {}
    for corner in CORNERS:
        libraries = paths[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"{corner} corner has {len(libraries)} Liberty files, the timing script reads one")
        environment = dict(os.environ, LIBERTY=libraries[0], NETLIST=str(results / "6_final.v"),
                           SPEF=str(results / "6_final.spef"), SDC=str(SDC))
        report = run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SLACK_SCRIPT)],
                     WORK / f"sta_{corner}.log", environment)
        try:
            figures[corner], slacks = worst_slack(report)
        except FlowError as error:
            raise FlowError(f"{error}; see {WORK / f'sta_{corner}.log'}") from None
        print(f"{corner}: setup {slacks['setup']:.3f} ns, hold {slacks['hold']:.3f} ns ({libraries[0]})")

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {figures['slow']:.3f}")
    print(f"slack_fast_ns = {figures['fast']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
