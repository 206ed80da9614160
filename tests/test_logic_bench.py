import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def read(name):
    return (CASES / name).read_text()


def test_failing_log_counts():
    counts = logic_bench.parse_log(read("logic_log_failing.txt"))
    assert counts["failures"] == 3
    assert counts["reset_unknowns"] == 2


def test_clean_log():
    text = "pass dark: D = 0\nchecks = 12\nfailures = 0\nreset_unknowns = 0\nbench complete\n"
    assert logic_bench.parse_log(text) == {"checks": 12, "failures": 0, "reset_unknowns": 0}


@pytest.mark.parametrize("name", ["logic_log_garbled.txt", "logic_log_truncated.txt"])
def test_broken_log_is_refused(name):
    with pytest.raises(ValueError):
        logic_bench.parse_log(read(name))


def test_empty_log_is_refused():
    with pytest.raises(ValueError):
        logic_bench.parse_log("")


def test_fail_lines_must_match_the_count():
    text = read("logic_log_failing.txt").replace("failures = 3", "failures = 2")
    with pytest.raises(ValueError):
        logic_bench.parse_log(text)


def test_bench_without_checks_is_refused():
    text = "checks = 0\nfailures = 0\nreset_unknowns = 0\nbench complete\n"
    with pytest.raises(ValueError):
        logic_bench.parse_log(text)


def test_missing_simulator_prints_no_figure(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "reset_unknowns" not in result.stdout


def test_failed_command_is_an_error(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path, 30)
