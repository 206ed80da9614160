import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import row_timing  # noqa: E402

GOOD = """* phase table
.param cycle=4n
.param sample_signal=125 offset_signal=130 pixel_reset_start=135 pixel_reset_end=185
.param load=200 column_hold=300
.param signal_window_start=230 signal_window_end=1510
.param sample_reset=1570 offset_reset=1575
.param reset_window_start=1615 reset_window_end=1871
.param row_end=1875 row_length=2000
.param clear_wake_end=25 clear_pixel_start=132 clear_pixel_end=190
.param clear_reset_start=1510 clear_reset_end=1535
"""


def write(tmp_path, text):
    path = tmp_path / "row_timing.inc"
    path.write_text(text)
    return path


def test_known_table(tmp_path):
    values = row_timing.load(write(tmp_path, GOOD))
    assert values["cycle"] == pytest.approx(4e-9)
    assert values["signal_window_end"] - values["signal_window_start"] == 1280
    assert values["reset_window_end"] - values["reset_window_start"] == 256
    assert "-DROW_SAMPLE_RESET=1570" in row_timing.defines(values)


def test_project_table_loads():
    values = row_timing.load()
    assert values["signal_window_end"] - values["signal_window_start"] == 1280
    assert values["cycle"] == pytest.approx(4e-9)


@pytest.mark.parametrize("change", [
    ("sample_reset=1570", "sample_reset=1570.5"),
    ("sample_reset=1570", "sample_reset=15x0"),
    ("sample_reset=1570 ", ""),
    ("row_end=1875", "row_end=1875 row_end=1876"),
    ("offset_signal=130", "offset_signal=120"),
    ("load=200", "load=240"),
    (".param cycle=4n", "cycle=4n"),
    ("clear_reset_end=1535", "clear_reset_end=1525 clear_spare=3"),
])
def test_broken_tables_are_refused(tmp_path, change):
    with pytest.raises(ValueError):
        row_timing.load(write(tmp_path, GOOD.replace(*change)))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(OSError):
        row_timing.load(tmp_path / "none.inc")
