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
    values = {"analog_vdd": -0.4e-6, "analog_vddh": -0.05e-6, "logic_vdd": -0.3e-6, "header_vdd": -0.02e-6}
    assert power_post.powerdown_current(values) == pytest.approx(0.77e-6)
    with pytest.raises(ValueError):
        power_post.powerdown_current(dict(values, logic_vdd=0.3e-6))
    with pytest.raises(ValueError):
        power_post.powerdown_current(dict(values, header_vdd=0.02e-6))
    with pytest.raises(KeyError):
        power_post.powerdown_current({k: v for k, v in values.items() if k != "header_vdd"})
