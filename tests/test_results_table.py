import pytest

import results_table

README = """# title

<!-- results: written by scripts/results_table.py -->
old results
<!-- end of results -->

text between

<!-- cpu: written by scripts/results_table.py -->
old cpu
<!-- end of cpu -->
"""


@pytest.fixture
def root(tmp_path, monkeypatch):
    monkeypatch.setattr(results_table, "ROOT", tmp_path)
    (tmp_path / "README.md").write_text(README)
    spec = tmp_path / "run" / "spec"
    (spec / "noise" / "typical").mkdir(parents=True)
    (spec / "table.md").write_text("| Row | Limit |\n|---|---|\n| noise | at most 400 |\n")
    (tmp_path / "run" / "report.json").write_text('{"verdict": "PASS"}')
    return tmp_path


def test_both_tables_written(root):
    (root / "run/spec/noise/typical/run.log").write_text("total_uv = 300\nngspice cpu time 14.70 s\n")
    results_table.main("run", "abc1234")
    text = (root / "README.md").read_text()
    assert "old results" not in text and "old cpu" not in text and "text between" in text
    assert "| noise | at most 400 |" in text
    assert "| noise | rows | 1 | 1 | 0 | 14.7 | 0.24 |" in text
    assert text.count("commit abc1234") == 2 and "commit abc1234, SIGNOFF PASS" in text


def test_garbled_cpu_record_fails(root):
    (root / "run/spec/noise/typical/run.log").write_text("ngspice cpu time lots s\n")
    with pytest.raises(SystemExit):
        results_table.main("run", "abc1234")
    assert (root / "README.md").read_text() == README


def test_failed_or_garbled_run_refused(root):
    (root / "run/spec/noise/typical/run.log").write_text("ngspice cpu time 14.70 s\n")
    for report in ('{"verdict": "FAIL"}', '{"verdict": "PARTIAL"}', '{"outcome": "PASS"}', '{"verdict": '):
        (root / "run/report.json").write_text(report)
        with pytest.raises(SystemExit):
            results_table.main("run", "abc1234")
    (root / "run/report.json").unlink()
    with pytest.raises(SystemExit):
        results_table.main("run", "abc1234")
    assert (root / "README.md").read_text() == README
