#!/usr/bin/env python3
"""Stock OpenROAD flow on both column modules and the sequencer, timed after routing at the slow and fast corners."""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODULES = ("fatramp_column_count", "fatramp_column_hold", "fatramp_sequencer")
PLATFORM = "ihp-sg13g2"
FLOW_SECONDS = 3600
STA_SECONDS = 300
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STA_SCRIPT = """
read_liberty {liberty}
read_db {odb}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}
set_propagated_clock [all_clocks]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
"""


class FlowError(Exception):
    pass


def parse_slacks(text):
    """Return setup and hold slack in ns from the STA log, or raise ValueError."""
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{name}: {len(found)} lines, one expected")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{name}: not a number: {found[0]!r}") from None
        if not math.isfinite(value) or abs(value) > 1e3:
            raise ValueError(f"{name}: {found[0]} means no constrained path")
        slacks[name] = value
    return slacks


def parse_route_violations(metrics):
    """Return the detailed router's violation count from its metrics JSON text."""
    data = json.loads(metrics)
    key = "detailedroute__route__drc_errors"
    if key not in data:
        raise ValueError(f"{key} is not in the route metrics")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{key} is not a count: {value!r}")
    return value


def worst(figures):
    """The least slack and the most violations over the modules' figures."""
    if not figures:
        raise ValueError("no module was timed")
    names = set(next(iter(figures.values())))
    if any(set(values) != names for values in figures.values()):
        raise ValueError("the modules do not give the same figures")
    pick = {name: max if name == "route_violations" else min for name in names}
    return {name: pick[name](values[name] for values in figures.values()) for name in sorted(names)}


def run(command, cwd, seconds, log=None, env=None):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=seconds, env=env)
    except FileNotFoundError as error:
        raise FlowError(f"{command[0]} not found: {error}") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{' '.join(command[:2])} ran out of {seconds} s") from None
    if log is not None:
        log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:2])} exited with {result.returncode}:\n"
                        f"{(result.stdout + result.stderr)[-3000:]}")
    return result.stdout


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").exists():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found on PATH")

    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    figures = {module: flow_module(module, work / module, flow_home, pdk_root) for module in MODULES}
    for module, values in figures.items():
        print(f"{module}: " + ", ".join(f"{name} = {value:g}" for name, value in values.items()),
              file=sys.stderr)
    try:
        figures = worst(figures)
    except ValueError as error:
        raise FlowError(str(error)) from None
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


def flow_module(module, work, flow_home, pdk_root):
    work.mkdir(parents=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"FATRAMP_MODULE={module}", f"WORK_HOME={work}"], ROOT, FLOW_SECONDS, log=work / "flow.log")

    results = work / "results" / PLATFORM / module / "base"
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef):
        if not path.exists():
            raise FlowError(f"{module}: the flow left no {path.name}")

    figures = {}
    libraries = pathlib.Path(pdk_root, PLATFORM, "libs.ref", "sg13g2_stdcell", "lib")
    for corner, liberty in CORNERS.items():
        script = work / f"sta_{corner}.tcl"
        script.write_text(STA_SCRIPT.format(liberty=libraries / liberty, odb=odb, spef=spef,
                                            sdc=ROOT / "flow" / f"{module}.sdc"))
        text = run(["openroad", "-no_init", "-exit", str(script)], work, STA_SECONDS,
                   log=work / f"sta_{corner}.log")
        try:
            slacks = parse_slacks(text)
        except ValueError as error:
            raise FlowError(f"{module}, {corner} corner: {error}") from None
        figures[f"setup_slack_{corner}_ns"] = slacks["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = slacks["hold_slack_ns"]

    metrics = work / "logs" / PLATFORM / module / "base" / "5_2_route.json"
    if not metrics.exists():
        raise FlowError(f"{module}: the flow left no route metrics")
    try:
        figures["route_violations"] = parse_route_violations(metrics.read_text())
    except ValueError as error:
        raise FlowError(f"{module}: {error}") from None
    return figures


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
