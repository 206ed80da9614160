#!/usr/bin/env python3
"""Copies the results table of a whole signoff run, and the CPU time of its benches, into the README between their markers."""

import json
import pathlib
import subprocess
import sys

import bench_cpu

ROOT = pathlib.Path(__file__).resolve().parents[1]
START, END = "<!-- results: written by scripts/results_table.py -->", "<!-- end of results -->"
CPU_START, CPU_END = "<!-- cpu: written by scripts/results_table.py -->", "<!-- end of cpu -->"


def replace(text, start, end, block):
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{start}\n{block}{end}{tail}"


def main(run_folder="build/signoff/fatramp", commit=None):
    """The run's folder, and its commit where the run was made on another checkout."""
    try:
        verdict = json.loads((ROOT / run_folder / "report.json").read_text())["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"results_table: {run_folder}/report.json gives no verdict ({error})")
    if verdict not in ("PASS", "OPEN"):
        sys.exit(f"results_table: {run_folder} ended {verdict}; only a run that ends SIGNOFF PASS or OPEN goes into the README")
    table = (ROOT / run_folder / "spec" / "table.md").read_text().strip()
    if not table.startswith("| Row |"):
        sys.exit(f"{run_folder}/spec/table.md is not a results table")
    if commit is None:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
    try:
        cpu = bench_cpu.table(bench_cpu.collect(ROOT / run_folder))
    except (OSError, ValueError) as error:
        sys.exit(f"results_table: {error}")
    readme = (ROOT / "README.md").read_text()
    text = (f"Run: `signoff run signoff/fatramp.toml` on commit {commit}, SIGNOFF {verdict}: the extracted core wherever "
            f"core or column is instantiated, schematics for the other cells.\n\n{table}\n")
    readme = replace(readme, START, END, text)
    text = (f"CPU time of the ngspice runs of that run on commit {commit}, by bench, from the records in their logs "
            f"(`python3 scripts/bench_cpu.py build/signoff/{pathlib.Path(run_folder).name}` in the clone that ran it):\n\n" + "\n".join(cpu) + "\n")
    (ROOT / "README.md").write_text(replace(readme, CPU_START, CPU_END, text))


if __name__ == "__main__":
    main(*sys.argv[1:])
