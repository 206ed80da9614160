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


def test_worst_case_sets_the_wake_time(monkeypatch, tmp_path, capsys):
    run(monkeypatch, tmp_path, "wake_times_settled.txt")
    out = capsys.readouterr().out
    assert "time_pd1us_ns = 300" in out
    assert "time_pd50us_ns = 250" in out
    assert "time_csb_vss_ns = 400" in out
    assert "time_ns = 400" in out
    assert "error_pd1us_100ns_lsb = 5.000" in out
    assert "error_pd50us_100ns_lsb = -3.000" in out


def test_unsettled_case_gives_no_figure(monkeypatch, tmp_path, capsys):
    with pytest.raises(SystemExit):
        run(monkeypatch, tmp_path, "wake_times_unsettled.txt")
    assert "time_ns" not in capsys.readouterr().out


def test_missing_and_garbled_tables_fail(monkeypatch, tmp_path):
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, None)
    text = (CASES / "wake_times_settled.txt").read_text().replace("\t1.500000e-06\t", "\t1.600000e-06\t", 1)
    (tmp_path / "wake_times.txt").write_text(text)
    with pytest.raises(ValueError):
        wake_post.main()


def test_failed_crossing_fails(monkeypatch, tmp_path):
    text = (CASES / "wake_times_settled.txt").read_text().splitlines()
    text[4] = text[4].rsplit("\t", 1)[0] + "\t-1.000000e+00"
    (tmp_path / "wake_times.txt").write_text("\n".join(text))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        wake_post.main()
