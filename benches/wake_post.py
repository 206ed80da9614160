#!/usr/bin/env python3
"""Wake time from row conversions of benches/wake.sp, one ngspice run for each case and delay."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

CASES = ["pd1us", "pd50us", "pd_long"]
DELAYS_NS = [200, 350, 500]
REFERENCE_NS = 1500
CHECK_NS = 5000
LIMIT_LSB = 2
AGREEMENT_LSB = 0.2
LSB_V = 0.8 / 1024
# the pixel's slope from PD to the line, taken from the reference row, must be a follower's
SLOPE_RANGE = (0.5, 1.0)

ROOT = Path(__file__).resolve().parent.parent
# power-down time and whether a row ran before it, by case
POWER_DOWN = [("1u", 1), ("50u", 1), ("1u", 0)]
CASE_LINE = ".param tpd=1u active=1 delay=500n"
RUN_NAMES = ["tsig", "trst", "pds", "pdh", "cols", "colh"]
PROCESSES = int(os.environ.get("WAKE_PROCESSES", "5"))


def runs():
    """(case, delay in ns) of every run, the 50 us power-downs first because they take longest."""
    every = [(case, delay) for case in range(len(CASES)) for delay in DELAYS_NS + [REFERENCE_NS, CHECK_NS]]
    return sorted(every, key=lambda run: (POWER_DOWN[run[0]][0] != "50u", -run[1]))


def deck(template, includes, case, delay_ns):
    """The wake deck for one case and delay, with the run's own includes in place of the cells."""
    if template.count(CASE_LINE) != 1:
        raise ValueError(f"the wake deck must hold the line '{CASE_LINE}' once")
    tpd, active = POWER_DOWN[case]
    lines = [line for line in template.splitlines()[1:] if not line.lower().startswith(".include $root/cells/")]
    body = "\n".join(lines).replace(CASE_LINE, f".param tpd={tpd} active={active} delay={delay_ns}n")
    head = f"* wake, {CASES[case]}, {delay_ns} ns from EN to the signal sample\n"
    return head + "".join(f".include {path}\n" for path in includes) + body.replace("$ROOT", str(ROOT)) + "\n"


def run_values(path):
    """The six measures of one run; a missing, short or garbled file fails."""
    values = measure.printed_values(path, RUN_NAMES)
    return [values[name] for name in RUN_NAMES]


def write_table(path, results):
    """The runs as one table in the layout of ngspice's print, in case and delay order."""
    lines = [f"No. of Data Rows : {len(results)}", "Index case_of delay_of " + " ".join(f"{name}_of" for name in RUN_NAMES)]
    for index, ((case, delay_ns), values) in enumerate(sorted(results.items())):
        words = [str(index), f"{case:.6e}", f"{delay_ns * 1e-9:.6e}"] + [f"{value:.9e}" for value in values]
        lines.append("\t".join(words))
    Path(path).write_text("\n".join(lines) + "\n")


def simulate(folder, header, netlist):
    """Every case and delay as its own ngspice run, side by side, into wake_times.txt."""
    assemblies = folder / "assemblies.spice"
    # the core comes from the run's netlist, extracted where it is drawn
    column = (ROOT / "cells" / "column.spice").read_text().splitlines()
    assemblies.write_text("\n".join(line for line in column if not line.lower().startswith(".include")) + "\n")
    template = (ROOT / "benches" / "wake.sp").read_text()

    def one(run):
        place = measure.run_deck(folder / f"{CASES[run[0]]}_{run[1]}ns", deck(template, [header, netlist, assemblies], *run))
        return run_values(place / "wake_run.txt")

    order = runs()
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        results = dict(zip(order, pool.map(one, order)))
    write_table(folder / "wake_times.txt", results)


def read_table(path):
    """Times and levels by case and delay in ns, refusing a short, garbled or failed table.

    Each entry holds the signal and reset times, and PD and the line at the signal sample and
    just before the hold.
    """
    times = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].isdigit():
            continue
        if len(words) != 9:
            raise ValueError(f"{path}: {len(words)} columns in a row, 9 expected")
        case, delay_ns = int(float(words[1])), round(float(words[2]) * 1e9)
        signal, reset, pd_sample, pd_hold, line_sample, line_hold = (float(word) for word in words[3:])
        if not 0 <= case < len(CASES):
            raise ValueError(f"{path}: case {case} out of range")
        for name, time in (("signal", signal), ("reset", reset)):
            if time <= 0:
                raise ValueError(f"{path}: the {name} conversion of case {CASES[case]} at {delay_ns} ns did not cross")
        if min(pd_sample, pd_hold, line_sample, line_hold) <= 0:
            raise ValueError(f"{path}: a level of case {CASES[case]} at {delay_ns} ns was not measured")
        times[CASES[case], delay_ns] = (signal, reset, pd_sample, pd_hold, line_sample, line_hold)
    expected = {(case, delay) for case in CASES for delay in DELAYS_NS + [REFERENCE_NS, CHECK_NS]}
    if set(times) != expected:
        raise ValueError(f"{path}: {len(times)} conversions, missing {sorted(expected - set(times))}")
    return times


def leakage_corrected(times):
    """Signal times moved to the photodiode level of each case's reference row.

    The photodiode leaks for a different time before each signal sample, which moves the signal
    level and reads as a wake error. The line follows PD with the slope that the reference row
    shows between its signal sample and its reset level, and the signal window takes
    NS_PER_LSB per LSB_V of that level.
    """
    corrected = {}
    for case in CASES:
        reference = times[case, REFERENCE_NS]
        _, _, pd_sample, pd_hold, line_sample, line_hold = reference
        if pd_hold == pd_sample:
            raise ValueError(f"{case}: the reference row shows no pixel reset step")
        slope = (line_hold - line_sample) / (pd_hold - pd_sample)
        if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
            raise ValueError(f"{case}: pixel slope {slope:.3f} out of {SLOPE_RANGE}")
        for delay in DELAYS_NS + [REFERENCE_NS, CHECK_NS]:
            signal, reset, pd_level = times[case, delay][:3]
            shift_s = (pd_level - pd_sample) * slope / LSB_V * measure.NS_PER_LSB * 1e-9
            corrected[case, delay] = (signal + shift_s, reset)
    return corrected


def settle_time_ns(delays_ns, errors_lsb, limit_lsb):
    """Delay at which the error falls within the limit for good, interpolated linearly.

    The reference delay is the last point with zero error, so a sweep that never settles
    still gives a figure, beyond the swept delays.
    """
    points = sorted(zip(delays_ns, errors_lsb))
    if len({delay for delay, _ in points}) != len(points):
        raise ValueError("a delay is given twice")
    if abs(points[-1][1]) > limit_lsb:
        raise ValueError(f"the longest delay, {points[-1][0]:g} ns, is off by more than {limit_lsb:g} LSB")
    for (early, early_error), (late, late_error) in zip(reversed(points[:-1]), reversed(points[1:])):
        if abs(early_error) > limit_lsb:
            early_error, late_error = abs(early_error), abs(late_error)
            return early + (early_error - limit_lsb) / (early_error - late_error) * (late - early)
    return points[0][0]


def main():
    times = leakage_corrected(read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "wake_times.txt"))

    # signal window alone and signal minus reset, each against the 1.5 us reference
    figures = {"signal": lambda pair: pair[0], "difference": lambda pair: pair[0] - pair[1]}
    errors = {}
    for case in CASES:
        for name, figure in figures.items():
            reference = figure(times[case, REFERENCE_NS])
            errors[case, name] = [(figure(times[case, delay]) - reference) * 1e9 / measure.NS_PER_LSB
                                  for delay in DELAYS_NS + [CHECK_NS]]
            for delay, error in zip(DELAYS_NS, errors[case, name]):
                print(f"error_{name}_{case}_{delay}ns_lsb = {error:.3f}")

    # the 5 us conversion checks that the reference itself has settled
    gaps = {key: values[-1] for key, values in errors.items()}
    for (case, name), gap in gaps.items():
        print(f"reference_gap_{name}_{case}_lsb = {gap:.3f}")
    refused = [f"{case} {name} moves {gap:.3f} LSB from 1.5 to 5 us" for (case, name), gap in gaps.items()
               if abs(gap) > AGREEMENT_LSB]
    if refused:
        sys.exit("no wake time, the 1.5 us reference has not settled: " + "; ".join(refused))
    print(f"reference_gap_lsb = {max(abs(gap) for gap in gaps.values()):.3f}")

    values = []
    for case in CASES:
        for name in figures:
            value = settle_time_ns(DELAYS_NS + [REFERENCE_NS], errors[case, name][:-1] + [0.0], LIMIT_LSB)
            print(f"time_{name}_{case}_ns = {value:.0f}")
            values.append(value)
    print(f"time_ns = {max(values):.0f}")


if __name__ == "__main__":
    if sys.argv[1:] == ["simulate"]:
        if missing := [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]:
            sys.exit(f"wake: {', '.join(missing)} not set")
        try:
            simulate(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        except (OSError, RuntimeError, ValueError) as error:
            sys.exit(f"wake: {error}")
    main()
