#!/usr/bin/env python3
"""Real-number model of the column against the transistors: 17 levels, signal minus reset, at one corner."""

import math
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import row_timing  # noqa: E402

FULL_SCALE = 0.8
LEVELS = [round(0.05 * k, 6) for k in range(17)]
SWEEP = [k * FULL_SCALE / 1024 for k in range(1024)]
SECONDS_PER_CODE = 4e-9
RESET_LEVEL = 1.9
ROW_START = 100e-9
# the last reset crossing comes near cycle 1800 (fast_hot), and 7.4 us is cycle 1825
STOP = "7.4u"
PROCESSES = int(os.environ.get("MODEL_PROCESSES", "3"))
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|failed!")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


class BenchError(Exception):
    pass


def spice_number(text):
    """A SPICE value with an optional scale suffix (1.5p, 9.07u, 3.75e-14)."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumk]?)", text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    scale = 1e6 if match.group(2) == "meg" else SUFFIX[match.group(2)]
    return float(match.group(1)) * scale


def node(name):
    """Net name of the core's summing-node capacitors, the same in the schematic and the extraction."""
    name = name.lower()
    for prefix in ("xamp_", "xamp."):
        if name.startswith(prefix):
            name = name[len(prefix):]
    return name


def capacitors(netlist):
    """Capacitors of the core and amplifier subcircuits as (net, net, units, farads), units for cap_cmim."""
    found = []
    sizes = set()
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() in ("core", "amplifier")
            continue
        if head == ".ends":
            inside = False
        if not inside or len(words) < 4:
            continue
        if words[3].lower() == "cap_cmim":
            size = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if "w" not in size or "l" not in size:
                raise BenchError(f"capacitor without w and l: {line.strip()}")
            size = (spice_number(size["w"]), spice_number(size["l"]))
            found.append((node(words[1]), node(words[2]), size, 0.0))
        elif head.startswith("c"):
            found.append((node(words[1]), node(words[2]), None, spice_number(words[3])))
    return found


def capacitance(found, unit, first, second=None):
    """Capacitance between two nets, or from one net to every other net, with units of the given size."""
    total = 0.0
    for a, b, size, value in found:
        if a == b or first not in (a, b) or (second is not None and second not in (a, b)):
            continue
        if size is not None and size != unit[0]:
            raise BenchError(f"a capacitor on {first} is not a {unit[0][0] * 1e6:g} um unit")
        total += unit[1] if size is not None else value
    return total


def unit_size(found):
    """The one cap_cmim size of Cs, Cf and C_ofs; the netlist must hold units of each."""
    sizes = set()
    for pair in (("x", "csb"), ("x", "y"), ("x", "ofsq")):
        units = [size for a, b, size, _ in found if {a, b} == set(pair) and size is not None]
        if not units:
            raise BenchError(f"netlist: no cap_cmim units between {pair[0]} and {pair[1]}")
        sizes.update(units)
    if len(sizes) != 1:
        raise BenchError(f"netlist: Cs, Cf and C_ofs use {len(sizes)} unit sizes, one expected")
    return sizes.pop()


def read_fields(text, tag, count):
    """The numbers on the one line that starts with tag; a missing, repeated or short line fails."""
    lines = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == [tag]]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines of {tag}, one expected")
    if len(lines[0]) != count:
        raise BenchError(f"{tag}: {len(lines[0])} values, {count} expected")
    try:
        values = [float(word) for word in lines[0]]
    except ValueError:
        raise BenchError(f"{tag}: {' '.join(lines[0])} is not a list of numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{tag}: a value is not finite")
    return values


def transfer_rows(text, name):
    """Two columns of numbers, as ngspice's wrdata writes one vector; a garbled or short file fails."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            first, second = float(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise BenchError(f"{name}: garbled line {line.strip()!r}") from None
        if len(words) != 2 or not (math.isfinite(first) and math.isfinite(second)):
            raise BenchError(f"{name}: garbled line {line.strip()!r}")
        rows.append((first, second))
    if len(rows) < 10:
        raise BenchError(f"{name}: {len(rows)} points")
    return rows


def transfer(text):
    """Rows of (X, Y) from the open-loop sweep that benches/model_dc.sp writes, X rising and Y falling."""
    rows = transfer_rows(text, "gain sweep")
    if any(b[0] <= a[0] or b[1] > a[1] for a, b in zip(rows, rows[1:])):
        raise BenchError("gain sweep: X must rise and Y fall")
    return rows


def secant_gain(rows, top, swing):
    """-dY/dX between Y = top and Y = top - swing, by linear interpolation of the sweep."""
    def x_at(level):
        for (xa, ya), (xb, yb) in zip(rows, rows[1:]):
            if yb <= level <= ya:
                return xa + (xb - xa) * (ya - level) / (ya - yb)
        raise BenchError(f"gain sweep: Y never reaches {level:.4f} V")
    if swing <= 0:
        raise BenchError("gain sweep: no swing")
    return swing / (x_at(top - swing) - x_at(top))


def mean_current(text, start, stop):
    """Mean of the current that benches/model_sink.sp draws from X between two times, trapezoids on its points."""
    rows = transfer_rows(text, "sink current")
    if any(b[0] < a[0] for a, b in zip(rows, rows[1:])):
        raise BenchError("sink current: time must rise")
    if not rows[0][0] <= start < stop <= rows[-1][0]:
        raise BenchError(f"sink current: {start:g} to {stop:g} s is not inside the run")

    def at(time):
        for (ta, ia), (tb, ib) in zip(rows, rows[1:]):
            if ta <= time <= tb and tb > ta:
                return ia + (ib - ia) * (time - ta) / (tb - ta)

    points = [(start, at(start))] + [row for row in rows if start < row[0] < stop] + [(stop, at(stop))]
    charge = sum((tb - ta) * (ia + ib) / 2 for (ta, ia), (tb, ib) in zip(points, points[1:]))
    return -charge / (stop - start)


def block_parameters(dc, curve, row, sink, found, size, vdd, t_hold, t_end):
    """Model parameters from the block runs: benches/model_dc.sp and its gain sweep, model_row.sp, model_sink.sp.

    t_hold is the time at which the sampling switch opens in the row run, t_end the end of the signal window.
    """
    (v_az,) = read_fields(dc, "dc_az", 1)
    (trip,) = read_fields(dc, "dc_trip", 1)
    csb_az1, csb_hold = read_fields(row, "block_levels", 2)
    t_dis1, t_cross1, t_cmp1, t_dis2, t_cross2, t_cmp2, slope = read_fields(row, "block_crossings", 7)
    (unit,) = read_fields(row, "block_unit", 1)
    if not 0 < v_az < vdd:
        raise BenchError(f"auto-zero level {v_az} V outside the supply")
    if not 50e-15 < unit < 500e-15:
        raise BenchError(f"capacitor unit {unit} F is not plausible")
    if trip <= 0 or min(csb_az1, csb_hold) <= 0:
        raise BenchError("a block measure failed")
    if not 0 < t_dis1 < t_hold < t_cross1 < t_cmp1 < t_dis2 < t_cross2 < t_cmp2 or slope <= 0:
        raise BenchError("a block conversion did not cross after the sampling switch opened")

    # the dark row's residue covers the discharge up to its crossing, so the current that sets the gain
    # is the mean over the rest of the signal window
    i_dis = mean_current(sink, t_cmp1, t_end)
    if not 50e-9 < i_dis < 2e-6:
        raise BenchError(f"discharge current {i_dis} A is not plausible")
    v_os = trip - v_az

    extracted = (size, unit)
    c = {
        "CS": capacitance(found, extracted, "x", "csb"),
        "CF": capacitance(found, extracted, "x", "y"),
        "C_OFS": capacitance(found, extracted, "x", "ofsq"),
        "C_X": capacitance(found, extracted, "x"),
        "C_CSB": capacitance(found, extracted, "csb"),
        "C_YC": capacitance(found, extracted, "csb", "y"),
        "C_OC": capacitance(found, extracted, "csb", "ofsq"),
    }
    # the amplifier's gain over the swing of a full-scale signal conversion
    gain = secant_gain(transfer(curve), v_az, (c["CS"] * FULL_SCALE + c["C_OFS"] * vdd) / c["CF"])
    loop = c["CF"] + (c["C_X"] - c["CF"]) / gain
    hold = 1 + c["CS"] * (c["C_YC"] - c["CS"] / gain) / (c["C_CSB"] * loop)
    threshold = -loop * v_os * gain / (gain + 1)
    t_d = t_cmp2 - t_cross2 - v_os / slope

    # each residue is the charge that the model must carry from its release to meet the block's crossing
    before = t_hold - t_dis1
    q_az1 = (threshold + i_dis * (t_cmp1 - t_dis1 - t_d - before) / hold + i_dis * before
             - c["C_OFS"] * vdd - c["CS"] * (csb_hold - csb_az1))
    q_az2 = threshold + (i_dis * (t_cmp2 - t_dis2 - t_d) - (c["C_OFS"] + c["CS"] * c["C_OC"] / c["C_CSB"]) * vdd) / hold
    return dict(c, VDD=vdd, A=gain, I_DIS=i_dis, T_D=t_d, V_OS=v_os, Q_AZ1=q_az1, Q_AZ2=q_az2, V_AZ=v_az)


def conversion_deck(header, netlist, level, timing):
    """One row of the core at one level, as benches/linearity.sp converts it, with COL at both samples."""
    rig = "\n".join(line for line in (ROOT / "benches" / "core_rig.sp").read_text().splitlines()
                    if not line.lower().startswith(".include $root/cells/"))
    signal_sample = ROW_START + timing["sample_signal"] * timing["cycle"]
    reset_sample = ROW_START + (timing["column_hold"] - 1) * timing["cycle"]
    return f"""* model bench, transistor conversion at {level} V
.include {header}
.include {netlist}
.param vin={level} vrst={RESET_LEVEL} t0={ROW_START * 1e9:g}n
{rig.replace("$ROOT", str(ROOT))}
.option method=gear
.option klu reltol=1e-3

.control
set num_threads=1
save v(dis) v(cmp) v(vdd) v(col)
tran 4n {STOP}
let vhalf = v(vdd)[0] / 2
let tdis1 = -1
let tdis2 = -1
let tsig = -1
let trst = -1
let low1 = 2
let low2 = 2
let col_sig = -1
let col_rst = -1
meas tran col_sig find v(col) at={signal_sample:.6e}
meas tran col_rst find v(col) at={reset_sample:.6e}
meas tran tdis1 when v(dis)=$&vhalf rise=1
meas tran tdis2 when v(dis)=$&vhalf rise=2
let after1 = tdis1 + 10n
let after2 = tdis2 + 10n
meas tran low1 find v(cmp) at=$&after1
meas tran low2 find v(cmp) at=$&after2
meas tran tsig trig v(dis) val=$&vhalf rise=1 targ v(cmp) val=$&vhalf rise=1 td=$&after1
meas tran trst trig v(dis) val=$&vhalf rise=2 targ v(cmp) val=$&vhalf rise=1 td=$&after2
let fraction1 = low1 / vhalf
let fraction2 = low2 / vhalf
echo conversion $&tsig $&trst $&fraction1 $&fraction2 $&col_sig $&col_rst
shell python3 {ROOT}/scripts/bench_cpu.py
.endc
.end
"""


def conversion(text):
    """Signal and reset times and the two COL levels; CMP must be low as each window opens, and each must cross."""
    t_sig, t_rst, low_sig, low_rst, col_sig, col_rst = read_fields(text, "conversion", 6)
    if not (-0.5 < low_sig < 0.5 and -0.5 < low_rst < 0.5):
        raise BenchError("CMP was not low at the start of a window")
    if t_sig <= 0 or t_rst <= 0:
        raise BenchError("a conversion did not cross")
    if col_sig <= 0 or col_rst <= 0:
        raise BenchError("a COL level was not measured")
    return t_sig, t_rst, col_sig, col_rst


def model_times(text, count):
    """Conversion times from benches/model_top.sv, one line per level in order."""
    rows = [line.split() for line in text.splitlines() if line.startswith("level ")]
    if len(rows) != count:
        raise BenchError(f"model: {len(rows)} levels printed, {count} expected")
    times = []
    for index, row in enumerate(rows):
        try:
            number, t_sig, t_rst = int(row[1]), float(row[2]), float(row[3])
        except (IndexError, ValueError):
            raise BenchError(f"model: garbled line {' '.join(row)}") from None
        if len(row) != 4 or number != index:
            raise BenchError(f"model: line {' '.join(row)} is not level {index}")
        if not (math.isfinite(t_sig) and math.isfinite(t_rst)) or t_sig <= 0 or t_rst <= 0:
            raise BenchError(f"model: level {index} did not cross")
        times.append((t_sig, t_rst))
    return times


def code(t_sig, t_rst):
    """Signal count up, reset count down, at 4 ns per count and without the counter's rounding."""
    return (t_sig - t_rst) / SECONDS_PER_CODE


def worst_difference(first, second):
    """Largest |first - second| over paired codes."""
    if len(first) != len(second) or not first:
        raise BenchError(f"{len(first)} and {len(second)} codes cannot be paired")
    return max(abs(a - b) for a, b in zip(first, second))


def dnl_lsb(codes):
    """Worst step of a code sweep at equal input steps, against the mean step."""
    if len(codes) < 3:
        raise BenchError("too few codes for a DNL")
    steps = [b - a for a, b in zip(codes, codes[1:])]
    mean = (codes[-1] - codes[0]) / len(steps)
    if mean <= 0:
        raise BenchError("the codes do not rise with the input")
    return max(abs(step / mean - 1) for step in steps)


def run(command, place, log_name):
    """A tool run whose output goes to a log; a non-zero exit or an error line fails."""
    with open(place / log_name, "w") as log:
        status = subprocess.run(command, cwd=place, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    text = (place / log_name).read_text()
    if status or ERROR.search(text):
        raise BenchError(f"{command[0]} failed; see {place / log_name}")
    return text


def ngspice(place, deck):
    place.mkdir(exist_ok=True)
    (place / "run.sp").write_text(deck)
    return run(["ngspice", "-b", "run.sp"], place, "run.log")


def run_model(folder, parameters, timing, levels):
    """Compile the model bench with the corner's parameters and run it on (signal, reset) COL levels."""
    values = dict(parameters, LEVELS=len(levels), CYCLE=timing["cycle"] * 1e9, START=ROW_START * 1e9)
    values.update({name.upper(): timing[name] for name in row_timing.NAMES
                   if name not in ("pixel_reset_end", "row_length", "load")})
    (folder / "levels.txt").write_text("".join(f"{signal:.9e} {reset:.9e}\n" for signal, reset in levels))
    command = ["iverilog", "-g2012", "-Wall", "-o", "model.vvp", "-s", "model_top"]
    command += [f"-Pmodel_top.{name}={value!r}" for name, value in values.items()]
    command += [str(ROOT / "rtl/fatramp_column_model.sv"), str(ROOT / "benches/model_top.sv")]
    run(command, folder, "iverilog.log")
    return model_times(run(["vvp", "-n", "model.vvp", "+levels=levels.txt"], folder, "vvp.log"), len(levels))


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            sys.exit(f"model: {name} is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        timing = row_timing.load()
        found = capacitors(pathlib.Path(netlist).read_text())
        size = unit_size(found)

        def deck(name, extra=""):
            body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
            return (f"* model bench, {name}\n.include {header}\n.include {netlist}\n"
                    f".param unit_w={size[0]:g} unit_l={size[1]:g}{extra}\n{body}")

        def dc_and_sink():
            """The sink's run steps X and Y between the levels that the DC run finds."""
            dc = ngspice(folder / "model_dc", deck("model_dc"))
            (v_az,), (x_off,) = read_fields(dc, "dc_az", 1), read_fields(dc, "dc_off", 1)
            ngspice(folder / "model_sink", deck("model_sink", f" vaz={v_az!r} x_off={x_off!r}"))
            return dc, (folder / "model_sink" / "sink.txt").read_text()

        # block runs and transistor conversions side by side
        with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
            first = pool.submit(dc_and_sink)
            second = pool.submit(ngspice, folder / "model_row", deck("model_row"))
            runs = [pool.submit(ngspice, folder / f"level{index:02d}", conversion_deck(header, netlist, level, timing))
                    for index, level in enumerate(LEVELS)]
            (dc, sink), row = first.result(), second.result()
            transistor = [conversion(job.result()) for job in runs]

        t_hold = ROW_START + timing["column_hold"] * timing["cycle"]
        t_end = ROW_START + (timing["signal_window_end"] - 10) * timing["cycle"]
        curve = (folder / "model_dc" / "gain.txt").read_text()
        parameters = block_parameters(dc, curve, row, sink, found, size, vdd, t_hold, t_end)
        levels = [(col_sig, col_rst) for _, _, col_sig, col_rst in transistor]
        levels += [(RESET_LEVEL - level, RESET_LEVEL) for level in SWEEP]
        model = run_model(folder, parameters, timing, levels)
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")

    transistor_codes = [code(t_sig, t_rst) for t_sig, t_rst, _, _ in transistor]
    model_codes = [code(*times) for times in model[:len(LEVELS)]]
    sweep_codes = [code(*times) for times in model[len(LEVELS):]]
    with open(folder / "model_levels.txt", "w") as table:
        table.write("level_v col_signal_v col_reset_v transistor_code model_code transistor_reset_ns model_reset_ns\n")
        for level, ours, theirs, measured, modelled in zip(LEVELS, transistor_codes, model_codes, transistor, model):
            table.write(f"{level:.3f} {measured[2]:.6f} {measured[3]:.6f} {ours:.3f} {theirs:.3f} "
                        f"{measured[1] * 1e9:.2f} {modelled[1] * 1e9:.2f}\n")
    with open(folder / "model_parameters.txt", "w") as table:
        table.writelines(f"{name} {value:.6e}\n" for name, value in parameters.items())

    print(f"i_dis_na = {parameters['I_DIS'] * 1e9:.3f}")
    print(f"cs_ff = {parameters['CS'] * 1e15:.2f}")
    print(f"t_d_ns = {parameters['T_D'] * 1e9:.2f}")
    print(f"error_lsb = {worst_difference(model_codes, transistor_codes):.3f}")
    print(f"dnl_lsb = {dnl_lsb(sweep_codes):.4f}")


if __name__ == "__main__":
    main()
