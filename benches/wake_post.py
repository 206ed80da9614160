#!/usr/bin/env python3
"""Wake time from the signal conversions that benches/wake.sp wrote into $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

CASES = ["pd1us", "pd50us", "csb_vss"]
DELAYS_NS = [100, 150, 200, 250, 300, 350, 400, 450, 500]
REFERENCE_NS = 1500
LIMIT_LSB = 2


def read_table(path):
    """Signal times by case and delay in ns, refusing a short, garbled or failed table."""
    times = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 4 or not words[0].isdigit():
            continue
        case, delay_ns, time = int(float(words[1])), round(float(words[2]) * 1e9), float(words[3])
        if not 0 <= case < len(CASES):
            raise ValueError(f"{path}: case {case} out of range")
        if time <= 0:
            raise ValueError(f"{path}: the conversion of case {CASES[case]} at {delay_ns} ns did not cross")
        times[CASES[case], delay_ns] = time
    expected = {(case, delay) for case in CASES for delay in DELAYS_NS + [REFERENCE_NS]}
    if set(times) != expected:
        raise ValueError(f"{path}: {len(times)} conversions, missing {sorted(expected - set(times))}")
    return times


def main():
    times = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "wake_times.txt")
    errors = {}
    for case in CASES:
        reference = times[case, REFERENCE_NS]
        errors[case] = [(times[case, delay] - reference) * 1e9 / measure.NS_PER_LSB for delay in DELAYS_NS]
        for delay, error in zip(DELAYS_NS, errors[case]):
            print(f"error_{case}_{delay}ns_lsb = {error:.3f}")

    # every case is printed before a case that never settles stops the figure
    values, failures = [], []
    for case in CASES:
        try:
            value = measure.wake_time_ns(DELAYS_NS, errors[case], LIMIT_LSB)
        except ValueError as error:
            failures.append(f"{case}: {error}")
            continue
        print(f"time_{case}_ns = {value:g}")
        values.append(value)
    if failures:
        sys.exit("no wake time: " + "; ".join(failures))
    print(f"time_ns = {max(values):g}")


if __name__ == "__main__":
    main()
