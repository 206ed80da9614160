#!/usr/bin/env python3
"""Self-checking Icarus testbench of the sequencer and the column logic."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import row_timing  # noqa: E402

SOURCES = [
    "rtl/fatramp_clock_gate.sv",
    "rtl/fatramp_sequencer.sv",
    "rtl/fatramp_column.sv",
    "rtl/fatramp_column_model.sv",
    "tests/logic/tb_fatramp_logic.sv",
]
TOP = "tb_fatramp_logic"
RUN_SECONDS = 600
COMPLETE = "bench complete"
FIGURES = ("checks", "failures", "reset_unknowns")


class BenchError(Exception):
    pass


def parse_log(text):
    """Return the bench's counts from its log, or raise ValueError."""
    lines = text.splitlines()
    if sum(line.strip() == COMPLETE for line in lines) != 1:
        raise ValueError("the log does not end the bench exactly once")
    counts = {}
    for name in FIGURES:
        found = [line for line in lines if re.match(rf"\s*{name}\s*=", line)]
        if len(found) != 1:
            raise ValueError(f"{name}: {len(found)} lines, one expected")
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", found[0])
        if not match:
            raise ValueError(f"{name}: not a count: {found[0]!r}")
        counts[name] = int(match.group(1))
    if counts["checks"] == 0:
        raise ValueError("the bench made no check")
    listed = sum(line.startswith("FAIL") for line in lines)
    if listed != counts["failures"]:
        raise ValueError(f"{listed} FAIL lines against failures = {counts['failures']}")
    return counts


def run(command, cwd, seconds):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} not found: {error}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran out of {seconds} s") from None
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found on PATH")

    try:
        timing = row_timing.load()
    except (OSError, ValueError) as error:
        raise BenchError(f"row timing: {error}") from None
    image = work / "tb_fatramp_logic.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image)] + row_timing.defines(timing)
        + [str(ROOT / source) for source in SOURCES], work, 120)
    log = run(["vvp", "-n", str(image)], work, RUN_SECONDS)
    (work / "tb_fatramp_logic.log").write_text(log)

    try:
        counts = parse_log(log)
    except ValueError as error:
        raise BenchError(f"unreadable bench log: {error}") from None
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    print(f"failures = {counts['failures']}")
    print(f"reset_unknowns = {counts['reset_unknowns']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
