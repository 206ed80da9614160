"""Measurements behind the bench figures.

Every function refuses input it cannot judge (too short, unequal lengths, not finite, wrong sign)
with a ValueError, so a broken run never turns into a figure.
"""

import math
import re
import subprocess
from pathlib import Path

LSB_V = 0.8 / 1024
FULL_SCALE_CODES = 1024
NS_PER_LSB = 4.0


def _numbers(values, name, least=1):
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a list of numbers ({error})") from None
    if len(numbers) < least:
        raise ValueError(f"{name}: {len(numbers)} values, at least {least} needed")
    if not all(math.isfinite(value) for value in numbers):
        raise ValueError(f"{name}: a value is not finite")
    return numbers


def _pairs(first, second, names, least):
    first, second = _numbers(first, names[0], least), _numbers(second, names[1], least)
    if len(first) != len(second):
        raise ValueError(f"{names[0]} has {len(first)} values and {names[1]} {len(second)}")
    return first, second


def endpoint_inl_lsb(levels_v, times_s, lsb_v=LSB_V):
    """Largest deviation of the time output from the line through its end points, in LSB."""
    levels, times = _pairs(levels_v, times_s, ("levels", "times"), 3)
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise ValueError("levels must rise")
    slope = (times[-1] - times[0]) / (levels[-1] - levels[0])
    if slope <= 0:
        raise ValueError("the time output does not rise with the input")
    step = slope * lsb_v
    return max(abs(t - times[0] - slope * (v - levels[0])) / step for v, t in zip(levels, times))


def integrate_psd(freq_hz, psd_v2_per_hz, f_lo, f_hi):
    """RMS of a one-sided noise density between f_lo and f_hi, trapezoids on the given points."""
    freq, psd = _pairs(freq_hz, psd_v2_per_hz, ("frequencies", "densities"), 2)
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise ValueError("frequencies must rise")
    if any(value < 0 for value in psd):
        raise ValueError("a noise density is negative")
    if not freq[0] <= f_lo < f_hi <= freq[-1]:
        raise ValueError(f"band {f_lo:g} to {f_hi:g} Hz is not inside the data ({freq[0]:g} to {freq[-1]:g} Hz)")

    def at(f):
        for (fa, pa), (fb, pb) in zip(zip(freq, psd), zip(freq[1:], psd[1:])):
            if fa <= f <= fb:
                return pa + (pb - pa) * (f - fa) / (fb - fa)
        raise ValueError(f"{f:g} Hz outside the data")

    points = [(f_lo, at(f_lo))] + [(f, p) for f, p in zip(freq, psd) if f_lo < f < f_hi] + [(f_hi, at(f_hi))]
    power = sum((fb - fa) * (pa + pb) / 2 for (fa, pa), (fb, pb) in zip(points, points[1:]))
    return math.sqrt(power)


def rss(values):
    """Root sum of squares of independent contributions."""
    return math.sqrt(sum(value * value for value in _numbers(values, "contributions")))


def ideal_code(step_v, lsb_v=LSB_V):
    """Code that a column step should give, from the measured step at the Cs bottom plate."""
    return _numbers([step_v], "step")[0] / lsb_v


def code_error_pct(code, ideal):
    """|code - ideal| as a share of full scale."""
    code, ideal = _numbers([code, ideal], "code and ideal", 2)
    return abs(code - ideal) / FULL_SCALE_CODES * 100


def worst_error_pct(codes, ideals):
    """Worst code error of several conversions, in % of full scale."""
    codes, ideals = _pairs(codes, ideals, ("codes", "ideals"), 1)
    return max(code_error_pct(code, ideal) for code, ideal in zip(codes, ideals))


def in_order(codes, valid):
    """1 when every conversion is valid and the codes rise in the order read (dark, mid, full well)."""
    codes, valid = _pairs(codes, valid, ("codes", "valid flags"), 2)
    if any(flag not in (0.0, 1.0) for flag in valid):
        raise ValueError("a valid flag is neither 0 nor 1")
    return int(all(valid) and all(b > a for a, b in zip(codes, codes[1:])))


def wake_time_ns(delays_ns, errors_lsb, limit_lsb):
    """Shortest delay from which every longer delay of the sweep converts within the limit."""
    delays, errors = _pairs(delays_ns, errors_lsb, ("delays", "errors"), 2)
    order = sorted(range(len(delays)), key=delays.__getitem__)
    if len({delays[index] for index in order}) != len(delays):
        raise ValueError("a delay is given twice")
    settled = None
    for index in reversed(order):
        if abs(errors[index]) > limit_lsb:
            break
        settled = delays[index]
    if settled is None:
        raise ValueError(f"even the longest delay, {delays[order[-1]]:g} ns, is off by more than {limit_lsb:g} LSB")
    return settled


def read_columns(path, count):
    """Rows of numbers from an ngspice wrdata file (x y pairs), as a list of columns."""
    rows = []
    with open(path) as data:
        for number, line in enumerate(data, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != count:
                raise ValueError(f"{path}:{number}: {len(words)} columns, {count} expected")
            rows.append(_numbers(words, f"{path}:{number}"))
    if not rows:
        raise ValueError(f"{path}: no data")
    return [list(column) for column in zip(*rows)]


def crossings(times, values, threshold, rising=True):
    """Times at which a waveform crosses the threshold in one direction, interpolated."""
    times, values = _pairs(times, values, ("times", "values"), 2)
    found = []
    for (ta, va), (tb, vb) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (va < threshold <= vb) if rising else (va > threshold >= vb):
            found.append(ta + (threshold - va) * (tb - ta) / (vb - va))
    return found


def sample(times, values, at):
    """Waveform value at one time, interpolated."""
    times, values = _pairs(times, values, ("times", "values"), 2)
    if not times[0] <= at <= times[-1]:
        raise ValueError(f"{at:g} s is outside the waveform ({times[0]:g} to {times[-1]:g} s)")
    for (ta, va), (tb, vb) in zip(zip(times, values), zip(times[1:], values[1:])):
        if ta <= at <= tb:
            return va if tb == ta else va + (vb - va) * (at - ta) / (tb - ta)


def decode(bits_msb_first, vdd):
    """Unsigned code from bit voltages, refusing any bit that is not within 20 % of a rail."""
    bits = _numbers(bits_msb_first, "bits")
    code = 0
    for volts in bits:
        if volts >= 0.8 * vdd:
            code = 2 * code + 1
        elif volts <= 0.2 * vdd:
            code = 2 * code
        else:
            raise ValueError(f"bit at {volts:g} V is neither 0 nor 1 at {vdd:g} V")
    return code


NGSPICE_ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small")


def printed_values(path, names):
    """The name = value lines that an ngspice print wrote, refusing a file without one of the names."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            values[words[0]] = float(words[2])
    if missing := [name for name in names if name not in values]:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return values


def run_deck(place, text):
    """Writes run.sp into its own folder and runs ngspice there; a failed run raises."""
    place = Path(place)
    place.mkdir(exist_ok=True)
    (place / "run.sp").write_text(text)
    with open(place / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    if status or NGSPICE_ERROR.search((place / "run.log").read_text()):
        raise RuntimeError(f"ngspice failed; see {place / 'run.log'}")
    return place
