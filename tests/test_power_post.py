import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location("power_post", pathlib.Path(__file__).parents[1] / "benches" / "power_post.py")
power_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power_post)

VALUES = {"analog_vdd": -20e-6, "analog_vddh": -10e-6, "signal_s": 3.2e-6, "reset_s": 0.8e-6,
          "logic_clock": -2e-6, "logic_count": -50e-6, "logic_window": -10e-6, "logic_stopped": -0.1e-6, "logic_wake": -2e-12}
WAKE = 1.2 * 2e-12 / 8e-6


def test_known_row():
    analog, logic, counting = power_post.row_power(VALUES, 1.2, 3.3)
    assert analog == pytest.approx(20e-6 * 1.2 + 10e-6 * 3.3)
    assert counting == pytest.approx(1000)
    expected = 1.2 * (50e-6 * 1000 + 10e-6 * 536 + 2e-6 * 339 + 0.1e-6 * 125) / 2000 + WAKE
    assert logic == pytest.approx(expected)


def test_phases_are_not_swapped():
    swapped = dict(VALUES, logic_count=VALUES["logic_window"], logic_window=VALUES["logic_count"])
    expected = 1.2 * (10e-6 * 1000 + 50e-6 * 536 + 2e-6 * 339 + 0.1e-6 * 125) / 2000 + WAKE
    assert power_post.row_power(swapped, 1.2, 3.3)[1] == pytest.approx(expected)


def test_wake_charge_counts_once_a_row():
    base = power_post.row_power(dict(VALUES, logic_wake=0.0), 1.2, 3.3)[1]
    assert power_post.row_power(VALUES, 1.2, 3.3)[1] - base == pytest.approx(WAKE)
    with pytest.raises(KeyError):
        power_post.row_power({k: v for k, v in VALUES.items() if k != "logic_wake"}, 1.2, 3.3)


def test_refuses_sign_and_range():
    with pytest.raises(ValueError):
        power_post.row_power(dict(VALUES, analog_vdd=20e-6, analog_vddh=10e-6), 1.2, 3.3)
    with pytest.raises(ValueError):
        power_post.row_power(dict(VALUES, signal_s=7e-6), 1.2, 3.3)


def test_reads_print_output(tmp_path):
    path = tmp_path / "power_phases.txt"
    path.write_text("".join(f"{name} = {value:e}\n" for name, value in VALUES.items()))
    assert power_post.read_phases(path) == pytest.approx(VALUES)
    path.write_text("analog_vdd = -2e-05\n")
    with pytest.raises(ValueError):
        power_post.read_phases(path)
    with pytest.raises(FileNotFoundError):
        power_post.read_phases(tmp_path / "absent.txt")


def test_powerdown_sum_and_sign():
    values = {"analog_vdd": -0.4e-6, "analog_vddh": -0.05e-6, "logic_vdd": -0.3e-6, "header_vdd": -0.02e-6,
              "clock_vdd": -0.01e-6}
    assert power_post.powerdown_current(values) == pytest.approx(0.78e-6)
    with pytest.raises(ValueError):
        power_post.powerdown_current(dict(values, logic_vdd=0.3e-6))
    with pytest.raises(ValueError):
        power_post.powerdown_current(dict(values, header_vdd=0.02e-6))
    with pytest.raises(ValueError):
        power_post.powerdown_current(dict(values, clock_vdd=0.01e-6))
    with pytest.raises(KeyError):
        power_post.powerdown_current({k: v for k, v in values.items() if k != "header_vdd"})


BLOCKS = {"line_vddh": -2e-6, "sink_vddh": -0.04e-6, "shifters_vddh": -0.1e-6, "shifters_vdd": -0.01e-6,
          "amplifier_vdd": -8e-6, "discharge_vdd": -0.07e-6, "bias_vdd": -4.5e-6, "comparator_vdd": -15e-6,
          "row_vddh": -0.08e-6, "row_vdd": -0.004e-6}


def test_block_power_by_supply():
    power = power_post.block_power(BLOCKS, 1.2, 3.3)
    assert power["line"] == pytest.approx(2.04e-6 * 3.3)
    assert power["amplifier"] == pytest.approx(8e-6 * 1.2)
    assert power["shifters"] == pytest.approx(0.1e-6 * 3.3 + 0.01e-6 * 1.2)
    # the two rails are not swapped: the line at 3.3 V is worth 2.75 times as much as at 1.2 V
    assert power["line"] / (2.04e-6 * 1.2) == pytest.approx(3.3 / 1.2)


def test_block_power_refuses_a_block_that_returns_power_or_is_missing():
    with pytest.raises(ValueError):
        power_post.block_power(dict(BLOCKS, comparator_vdd=15e-6), 1.2, 3.3)
    with pytest.raises(KeyError):
        power_post.block_power({k: v for k, v in BLOCKS.items() if k != "bias_vdd"}, 1.2, 3.3)


def test_report_prints_blocks(capsys):
    power_post.report(VALUES, 1.2, 3.3, BLOCKS)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["block_comparator_uw"]) == pytest.approx(18.0)
    assert float(printed["blocks_uw"]) == pytest.approx(sum(power_post.block_power(BLOCKS, 1.2, 3.3).values()) * 1e6, abs=0.01)
