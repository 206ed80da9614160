import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location("convert_post", pathlib.Path(__file__).parents[1] / "benches" / "convert_post.py")
convert_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(convert_post)

VDD = 1.2
CYCLE = 4e-9


DRIFT = 1e-3  # V a cycle, 1.28 LSB, so a sample one cycle off moves the step visibly


def column(cycle, signal, reset):
    """CSB in a row: drifting signal level, a ramp to the reset level through the pixel reset, drift again."""
    if cycle < 135:
        return signal + DRIFT * cycle
    if cycle < 185:
        start = signal + DRIFT * 135
        return start + (reset - start) * (cycle - 135) / 50
    return reset - DRIFT * (cycle - 185)


# EN rises between two 2 ns points, so the post finds the row a quarter cycle early
EDGE = -0.25


def expected_step(signal, reset):
    return (column(convert_post.RESET_SAMPLE + EDGE, signal, reset)
            - column(convert_post.SIGNAL_SAMPLE + EDGE, signal, reset))


def waveforms(rows, count=None):
    """A run on a 2 ns grid: each row (code, signal level, reset level, valid) starts at 20 ns + k * 8 us."""
    count = len(rows) if count is None else count
    end = 20e-9 + 8e-6 * count + 100e-9
    times = [index * 2e-9 for index in range(int(end / 2e-9))]
    columns = {name: [] for name in convert_post.SIGNALS}
    for t in times:
        row = min(int((t - 20e-9) // 8e-6), len(rows) - 1) if t >= 20e-9 else -1
        offset = t - 20e-9 - max(row, 0) * 8e-6
        code, signal, reset, valid = rows[max(row, 0)]
        active = row >= 0 and offset < 1875 * CYCLE
        columns["en"].append(VDD if active else 0.0)
        columns["csb"].append(column(offset / CYCLE, signal, reset))
        latched = row >= 0 and offset >= 1876 * CYCLE
        columns["valid"].append(VDD if latched and valid else 0.0)
        for bit in range(10):
            columns[f"d{bit}"].append(VDD * (code >> bit & 1) if latched else 0.0)
    data = []
    for name in convert_post.SIGNALS:
        data += [times, columns[name]]
    return data


def test_rows_known_codes_and_steps():
    rows = [(12, 2.40, 2.41, 1), (510, 2.00, 2.40, 1), (900, 1.70, 2.40, 1)]
    found = convert_post.rows(waveforms(rows), VDD)
    assert [code for code, _, _ in found] == [12, 510, 900]
    ideals = [expected_step(signal, reset) / (0.8 / 1024) for _, signal, reset, _ in rows]
    assert [ideal for _, _, ideal in found] == pytest.approx(ideals, abs=0.01)


def test_sample_cycles_are_the_phase_table():
    # the signal is read just before the auto-zero release, the reset level just before the window
    assert convert_post.SIGNAL_SAMPLE == 124
    assert convert_post.RESET_SAMPLE == 229
    step = expected_step(2.0, 2.4)
    off_by_one = column(convert_post.RESET_SAMPLE, 2.0, 2.4) - column(convert_post.SIGNAL_SAMPLE + 1, 2.0, 2.4)
    assert abs(step - off_by_one) / (0.8 / 1024) > 1


def test_rows_step_sign():
    found = convert_post.rows(waveforms([(0, 2.40, 2.30, 1)]), VDD)
    assert found[0][2] == pytest.approx(expected_step(2.40, 2.30) / (0.8 / 1024), abs=0.01)
    assert found[0][2] < -100


def test_rows_invalid_row():
    found = convert_post.rows(waveforms([(512, 2.0, 2.4, 0)]), VDD)
    assert found[0][1] == 0


def test_main_prints_figures(tmp_path, capsys):
    data = waveforms([(12, 2.40, 2.41, 1), (520, 2.00, 2.40, 1), (890, 1.70, 2.40, 1)])
    with open(tmp_path / "convert_rows.txt", "w") as file:
        for row in zip(*data):
            file.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    convert_post.main("convert_rows", tmp_path, VDD)
    out = capsys.readouterr().out
    assert "order_ok = 1" in out
    ideals = [expected_step(signal, reset) / (0.8 / 1024) for signal, reset in ((2.40, 2.41), (2.00, 2.40), (1.70, 2.40))]
    worst = max(abs(code - ideal) for code, ideal in zip((12, 520, 890), ideals)) / 1024 * 100
    assert f"worst_error_pct = {worst:.3f}" in out


def test_main_refuses_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        convert_post.main("convert_rows", tmp_path, VDD)


def test_overexposed_row_prints_its_code(tmp_path, capsys):
    data = waveforms([(1023, 0.4, 2.5, 1)])
    with open(tmp_path / "convert_over.txt", "w") as file:
        for row in zip(*data):
            file.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    convert_post.main("convert_over", tmp_path, VDD)
    assert "code = 1023" in capsys.readouterr().out


def test_unlatched_row_fails(tmp_path):
    data = waveforms([(900, 1.7, 2.4, 0)])
    with open(tmp_path / "convert_full.txt", "w") as file:
        for row in zip(*data):
            file.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    with pytest.raises(SystemExit):
        convert_post.main("convert_full", tmp_path, VDD)
