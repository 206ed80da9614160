#!/usr/bin/env python3
"""Delay of the level shifter and of hv inverter switch drivers against size and load, at each corner.

Usage: python3 scripts/driver_delay.py [--out doc/tables/driver_delay.csv]
"""
import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOADS_FF = [10, 25, 50, 100, 200]
DRIVER_WIDTHS_UM = [0.5, 1.0, 2.0, 4.0]
EDGE_S = 150e-12
PERIOD_S = 20e-9


def corners():
    limits = tomllib.loads((ROOT / "signoff/fatramp.limits.toml").read_text())
    for corner in limits["corner"]:
        yield corner["name"], corner["process"], corner["vdd"], corner["temp"], corner["params"]["vddh"]


def pulse(supply):
    return f"pulse(0 {supply} 2n {EDGE_S} {EDGE_S} {PERIOD_S / 2 - EDGE_S} {PERIOD_S})"


def deck(process, vdd, temp, vddh):
    models = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f"* driver delay at {process}, {vdd} V, {vddh} V, {temp} C",
             f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".temp {temp}",
             f".param vdd={vdd} vddh={vddh}",
             f".include {ROOT / 'cells/level_shifter.spice'}",
             "vdd vdd 0 {vdd}",
             "vddh vddh 0 {vddh}",
             f"vlogic logic_src 0 {pulse(vdd)}",
             f"vhigh high_src 0 {pulse(vddh)}"]
    measures = []

    # level shifter cell, from the 1.2 V input through 1 kohm
    for load in LOADS_FF:
        name = f"ls{load}"
        lines += [f"r{name} logic_src in_{name} 1k",
                  f"x{name} in_{name} out_{name} outb_{name} vdd vddh 0 level_shifter",
                  f"c{name}a out_{name} 0 {load}f",
                  f"c{name}b outb_{name} 0 {load}f"]
        measures.append((("level_shifter", "", "", load), name, f"in_{name}", "vdd", f"out_{name}"))

    # hv inverter driver, pmos twice the nmos, from a 3.3 V edge through 1 kohm
    for width in DRIVER_WIDTHS_UM:
        for load in LOADS_FF:
            name = f"inv{int(width * 10)}_{load}"
            lines += [f"r{name} high_src in_{name} 1k",
                      f"x{name}n out_{name} in_{name} 0 0 sg13_hv_nmos w={width}u l=0.45u",
                      f"x{name}p out_{name} in_{name} vddh vddh sg13_hv_pmos w={2 * width}u l=0.4u",
                      f"c{name} out_{name} 0 {load}f"]
            measures.append((("hv_inverter", width, 2 * width, load), name, f"in_{name}", "vddh", f"out_{name}"))

    lines.append(f".tran 5p {PERIOD_S + 2e-9}")
    for _, name, node_in, supply_in, node_out in measures:
        inverting = name.startswith("inv")
        out_rise, out_fall = ("fall=1", "rise=1") if inverting else ("rise=1", "fall=1")
        lines.append(f".meas tran {name}_r trig v({node_in}) val='{supply_in}/2' rise=1 "
                     f"targ v({node_out}) val='vddh/2' {out_rise}")
        lines.append(f".meas tran {name}_f trig v({node_in}) val='{supply_in}/2' fall=1 "
                     f"targ v({node_out}) val='vddh/2' {out_fall}")
    lines += [".control", "set num_threads=1", "run", ".endc", ".end"]
    return "\n".join(lines) + "\n", measures


def simulate(text, folder):
    (folder / "delay.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env={**os.environ, "PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder)})
    if done.returncode != 0:
        sys.exit(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    values = {}
    for line in done.stdout.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s+targ", line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="doc/tables/driver_delay.csv")
    args = parser.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    rows = []
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
        for name, process, vdd, temp, vddh in corners():
            text, measures = deck(process, vdd, temp, vddh)
            values = simulate(text, folder)
            for (circuit, wn, wp, load), key, *_ in measures:
                try:
                    rise, fall = values[f"{key}_r"], values[f"{key}_f"]
                except KeyError:
                    sys.exit(f"a delay measure failed for {key} at {name}")
                if not (0 < rise < PERIOD_S / 2 and 0 < fall < PERIOD_S / 2):
                    sys.exit(f"delay of {key} at {name} out of range: {rise:g}, {fall:g} s")
                rows.append([name, circuit, wn, wp, load, f"{rise * 1e9:.3f}", f"{fall * 1e9:.3f}"])
    with open(out, "w", newline="") as handle:
        handle.write("# generated by scripts/driver_delay.py (output rising and falling, input edge 150 ps through 1 kohm)\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "circuit", "wn_um", "wp_um", "load_ff", "delay_rise_ns", "delay_fall_ns"])
        writer.writerows(rows)
    print(f"{out}: {len(rows)} rows")


if __name__ == "__main__":
    main()
