#!/usr/bin/env python3
"""Column power over a row and in power-down, from the currents that the power benches measured."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
import row_timing  # noqa: E402

TIMING = row_timing.load()
ROW_CYCLES = TIMING["row_length"]
WINDOW_CYCLES = (TIMING["signal_window_end"] - TIMING["signal_window_start"]
                 + TIMING["reset_window_end"] - TIMING["reset_window_start"])
ACTIVE_CYCLES = TIMING["row_end"]
DOWN_NAMES = ["analog_vdd", "analog_vddh", "logic_vdd", "header_vdd", "clock_vdd"]
ROW_NAMES = ["analog_vdd", "analog_vddh", "signal_s", "reset_s"]
LOGIC_NAMES = ["logic_clock", "logic_count", "logic_window", "logic_stopped", "logic_wake"]
NAMES = ROW_NAMES + LOGIC_NAMES
# supply currents of each block in benches/power_blocks.sp; the line is the pixel's supply, which
# carries the column sink's current, and the sink's own, which carries its replica
BLOCKS = {
    "line": [("line_vddh", "vddh"), ("sink_vddh", "vddh")],
    "shifters": [("shifters_vddh", "vddh"), ("shifters_vdd", "vdd")],
    "amplifier": [("amplifier_vdd", "vdd")],
    "discharge": [("discharge_vdd", "vdd")],
    "bias": [("bias_vdd", "vdd")],
    "comparator": [("comparator_vdd", "vdd")],
    "row_drivers": [("row_vddh", "vddh"), ("row_vdd", "vdd")],
}
BLOCK_NAMES = [name for parts in BLOCKS.values() for name, _ in parts]


def read_phases(path, names=NAMES):
    return measure.printed_values(path, names)


def row_power(values, vdd, vddh):
    """Analog and logic power in W; supply currents and the wake charge come in as ngspice gives
    them, negative when drawn."""
    analog = -(values["analog_vdd"] * vdd + values["analog_vddh"] * vddh)
    counting = (values["signal_s"] + values["reset_s"]) / (measure.NS_PER_LSB * 1e-9)
    if not 0 < counting <= WINDOW_CYCLES:
        raise ValueError(f"{counting:g} counting cycles do not fit the count windows")
    cycles = {"logic_count": counting, "logic_window": WINDOW_CYCLES - counting,
              "logic_clock": ACTIVE_CYCLES - WINDOW_CYCLES, "logic_stopped": ROW_CYCLES - ACTIVE_CYCLES}
    logic = sum(-values[name] * vdd * count for name, count in cycles.items()) / ROW_CYCLES
    # VDDC is charged again at every wake
    logic += -values["logic_wake"] * vdd / (ROW_CYCLES * TIMING["cycle"])
    if analog <= 0 or logic <= 0:
        raise ValueError("a supply delivers no power")
    return analog, logic, counting


def block_power(values, vdd, vddh):
    """Power of each block in W, from its supply currents as ngspice gives them, negative when drawn."""
    supply = {"vdd": vdd, "vddh": vddh}
    power = {block: -sum(values[name] * supply[rail] for name, rail in parts) for block, parts in BLOCKS.items()}
    if returned := [block for block, value in power.items() if value < 0]:
        raise ValueError(f"{', '.join(returned)} delivers power over the row")
    return power


def powerdown_current(values):
    """Current drawn from every supply together, in A."""
    currents = [-values[name] for name in DOWN_NAMES]
    if any(current < 0 for current in currents):
        raise ValueError("a supply takes current back in power-down")
    return sum(currents)


def report(values, vdd, vddh, blocks=None):
    analog, logic, counting = row_power(values, vdd, vddh)
    print(f"counting_cycles = {counting:.1f}")
    print(f"analog_uw = {analog * 1e6:.2f}")
    print(f"logic_uw = {logic * 1e6:.2f}")
    print(f"avg_uw = {(analog + logic) * 1e6:.2f}")
    if blocks is not None:
        power = block_power(blocks, vdd, vddh)
        for block, value in power.items():
            print(f"block_{block}_uw = {value * 1e6:.2f}")
        print(f"blocks_uw = {sum(power.values()) * 1e6:.2f}")


def main():
    """Power-down figures from the currents that benches/powerdown.sp wrote."""
    values = read_phases(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "powerdown_currents.txt", DOWN_NAMES)
    for name in DOWN_NAMES:
        print(f"{name}_ua = {-values[name] * 1e6:.4f}")
    print(f"idd_ua = {powerdown_current(values) * 1e6:.4f}")


if __name__ == "__main__":
    main()
