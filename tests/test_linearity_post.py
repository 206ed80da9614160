import importlib.util
import os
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
    assert "trst_spread_ns = 0.9400" in out


def reset_column_reversed(text):
    lines = text.splitlines()
    rows = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].isdigit()]
    resets = [lines[index].split("\t")[3] for index in rows]
    for index, reset in zip(rows, reversed(resets)):
        words = lines[index].split("\t")
        words[3] = reset
        lines[index] = "\t".join(words)
    return "\n".join(lines)


def test_reset_spread_is_the_same_in_either_order(monkeypatch, tmp_path, capsys):
    text = reset_column_reversed((CASES / "linearity_times_bow.txt").read_text())
    assert text != (CASES / "linearity_times_bow.txt").read_text()
    run(monkeypatch, tmp_path, text)
    out = capsys.readouterr().out
    assert "trst_spread_ns = 0.9400" in out
    assert "inl_lsb = 0.5000" in out


@pytest.mark.parametrize("times, spread", [([626.245e-9, 626.448e-9, 627.186e-9], 0.941),
                                           ([627.186e-9, 626.448e-9, 626.245e-9], 0.941),
                                           ([626.2e-9, 626.2e-9], 0.0)])
def test_spread_of_reset_times(times, spread):
    assert linearity_post.spread_ns(times) == pytest.approx(spread)


@pytest.mark.parametrize("times", [[], [626e-9], [626e-9, float("nan")], [626e-9, -1.0], [626e-9, 0.0]])
def test_spread_refuses_too_few_or_bad_times(times):
    with pytest.raises(ValueError):
        linearity_post.spread_ns(times)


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


def test_missing_or_garbled_reset_column_fails(monkeypatch, tmp_path, capsys):
    text = (CASES / "linearity_times_bow.txt").read_text()
    without = "\n".join("\t".join(word for index, word in enumerate(line.split("\t")) if index != 3)
                         if line[:1].isdigit() else line for line in text.splitlines())
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, without)
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, text.replace("6.266562500e-07", "6.26656e-07x"))
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, text.replace("6.266562500e-07", "nan"))
    assert "trst_spread_ns" not in capsys.readouterr().out


def test_one_level_gives_signal_minus_reset_reset_and_delay():
    tout, trst, delay = linearity_post.level_times(CASES / "linearity_level_good.txt")
    assert tout == pytest.approx(2.80734e-6 - 0.681474e-6)
    assert trst == pytest.approx(0.681474e-6)
    assert delay == pytest.approx(2.3e-9)


def test_missed_crossing_is_no_time():
    assert linearity_post.level_times(CASES / "linearity_level_missed.txt") == (None, None, None)


@pytest.mark.parametrize("source", ["linearity_level_garbled.txt", "no_such_level.txt"])
def test_garbled_or_missing_level_fails(source):
    with pytest.raises((ValueError, OSError)):
        linearity_post.level_times(CASES / source)


def test_deck_sets_the_level_and_keeps_the_cells_out():
    template = (linearity_post.ROOT / "benches" / "linearity.sp").read_text()
    rig = (linearity_post.ROOT / "benches" / "core_rig.sp").read_text()
    text = linearity_post.deck(template, rig, ["header.spice", "cells.spice"], 0.15000000000000002)
    assert ".param vin=0.15 vrst=1.9 t0=100n" in text
    assert "$ROOT" not in text and "/cells/" not in text
    assert "xdut CSB IREF ICOL" in text
    assert text.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
    with pytest.raises(ValueError):
        linearity_post.deck(template.replace(linearity_post.LEVEL_LINE, ".param vin=0"), rig, [], 0.2)


def fake_runs(tmp_path, monkeypatch, peak):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").symlink_to(CASES / "fake_ngspice_linearity.py")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_PEAK_V", str(peak))
    monkeypatch.setattr(linearity_post, "PROCESSES", 2)
    return linearity_post.simulate(tmp_path, "header.spice", "cells.spice")


@pytest.mark.parametrize("peak", [0.0, 0.4, 0.8])
def test_worst_delay_and_table_of_levels(tmp_path, monkeypatch, capsys, peak):
    assert fake_runs(tmp_path, monkeypatch, peak) == pytest.approx(3e-9)
    levels, times, resets = linearity_post.read_table(tmp_path / "linearity_times.txt")
    assert levels == pytest.approx([0.05 * index for index in range(17)])
    assert times[8] == pytest.approx(0.5e-6 + 0.4 * 5.12e-6)
    assert resets[8] == pytest.approx(0.5e-6 + 0.4e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    linearity_post.main()
    out = capsys.readouterr().out
    assert "inl_lsb = 0.0000" in out
    assert "gain_ns_per_lsb = 4.0000" in out
    assert "trst_spread_ns = 0.8000" in out


@pytest.mark.parametrize("script, error", [
    ("exit 1", RuntimeError),
    ("echo 'doAnalyses: TRAN:  Timestep too small'", RuntimeError),
    ("true", OSError),
    ("printf 'tdis1 = 1e-6\\ntdis2 = 6e-6\\ntsig = -1\\ntrst = 1e-6\\ntcross = 3e-6\\ntdecide = 4e-6\\n' > linearity_level.txt", ValueError),
])
def test_failed_or_missed_run_fails_the_bench(tmp_path, monkeypatch, script, error):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setattr(linearity_post, "PROCESSES", 2)
    with pytest.raises(error):
        linearity_post.simulate(tmp_path, "header.spice", "cells.spice")
