import importlib.util
import pathlib
import shutil

import pytest

CASES = pathlib.Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("model", pathlib.Path(__file__).parents[1] / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

UNIT = 124.85e-15
T_HOLD = 1.3e-6
T_END = 3.9e-6


def case(name):
    return (CASES / name).read_text()


def test_code_counts_signal_up_and_reset_down():
    assert model.code(2.0e-6, 0.5e-6) == pytest.approx(375.0)
    assert model.code(0.5e-6, 2.0e-6) == pytest.approx(-375.0)


def test_worst_difference_either_order_and_sign():
    assert model.worst_difference([0, 5, 2], [0.5, 2, 2]) == pytest.approx(3)
    assert model.worst_difference([0.5, 2, 2], [0, 5, 2]) == pytest.approx(3)
    assert model.worst_difference([4, 0, 0], [0, 0, 1]) == pytest.approx(4)
    assert model.worst_difference([0, 0, 1], [0, 0, 4]) == pytest.approx(3)
    with pytest.raises(model.BenchError):
        model.worst_difference([1, 2], [1, 2, 3])
    with pytest.raises(model.BenchError):
        model.worst_difference([], [])


def test_dnl_of_one_wide_and_one_narrow_step():
    codes = [0, 1, 2, 3, 4.5, 5, 6, 7, 8]
    assert model.dnl_lsb(codes) == pytest.approx(0.5)
    assert model.dnl_lsb([2 * code for code in codes]) == pytest.approx(0.5)
    assert model.dnl_lsb([0, 1, 2, 3, 3.5, 5, 6, 7, 8]) == pytest.approx(0.5)
    assert model.dnl_lsb([2.0 * k for k in range(20)]) == pytest.approx(0)
    with pytest.raises(model.BenchError):
        model.dnl_lsb([8, 7, 6, 5])
    with pytest.raises(model.BenchError):
        model.dnl_lsb([1, 2])


def test_conversion_line():
    assert model.conversion(case("model_conversion.log")) == pytest.approx((2.75312e-6, 6.71668e-7, 1.44263, 1.84245))


@pytest.mark.parametrize("name", ["model_conversion_missed.log", "model_conversion_cmp_high.log",
                                  "model_conversion_short.log"])
def test_conversion_refused(name):
    with pytest.raises(model.BenchError):
        model.conversion(case(name))


def test_conversion_line_missing_or_repeated():
    text = case("model_conversion.log")
    line = next(line for line in text.splitlines() if line.startswith("conversion "))
    with pytest.raises(model.BenchError):
        model.conversion(text.replace(line, ""))
    with pytest.raises(model.BenchError):
        model.conversion(text + line + "\n")


def test_model_times():
    times = model.model_times(case("model_vvp.log"), 3)
    assert times[1] == pytest.approx((9.13e-7, 6.72e-7))
    assert model.code(*times[2]) - model.code(*times[0]) == pytest.approx(131.45)


@pytest.mark.parametrize("name", ["model_vvp_missed.log", "model_vvp_garbled.log"])
def test_model_times_refused(name):
    with pytest.raises(model.BenchError):
        model.model_times(case(name), 3)


def test_model_times_short():
    with pytest.raises(model.BenchError):
        model.model_times(case("model_vvp.log"), 4)
    with pytest.raises(model.BenchError):
        model.model_times("", 3)


def test_capacitors_of_the_core():
    found = model.capacitors(case("model_core.spice"))
    size = model.unit_size(found)
    assert size == pytest.approx((9.07e-6, 9.07e-6))
    unit = (size, UNIT)
    assert model.capacitance(found, unit, "x", "csb") == pytest.approx(2 * UNIT + 2e-15)
    assert model.capacitance(found, unit, "x", "y") == pytest.approx(4 * UNIT)
    assert model.capacitance(found, unit, "x", "ofsq") == pytest.approx(UNIT)
    assert model.capacitance(found, unit, "x") == pytest.approx(7 * UNIT + 2e-15 + 1e-13)
    assert model.capacitance(found, unit, "csb") == pytest.approx(2 * UNIT + 97e-15)
    assert model.capacitance(found, unit, "csb", "y") == pytest.approx(70e-15)


def test_capacitors_missing_from_the_netlist():
    text = case("model_core.spice").replace("X6 x xamp_ofsq", "X6 x xamp_ofsn")
    with pytest.raises(model.BenchError):
        model.unit_size(model.capacitors(text))
    with pytest.raises(model.BenchError):
        model.capacitors("Cw0 x y 1q\n.subckt core A B\nCw1 x y 1zz\n.ends\n")


def test_secant_gain():
    rows = model.transfer(case("model_gain.txt"))
    assert model.secant_gain(rows, 0.8383, 0.44) == pytest.approx(44.0, rel=1e-6)
    with pytest.raises(model.BenchError):
        model.secant_gain(rows, 0.8383, 2.0)
    with pytest.raises(model.BenchError):
        model.transfer(case("model_gain_garbled.txt"))
    with pytest.raises(model.BenchError):
        model.transfer("\n".join(reversed(case("model_gain.txt").splitlines())))


def test_mean_current_over_a_step():
    rows = case("model_sink.txt")
    assert model.mean_current(rows, 1e-6, 3e-6) == pytest.approx(290e-9, rel=1e-3)
    assert model.mean_current(rows, 1e-6, 2e-6) == pytest.approx(280e-9, rel=1e-3)
    assert model.mean_current(rows, 1.5e-6, 3.5e-6) == pytest.approx(295e-9, rel=1e-3)
    assert model.mean_current(rows, 2.5e-6, 3.5e-6) == pytest.approx(300e-9, rel=1e-9)
    with pytest.raises(model.BenchError):
        model.mean_current(rows, 3e-6, 5e-6)
    with pytest.raises(model.BenchError):
        model.mean_current(case("model_sink_garbled.txt"), 1e-6, 3e-6)
    with pytest.raises(model.BenchError):
        model.mean_current("", 1e-6, 3e-6)


def parameters(row="model_row.log"):
    found = model.capacitors(case("model_core.spice"))
    return model.block_parameters(case("model_dc.log"), case("model_gain.txt"), case(row), case("model_sink.txt"),
                                  found, model.unit_size(found), 1.2, T_HOLD, T_END)


def test_block_run_refused_when_a_conversion_missed():
    with pytest.raises(model.BenchError):
        parameters("model_row_missed.log")
    found = model.capacitors(case("model_core.spice"))
    for text in ("", case("model_dc.log").replace("dc_az", "dc_level")):
        with pytest.raises(model.BenchError):
            model.block_parameters(text, case("model_gain.txt"), case("model_row.log"), case("model_sink.txt"),
                                   found, model.unit_size(found), 1.2, T_HOLD, T_END)
    with pytest.raises(model.BenchError):
        model.block_parameters(case("model_dc.log"), case("model_gain.txt"), case("model_row.log"),
                               case("model_sink_garbled.txt"), found, model.unit_size(found), 1.2, T_HOLD, T_END)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_model_meets_the_block_crossings(tmp_path):
    values = parameters()
    assert values["A"] == pytest.approx(44.0, rel=1e-3)
    assert values["V_OS"] == pytest.approx(-50e-6)
    timing = model.row_timing.load()
    dark = (1.8425, 1.8426)
    times = model.run_model(tmp_path, values, timing, [dark, (dark[0] - 0.1, dark[1])])

    # the dark row repeats the block's own crossings, comparator output to DIS
    assert times[0][0] == pytest.approx(1.67e-6 - 1.02e-6, abs=2e-12)
    assert times[0][1] == pytest.approx(3.112e-6 - 2.44e-6, abs=2e-12)

    # the sink's mean from the dark crossing at 1.67 us to 3.9 us: 280 nA up to 1.99 us, 300 nA from 2 us
    assert values["I_DIS"] == pytest.approx(297.085e-9, rel=1e-5)

    # 0.1 V more signal: Cs (2 units and 2 fF) at that current and 4 ns per code, raised by the held CSB
    gain = model.code(*times[1]) - model.code(*times[0])
    assert 1.0 < gain / (values["CS"] * 0.1 / 297.085e-9 / 4e-9) < 1.3
    assert 20 < gain < 30
