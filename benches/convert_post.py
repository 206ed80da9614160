#!/usr/bin/env python3
"""Codes and column steps of the rows in a conversion run, from the deck's wrdata file."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
import row_timing  # noqa: E402

TIMING = row_timing.load()
CYCLE = TIMING["cycle"]
SIGNAL_SAMPLE = TIMING["sample_signal"] - 1         # just before AZ is released
RESET_SAMPLE = TIMING["signal_window_start"] - 1    # held on Cs, just before the signal window
CODE_SAMPLE = TIMING["row_end"] + 15                # after the latch, before the next row
SIGNALS = ["en", "valid", "csb"] + [f"d{bit}" for bit in range(9, -1, -1)]


def rows(columns, vdd):
    """(code, valid, ideal code) of every row that the run completed."""
    times = columns[0]
    wave = {name: columns[2 * index + 1] for index, name in enumerate(SIGNALS)}
    found = []
    for start in measure.crossings(times, wave["en"], vdd / 2):
        if start + CODE_SAMPLE * CYCLE > times[-1]:
            break
        at = lambda cycle: start + cycle * CYCLE  # noqa: E731
        step = measure.sample(times, wave["csb"], at(RESET_SAMPLE)) - measure.sample(times, wave["csb"], at(SIGNAL_SAMPLE))
        bits = [measure.sample(times, wave[f"d{bit}"], at(CODE_SAMPLE)) for bit in range(9, -1, -1)]
        valid = measure.sample(times, wave["valid"], at(CODE_SAMPLE)) > vdd / 2
        found.append((measure.decode(bits, vdd), int(valid), measure.ideal_code(step)))
    return found


def main(bench, folder, vdd):
    data = measure.read_columns(folder / f"{bench}.txt", 2 * len(SIGNALS))
    results = rows(data, vdd)
    expected = {"convert_rows": 3, "convert_full": 1, "convert_over": 1}[bench]
    if len(results) != expected:
        raise SystemExit(f"{bench}: {len(results)} rows completed, {expected} expected")
    for index, (code, valid, ideal) in enumerate(results):
        print(f"row{index}_code = {code}")
        print(f"row{index}_valid = {valid}")
        print(f"row{index}_ideal = {ideal:.2f}")
    codes, flags, ideals = zip(*results)
    if bench == "convert_rows":
        print(f"order_ok = {measure.in_order(codes, flags)}")
        print(f"worst_error_pct = {measure.worst_error_pct(codes, ideals):.3f}")
    elif not flags[0]:
        raise SystemExit(f"{bench}: the row's code was never latched")
    elif bench == "convert_full":
        print(f"error_pct = {measure.code_error_pct(codes[0], ideals[0]):.3f}")
    else:
        print(f"code = {codes[0]}")


if __name__ == "__main__":
    main(sys.argv[1], pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ["SIGNOFF_VDD"]))
