import hashlib
import json
import pathlib
import shutil
import subprocess

import pytest

import plots

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parents[1]
EXTRACTED = "* The cells of bench {bench}\n* core, extracted by Magic\n.subckt core A B\n.ends\n"
SCHEMATIC = "* The cells of bench {bench}\n* column_sink\n.subckt column_sink A B\n.ends\n"
INPUTS = {"linearity": ("linearity_times.txt", "plots_linearity_bowed.txt"), "wake": ("wake_times.txt", "wake_times_settled.txt"),
          "noise": ("post.log", "plots_noise_post.log"), "power": ("command.log", "plots_power_command.log")}


def column_wake_rows(step_mv=4.0, rise_s=1.5e-6):
    """COL rising from VSS at rise_s, and a held gate that steps by step_mv at that instant."""
    rows = []
    for k in range(400):
        time = k * 10e-9
        line = 0.0 if time < rise_s else 1.5 * (1 - 2.718281828 ** (-(time - rise_s) / 100e-9))
        gate = 1.0 + (step_mv * 1e-3 if time >= rise_s else 0.0)
        values = [line, gate, 1.0 - gate, 1.4 + (0.05 if time >= rise_s else 0.0), 1.3]
        rows.append(" ".join(f"{time:.9e} {value:.9e}" for value in values))
    return "\n".join(rows) + "\n"


PASSING = {"name": "fatramp", "verdict": "PASS", "not_run": [], "inputs": {"benches/linearity.sp": "0" * 64}}
COMMIT = "0123456789abcdef0123456789abcdef01234567"


def make_run(folder, corners=("typical", "slow_cold", "fast_hot"), report=PASSING):
    for corner in corners:
        place = folder / "spec" / "column_line" / corner
        place.mkdir(parents=True)
        (place / "column_wake.txt").write_text(column_wake_rows())
        (place / "cells.spice").write_text(EXTRACTED.format(bench="column_line"))
    for bench, (name, source) in INPUTS.items():
        for corner in corners if bench != "power" else ("typical",):
            place = folder / "spec" / bench / corner
            place.mkdir(parents=True)
            shutil.copy(CASES / source, place / name)
            (place / "cells.spice").write_text((SCHEMATIC if bench == "noise" else EXTRACTED).format(bench=bench))
    if report is not None:
        (folder / "report.json").write_text(json.dumps(report))
    return folder


@pytest.fixture
def known_commit(monkeypatch):
    monkeypatch.setattr(plots, "find_commit", lambda inputs, root: COMMIT if inputs == PASSING["inputs"] else None)


def test_inl_of_a_bow_both_signs():
    levels, times, _ = plots.linearity_post.read_table(CASES / "plots_linearity_bowed.txt")
    up = plots.inl_lsb(levels, times)
    assert up[8] == pytest.approx(0.75, abs=1e-4)
    assert up[4] == pytest.approx(0.5625, abs=1e-4)
    assert up[0] == up[16] == 0
    down = plots.inl_lsb(levels, [time - 2 * (time - 40e-9 - level * 4e-9 / plots.measure.LSB_V) for level, time in zip(levels, times)])
    assert down[8] == pytest.approx(-0.75, abs=1e-4)
    assert down[12] == pytest.approx(-0.5625, abs=1e-4)


def test_inl_refuses_a_falling_or_short_output():
    with pytest.raises(ValueError):
        plots.inl_lsb([0, 0.4, 0.8], [3e-6, 2e-6, 1e-6])
    with pytest.raises(ValueError):
        plots.inl_lsb([0, 0.8], [0, 1e-6])
    with pytest.raises(ValueError):
        plots.inl_lsb([0, 0.4, 0.8], [0, float("nan"), 1e-6])


def test_wake_errors_against_the_reference():
    errors = plots.wake_errors(CASES / "wake_times_settled.txt")
    assert [delay for delay, _ in errors["pd1us", "signal"]] == [200, 350, 500, 1500, 5000]
    assert [round(error, 6) for _, error in errors["pd1us", "signal"]] == [6.0, 1.0, 0.5, 0.0, 0.1]
    assert [round(error, 6) for _, error in errors["pd50us", "signal"]] == [-4.0, -3.0, -1.0, 0.0, 0.1]
    assert [round(error, 6) for _, error in errors["pd_long", "difference"]] == [4.0, 2.3, 0.1, 0.0, 0.0]


def test_column_wake_steps_and_window(tmp_path):
    path = tmp_path / "column_wake.txt"
    path.write_text(column_wake_rows(step_mv=4.0))
    wake = plots.column_wake(path)
    assert wake["time_ns"][0] == pytest.approx(-50, abs=10)
    assert wake["time_ns"][-1] == pytest.approx(1300, abs=10)
    assert wake["gate_mv"][0] == pytest.approx(0, abs=1e-6)
    assert wake["gate_mv"][-1] == pytest.approx(4.0, abs=1e-6)
    assert wake["cascode_mv"][-1] == pytest.approx(50.0, abs=1e-6)
    path.write_text(column_wake_rows(step_mv=-4.0))
    assert plots.column_wake(path)["gate_mv"][-1] == pytest.approx(-4.0, abs=1e-6)


def test_column_wake_refused_when_the_line_does_not_rise_there(tmp_path):
    path = tmp_path / "column_wake.txt"
    path.write_text(column_wake_rows(rise_s=0.5e-6))
    with pytest.raises(ValueError):
        plots.column_wake(path)
    path.write_text(column_wake_rows().replace("e-07 ", "e-O7 ", 1))
    with pytest.raises(ValueError):
        plots.column_wake(path)
    with pytest.raises(FileNotFoundError):
        plots.column_wake(tmp_path / "absent.txt")


def test_noise_and_power_figures():
    noise = plots.read_noise(CASES / "plots_noise_post.log")
    assert noise["sink_uv"] == 199.0
    assert noise["total_uv"] == 357.15
    power = plots.read_power(CASES / "plots_power_command.log")
    assert (power["analog_uw"], power["logic_uw"], power["avg_uw"]) == (56.5, 96.4, 152.9)


@pytest.mark.parametrize("reader, source, old, new", [
    (plots.read_noise, "plots_noise_post.log", "total_uv = 357.15", "total_uv = 357.1x5"),
    (plots.read_noise, "plots_noise_post.log", "total_uv = 357.15", "total_uv = 557.15"),
    (plots.read_noise, "plots_noise_post.log", "sink_uv = 199.00\n", ""),
    (plots.read_noise, "plots_noise_post.log", "column_uv = 80.00", "column_uv = 80.00\ncolumn_uv = 80.00"),
    (plots.read_power, "plots_power_command.log", "logic_uw = 96.40", "logic_uw = 69.40"),
    (plots.read_power, "plots_power_command.log", "avg_uw = 152.90", "avg_uw = nan"),
    (plots.read_power, "plots_power_command.log", "blocks_uw = 41.20", "blocks_uw = 14.20"),
    (plots.read_power, "plots_power_command.log", "block_bias_uw = 5.40", "block_bias_uw = -5.40"),
    (plots.read_power, "plots_power_command.log", "block_line_uw = 6.60\n", ""),
    (plots.read_linearity, "plots_linearity_bowed.txt", "1.000000e+00", "0.000000e+00"),
    (plots.read_linearity, "plots_linearity_bowed.txt", "e-07", "e-O7"),
    (plots.wake_errors, "wake_times_settled.txt", "e-06", "e-O6"),
])
def test_garbled_inputs_fail(tmp_path, reader, source, old, new):
    text = (CASES / source).read_text()
    assert old in text
    path = tmp_path / source
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        reader(path)


@pytest.mark.parametrize("reader", [plots.read_noise, plots.read_power, plots.read_linearity, plots.wake_errors])
def test_missing_inputs_fail(tmp_path, reader):
    with pytest.raises(FileNotFoundError):
        reader(tmp_path / "absent.txt")


def test_passing_run_gives_every_plot_named_by_configuration_and_commit(tmp_path, capsys, known_commit):
    run = make_run(tmp_path / "fatramp")
    out = tmp_path / "plots"
    assert plots.main([str(run), "--out", str(out)]) == 0
    for name in plots.PLOTS:
        path = out / f"{name}.png"
        assert 0 < path.stat().st_size < plots.SIZE_LIMIT
        assert path.read_bytes()[16:24] == (600).to_bytes(4, "big") + (400).to_bytes(4, "big")
    assert plots.Run(run).label == "signoff/fatramp.toml, commit 0123456, SIGNOFF PASS"
    data = plots.collect(plots.Run(run), plots.PLOTS)
    assert data["transfer"]["typical"][1] == "extracted core"
    assert data["noise"]["typical"][1] == "schematic"
    assert "from signoff/fatramp.toml, commit 0123456, SIGNOFF PASS" in capsys.readouterr().out


@pytest.mark.parametrize("report, says", [
    (None, "no report.json"),
    (dict(PASSING, verdict="FAIL"), "verdict FAIL"),
    (dict(PASSING, verdict="OPEN"), "verdict OPEN"),
    (dict(PASSING, verdict="PARTIAL", not_run=["spec"]), "not run"),
    (dict(PASSING, not_run=["faults"]), "not run"),
    (dict(PASSING, name="elsewhere"), "signoff/elsewhere.toml"),
    (dict(PASSING, inputs={"benches/linearity.sp": "1" * 64}), "no commit"),
    ({key: value for key, value in PASSING.items() if key != "verdict"}, "garbled"),
    (dict(PASSING, inputs=["benches/linearity.sp"]), "garbled"),
])
def test_run_that_is_not_a_passing_whole_run_is_refused(tmp_path, capsys, known_commit, report, says):
    run = make_run(tmp_path / "run", report=report)
    out = tmp_path / "plots"
    assert plots.main([str(run), "--out", str(out)]) == 1
    assert says in capsys.readouterr().err
    assert not out.exists()


def test_truncated_report_is_refused(tmp_path, capsys, known_commit):
    run = make_run(tmp_path / "run")
    (run / "report.json").write_text(json.dumps(PASSING)[:30])
    assert plots.main([str(run), "--out", str(tmp_path / "plots")]) == 1
    assert "garbled" in capsys.readouterr().err


def test_whole_run_missing_a_corner_fails_and_draws_nothing(tmp_path, capsys, known_commit):
    run = make_run(tmp_path / "whole", corners=("typical",))
    out = tmp_path / "plots"
    assert plots.main([str(run), "--out", str(out)]) == 1
    assert "slow_cold" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_file_fails_and_draws_nothing(tmp_path, capsys, known_commit):
    run = make_run(tmp_path / "whole")
    out = tmp_path / "plots"
    (run / "spec" / "noise" / "fast_hot" / "post.log").write_text("sampling_uv = 12\n")
    assert plots.main([str(run), "--out", str(out)]) == 1
    assert "post.log" in capsys.readouterr().err
    shutil.copy(CASES / "plots_noise_post.log", run / "spec" / "noise" / "fast_hot" / "post.log")
    (run / "spec" / "wake" / "slow_cold" / "cells.spice").unlink()
    assert plots.main([str(run), "--out", str(out)]) == 1
    assert not out.exists()


def test_commit_found_from_input_hashes():
    try:
        content = subprocess.run(["git", "-C", str(ROOT), "show", "HEAD:benches/linearity.sp"], capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        pytest.skip("no git history here")
    found = plots.find_commit({"benches/linearity.sp": hashlib.sha256(content).hexdigest()})
    assert found
    again = subprocess.run(["git", "-C", str(ROOT), "show", f"{found}:benches/linearity.sp"], capture_output=True, check=True).stdout
    assert again == content
    assert plots.find_commit({"benches/linearity.sp": "0" * 64}) is None
