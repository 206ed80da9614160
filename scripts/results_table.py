#!/usr/bin/env python3
"""Copies the results table of a whole signoff run into the README, between its results markers."""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
START, END = "<!-- results: written by scripts/results_table.py -->", "<!-- end of results -->"


def main(run_folder="build/signoff/fatramp", commit=None):
    """The run's folder, and its commit where the run was made on another checkout."""
    table = (ROOT / run_folder / "spec" / "table.md").read_text().strip()
    if not table.startswith("| Row |"):
        sys.exit(f"{run_folder}/spec/table.md is not a results table")
    if commit is None:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
    readme = (ROOT / "README.md").read_text()
    head, rest = readme.split(START, 1)
    _, tail = rest.split(END, 1)
    text = (f"Run: `signoff run signoff/fatramp.toml` on commit {commit}: the extracted core wherever core or column is "
            f"instantiated, schematics for the other cells.\n\n{table}\n")
    (ROOT / "README.md").write_text(f"{head}{START}\n{text}{END}{tail}")


if __name__ == "__main__":
    main(*sys.argv[1:])
