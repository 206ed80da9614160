"""The row's phase table, read from the .param lines of benches/row_timing.inc."""

import re
from pathlib import Path

SOURCE = Path(__file__).resolve().parent.parent / "benches" / "row_timing.inc"
NAMES = (
    "sample_signal", "offset_signal", "pixel_reset_start", "pixel_reset_end", "load",
    "signal_window_start", "column_hold", "signal_window_end", "sample_reset", "offset_reset",
    "reset_window_start", "reset_window_end", "row_end", "row_length",
    "clear_wake_end", "clear_pixel_start", "clear_pixel_end", "clear_reset_start", "clear_reset_end",
)
SUFFIX = {"n": 1e-9, "p": 1e-12, "u": 1e-6}


def _number(text, where):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([npu]?)", text)
    if not match:
        raise ValueError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def load(path=SOURCE):
    """Cycle numbers by name, and 'cycle' in seconds; every name must be given once."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() != ".param":
            raise ValueError(f"{path}:{number}: not a .param line")
        for word in words[1:]:
            name, equals, text = word.partition("=")
            if not equals or not name:
                raise ValueError(f"{path}:{number}: {word!r} is not name=value")
            if name in values:
                raise ValueError(f"{path}:{number}: {name} is given twice")
            values[name] = _number(text, f"{path}:{number}")
    missing = [name for name in ("cycle",) + NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: {', '.join(missing)} not given")
    extra = sorted(set(values) - set(NAMES) - {"cycle"})
    if extra:
        raise ValueError(f"{path}: unknown {', '.join(extra)}")
    for name in NAMES:
        if values[name] != int(values[name]):
            raise ValueError(f"{path}: {name} is not a whole cycle")
        values[name] = int(values[name])
    order = [values[name] for name in NAMES[:13]]
    if order != sorted(order) or len(set(order)) != len(order):
        raise ValueError(f"{path}: the phases are out of order")
    return values


def defines(values):
    """Verilog defines for the logic bench, one per cycle number."""
    return [f"-DROW_{name.upper()}={values[name]}" for name in NAMES]
