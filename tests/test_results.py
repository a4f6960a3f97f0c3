import pytest

from ibawave import results

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_worst_corner_in_both_orders(tmp_path):
    forward = write(tmp_path, "s21_band,tt,18.9,dB,schematic\ns21_band,ss,18.4,dB,schematic\ns21_band,ff,19.2,dB,schematic\n")
    text = results.table(results.read(forward))
    assert "| S21, 100 to 900 MHz, high range | 18.9 dB | 18.4 dB (ss) |" in text

    backward = write(tmp_path, "s21_band,ff,18.4,dB,schematic\ns21_band,ss,19.2,dB,schematic\ns21_band,tt,18.9,dB,schematic\n")
    assert "| 18.4 dB (ff) |" in results.table(results.read(backward))


def test_upper_limit_picks_the_largest(tmp_path):
    path = write(tmp_path, "wake,tt,168,ns,schematic\nwake,ss,156,ns,schematic\nwake,ff,72,ns,schematic\n")
    assert "| Wake-up to within 0.5 dB | 168 ns | 168 ns (tt) |" in results.table(results.read(path))


def test_mismatch_samples_are_left_out(tmp_path):
    path = write(tmp_path, "s21_band,tt,18.9,dB,schematic\ns21_band,tt sample 2,10.0,dB,schematic\n")
    assert "| 18.9 dB (tt) |" in results.table(results.read(path))


def test_missing_row_is_printed_as_not_measured(tmp_path):
    path = write(tmp_path, "s21_band,tt,18.9,dB,schematic\n")
    assert "| Input P1dB at 500 MHz, high range | not measured | |" in results.table(results.read(path))


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "s21_band,tt,eighteen,dB,schematic\n")
    with pytest.raises(ValueError):
        results.read(path)


def test_missing_file_fails(tmp_path):
    assert results.main([str(tmp_path / "absent.csv")]) == 1


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\ns21_band,18.9\n")
    with pytest.raises(ValueError):
        results.read(path)


def test_named_corners_get_a_column_each(tmp_path):
    path = write(tmp_path, "nf_band,hot,5.1,dB,schematic\nnf_band,cold,3.6,dB,schematic\nnf_band,tt,4.1,dB,schematic\n"
                           "p1db,cold,-24.0,dBm,schematic\n")
    text = results.columns(results.read(path, ("cold", "hot")), ("cold", "hot"))
    assert "| Noise figure, 200 to 900 MHz | 3.6 dB | 5.1 dB |" in text
    assert "| Input P1dB at 500 MHz, high range | -24 dBm | not measured |" in text
    assert "S21, 100 to 900 MHz" not in text


def test_block_is_replaced_between_markers():
    text = "intro\n<!-- results -->\nold\n<!-- end results -->\noutro\n"
    assert results.replace_block(text, "results", "new") == "intro\n<!-- results -->\nnew\n<!-- end results -->\noutro\n"


def test_missing_markers_fail():
    with pytest.raises(ValueError):
        results.replace_block("no markers here\n", "results", "new")
