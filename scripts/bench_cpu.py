#!/usr/bin/env python3
"""CPU time of the ngspice runs of a signoff run, bench by bench.

Every deck ends its control section with `shell python3 $ROOT/scripts/bench_cpu.py`, which writes
the CPU time of the ngspice process that called it into the run's log. `bench_cpu.py FOLDER` then
sums those lines over a run's folders (build/signoff/fatramp, or a `signoff sim --out` folder).
"""

import os
import re
import sys
from pathlib import Path

MARK = "ngspice cpu time"
LINE = re.compile(rf"{MARK} (\S+) s$")
LOGS = ("run.log",)


def process_cpu(pid):
    """Name, parent's id, and user plus system seconds of one process, from /proc."""
    text = Path(f"/proc/{pid}/stat").read_text()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    ticks = os.sysconf("SC_CLK_TCK")
    return name, int(fields[1]), (int(fields[11]) + int(fields[12])) / ticks


def caller_cpu():
    """CPU time of the nearest ngspice above this process, since ngspice's shell command runs it through sh."""
    pid = os.getppid()
    while pid > 1:
        name, parent, seconds = process_cpu(pid)
        if name == "ngspice":
            return seconds
        pid = parent
    raise LookupError("no ngspice process above this one")


def run_seconds(path):
    """The CPU time that a run's log records, or None where it records none; a garbled record fails."""
    found = []
    for line in Path(path).read_text(errors="replace").splitlines():
        if MARK in line:
            match = LINE.search(line.strip())
            try:
                seconds = float(match[1]) if match else None
            except ValueError:
                seconds = None
            if seconds is None or not seconds >= 0:
                raise ValueError(f"{path}: garbled line {line.strip()!r}")
            found.append(seconds)
    if len(found) > 1:
        raise ValueError(f"{path}: {len(found)} records of CPU time, one expected")
    return found[0] if found else None


def place(folder, log):
    """(group, bench, point) of a run log; group is the path above its spec folder (a fault's, or a configuration's)."""
    parts = log.relative_to(folder).parts
    if "spec" not in parts:
        return None
    index = len(parts) - 1 - parts[::-1].index("spec")
    if len(parts) < index + 4:
        return None
    group = parts[:index - 1] if parts[index - 1:index] == ("run",) else parts[:index]
    return "/".join(group), parts[index + 1], parts[index + 2]


def collect(folder):
    """{(group, bench, point): [seconds of each run, None where unrecorded]} over every run log below folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder} is not a folder")
    runs = {}
    for log in sorted(path for name in LOGS for path in folder.rglob(name)):
        key = place(folder, log)
        if key is not None:
            runs.setdefault(key, []).append(run_seconds(log))
    if not runs:
        raise ValueError(f"{folder}: no bench runs under a spec folder")
    return runs


def table(runs):
    """A Markdown table by bench and where it ran (the rows, or a fault): points, ngspice runs, unrecorded runs, CPU."""
    totals = {}
    for (group, bench, point), seconds in runs.items():
        entry = totals.setdefault((bench, group), {"points": set(), "runs": 0, "missing": 0, "seconds": 0.0})
        entry["points"].add(point)
        entry["runs"] += len(seconds)
        entry["missing"] += sum(value is None for value in seconds)
        entry["seconds"] += sum(value for value in seconds if value is not None)
    lines = ["| Bench | Run | Points | ngspice runs | Unrecorded | CPU s | CPU min |", "|---|---|---|---|---|---|---|"]
    for (bench, group), entry in sorted(totals.items(), key=lambda item: -item[1]["seconds"]):
        lines.append(f"| {bench} | {group or 'rows'} | {len(entry['points'])} | {entry['runs']} | {entry['missing']} | "
                     f"{entry['seconds']:.1f} | {entry['seconds'] / 60:.2f} |")
    seconds = sum(entry["seconds"] for entry in totals.values())
    count = sum(entry["runs"] for entry in totals.values())
    missing = sum(entry["missing"] for entry in totals.values())
    lines.append(f"| total | | | {count} | {missing} | {seconds:.1f} | {seconds / 60:.2f} |")
    return lines


def main(arguments):
    if not arguments:
        try:
            # ngspice may leave a progress line open, so the record starts a line of its own
            print(f"\n{MARK} {caller_cpu():.2f} s", flush=True)
        except (OSError, LookupError, ValueError, IndexError) as error:
            print(f"no ngspice cpu time read ({error})", flush=True)
        return 0
    if len(arguments) != 1:
        sys.exit("usage: bench_cpu.py [RUN_FOLDER]")
    try:
        lines = table(collect(arguments[0]))
    except (OSError, ValueError) as error:
        sys.exit(f"bench_cpu: {error}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
