import importlib.util
import pathlib

import pytest

CASES = pathlib.Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("wake_post", pathlib.Path(__file__).parents[1] / "benches" / "wake_post.py")
wake_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wake_post)


def run(monkeypatch, tmp_path, source):
    (tmp_path / "wake_times.txt").write_text((CASES / source).read_text() if source else "")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    wake_post.main()


def figures(out):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in out.splitlines() if "=" in line)}


def test_worst_case_and_figure_set_the_wake_time(monkeypatch, tmp_path, capsys):
    run(monkeypatch, tmp_path, "wake_times_settled.txt")
    found = figures(capsys.readouterr().out)
    assert found["time_signal_pd1us_ns"] == 320
    assert found["time_difference_pd1us_ns"] == 320
    assert found["time_signal_pd50us_ns"] == 425
    assert found["time_difference_pd50us_ns"] == 200
    assert found["time_signal_pd_long_ns"] == 200
    assert found["time_difference_pd_long_ns"] == 370
    assert found["time_ns"] == 425
    assert found["error_signal_pd1us_200ns_lsb"] == 6.0
    assert found["error_signal_pd50us_200ns_lsb"] == -4.0
    assert found["error_difference_pd_long_200ns_lsb"] == 4.0
    assert found["reference_gap_signal_pd1us_lsb"] == 0.1
    assert found["reference_gap_lsb"] == 0.1


def test_worst_case_last(monkeypatch, tmp_path, capsys):
    run(monkeypatch, tmp_path, "wake_times_late.txt")
    found = figures(capsys.readouterr().out)
    assert found["time_difference_pd_long_ns"] == 453
    assert found["time_ns"] == 453


def test_unsettled_sweep_reaches_toward_the_reference(monkeypatch, tmp_path, capsys):
    run(monkeypatch, tmp_path, "wake_times_unsettled.txt")
    found = figures(capsys.readouterr().out)
    assert found["time_signal_pd_long_ns"] == 833
    assert found["time_ns"] == 833


def test_drifting_reference_gives_no_figure(monkeypatch, tmp_path, capsys):
    with pytest.raises(SystemExit):
        run(monkeypatch, tmp_path, "wake_times_drifting.txt")
    out = capsys.readouterr().out
    assert "reference_gap_signal_pd50us_lsb = 0.300" in out
    assert "time_ns" not in out


def test_settle_time_interpolates_in_both_orders():
    assert wake_post.settle_time_ns([200, 350, 500, 1500], [6.0, 1.0, 0.5, 0.0], 2) == 320
    assert wake_post.settle_time_ns([1500, 500, 350, 200], [0.0, 0.5, 1.0, 6.0], 2) == 320
    assert wake_post.settle_time_ns([200, 350, 500, 1500], [-1.0, 3.0, 0.5, 0.0], 2) == 350 + 60
    with pytest.raises(ValueError):
        wake_post.settle_time_ns([200, 200, 1500], [1.0, 1.0, 0.0], 2)


def test_missing_and_garbled_tables_fail(monkeypatch, tmp_path):
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, None)
    text = (CASES / "wake_times_settled.txt").read_text().replace("\t1.500000e-06\t", "\t1.600000e-06\t", 1)
    (tmp_path / "wake_times.txt").write_text(text)
    with pytest.raises(ValueError):
        wake_post.main()


def test_failed_crossing_fails(monkeypatch, tmp_path):
    text = (CASES / "wake_times_settled.txt").read_text().splitlines()
    text[6] = text[6].rsplit("\t", 1)[0] + "\t-1.000000e+00"
    (tmp_path / "wake_times.txt").write_text("\n".join(text))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        wake_post.main()


def test_photodiode_leakage_is_taken_out(monkeypatch, tmp_path, capsys):
    run(monkeypatch, tmp_path, "wake_times_leaking.txt")
    found = figures(capsys.readouterr().out)
    assert found["reference_gap_signal_pd50us_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert found["reference_gap_difference_pd_long_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert found["error_signal_pd1us_500ns_lsb"] == pytest.approx(0.1, abs=1e-3)


def test_window_longer_with_higher_photodiode_is_not_leakage(monkeypatch, tmp_path, capsys):
    with pytest.raises(SystemExit):
        run(monkeypatch, tmp_path, "wake_times_leaking_wrong_way.txt")
    out = capsys.readouterr().out
    assert "reference_gap_signal_pd50us_lsb = 0.800" in out
    assert "time_ns" not in out


@pytest.mark.parametrize("source", ["wake_times_no_levels.txt", "wake_times_no_step.txt"])
def test_missing_levels_refused(monkeypatch, tmp_path, source):
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, source)
