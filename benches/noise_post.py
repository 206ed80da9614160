#!/usr/bin/env python3
"""Input-referred noise per conversion from the .noise spectra that benches/noise.sp wrote.

Every figure is an estimate from .noise, since ngspice has no periodic noise analysis. Each path is
weighted by the difference that digital CDS takes: the two auto-zero samples, the two discharge
windows and the two comparator decisions. The column line is held on Cs when the sampling switch
opens, so it adds its change from the first auto-zero sample to that hold.

The conversion drains the charge frozen on X when the auto-zero switch opens, not the voltage of X.
That charge is the integral of the switch's current, so the sampling path divides the current's
spectrum by (2 pi f Cs)^2. It holds the switch's own kT/C across Cf and the weight of X's
parasitic capacitance, which the voltage of X misses.

The column sink's gates are held on capacitors from wake to the column hold. Their kT/C is frozen
before the first sample, so it reaches the difference of the two samples only through the change of
the line's response to it between the reset and full-scale levels.
"""
import math
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import row_timing  # noqa: E402

BOLTZMANN = 1.380649e-23
TIMING = row_timing.load()
CYCLE_S = TIMING["cycle"]
# the offset step alone discharges in C_ofs VDD / I_DIS plus the comparator delay
RESET_WINDOW_S = 145 * CYCLE_S
SIGNAL_SAMPLE_S = TIMING["sample_signal"] * CYCLE_S
HOLD_SPACING_S = (TIMING["column_hold"] - TIMING["sample_signal"]) * CYCLE_S
SIGNAL_WINDOW_S = TIMING["signal_window_start"] * CYCLE_S
RESET_SAMPLE_S = TIMING["sample_reset"] * CYCLE_S
RESET_WINDOW_START_S = TIMING["reset_window_start"] * CYCLE_S
WINDOW_SPACING_S = RESET_WINDOW_START_S - SIGNAL_WINDOW_S
SAMPLE_SPACING_S = RESET_SAMPLE_S - SIGNAL_SAMPLE_S
FULL_SCALE_S = 1024 * CYCLE_S
GAIN_FREQUENCY_HZ = 1e5
GAIN_LIMIT = 2.0
# the second sink's current; outside this range it is steered away or not biased, and reads no noise
SINK_RANGE_A = (100e-9, 1e-6)
# a row in steady operation, and the first row after a long power-down
CASES = {"steady": "", "first_row": "_first"}


def values(path):
    """The name = value lines that ngspice printed into a file."""
    found = {}
    for line in Path(path).read_text().splitlines():
        name, _, number = line.partition("=")
        if number.strip():
            found[name.strip()] = float(number)
    return found


def spectrum(path):
    freq, density = measure.read_columns(path, 2)
    return numpy.array(freq), numpy.array(density) ** 2


def transfer(path, pairs):
    """Complex vectors from a wrdata file of complex vectors, each written as frequency, real, imaginary."""
    columns = measure.read_columns(path, 3 * pairs)
    freq = numpy.array(columns[0])
    return freq, [numpy.array(columns[3 * k + 1]) + 1j * numpy.array(columns[3 * k + 2]) for k in range(pairs)]


def charge_referred(freq, psd_current, cs):
    """Spectrum of a current's integral over cs, in V^2/Hz, from the current's spectrum in A^2/Hz."""
    if not cs > 0:
        raise ValueError(f"Cs is {cs}")
    if numpy.any(freq <= 0):
        raise ValueError("a charge spectrum needs frequencies above zero")
    return psd_current / (2 * math.pi * freq * cs) ** 2


def window(freq, length):
    """Fourier transform of a unit window of the given length."""
    omega = 2 * math.pi * freq
    return (1 - numpy.exp(-1j * omega * length)) / (1j * omega)


def difference_weight(freq, spacing_s):
    """|H|^2 of one sample minus another taken spacing_s later."""
    return 4 * numpy.sin(math.pi * freq * spacing_s) ** 2


def cds_weight(freq, signal_s):
    """|H|^2 of the signal window minus the reset window that follows it."""
    difference = window(freq, signal_s) - numpy.exp(-2j * math.pi * freq * WINDOW_SPACING_S) * window(freq, RESET_WINDOW_S)
    return numpy.abs(difference) ** 2


def held_gates(hold, temperature):
    """Input-referred kT/C of the two held sink gates: the part that differs between the samples, and the offset.

    hold holds each capacitance and the line's change per volt on that gate at PD's reset and
    full-scale levels.
    """
    difference, offset = [], []
    for gate in ("gate", "cascode"):
        capacitance = hold[f"hold_{gate}_c"]
        if not capacitance > 0:
            raise ValueError(f"hold capacitance of the {gate} is {capacitance}")
        ktc = math.sqrt(BOLTZMANN * temperature / capacitance)
        reset, full = hold[f"gain_{gate}_reset"], hold[f"gain_{gate}_full"]
        # the sink's transconductance over the follower's: a larger figure means a failed operating point
        if max(abs(reset), abs(full)) > GAIN_LIMIT:
            raise ValueError(f"the line moves {max(abs(reset), abs(full)):g} V per V of the held {gate}, "
                             "not a row's operating point")
        difference.append(ktc * abs(reset - full))
        offset.append(ktc * max(abs(reset), abs(full)))
    return measure.rss(difference), measure.rss(offset)


def temperature_k():
    """Corner temperature in kelvin from SIGNOFF_TEMP, which must be given."""
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise ValueError("SIGNOFF_TEMP is not set")
    return float(text) + 273.15


def worst(results):
    """Key of the case with the largest total, from {key: (total, paths)}."""
    if not results:
        raise ValueError("no cases")
    return max(results, key=lambda name: results[name][0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = temperature_k()
    known = values(folder / "noise_values.txt")
    cs, cf, rtest = known["cs"], known["cf"], known["rtest"]
    if not SINK_RANGE_A[0] < known.get("isink", 0.0) < SINK_RANGE_A[1]:
        raise ValueError(f"the sink copy carries {known.get('isink')} A, not a discharge current, so its noise is not read")

    freq, psd = spectrum(folder / "noise_rppd.txt")
    rppd_ratio = psd[0] / (4 * BOLTZMANN * temperature * rtest)

    # charge frozen on X at each sample and the line from the first sample to the hold, in a steady
    # row and in the first row after a long power-down
    line_paths = {}
    for case, suffix in CASES.items():
        freq, psd = spectrum(folder / f"noise_sampling{suffix}.txt")
        psd = charge_referred(freq, psd, cs)
        sampling = measure.integrate_psd(freq, psd * difference_weight(freq, SAMPLE_SPACING_S), freq[0], freq[-1])
        freq, psd = spectrum(folder / f"noise_column{suffix}.txt")
        column = measure.integrate_psd(freq, psd * difference_weight(freq, HOLD_SPACING_S), freq[0], freq[-1])
        line_paths[case] = (sampling, column)
    hold, hold_offset = held_gates(values(folder / "hold_values.txt"), temperature)

    freq, psd_sink = spectrum(folder / "noise_sink.txt")
    gate_freq, psd_gate = spectrum(folder / "noise_gate.txt")
    transfer_freq, (sink_gain, gate_gain, diode_gain) = transfer(folder / "gate_transfer.txt", 3)
    if not (numpy.array_equal(freq, gate_freq) and numpy.array_equal(freq, transfer_freq)):
        raise ValueError("sink, gate and transfer sweeps differ")
    # Above the filter corner the gate transfer is lost in the gate capacitance, so the
    # reference part is taken with the low-frequency transconductance and never above the total.
    transconductance = abs(sink_gain[0] / gate_gain[0])
    psd_reference = numpy.minimum(psd_gate * transconductance ** 2, psd_sink)
    psd_own = psd_sink - psd_reference
    filter_gain = numpy.abs(gate_gain / diode_gain)
    corner = freq[numpy.argmax(filter_gain < filter_gain[0] / math.sqrt(2))]

    freq, psd_decision = spectrum(folder / "noise_decision.txt")
    transfer_freq, (stage, difference, output) = transfer(folder / "decision_transfer.txt", 3)
    if not numpy.array_equal(freq, transfer_freq):
        raise ValueError("decision sweeps differ")
    comparator_gain = numpy.abs(stage / difference)
    middle = numpy.argmin(numpy.abs(freq - GAIN_FREQUENCY_HZ))
    enbw = measure.integrate_psd(freq, comparator_gain ** 2, freq[0], freq[-1]) ** 2 / comparator_gain[middle] ** 2
    slope_factor = abs(difference[middle] / output[middle])
    weight = difference_weight(freq, WINDOW_SPACING_S)
    decisions = measure.integrate_psd(freq, psd_decision * weight, freq[0], freq[-1]) / comparator_gain[middle] * cf / (cs * slope_factor)

    results = {}
    for name, signal_s in (("dark", RESET_WINDOW_S), ("full_scale", RESET_WINDOW_S + FULL_SCALE_S)):
        weight = cds_weight(freq_sink := gate_freq, signal_s)
        sink = measure.integrate_psd(freq_sink, psd_own * weight, freq_sink[0], freq_sink[-1]) / cs
        reference = measure.integrate_psd(freq_sink, psd_reference * weight, freq_sink[0], freq_sink[-1]) / cs
        for case, (sampling, column) in line_paths.items():
            paths = {"sampling": sampling, "column": column, "hold": hold, "sink": sink, "reference": reference,
                     "decision": decisions}
            results[case, name] = (measure.rss(list(paths.values())), paths)

    worst_case, _ = worst(results)
    total, paths = results[worst(results)]
    for path, value in paths.items():
        print(f"{path}_uv = {value * 1e6:.2f}")
    print(f"hold_offset_uv = {hold_offset * 1e6:.2f}")
    for case in CASES:
        print(f"{case}_uv = {max(results[case, name][0] for name in ('dark', 'full_scale')) * 1e6:.2f}")
    print(f"dark_uv = {results[worst_case, 'dark'][0] * 1e6:.2f}")
    print(f"full_scale_uv = {results[worst_case, 'full_scale'][0] * 1e6:.2f}")
    print(f"comparator_enbw_mhz = {enbw / 1e6:.3f}")
    print(f"filter_corner_hz = {corner:.0f}")
    print(f"rppd_noise_ratio = {rppd_ratio:.3f}")
    print(f"total_uv = {total * 1e6:.2f}")


if __name__ == "__main__":
    main()
