import numpy as np
import pytest

from ibawave import characterise


def test_error_is_a_size_on_either_side():
    assert characterise.s21_error_db(17.2, 16.7) == pytest.approx(0.5)
    assert characterise.s21_error_db(16.2, 16.7) == pytest.approx(0.5)
    assert characterise.s21_error_db(14.7, 16.7) == pytest.approx(2.0)


def test_cubic_fit_recovers_its_coefficients():
    time = np.linspace(0, 200e-9, 4001)
    a = 0.9 + 0.05 * np.sin(2 * np.pi * 50e6 * time)
    b = 0.4 + 0.08 * np.sin(2 * np.pi * 37e6 * time)
    x, y = a - a.mean(), b - b.mean()
    current = (1e-3 - 0.2 * x + 0.01 * y + 0.8 * x ** 2 - 0.3 * x * y + 0.1 * y ** 2
               - 3.0 * x ** 3 + 1.5 * x * x * y - 0.7 * x * y * y + 0.2 * y ** 3 + 1e-13 * np.gradient(a, time))
    fit = characterise.coefficients(time, np.column_stack([a, b]), current)
    expected = {(0, 0): 0.8, (0, 1): -0.3, (1, 1): 0.1, (0, 0, 0): -3.0, (0, 0, 1): 1.5, (0, 1, 1): -0.7,
                (1, 1, 1): 0.2}
    assert set(fit) == set(expected)
    for factors, value in expected.items():
        assert fit[factors] == pytest.approx(value, rel=2e-2, abs=2e-3)


def test_marked_values():
    text = "noise\nop in 0.891\nop y 1.08\nchain s21_db 16.8\nop broken\n"
    assert characterise.marked(text, "op") == {"in": 0.891, "y": 1.08}
    assert characterise.marked(text, "chain") == {"s21_db": 16.8}


def test_garbled_marked_value_fails():
    with pytest.raises(ValueError):
        characterise.marked("op in nan-ish\n", "op")


def test_table_reads_rows(tmp_path):
    path = tmp_path / "block.txt"
    path.write_text(" 5e8 1 2\n 5e8 3 4\n")
    assert characterise.table(path, 3).tolist() == [[5e8, 1, 2], [5e8, 3, 4]]


@pytest.mark.parametrize("text", ["", " 5e8 1\n", " 5e8 one 2\n"])
def test_garbled_or_empty_table_fails(tmp_path, text):
    path = tmp_path / "block.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        characterise.table(path, 3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        characterise.table(tmp_path / "absent.txt", 3)


def test_outside_signoff_it_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert characterise.main([]) == 1


def make_run(tmp_path, corners=("tt", "ss", "ff"), drop=None):
    for i, corner in enumerate(corners):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        lines = [f"{name} = {10.0 + i}" for name, _, _ in characterise.RECORD if name != drop]
        (folder / "command.log").write_text("ngspice chatter\n" + "\n".join(lines) + "\n")
    return tmp_path


def test_record_table_from_a_run(tmp_path):
    text = characterise.record(make_run(tmp_path))
    assert "| S21 at 500 MHz, model | 10 dB | 11 dB | 12 dB |" in text


def test_record_with_a_missing_figure_fails(tmp_path):
    with pytest.raises(ValueError):
        characterise.record(make_run(tmp_path, drop="iip3_dbm"))


def test_record_with_a_missing_corner_fails(tmp_path):
    with pytest.raises(OSError):
        characterise.record(make_run(tmp_path, corners=("tt", "ss")))
