import importlib.util
import pathlib

import pytest

CASES = pathlib.Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("linearity_post", pathlib.Path(__file__).parents[1] / "benches" / "linearity_post.py")
linearity_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linearity_post)


def run(monkeypatch, tmp_path, text):
    (tmp_path / "linearity_times.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    linearity_post.main()


def test_half_lsb_bow_and_gain(monkeypatch, tmp_path, capsys):
    run(monkeypatch, tmp_path, (CASES / "linearity_times_bow.txt").read_text())
    out = capsys.readouterr().out
    assert "inl_lsb = 0.5000" in out
    assert "gain_ns_per_lsb = 4.0000" in out


def test_bow_of_either_sign(monkeypatch, tmp_path, capsys):
    lines = (CASES / "linearity_times_bow.txt").read_text().splitlines()
    row = lines[5 + 8].split("\t")
    row[2] = f"{float(row[2]) - 2 * 0.5 * 4e-9:.6e}"
    lines[5 + 8] = "\t".join(row)
    run(monkeypatch, tmp_path, "\n".join(lines))
    assert "inl_lsb = 0.5000" in capsys.readouterr().out


def test_missed_crossing_fails(monkeypatch, tmp_path, capsys):
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, (CASES / "linearity_times_missed.txt").read_text())
    assert "inl_lsb" not in capsys.readouterr().out


def test_missing_short_and_garbled_tables_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        linearity_post.main()
    text = (CASES / "linearity_times_bow.txt").read_text()
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "\n".join(text.splitlines()[:-1]))
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, text.replace("1.000000e+00", "nan", 1))
