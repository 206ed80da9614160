#!/usr/bin/env python3
"""Endpoint INL of the time output and spread of the reset conversion, one ngspice run of benches/linearity.sp for each level."""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

LEVELS = 17
STEP_V = 0.05
ROOT = Path(__file__).resolve().parent.parent
LEVEL_LINE = ".param vin=0.4 vrst=1.9 t0=100n"
RUN_NAMES = ["tdis1", "tdis2", "tsig", "trst", "tcross", "tdecide"]
PROCESSES = int(os.environ.get("LINEARITY_PROCESSES", "4"))


def deck(template, rig, includes, level):
    """The linearity deck at one level, with the rig inlined and the run's own includes in place of the cells."""
    if template.count(LEVEL_LINE) != 1:
        raise ValueError(f"the linearity deck must hold the line '{LEVEL_LINE}' once")
    rig = "\n".join(line for line in rig.splitlines() if not line.lower().startswith(".include $root/cells/"))
    body = template.split("\n", 1)[1].replace(LEVEL_LINE, f".param vin={level:g} vrst=1.9 t0=100n")
    body = body.replace(".include $ROOT/benches/core_rig.sp", rig).replace("$ROOT", str(ROOT))
    head = f"* linearity at {level:g} V\n"
    return head + "".join(f".include {path}\n" for path in includes) + body + "\n"


def level_times(path):
    """Time output, reset conversion time and comparator delay of one run, or None for each where a crossing is missing."""
    values = measure.printed_values(path, RUN_NAMES)
    if min(values[name] for name in RUN_NAMES) <= 0 or values["tdecide"] <= values["tcross"]:
        return None, None, None
    return values["tsig"] - values["trst"], values["trst"], values["tdecide"] - values["tcross"]


def write_table(path, results):
    """Levels, time outputs, reset times and crossing flags in the layout of ngspice's print."""
    lines = ["Index levels tout trst crossed"]
    for index in range(LEVELS):
        tout, trst = results[index][:2]
        words = [str(index), f"{index * STEP_V:.6e}", f"{tout or 0:.9e}", f"{trst or 0:.9e}",
                 f"{float(tout is not None):.6e}"]
        lines.append("\t".join(words))
    Path(path).write_text("\n".join(lines) + "\n")


def simulate(folder, header, netlist):
    """Every level as its own ngspice run, side by side; returns the worst comparator delay in s."""
    template = (ROOT / "benches" / "linearity.sp").read_text()
    rig = (ROOT / "benches" / "core_rig.sp").read_text()

    def one(index):
        place = measure.run_deck(folder / f"level{index:02d}", deck(template, rig, [header, netlist], index * STEP_V))
        return level_times(place / "linearity_level.txt")

    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        results = list(pool.map(one, range(LEVELS)))
    write_table(folder / "linearity_times.txt", results)
    if missed := [f"{index * STEP_V:g} V" for index, (tout, _, _) in enumerate(results) if tout is None]:
        raise ValueError(f"no crossing at {', '.join(missed)}, no figure")
    return max(delay for _, _, delay in results)


def read_table(path):
    """Levels, time outputs and reset times from an ngspice print table, refusing a short table or a missed crossing."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 5 and words[0].isdigit():
            rows.append((int(words[0]), *(float(word) for word in words[1:])))
    if [row[0] for row in rows] != list(range(LEVELS)):
        raise ValueError(f"{path}: {len(rows)} rows, {LEVELS} expected")
    if any(row[4] != 1 for row in rows):
        raise ValueError(f"{path}: a conversion did not cross")
    return [row[1] for row in rows], [row[2] for row in rows], [row[3] for row in rows]


def spread_ns(times):
    """Largest minus least of a set of times in s, in ns."""
    if len(times) < 2 or not all(math.isfinite(time) and time > 0 for time in times):
        raise ValueError("reset times: fewer than two, or one not a positive number")
    return (max(times) - min(times)) * 1e9


def main():
    levels, times, resets = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "linearity_times.txt")
    gain = (times[-1] - times[0]) / (levels[-1] - levels[0])
    print(f"inl_lsb = {measure.endpoint_inl_lsb(levels, times):.4f}")
    print(f"gain_ns_per_lsb = {gain * measure.LSB_V * 1e9:.4f}")
    print(f"trst_spread_ns = {spread_ns(resets):.4f}")


if __name__ == "__main__":
    if sys.argv[1:] == ["simulate"]:
        if missing := [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]:
            sys.exit(f"linearity: {', '.join(missing)} not set")
        try:
            delay = simulate(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        except (OSError, RuntimeError, ValueError) as error:
            sys.exit(f"linearity: {error}")
        print(f"comparator_delay_ns = {delay * 1e9:.4f}")
    main()
