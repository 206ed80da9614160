import os

import pytest

import bench_cpu


def write(folder, path, text):
    place = folder / path
    place.parent.mkdir(parents=True, exist_ok=True)
    place.write_text(text)


@pytest.fixture
def run_folder(tmp_path):
    write(tmp_path, "spec/noise/fast_hot/run.log", "Circuit: noise\ntotal_uv = 354.5\n\nngspice cpu time 12.50 s\n")
    write(tmp_path, "spec/wake/typical/command.log", "time_ns = 345\n")
    write(tmp_path, "spec/wake/typical/pd1us_200ns/run.log", "ngspice cpu time 30.25 s\n")
    write(tmp_path, "spec/wake/typical/pd50us_200ns/run.log", " Reference value :  1.2e-06\nngspice cpu time 60.00 s\n")
    write(tmp_path, "spec/wake/slow_cold/pd1us_200ns/run.log", "ngspice cpu time 40.00 s\n")
    write(tmp_path, "faults/output_clear_long/run/spec/model/typical/level00/run.log", "ngspice cpu time 100.00 s\n")
    write(tmp_path, "faults/output_clear_long/build.log", "ngspice cpu time 5.00 s\n")
    return tmp_path


def test_known_totals(run_folder):
    runs = bench_cpu.collect(run_folder)
    assert runs[("", "wake", "typical")] == [30.25, 60.0]
    assert runs[("", "wake", "slow_cold")] == [40.0]
    assert runs[("faults/output_clear_long", "model", "typical")] == [100.0]
    assert len(runs) == 4

    lines = bench_cpu.table(runs)
    assert lines[2:5] == ["| wake | rows | 2 | 3 | 0 | 130.2 | 2.17 |",
                          "| model | faults/output_clear_long | 1 | 1 | 0 | 100.0 | 1.67 |",
                          "| noise | rows | 1 | 1 | 0 | 12.5 | 0.21 |"]
    assert lines[-1] == "| total | | | 5 | 0 | 242.8 | 4.05 |"


def test_unrecorded_run_is_counted(run_folder):
    write(run_folder, "spec/noise/typical/run.log", "total_uv = 300\n")
    runs = bench_cpu.collect(run_folder)
    assert runs[("", "noise", "typical")] == [None]
    assert "| noise | rows | 2 | 2 | 1 | 12.5 | 0.21 |" in bench_cpu.table(runs)


@pytest.mark.parametrize("line", ["ngspice cpu time twelve s", "ngspice cpu time -3 s", "ngspice cpu time 3", "ngspice cpu time nan s"])
def test_garbled_record_fails(run_folder, line):
    write(run_folder, "spec/noise/typical/run.log", f"{line}\n")
    with pytest.raises(ValueError):
        bench_cpu.collect(run_folder)


def test_two_records_fail(tmp_path):
    write(tmp_path, "spec/noise/typical/run.log", "ngspice cpu time 1.00 s\nngspice cpu time 2.00 s\n")
    with pytest.raises(ValueError):
        bench_cpu.collect(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_cpu.collect(tmp_path / "absent")
    write(tmp_path, "build.log", "ngspice cpu time 1.00 s\n")
    with pytest.raises(ValueError):
        bench_cpu.collect(tmp_path)


def test_command_line_fails_on_missing_folder(tmp_path):
    with pytest.raises(SystemExit) as stop:
        bench_cpu.main([str(tmp_path / "absent")])
    assert stop.value.code != 0


def test_own_process_is_read():
    name, parent, seconds = bench_cpu.process_cpu(os.getpid())
    assert parent == os.getppid()
    assert seconds >= 0
    with pytest.raises(LookupError):
        bench_cpu.caller_cpu()
