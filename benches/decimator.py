# ------------------------------------------------------------------------------
# decimator.py
# Testbench, reset test and stock flow of the decimator
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
RTL      = ROOT / "rtl" / "sinc3_decimator.sv"
FLOW     = ROOT / "flow" / "decimator"
PLATFORM = "ihp-sg13g2"
CORNERS  = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

SIMULATION_SECONDS = 600
FLOW_SECONDS       = 3600
STA_SECONDS        = 600
FLOW_CORES         = 2
SLACK_LIMIT_NS     = 1e5       # worst_slack reports about 1e30 when a check has no path


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- report parsing
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Each named figure printed exactly once as 'name = number' in a simulator log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} has no number: {line.strip()}") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} is not finite: {line.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return found


def count_route_violations(report_text):
    """Violations in a detailed-router DRC report; an empty report holds none."""
    lines = [line for line in report_text.splitlines() if line.strip()]
    kinds = sum(line.startswith("violation type:") for line in lines)
    boxes = sum(line.strip().startswith("bbox =") for line in lines)
    if kinds != boxes or (lines and kinds == 0):
        raise BenchError(f"DRC report not understood: {kinds} violation types, {boxes} boxes")
    return kinds


def final_router_count(log_text):
    """The count of violations that the detailed router printed last."""
    counts = re.findall(r"DRT-0199\]\s+Number of violations\s*=\s*(\d+)", log_text)
    if not counts:
        raise BenchError("the route log prints no count of violations")
    return int(counts[-1])


def route_violations(report_text, log_text):
    """Violations left by the detailed router, from its report and its log, which must agree."""
    violations = count_route_violations(report_text)
    logged = final_router_count(log_text)
    if violations != logged:
        raise BenchError(f"the DRC report holds {violations} violations, the route log {logged}")
    return violations


def read_slacks(text, corner):
    """Setup and hold slack in ns printed by sta.tcl for one corner."""
    values = {}
    for kind, value in re.findall(rf"^result {corner} (clean|setup|hold) (\S+)$", text, re.MULTILINE):
        if kind in values:
            raise BenchError(f"{corner}: {kind} is printed twice")
        try:
            values[kind] = float(value)
        except ValueError:
            raise BenchError(f"{corner}: {kind} has no number ({value})") from None
    for kind in ("clean", "setup", "hold"):
        if kind not in values:
            raise BenchError(f"{corner}: no {kind} result")
    if values["clean"] != 1:
        raise BenchError(f"{corner}: check_setup found unconstrained endpoints or clocks")
    for kind in ("setup", "hold"):
        if not abs(values[kind]) < SLACK_LIMIT_NS:
            raise BenchError(f"{corner}: {kind} slack {values[kind]} means no path was timed")
    return values["setup"], values["hold"]


def worst_slacks(per_corner):
    """Least setup and least hold slack over the corners."""
    if not per_corner:
        raise BenchError("no corner was timed")
    return (min(setup for setup, _ in per_corner.values()),
            min(hold for _, hold in per_corner.values()))


# ---------------------------------------------------------------- tools
def run(command, log, seconds, cwd=None, environment=None):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=cwd,
                                    env=environment, timeout=seconds)
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not installed") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran past {seconds} s, see {log}") from None
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def simulate(testbench, folder, names):
    image = folder / f"{testbench}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(ROOT / "benches" / f"{testbench}.sv")],
        folder / f"{testbench}_compile.log", SIMULATION_SECONDS)
    text = run(["vvp", "-n", str(image)], folder / f"{testbench}.log", SIMULATION_SECONDS)
    return read_figures(text, names)


# ---------------------------------------------------------------- benches
def bench(folder):
    return simulate("decimator_tb", folder, ["failures", "droop_db"])


def reset(folder):
    return simulate("decimator_reset_tb", folder, ["unknown_outputs"])


def flow(folder):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise BenchError(f"no OpenROAD flow at {flow_home}")
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # The final report writes scratch files into the current folder, so make runs in the work folder
    environment = dict(os.environ, FLOW_HOME=str(flow_home))
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", f"NUM_CORES={FLOW_CORES}"],
        folder / "flow.log", FLOW_SECONDS, cwd=work, environment=environment)

    results = work / "results" / PLATFORM / "decimator" / "base"
    reports = work / "reports" / PLATFORM / "decimator" / "base"
    logs = work / "logs" / PLATFORM / "decimator" / "base"
    for path in (results / "6_final.v", results / "6_final.spef", reports / "5_route_drc.rpt",
                 logs / "5_2_route.log"):
        if not path.is_file():
            raise BenchError(f"the flow left no {path}")

    violations = route_violations((reports / "5_route_drc.rpt").read_text(), (logs / "5_2_route.log").read_text())

    per_corner = {}
    for corner, liberty in CORNERS.items():
        timing = dict(os.environ,
                      STA_CORNER=corner,
                      STA_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / liberty),
                      STA_NETLIST=str(results / "6_final.v"),
                      STA_SPEF=str(results / "6_final.spef"),
                      STA_SDC=str(FLOW / "constraint.sdc"))
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")],
                   folder / f"sta_{corner}.log", STA_SECONDS, cwd=folder, environment=timing)
        per_corner[corner] = read_slacks(text, corner)

    setup, hold = worst_slacks(per_corner)
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}


BENCHES = {"bench": bench, "reset": reset, "flow": flow}


# ---------------------------------------------------------------- main
def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--out", help="run folder, $SIGNOFF_DIR by default")
    options = parser.parse_args(arguments)

    folder = options.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("decimator: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    start_wall = time.monotonic()
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        figures = BENCHES[options.bench](folder)
    except BenchError as error:
        print(f"decimator {options.bench}: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime - start_cpu.ru_utime - start_cpu.ru_stime

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"decimator {options.bench}: {cpu:.1f} s of CPU in {time.monotonic() - start_wall:.1f} s",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
