#!/usr/bin/env python3
"""Place and route the trim search logic with ORFS on IHP SG13G2, then print its slack, violations and derate."""
import math
import os
import re
import shutil
import subprocess
import sys
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow" / "trim_search"
CORNERS = ("slow", "fast")
THREADS = 2
FLOW_MINUTES = 30
TIMING_MINUTES = 10

SECTIONS = ("check_setup", "setup", "hold", "end")
DERATE_GROUPS = (("cell_delay", "net_delay"), ("data", "clock"), ("rise", "fall"), ("early", "late"))
DERATE_KINDS = list(product(*DERATE_GROUPS))
DERATE_FLAGS = {flag for group in DERATE_GROUPS for flag in group}


class FlowError(Exception):
    pass


# corner timing log

def sections(text, corner):
    found = {}
    current = None
    for line in text.splitlines():
        marker = re.fullmatch(r"== (\S+) (\S+)", line.strip())
        if marker:
            name, where = marker.groups()
            if where != corner or name not in SECTIONS or name in found:
                raise FlowError(f"unexpected section '{line.strip()}' in the {corner} timing log")
            current = name
            found[name] = []
        elif current and line.strip():
            found[current].append(line.strip())
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise FlowError(f"the {corner} timing log has no section {', '.join(missing)}")
    if list(found) != list(SECTIONS):
        raise FlowError(f"the {corner} timing log has its sections out of order")
    return found


def worst_slack(lines, side, corner):
    if len(lines) != 1:
        raise FlowError(f"the {corner} {side} section holds {len(lines)} lines, not one worst slack")
    match = re.fullmatch(rf"worst slack {side} (\S+)", lines[0])
    if not match:
        raise FlowError(f"unreadable {corner} worst slack: '{lines[0]}'")
    try:
        value = float(match.group(1))
    except ValueError:
        raise FlowError(f"unreadable {corner} worst slack: '{lines[0]}'") from None
    # OpenSTA gives a huge or infinite slack when no path is timed
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"no {side} path is timed at the {corner} corner ({match.group(1)})")
    return value


def corner_slacks(text, corner):
    """Setup and hold slack (ns) from one corner's timing log."""
    found = sections(text, corner)
    if found["check_setup"]:
        raise FlowError(f"check_setup at the {corner} corner: {'; '.join(found['check_setup'])}")
    return worst_slack(found["setup"], "max", corner), worst_slack(found["hold"], "min", corner)


# derate as written back by write_sdc

def derate_pct(sdc_text, corner):
    """The smallest derate (%) on every cell and net delay, early and late, from one corner's written SDC."""
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        # only the design-wide derates count
        if any(word.startswith("[") for word in words):
            continue
        try:
            value = float(words[-1])
        except ValueError:
            raise FlowError(f"unreadable derate in the {corner} SDC: '{line.strip()}'") from None
        flags = {word.lstrip("-") for word in words[1:-1]}
        if flags - {"cell_check", *DERATE_FLAGS}:
            raise FlowError(f"unreadable derate in the {corner} SDC: '{line.strip()}'")
        if "cell_check" in flags and not flags & {"cell_delay", "net_delay"}:
            continue
        kinds = [[flag for flag in group if flag in flags] or group for group in DERATE_GROUPS]
        for kind in product(*kinds):
            factors[kind] = value
    missing = [kind for kind in DERATE_KINDS if kind not in factors]
    if missing:
        raise FlowError(f"the {corner} SDC has no derate for {' '.join(missing[0])}")
    return min((1 - value if kind[3] == "early" else value - 1) * 100 for kind, value in factors.items())


# routing

def route_violations(route_log, drc_report):
    """Routing DRC violations after detailed routing, plus nets that break the antenna rule."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("the detailed routing log has no final violation count (DRT-0199)")
    antennas = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    if not antennas:
        raise FlowError("the detailed routing log has no antenna check (ANT-0002)")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    return max(int(counts[-1]), listed) + int(antennas[-1])


def figures(timing_logs, written_sdcs, route_log, drc_report):
    """The bench's figures, as printed, from each corner's timing log and SDC and from the routing reports."""
    slacks = [corner_slacks(timing_logs[corner], corner) for corner in CORNERS]
    derates = [derate_pct(written_sdcs[corner], corner) for corner in CORNERS]
    return {
        "setup_slack_ns": f"{min(setup for setup, _ in slacks):.4f}",
        "hold_slack_ns": f"{min(hold for _, hold in slacks):.4f}",
        "route_violations": str(route_violations(route_log, drc_report)),
        "derate_pct": f"{round(min(derates), 3):g}",
    }


# running the flow

def run(command, log, minutes, env=None):
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {minutes} minutes, see {log}") from None
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log}:\n" + "\n".join(tail))


def flow_variables(make, names):
    result = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"ORFS can't read {DESIGN / 'config.mk'}:\n{result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    empty = [name for name in names if not values.get(name)]
    if empty:
        raise FlowError(f"ORFS leaves {', '.join(empty)} empty")
    return values


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME (the ORFS flow folder) is not set")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not installed")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    make = ["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={work}",
            f"NUM_CORES={THREADS}"]

    names = ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "TRIM_SEARCH_SDC",
             "RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "OBJECTS_DIR"]
    settings = flow_variables(make, names)
    if tuple(settings["CORNERS"].split()) != CORNERS:
        raise FlowError(f"config.mk repairs at the corners {settings['CORNERS']}, not {' '.join(CORNERS)}")

    # every run starts from synthesis
    for name in ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "OBJECTS_DIR"):
        folder = Path(settings[name]).resolve()
        if work not in folder.parents:
            raise FlowError(f"{name} ({folder}) lies outside {work}")
        shutil.rmtree(folder, ignore_errors=True)
    timing = work / "timing"
    shutil.rmtree(timing, ignore_errors=True)

    run(make + ["finish"], work / "make.log", FLOW_MINUTES)

    timing_logs, written_sdcs = {}, {}
    for corner in CORNERS:
        libraries = settings[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"expected one {corner} Liberty file, found {len(libraries)}")
        env = dict(os.environ, RESULTS_DIR=settings["RESULTS_DIR"], CORNER=corner, CORNER_LIB=libraries[0],
                   TRIM_SEARCH_SDC=settings["TRIM_SEARCH_SDC"], TIMING_DIR=str(timing))
        log = timing / f"{corner}.log"
        run(["openroad", "-no_init", "-exit", "-threads", str(THREADS), str(DESIGN / "corner_timing.tcl")],
            log, TIMING_MINUTES, env)
        timing_logs[corner] = read(log)
        written_sdcs[corner] = read(timing / f"{corner}.sdc")

    logs, reports = Path(settings["LOG_DIR"]), Path(settings["REPORTS_DIR"])
    found = figures(timing_logs, written_sdcs, read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
