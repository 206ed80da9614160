import math
import pathlib

import pytest

import measure

CASES = pathlib.Path(__file__).parent / "cases"
LEVELS = [0.05 * k for k in range(17)]


def ramp(bumps=None):
    times = [1e-6 + 4e-9 * level / measure.LSB_V for level in LEVELS]
    for index, lsb in (bumps or {}).items():
        times[index] += lsb * 4e-9
    return times


def test_inl_straight_line_is_zero():
    assert measure.endpoint_inl_lsb(LEVELS, ramp()) == pytest.approx(0, abs=1e-9)


def test_inl_known_bump():
    assert measure.endpoint_inl_lsb(LEVELS, ramp({8: 0.5})) == pytest.approx(0.5, rel=1e-6)
    assert measure.endpoint_inl_lsb(LEVELS, ramp({3: -0.7})) == pytest.approx(0.7, rel=1e-6)


def test_inl_picks_worst_in_both_orders():
    assert measure.endpoint_inl_lsb(LEVELS, ramp({4: 0.3, 12: -0.9})) == pytest.approx(0.9, rel=1e-6)
    assert measure.endpoint_inl_lsb(LEVELS, ramp({4: -0.9, 12: 0.3})) == pytest.approx(0.9, rel=1e-6)


def test_inl_gain_does_not_change_lsb_count():
    doubled = [2 * t for t in ramp({8: 0.5})]
    assert measure.endpoint_inl_lsb(LEVELS, doubled) == pytest.approx(0.5, rel=1e-6)


def test_inl_refuses_falling_output():
    with pytest.raises(ValueError):
        measure.endpoint_inl_lsb(LEVELS, list(reversed(ramp())))


@pytest.mark.parametrize("levels, times", [([], []), (LEVELS, ramp()[:-1]), (LEVELS[:2], ramp()[:2]),
                                           (LEVELS, ramp()[:-1] + ["x"]), (LEVELS, ramp()[:-1] + [math.nan])])
def test_inl_refuses_bad_input(levels, times):
    with pytest.raises(ValueError):
        measure.endpoint_inl_lsb(levels, times)


def test_psd_white_noise():
    freq = [1.0, 1e3, 1e6]
    assert measure.integrate_psd(freq, [4e-16] * 3, 1.0, 1e6) == pytest.approx(math.sqrt(4e-16 * (1e6 - 1)), rel=1e-9)


def test_psd_band_edges_interpolated():
    freq, psd = [0.0, 10.0], [0.0, 10.0]
    assert measure.integrate_psd(freq, psd, 0.0, 5.0) == pytest.approx(math.sqrt(12.5), rel=1e-9)


@pytest.mark.parametrize("freq, psd, band", [([1, 2], [1], (1, 2)), ([2, 1], [1, 1], (1, 2)),
                                             ([1, 2], [1, -1], (1, 2)), ([1, 2], [1, 1], (0.5, 2))])
def test_psd_refuses_bad_input(freq, psd, band):
    with pytest.raises(ValueError):
        measure.integrate_psd(freq, psd, *band)


def test_rss():
    assert measure.rss([3, 4]) == pytest.approx(5)
    with pytest.raises(ValueError):
        measure.rss([])


def test_ideal_code_and_error():
    assert measure.ideal_code(0.4) == pytest.approx(512)
    assert measure.code_error_pct(522, 512) == pytest.approx(10 / 1024 * 100)
    assert measure.code_error_pct(502, 512) == pytest.approx(10 / 1024 * 100)


def test_worst_error_both_orders():
    assert measure.worst_error_pct([10, 520, 900], [12, 512, 896]) == pytest.approx(8 / 1024 * 100)
    assert measure.worst_error_pct([900, 520, 10], [896, 512, 12]) == pytest.approx(8 / 1024 * 100)
    with pytest.raises(ValueError):
        measure.worst_error_pct([1, 2], [1])


def test_order():
    assert measure.in_order([3, 500, 900], [1, 1, 1]) == 1
    assert measure.in_order([3, 900, 500], [1, 1, 1]) == 0
    assert measure.in_order([3, 500, 900], [1, 0, 1]) == 0
    with pytest.raises(ValueError):
        measure.in_order([3, 500, 900], [1, 2, 1])


def test_wake_time():
    delays = [100, 150, 200, 250, 300]
    assert measure.wake_time_ns(delays, [9, 3, 1, 0.5, 0.1], 2) == 200
    assert measure.wake_time_ns(list(reversed(delays)), [0.1, 0.5, 1, 3, 9], 2) == 200
    assert measure.wake_time_ns(delays, [1, 3, 1, 0.5, 0.1], 2) == 200
    assert measure.wake_time_ns(delays, [-1, -1.5, 1, 0.5, 0.1], 2) == 100
    assert measure.wake_time_ns(delays, [-1, -2.5, 1, 0.5, 0.1], 2) == 200


def test_wake_time_refuses():
    with pytest.raises(ValueError):
        measure.wake_time_ns([100, 200], [1, 3], 2)
    with pytest.raises(ValueError):
        measure.wake_time_ns([100, 100], [1, 1], 2)


def test_read_columns():
    assert measure.read_columns(CASES / "wrdata_good.txt", 4)[1] == [1.0, 1.5]
    with pytest.raises(ValueError):
        measure.read_columns(CASES / "wrdata_garbled.txt", 4)
    with pytest.raises(FileNotFoundError):
        measure.read_columns(CASES / "absent.txt", 4)


def test_crossings_direction_and_interpolation():
    times, values = [0, 1, 2, 3, 4], [0, 1, 0, 1, 0]
    assert measure.crossings(times, values, 0.5) == pytest.approx([0.5, 2.5])
    assert measure.crossings(times, values, 0.5, rising=False) == pytest.approx([1.5, 3.5])
    assert measure.crossings(times, values, 0.25) == pytest.approx([0.25, 2.25])


def test_sample():
    assert measure.sample([0, 1, 2], [0, 2, 6], 1.5) == pytest.approx(4)
    with pytest.raises(ValueError):
        measure.sample([0, 1, 2], [0, 2, 6], 3)


def test_decode():
    assert measure.decode([1.2, 0, 0, 0, 0, 0, 0, 0, 0, 1.2], 1.2) == 513
    assert measure.decode([0, 0, 0, 0, 0, 0, 0, 0, 0, 1.2], 1.2) == 1
    assert measure.decode([1.2, 0, 0, 0, 0, 0, 0, 0, 0, 0], 1.2) == 512
    with pytest.raises(ValueError):
        measure.decode([1.2, 0.6, 0], 1.2)


def test_printed_values_known_missing_and_garbled(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("tsig = 2.5e-06\ntrst = 6.0e-07\nnote line\n")
    assert measure.printed_values(path, ["tsig", "trst"]) == {"tsig": 2.5e-06, "trst": 6.0e-07}
    with pytest.raises(ValueError):
        measure.printed_values(path, ["tsig", "cols"])
    path.write_text("tsig = 2.5e-O6\n")
    with pytest.raises(ValueError):
        measure.printed_values(path, ["tsig"])
    with pytest.raises(FileNotFoundError):
        measure.printed_values(tmp_path / "absent.txt", ["tsig"])


def test_run_deck_refuses_an_ngspice_error(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b) > out.txt\n.endc\n.end\n"
    place = measure.run_deck(tmp_path / "good", deck)
    assert measure.printed_values(place / "out.txt", ["v(b)"])["v(b)"] == pytest.approx(0.5)
    with pytest.raises(RuntimeError):
        measure.run_deck(tmp_path / "bad", "* broken\nr1 a 0 nothing\n.control\nop\n.endc\n.end\n")
