import importlib.util
import os
import pathlib
import subprocess
import sys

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


def test_one_run_is_read_in_its_order():
    values = wake_post.run_values(CASES / "wake_run_good.txt")
    assert values == [3.0241712346e-06, 6.0012345678e-07, 2.5, 3.3, 1.5, 2.15]


@pytest.mark.parametrize("source", ["wake_run_garbled.txt", "no_such_run.txt"])
def test_garbled_or_missing_run_fails(source):
    with pytest.raises((ValueError, OSError)):
        wake_post.run_values(CASES / source)


def test_runs_cover_every_case_and_delay_longest_first():
    order = wake_post.runs()
    assert sorted(order) == sorted((case, delay) for case in range(3) for delay in [200, 350, 500, 1500, 5000])
    assert order[:5] == [(1, 5000), (1, 1500), (1, 500), (1, 350), (1, 200)]


def test_deck_sets_the_case_and_keeps_the_cells_out():
    template = (wake_post.ROOT / "benches" / "wake.sp").read_text()
    text = wake_post.deck(template, ["header.spice", "cells.spice"], 1, 350)
    assert ".param tpd=50u active=1 delay=350n" in text
    assert wake_post.CASE_LINE not in text
    assert ".include $ROOT/cells" not in text and "$ROOT" not in text
    assert text.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
    assert ".param tpd=1u active=0 delay=5000n" in wake_post.deck(template, [], 2, 5000)
    with pytest.raises(ValueError):
        wake_post.deck(template.replace(wake_post.CASE_LINE, ".param tpd=1u"), [], 0, 200)


def test_table_of_runs_reads_back_in_both_orders(tmp_path, monkeypatch, capsys):
    source = wake_post.read_table(CASES / "wake_times_settled.txt")
    results = {}
    for (case, delay), values in source.items():
        results[wake_post.CASES.index(case), delay] = list(values)
    for ordered in (sorted(results.items()), sorted(results.items(), reverse=True)):
        wake_post.write_table(tmp_path / "wake_times.txt", dict(ordered))
        assert wake_post.read_table(tmp_path / "wake_times.txt") == source
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    wake_post.main()
    assert figures(capsys.readouterr().out)["time_ns"] == 425


def test_simulate_without_the_run_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(wake_post.ROOT / "benches" / "wake_post.py"), "simulate"],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "time_ns" not in done.stdout


@pytest.mark.parametrize("script, error", [
    ("exit 1", RuntimeError),
    ("echo 'Error: no such vector'", RuntimeError),
    ("echo 'doAnalyses: TRAN:  Timestep too small'", RuntimeError),
    ("true", OSError),
])
def test_failed_run_fails_the_bench(tmp_path, monkeypatch, script, error):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setattr(wake_post, "PROCESSES", 2)
    with pytest.raises(error):
        wake_post.simulate(tmp_path, "header.spice", "cells.spice")
    assert not (tmp_path / "wake_times.txt").exists()
