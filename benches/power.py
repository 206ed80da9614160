#!/usr/bin/env python3
"""Average column power: one analog row of the column, the same row block by block, and three phases of the column logic, side by side."""

import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import power_post  # noqa: E402

# count window opens (up_from) and the crossing comes (cmp_from), in cycles; 1000 is never
PHASES = {"logic_clock": (1000, 1000), "logic_count": (2, 1000), "logic_window": (2, 6)}
PROCESSES = int(os.environ.get("POWER_PROCESSES", "5"))
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small")


def cell_text(name):
    """A project cell without its own .include lines, which the netlist of the run already holds."""
    return "\n".join(line for line in (ROOT / "cells" / name).read_text().splitlines() if not line.lower().startswith(".include"))


def run(folder, name, includes, deck, params=""):
    """One ngspice run in a folder of its own, so that each writes its own result file."""
    place = folder / name
    place.mkdir(exist_ok=True)
    body = (ROOT / "benches" / deck).read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    body = body.replace("\n.control", f"\n{params}\n.control", 1) if params else body
    (place / "run.sp").write_text(f"* {name}\n" + "".join(f".include {path}\n" for path in includes) + body)
    with open(place / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    return place, status


def finish(runs):
    """Refuse the lot if any run failed."""
    failed = [str(place / "run.log") for place, status in runs.values()
              if status or ERROR.search((place / "run.log").read_text())]
    if failed:
        sys.exit("power: ngspice failed; see " + ", ".join(failed))
    return {name: place for name, (place, _) in runs.items()}


def phase_params(phase):
    up_from, cmp_from = PHASES[phase]
    return f".param up_from={up_from} cmp_from={cmp_from}"


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    assemblies = folder / "assemblies.spice"
    # the core comes from the run's netlist, extracted where it is drawn
    assemblies.write_text(cell_text("column.spice") + "\n")
    cells = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    logic = [ROOT / "build/synth" / f"fatramp_column_{part}.spice" for part in ("count", "hold")]
    if missing := [str(path) for path in logic if not path.is_file()]:
        sys.exit(f"power: {', '.join(missing)} missing; run make synth")

    # the logic phases are slow at transistor level, so the runs go side by side, the counting phase first;
    # logic_supply comes from the run's netlist
    jobs = {phase: (phase, [header, netlist, cells] + logic, "power_logic.sp", phase_params(phase))
            for phase in ("logic_count", "logic_window", "logic_clock")}
    jobs["row"] = ("row", [header, netlist, assemblies], "power_row.sp")
    jobs["blocks"] = ("blocks", [header, netlist], "power_blocks.sp")
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        started = {name: pool.submit(run, folder, *job) for name, job in jobs.items()}
        runs = {name: job.result() for name, job in started.items()}
    places = finish(runs)

    values = power_post.read_phases(places["row"] / "power_row.txt", power_post.ROW_NAMES)
    names = ["logic_phase", "logic_stopped", "logic_wake", "vddc_settle_ns"]
    for phase in PHASES:
        logic = power_post.read_phases(places[phase] / "power_logic.txt", names)
        values[phase] = logic["logic_phase"]
        if phase == "logic_clock":
            values["logic_stopped"] = logic["logic_stopped"]
            values["logic_wake"] = logic["logic_wake"]
            settle = logic["vddc_settle_ns"]
    blocks = power_post.read_phases(places["blocks"] / "power_blocks.txt", power_post.BLOCK_NAMES)
    power_post.report(values, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDH"]), blocks)
    print(f"vddc_settle_ns = {settle:.1f}")


if __name__ == "__main__":
    main()
