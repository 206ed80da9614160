#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossed corners and records the verdicts in doc/."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "corners/crossed.toml"
BENCHES = ["pixel_transfer", "column_line", "stability", "startup", "noise", "linearity", "convert_full"]
RECORD = ROOT / "doc" / "crossed_corners.rst"


def corners():
    return [corner["name"] for corner in tomllib.loads((ROOT / CONFIG).read_text())["corner"]]


def verdicts(text):
    """The row lines that signoff printed, each as (row, verdict text)."""
    found = []
    for line in text.splitlines():
        match = re.match(r"row (\S+), (.*)$", line)
        if match:
            found.append((match.group(1), match.group(2)))
    return found


def main(cores, benches=BENCHES):
    names = corners()
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(names), "-j", str(cores),
               "--out", "build/crossed"]
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / "crossed.log").write_text(result.stdout + result.stderr)
    rows = verdicts(result.stdout)
    if not rows:
        sys.exit(f"crossed corners: no verdict in the output (exit {result.returncode}), see build/crossed.log")
    figures = [line for line in result.stdout.splitlines() if re.match(r"\S+ \S+: ", line)]
    lines = [
        "Crossed corners",
        "===============",
        "",
        f"Written by ``scripts/crossed_corners.py`` (``make crossed``) from ``{' '.join(command)}``",
        f"on commit {commit}, the extracted core where core or column is instantiated. The corners are those of",
        "``corners/crossed.toml``. Do not edit by hand.",
        "",
        "Verdicts",
        "--------",
        "",
        "::",
        "",
    ]
    lines += [f"    {row}: {verdict}" for row, verdict in rows]
    lines += ["", "Figures", "-------", "", "::", ""]
    lines += [f"    {line}" for line in figures]
    RECORD.write_text("\n".join(lines) + "\n")
    missed = [row for row, verdict in rows if not verdict.startswith("met")]
    print(f"{len(rows)} verdicts, {len(missed)} not met; written to {RECORD.relative_to(ROOT)}")


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 6, sys.argv[2:] or BENCHES)
