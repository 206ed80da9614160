import importlib.util
import math
import pathlib

import numpy
import pytest

spec = importlib.util.spec_from_file_location("noise_post", pathlib.Path(__file__).parents[1] / "benches" / "noise_post.py")
noise_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_post)


def test_window_weight_of_white_noise():
    # one-sided white noise S over a long band gives S (Ts + Tr) / 2 for two windows that do not overlap
    freq = numpy.linspace(1e3, 2e9, 2_000_001)
    signal_s = 4e-6
    weight = noise_post.cds_weight(freq, signal_s)
    power = numpy.trapezoid(weight, freq) if hasattr(numpy, "trapezoid") else numpy.trapz(weight, freq)
    assert power == pytest.approx((signal_s + noise_post.RESET_WINDOW_S) / 2, rel=0.01)


def test_window_weight_cancels_slow_noise_only_for_equal_windows():
    slow = numpy.array([10.0])
    assert noise_post.cds_weight(slow, noise_post.RESET_WINDOW_S)[0] < 1e-3 * noise_post.RESET_WINDOW_S ** 2
    full = noise_post.RESET_WINDOW_S + noise_post.FULL_SCALE_S
    assert noise_post.cds_weight(slow, full)[0] == pytest.approx(noise_post.FULL_SCALE_S ** 2, rel=1e-3)


def test_sample_difference_weight():
    assert noise_post.difference_weight(numpy.array([1.0]), 5e-6)[0] < 1e-8
    peak = 1 / (2 * 5e-6)
    assert noise_post.difference_weight(numpy.array([peak]), 5e-6)[0] == pytest.approx(4.0)


def test_worst_case_in_both_orders():
    assert noise_post.worst({"dark": (3.0, {}), "full_scale": (2.0, {})}) == "dark"
    assert noise_post.worst({"dark": (2.0, {}), "full_scale": (3.0, {})}) == "full_scale"
    with pytest.raises(ValueError):
        noise_post.worst({})


def test_values_and_missing_files(monkeypatch, tmp_path):
    (tmp_path / "values.txt").write_text("cs = 1.5e-12\ncf = 3.0e-12\n")
    assert noise_post.values(tmp_path / "values.txt") == {"cs": 1.5e-12, "cf": 3.0e-12}
    (tmp_path / "values.txt").write_text("cs = garbled\n")
    with pytest.raises(ValueError):
        noise_post.values(tmp_path / "values.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "empty"))
    with pytest.raises(FileNotFoundError):
        noise_post.main()
    assert math.isfinite(noise_post.BOLTZMANN)
