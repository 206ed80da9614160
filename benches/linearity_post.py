#!/usr/bin/env python3
"""Endpoint INL of the time output that benches/linearity.sp wrote into $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

LEVELS = 17


def read_table(path):
    """Levels and time outputs from an ngspice print table, refusing a short table or a missed crossing."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].isdigit():
            rows.append((int(words[0]), float(words[1]), float(words[2]), float(words[3])))
    if [row[0] for row in rows] != list(range(LEVELS)):
        raise ValueError(f"{path}: {len(rows)} rows, {LEVELS} expected")
    if any(row[3] != 1 for row in rows):
        raise ValueError(f"{path}: a conversion did not cross")
    return [row[1] for row in rows], [row[2] for row in rows]


def main():
    levels, times = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "linearity_times.txt")
    gain = (times[-1] - times[0]) / (levels[-1] - levels[0])
    print(f"inl_lsb = {measure.endpoint_inl_lsb(levels, times):.4f}")
    print(f"gain_ns_per_lsb = {gain * measure.LSB_V * 1e9:.4f}")


if __name__ == "__main__":
    main()
