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
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(FileNotFoundError):
        noise_post.main()
    assert math.isfinite(noise_post.BOLTZMANN)


def write_white(path, freq, density_v2):
    path.write_text("".join(f"{f:.9e} {math.sqrt(density_v2):.9e}\n" for f in freq))


def write_complex(path, freq, gains):
    rows = []
    for f in freq:
        rows.append(" ".join(f"{f:.9e} {g.real:.9e} {g.imag:.9e}" for g in gains))
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def white_spectra(tmp_path, monkeypatch):
    """Flat spectra up to 5 MHz with Cs = 1 pF and Cf = 3 pF, so a swapped ratio shows."""
    freq = numpy.linspace(10.0, 5e6, 50_001)
    band = freq[-1] - freq[0]
    cs, cf = 1e-12, 3e-12
    temperature = 85 + 273.15
    (tmp_path / "noise_values.txt").write_text(f"cs = {cs}\ncf = {cf}\nrtest = 1e5\nisink = 2.9e-7\n")
    write_white(tmp_path / "noise_rppd.txt", freq, 4 * noise_post.BOLTZMANN * temperature * 1e5)
    # the auto-zero switch's current, white, in A^2/Hz
    write_white(tmp_path / "noise_sampling.txt", freq, 1e-26)
    write_white(tmp_path / "noise_column.txt", freq, 4e-16)
    # the first row after a long power-down: same sampling, a larger line
    write_white(tmp_path / "noise_sampling_first.txt", freq, 1e-26)
    write_white(tmp_path / "noise_column_first.txt", freq, 9e-16)
    # gate: 1 pF, the line's response 0.7 at reset and 0.6 at full scale; cascode: no difference
    (tmp_path / "hold_values.txt").write_text(
        "hold_gate_c = 1e-12\nhold_cascode_c = 2.5e-13\ngain_gate_reset = -0.7\ngain_gate_full = -0.6\n"
        "gain_cascode_reset = -0.03\ngain_cascode_full = -0.03\nshift_gate = 1e-6\nshift_cascode = 2e-6\n")
    write_white(tmp_path / "noise_sink.txt", freq, 4e-26)
    write_white(tmp_path / "noise_gate.txt", freq, 1e-16)
    write_white(tmp_path / "noise_decision.txt", freq, 9e-14)
    # sink gain 1e-5 A/V at the gate, so the gate's share is 1e-26 of the 4e-26 A^2/Hz
    write_complex(tmp_path / "gate_transfer.txt", freq, [1e-5 + 0j, 1.0 + 0j, 1.0 + 0j])
    # comparator gain 30 from Y - X, Y - X equal to Y
    write_complex(tmp_path / "decision_transfer.txt", freq, [30 + 0j, 1 + 0j, 1 + 0j])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    return {"band": band, "cs": cs, "cf": cf}


def printed(capsys):
    return {name.strip(): float(value) for name, _, value in (line.partition("=") for line in capsys.readouterr().out.splitlines())}


def test_white_spectra_give_known_paths(white_spectra, capsys):
    noise_post.main()
    figures = printed(capsys)
    band, cs, cf = white_spectra["band"], white_spectra["cs"], white_spectra["cf"]
    full_scale_s = noise_post.RESET_WINDOW_S + noise_post.FULL_SCALE_S

    # white current integrated between the two samples: S T / 2 of charge, over Cs
    spacing = noise_post.SAMPLE_SPACING_S
    assert figures["sampling_uv"] == pytest.approx(math.sqrt(1e-26 * spacing / 2) / cs * 1e6, rel=0.02)
    # the worst case is the first row, whose line is the larger
    assert figures["column_uv"] == pytest.approx(math.sqrt(2 * 9e-16 * band) * 1e6, rel=0.02)
    assert figures["first_row_uv"] > figures["steady_uv"]
    assert figures["total_uv"] == pytest.approx(figures["first_row_uv"])
    # frozen kT/C of 1 pF at 85 C, through the 0.1 V/V that the line's response changes by
    ktc = math.sqrt(noise_post.BOLTZMANN * 358.15 / 1e-12)
    assert figures["hold_uv"] == pytest.approx(ktc * 0.1 * 1e6, rel=1e-3)
    cascode = math.sqrt(noise_post.BOLTZMANN * 358.15 / 2.5e-13) * 0.03
    assert figures["hold_offset_uv"] == pytest.approx(math.hypot(ktc * 0.7, cascode) * 1e6, rel=1e-3)
    # the decision is referred through Cf / Cs and the comparator gain
    assert figures["decision_uv"] == pytest.approx(math.sqrt(2 * 9e-14 * band) / 30 * cf / cs * 1e6, rel=0.02)
    # charge over both windows on Cs, full scale being the worst
    assert figures["sink_uv"] == pytest.approx(math.sqrt(3e-26 * (full_scale_s + noise_post.RESET_WINDOW_S) / 2) / cs * 1e6, rel=0.02)
    assert figures["reference_uv"] == pytest.approx(math.sqrt(1e-26 * (full_scale_s + noise_post.RESET_WINDOW_S) / 2) / cs * 1e6, rel=0.02)
    assert figures["rppd_noise_ratio"] == pytest.approx(1.0, rel=1e-3)
    paths = [figures[name] for name in ("sampling_uv", "column_uv", "hold_uv", "sink_uv", "reference_uv", "decision_uv")]
    assert figures["total_uv"] == pytest.approx(math.sqrt(sum(value ** 2 for value in paths)), rel=1e-3)
    assert figures["total_uv"] == pytest.approx(figures["full_scale_uv"])
    assert figures["dark_uv"] < figures["full_scale_uv"]


def test_missing_temperature_is_refused(white_spectra, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(ValueError):
        noise_post.main()


def test_garbled_spectrum_is_refused(white_spectra, tmp_path):
    (tmp_path / "noise_column.txt").write_text("1e3 2e-9\n2e3\n")
    with pytest.raises(ValueError):
        noise_post.main()


def test_charge_spectrum_of_a_current():
    # 1 nA/rtHz at 1 MHz is 1.59e-16 C/rtHz, 159 uV/rtHz over 1 pF; Cs enters squared
    freq = numpy.array([1e6, 2e6])
    psd = noise_post.charge_referred(freq, numpy.array([1e-18, 1e-18]), 1e-12)
    assert math.sqrt(psd[0]) == pytest.approx(1.5915e-4, rel=1e-4)
    assert psd[1] == pytest.approx(psd[0] / 4)
    assert noise_post.charge_referred(freq, numpy.array([1e-18, 1e-18]), 2e-12)[0] == pytest.approx(psd[0] / 4)
    with pytest.raises(ValueError):
        noise_post.charge_referred(freq, psd, 0.0)
    with pytest.raises(ValueError):
        noise_post.charge_referred(numpy.array([0.0, 1e6]), psd, 1e-12)


def test_column_hold_spacing_follows_the_phase_table():
    spacing = noise_post.HOLD_SPACING_S
    assert spacing == pytest.approx(175 * 4e-9)
    assert noise_post.difference_weight(numpy.array([1 / (2 * spacing)]), spacing)[0] == pytest.approx(4.0)


def test_steady_row_taken_when_it_is_the_worse(white_spectra, tmp_path, capsys):
    freq = numpy.linspace(10.0, 5e6, 50_001)
    write_white(tmp_path / "noise_column_first.txt", freq, 1e-16)
    noise_post.main()
    figures = printed(capsys)
    assert figures["steady_uv"] > figures["first_row_uv"]
    assert figures["total_uv"] == pytest.approx(figures["steady_uv"])
    assert figures["column_uv"] == pytest.approx(math.sqrt(2 * 4e-16 * white_spectra["band"]) * 1e6, rel=0.02)


def test_held_gate_values_missing_or_garbled(white_spectra, tmp_path):
    text = (tmp_path / "hold_values.txt").read_text()
    (tmp_path / "hold_values.txt").write_text(text.replace("hold_gate_c = 1e-12", "hold_gate_c = 0"))
    with pytest.raises(ValueError):
        noise_post.main()
    (tmp_path / "hold_values.txt").write_text(text.replace("gain_gate_full = -0.6", "gain_gate_full = 381.3"))
    with pytest.raises(ValueError):
        noise_post.main()
    (tmp_path / "hold_values.txt").write_text(text.replace("gain_gate_full = -0.6\n", ""))
    with pytest.raises(KeyError):
        noise_post.main()
    (tmp_path / "hold_values.txt").unlink()
    with pytest.raises(FileNotFoundError):
        noise_post.main()


def test_sink_without_current_is_refused(white_spectra, tmp_path):
    for line in ("isink = 3.9e-14\n", "isink = -2.9e-7\n", ""):
        (tmp_path / "noise_values.txt").write_text(f"cs = 1e-12\ncf = 3e-12\nrtest = 1e5\n{line}")
        with pytest.raises(ValueError):
            noise_post.main()
