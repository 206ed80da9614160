#!/usr/bin/env python3
"""Datasheet plots from the bench results of one whole signoff run that reads SIGNOFF PASS.

Each plot names the run's configuration and commit. Every input is read and checked before the
first plot is drawn, so a refused run or a missing or broken file leaves doc/plots/ as it was.
"""

import argparse
import hashlib
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import linearity_post  # noqa: E402
import measure  # noqa: E402
import wake_post  # noqa: E402

LIMITS = ROOT / "signoff" / "fatramp.limits.toml"
CONFIGURATION = ROOT / "signoff" / "fatramp.toml"
NOISE_PATHS = ["sampling", "column", "hold", "sink", "reference", "decision"]
NOISE_NAMES = [f"{path}_uv" for path in NOISE_PATHS] + ["dark_uv", "full_scale_uv", "total_uv"]
POWER_BLOCKS = ["line", "shifters", "amplifier", "discharge", "bias", "comparator", "row_drivers"]
POWER_NAMES = ["counting_cycles", "analog_uw", "logic_uw", "avg_uw"] + [f"block_{block}_uw" for block in POWER_BLOCKS] + ["blocks_uw"]
# printed with two decimals
ROUNDING = 0.02
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PLOTS = ["transfer", "wake", "column", "noise", "power"]
# the first row of benches/column_line.sp, which starts from the power-down operating point
COLUMN_WAKE_S = 1.5e-6
COLUMN_WINDOW_S = (-50e-9, 1.3e-6)
SIZE_LIMIT = 100_000


def read_figures(path, names):
    """The name = value lines of a log, refusing a name given twice, a value that is no number, or a missing name."""
    found = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {name} is not finite")
        if name in found:
            raise ValueError(f"{path}:{number}: {name} is given twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_noise(path):
    """Noise by path in uV rms, whose root sum of squares must give the printed total."""
    figures = read_figures(path, NOISE_NAMES)
    if any(figures[name] < 0 for name in NOISE_NAMES):
        raise ValueError(f"{path}: a noise figure is negative")
    total = measure.rss([figures[f"{path_name}_uv"] for path_name in NOISE_PATHS])
    if abs(total - figures["total_uv"]) > ROUNDING:
        raise ValueError(f"{path}: the paths add up to {total:.2f} uV, the total says {figures['total_uv']:.2f} uV")
    if abs(max(figures["dark_uv"], figures["full_scale_uv"]) - figures["total_uv"]) > ROUNDING:
        raise ValueError(f"{path}: the total is not the worse of dark and full scale")
    return figures


def read_power(path):
    """Average column power in uW by part, whose sum must give the printed average."""
    figures = read_figures(path, POWER_NAMES)
    if figures["analog_uw"] <= 0 or figures["logic_uw"] <= 0:
        raise ValueError(f"{path}: a part draws no power")
    if abs(figures["analog_uw"] + figures["logic_uw"] - figures["avg_uw"]) > ROUNDING:
        raise ValueError(f"{path}: analog and logic do not add up to the average")
    blocks = [figures[f"block_{block}_uw"] for block in POWER_BLOCKS]
    if any(value < 0 for value in blocks):
        raise ValueError(f"{path}: a block draws negative power")
    if abs(sum(blocks) - figures["blocks_uw"]) > ROUNDING * len(blocks):
        raise ValueError(f"{path}: the blocks do not add up to their sum")
    return figures


def inl_lsb(levels_v, times_s, lsb_v=measure.LSB_V):
    """Signed deviation of each time output from the line through the end points, in LSB."""
    levels = [float(value) for value in levels_v]
    times = [float(value) for value in times_s]
    if len(levels) != len(times) or len(levels) < 3:
        raise ValueError(f"{len(levels)} levels and {len(times)} times, at least 3 of each needed")
    if not all(math.isfinite(value) for value in levels + times):
        raise ValueError("a level or a time is not finite")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise ValueError("levels must rise")
    slope = (times[-1] - times[0]) / (levels[-1] - levels[0])
    if slope <= 0:
        raise ValueError("the time output does not rise with the input")
    return [(t - times[0] - slope * (v - levels[0])) / (slope * lsb_v) for v, t in zip(levels, times)]


def read_linearity(path):
    levels, times, _ = linearity_post.read_table(path)
    return {"levels": levels, "times": times, "inl": inl_lsb(levels, times)}


def wake_errors(path):
    """Error of each conversion against the 1.5 us reference, in LSB, by case and figure, delays rising."""
    times = wake_post.leakage_corrected(wake_post.read_table(path))
    figures = {"signal": lambda pair: pair[0], "difference": lambda pair: pair[0] - pair[1]}
    delays = wake_post.DELAYS_NS + [wake_post.REFERENCE_NS, wake_post.CHECK_NS]
    errors = {}
    for case in wake_post.CASES:
        for name, figure in figures.items():
            reference = figure(times[case, wake_post.REFERENCE_NS])
            errors[case, name] = [(delay, (figure(times[case, delay]) - reference) * 1e9 / measure.NS_PER_LSB)
                                  for delay in delays]
    return errors


def column_wake(path):
    """The line and each held sink gate's move from its tracked level, in ns after EN, across the first wake.

    The file holds COL, the sink gate C, its replica R, the cascode gate G and its replica Q on one
    time axis. The line must rest at VSS before the wake and rise after it.
    """
    columns = measure.read_columns(path, 10)
    times = columns[0]
    if any(columns[index] != times for index in (2, 4, 6, 8)):
        raise ValueError(f"{path}: the vectors are on different time points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path}: time does not rise")
    start, stop = (COLUMN_WAKE_S + offset for offset in COLUMN_WINDOW_S)
    if times[0] > start or times[-1] < stop:
        raise ValueError(f"{path}: {times[0]:g} to {times[-1]:g} s does not cover the wake")
    picked = [index for index, time in enumerate(times) if start <= time <= stop]
    line = [columns[1][index] for index in picked]
    time_ns = [(times[index] - COLUMN_WAKE_S) * 1e9 for index in picked]
    before = [value for value, time in zip(line, time_ns) if time < 0]
    if not before or max(abs(value) for value in before) > 0.05 or max(line) < 0.5:
        raise ValueError(f"{path}: the line does not rise from VSS at {COLUMN_WAKE_S:g} s")
    return {
        "time_ns": time_ns,
        "line": line,
        "gate_mv": [(columns[3][index] - columns[3][picked[0]]) * 1e3 for index in picked],
        "cascode_mv": [(columns[7][index] - columns[7][picked[0]]) * 1e3 for index in picked],
    }


def corners_of(row):
    """Corner names at which a row of the limits file is held, in the file's order."""
    limits = tomllib.loads(LIMITS.read_text())
    names = [corner["name"] for corner in limits["corner"]]
    # the project's own rows stand in the configuration, beside the locked ones
    specs = limits["spec"] + tomllib.loads(CONFIGURATION.read_text()).get("spec", [])
    rows = [entry for entry in specs if entry["name"] == row]
    if not rows:
        raise ValueError(f"{LIMITS} and {CONFIGURATION}: no row {row}")
    return rows[0].get("corners", names), names


def view_of(folder):
    """Extracted core or schematic, from the cells that signoff gave the bench."""
    path = folder / "cells.spice"
    text = path.read_text()
    if not text.startswith("* The cells of bench"):
        raise ValueError(f"{path}: not a netlist that signoff wrote")
    return "extracted core" if re.search(r"(?m)^\* core, extracted by ", text) else "schematic"


def find_commit(inputs, root=ROOT, depth=300):
    """Newest commit whose tracked files equal the hashes that report.json gives for them."""
    def git(*words):
        return subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True, check=True).stdout

    try:
        tracked = set(git("ls-files", "--", *inputs).split()) if inputs else set()
        commits = git("rev-list", f"--max-count={depth}", "HEAD").split()
    except (OSError, subprocess.CalledProcessError):
        return None
    if not tracked:
        return None
    sums = {}
    for commit in commits:
        listing = [line.split(None, 3) for line in git("ls-tree", "-r", commit, "--", *sorted(tracked)).splitlines()]
        blobs = {path: blob for _, _, blob, path in listing}
        if set(blobs) != tracked:
            continue
        for blob in blobs.values():
            if blob not in sums:
                content = subprocess.run(["git", "-C", str(root), "cat-file", "blob", blob], capture_output=True, check=True).stdout
                sums[blob] = hashlib.sha256(content).hexdigest()
        if all(sums[blob] == inputs[path] for path, blob in blobs.items()):
            return commit
    return None


class Run:
    """A passing whole signoff run, its name for the figures, and its bench folders."""

    def __init__(self, folder, root=ROOT):
        self.folder = pathlib.Path(folder)
        if not self.folder.is_dir():
            raise ValueError(f"{self.folder}: no such folder")
        report = self.folder / "report.json"
        if not report.is_file():
            raise ValueError(f"{self.folder}: no report.json, so not a whole signoff run (a signoff sim folder is not drawn)")
        try:
            data = json.loads(report.read_text())
            name, verdict, inputs, not_run = data["name"], data["verdict"], data["inputs"], data["not_run"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ValueError(f"{report}: garbled ({error})") from None
        if not (isinstance(name, str) and isinstance(verdict, str) and isinstance(inputs, dict) and isinstance(not_run, list)):
            raise ValueError(f"{report}: garbled (name, verdict, inputs or not_run)")
        if verdict != "PASS" or not_run:
            left = f", {len(not_run)} checks not run" if not_run else ""
            raise ValueError(f"{report}: verdict {verdict}{left}; only a whole run that reads SIGNOFF PASS is drawn")
        configuration = f"signoff/{name}.toml"
        if not (root / configuration).is_file():
            raise ValueError(f"{report}: run of configuration {name}, but {configuration} is not in this clone")
        commit = find_commit(inputs, root)
        if not commit:
            raise ValueError(f"{report}: no commit of this clone holds the run's inputs")
        if not (self.folder / "spec").is_dir():
            raise ValueError(f"{self.folder}: no spec/ folder, so no bench ran here")
        self.label = f"{configuration}, commit {commit[:7]}, SIGNOFF PASS"

    def corners(self, bench, row):
        """The corner folders of a bench, one for every corner of its row."""
        place = self.folder / "spec" / bench
        wanted, _ = corners_of(row)
        if not place.is_dir():
            raise ValueError(f"{place}: no such folder, so bench {bench} did not run here")
        missing = [name for name in wanted if not (place / name).is_dir()]
        if missing:
            raise ValueError(f"{place}: no folder for {', '.join(missing)}")
        return {name: place / name for name in wanted}


def collect(run, plots):
    """Every input of the chosen plots, read and checked, with the view of each corner."""
    sources = {
        "transfer": ("linearity", "linearity", lambda place: read_linearity(place / "linearity_times.txt")),
        "wake": ("wake", "wake", lambda place: wake_errors(place / "wake_times.txt")),
        "column": ("column_line", "column_settling", lambda place: column_wake(place / "column_wake.txt")),
        "noise": ("noise", "noise", lambda place: read_noise(place / "post.log")),
        "power": ("power", "power", lambda place: read_power(place / "command.log")),
    }
    data = {}
    for plot in plots:
        bench, row, reader = sources[plot]
        data[plot] = {corner: (reader(place), view_of(place)) for corner, place in run.corners(bench, row).items()}
    return data


def footnote(figure, run, views):
    kinds = sorted(set(views.values()))
    view = kinds[0] if len(kinds) == 1 else ", ".join(f"{corner} {view}" for corner, view in views.items())
    figure.text(0.01, 0.01, f"{run.label}; {view}", fontsize=7, color="0.3")


STYLES = {"typical": "-", "slow_cold": "--", "fast_hot": ":"}
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


def draw_transfer(plt, run, data):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    for corner, (values, _) in data.items():
        upper.plot(values["levels"], [time * 1e6 for time in values["times"]], marker=".", color=COLOURS.get(corner), label=corner)
        lower.plot(values["levels"], values["inl"], marker=".", color=COLOURS.get(corner), label=corner)
    for bound in (-1, 1):
        lower.axhline(bound, color="0.5", linestyle="--", linewidth=0.8)
    upper.set_ylabel("signal - reset (us)")
    upper.set_title("Time output and endpoint INL, 17 levels", fontsize=10)
    upper.legend(fontsize=7)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("V_rst - V_sig (V)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, run, {corner: view for corner, (_, view) in data.items()})
    return figure


def draw_wake(plt, run, data):
    from matplotlib.lines import Line2D
    from matplotlib.ticker import FixedLocator, FuncFormatter, NullFormatter

    figure, panels = plt.subplots(1, 2, sharey=True, figsize=(6, 4), dpi=100)
    case_colours = dict(zip(wake_post.CASES, ["tab:blue", "tab:orange", "tab:purple"]))
    ticks = [200, 500, 1500, 5000]
    for axes, (name, title) in zip(panels, (("signal", "signal conversion"), ("difference", "signal - reset"))):
        for corner, (errors, _) in data.items():
            for case in wake_post.CASES:
                delays, values = zip(*errors[case, name])
                axes.plot(delays, values, marker=".", color=case_colours[case], linestyle=STYLES.get(corner, "-"))
        axes.axhspan(-wake_post.LIMIT_LSB, wake_post.LIMIT_LSB, color="0.9")
        axes.set_xscale("log")
        # errors reach tens of LSB early on, so the scale is logarithmic outside the limit
        axes.set_yscale("symlog", linthresh=wake_post.LIMIT_LSB, linscale=1.5)
        axes.yaxis.set_major_locator(FixedLocator([-1000, -100, -10, -2, 0, 2, 10, 100, 1000]))
        axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        axes.yaxis.set_minor_formatter(NullFormatter())
        axes.set_xticks(ticks, [str(tick) for tick in ticks])
        axes.xaxis.set_minor_formatter(NullFormatter())
        axes.set_xlabel("EN to signal sample (ns)")
        axes.set_title(title, fontsize=9)
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("error against 1.5 us (LSB)")
    names = {"pd1us": "1 us", "pd50us": "50 us", "pd_long": "long"}
    panels[0].legend([Line2D([], [], color=colour) for colour in case_colours.values()], [names.get(case, case) for case in case_colours],
                     fontsize=7, title="power-down", title_fontsize=7)
    panels[1].legend([Line2D([], [], color="0.2", linestyle=STYLES.get(corner, "-")) for corner in data], list(data), fontsize=7)
    figure.suptitle("First conversion after wake, limit shaded", fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, run, {corner: view for corner, (_, view) in data.items()})
    return figure


def draw_column(plt, run, data):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    for corner, (values, _) in data.items():
        colour = COLOURS.get(corner)
        upper.plot(values["time_ns"], values["line"], color=colour, label=corner)
        lower.plot(values["time_ns"], values["gate_mv"], color=colour, label=f"C, {corner}")
        lower.plot(values["time_ns"], values["cascode_mv"], color=colour, linestyle="--", label=f"G, {corner}")
    upper.set_ylabel("COL (V)")
    upper.set_title("Column line and held sink gates across wake, first row after a long power-down", fontsize=9)
    upper.legend(fontsize=7, loc="lower right")
    lower.set_ylabel("held gate step (mV)")
    lower.set_xlabel("time after EN (ns)")
    lower.legend(fontsize=6, ncol=2)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, run, {corner: view for corner, (_, view) in data.items()})
    return figure


def draw_noise(plt, run, data):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    names = NOISE_PATHS + ["total"]
    width = 0.8 / len(data)
    for index, (corner, (values, _)) in enumerate(data.items()):
        places = [position + (index - (len(data) - 1) / 2) * width for position in range(len(names))]
        axes.bar(places, [values[f"{name}_uv"] for name in names], width, color=COLOURS.get(corner), label=corner)
    axes.axhline(400, color="0.5", linestyle="--", linewidth=0.8, label="total limit")
    axes.set_xticks(range(len(names)), names)
    axes.set_ylabel("input-referred noise (uV rms)")
    axes.set_title("Noise by path, worse of dark and full scale, .noise estimate", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, run, {corner: view for corner, (_, view) in data.items()})
    return figure


def draw_power(plt, run, data):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    corner = "typical" if "typical" in data else next(iter(data))
    values = data[corner][0]
    names = POWER_BLOCKS + ["logic"]
    powers = [values[f"block_{block}_uw"] for block in POWER_BLOCKS] + [values["logic_uw"]]
    colours = ["tab:blue"] * len(POWER_BLOCKS) + ["tab:orange"]
    axes.bar(range(len(names)), powers, 0.6, color=colours)
    for place, power in enumerate(powers):
        axes.text(place, power + 1, f"{power:.1f}", ha="center", fontsize=8)
    axes.set_xticks(range(len(names)), [name.replace("_", " ") for name in names], rotation=30, fontsize=8)
    axes.set_ylabel("average power per column (uW)")
    axes.set_title(f"Power by block, 8 us row, {corner}: {values['avg_uw']:.1f} uW in all (limit 150)", fontsize=9)
    axes.text(0.01, 0.97, f"analog blocks {values['blocks_uw']:.1f} uW on the schematic,\n"
              f"{values['analog_uw']:.1f} uW on the extracted core; logic {values['logic_uw']:.1f} uW",
              transform=axes.transAxes, ha="left", va="top", fontsize=7)
    axes.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, run, {corner: view for corner, (_, view) in data.items()})
    return figure


def draw(run, data, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    drawers = {"transfer": draw_transfer, "wake": draw_wake, "column": draw_column, "noise": draw_noise, "power": draw_power}
    written = []
    for plot, values in data.items():
        figure = drawers[plot](plt, run, values)
        path = out / f"{plot}.png"
        figure.savefig(path, dpi=100, metadata={"Software": None})
        plt.close(figure)
        if path.stat().st_size > SIZE_LIMIT:
            raise ValueError(f"{path}: {path.stat().st_size} bytes, more than {SIZE_LIMIT}")
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default="build/signoff/fatramp", help="folder of a whole signoff run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--only", help=f"plots to draw, with commas between them, of {','.join(PLOTS)}")
    args = parser.parse_args(argv)
    plots = args.only.split(",") if args.only else PLOTS
    if unknown := [plot for plot in plots if plot not in PLOTS]:
        parser.error(f"no plot {', '.join(unknown)}")
    try:
        run = Run(args.run)
        data = collect(run, plots)
        written = draw(run, data, pathlib.Path(args.out))
    except (OSError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"plots: {path} from {run.label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
