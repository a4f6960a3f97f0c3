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
    text = results.columns(results.read_points(path, ("cold", "hot")), ("cold", "hot"))
    assert "| Noise figure, 200 to 900 MHz | at most 4.6 dB | 3.6 dB | 5.1 dB |" in text
    assert "| Input P1dB at 500 MHz, high range | at least -25 dBm | -24 dBm | not measured |" in text
    assert "S21, 100 to 900 MHz" not in text


def test_budgets_stand_beside_their_figures(tmp_path):
    path = write(tmp_path, "s11_band,hot,-9.5,dB,schematic\nstab_k,hot,1.85,,schematic\n"
                           "range_step,hot,11.4,dB,schematic\nidd_active,hot,13.9,mA,schematic\n")
    lines = results.columns(results.read_points(path, ("hot",)), ("hot",)).splitlines()
    assert lines[0] == "| Figure | Budget | hot |"
    assert "| S11, 100 to 900 MHz, high range | at most -10 dB | -9.5 dB |" in lines
    assert "| Rollett K, 10 MHz to 10 GHz | at least 2 | 1.85 |" in lines
    assert "| S21 step between the ranges at 500 MHz | 10 to 14 dB | 11.4 dB |" in lines
    assert "| Active supply current, high range |  | 13.9 mA |" in lines


def test_rows_over_supply_give_their_worst_point_in_both_orders(tmp_path):
    forward = write(tmp_path, "s11_band_supply,hot temp=-40 vdd=1.62,-12.3,dB,schematic\n"
                              "s11_band_supply,hot temp=-40 vdd=1.98,-9.77,dB,schematic\n"
                              "s11_band_supply,hot temp=85 vdd=1.62,-14.8,dB,schematic\n"
                              "stab_k_supply,hot temp=-40 vdd=1.98,1.78,,schematic\n"
                              "stab_k_supply,hot temp=85 vdd=1.62,2.94,,schematic\n")
    text = results.columns(results.read_points(forward, ("hot",)), ("hot",))
    assert "| S11, 100 to 900 MHz, high range, over supply and temperature | at most -10 dB | " \
           "-9.77 dB (temp=-40 vdd=1.98) |" in text
    assert "| Rollett K, over supply and temperature | at least 2 | 1.78 (temp=-40 vdd=1.98) |" in text

    backward = write(tmp_path, "s11_band_supply,hot temp=85 vdd=1.62,-9.77,dB,schematic\n"
                               "s11_band_supply,hot temp=-40 vdd=1.98,-14.8,dB,schematic\n"
                               "s11_band_supply,hot temp=-40 vdd=1.62,-12.3,dB,schematic\n"
                               "stab_k_supply,hot temp=85 vdd=1.62,1.78,,schematic\n"
                               "stab_k_supply,hot temp=-40 vdd=1.98,2.94,,schematic\n")
    text = results.columns(results.read_points(backward, ("hot",)), ("hot",))
    assert "| at most -10 dB | -9.77 dB (temp=85 vdd=1.62) |" in text
    assert "| at least 2 | 1.78 (temp=85 vdd=1.62) |" in text


def test_plain_rows_and_rows_over_supply_are_kept_apart(tmp_path):
    path = write(tmp_path, "nf_band,hot,4.1,dB,schematic\nnf_band,hot temp=85 vdd=1.62,9.0,dB,schematic\n"
                           "nf_band_supply,hot,9.0,dB,schematic\nnf_band_supply,hot temp=85 vdd=1.62,4.9,dB,schematic\n"
                           "nf_band_supply,hot sample 2,9.0,dB,schematic\nnf_band_supply,cold temp=85 vdd=1.62,9.0,dB,"
                           "schematic\n")
    text = results.columns(results.read_points(path, ("hot",)), ("hot",))
    assert "| Noise figure, 200 to 900 MHz | at most 4.6 dB | 4.1 dB |" in text
    assert ("| Noise figure, 200 to 900 MHz, over supply and temperature | at most 4.6 dB | "
            "4.9 dB (temp=85 vdd=1.62) |") in text


def test_budget_of_each_supply_row_is_its_plain_rows():
    assert results.budget("nf_band_supply", "dB") == results.budget("nf_band", "dB") == "at most 4.6 dB"
    assert results.budget("range_step_supply", "dB") == "10 to 14 dB"
    assert results.budget("rewake", "ns") == ""


def test_crossings_table_is_written_into_its_block(tmp_path):
    path = write(tmp_path, "s11_band,hot,-9.5,dB,schematic\ns11_band_supply,hot temp=85 vdd=1.98,-9.2,dB,schematic\n")
    target = tmp_path / "crossings.md"
    target.write_text("intro\n<!-- crossings -->\nold\n<!-- end crossings -->\n")
    assert results.main(["--into", str(target), "crossings", str(path), "hot"]) == 0
    text = target.read_text()
    assert "| S11, 100 to 900 MHz, high range | at most -10 dB | -9.5 dB |" in text
    assert "| S11, 100 to 900 MHz, high range, over supply and temperature | at most -10 dB | " \
           "-9.2 dB (temp=85 vdd=1.98) |" in text
    assert "old" not in text


def test_garbled_crossings_value_fails_the_command(tmp_path):
    path = write(tmp_path, "s11_band_supply,hot temp=85 vdd=1.98,minus nine,dB,schematic\n")
    target = tmp_path / "crossings.md"
    target.write_text("<!-- crossings -->\nold\n<!-- end crossings -->\n")
    assert results.main(["--into", str(target), "crossings", str(path), "hot"]) == 1
    assert "old" in target.read_text()


def test_block_is_replaced_between_markers():
    text = "intro\n<!-- results -->\nold\n<!-- end results -->\noutro\n"
    assert results.replace_block(text, "results", "new") == "intro\n<!-- results -->\nnew\n<!-- end results -->\noutro\n"


def test_missing_markers_fail():
    with pytest.raises(ValueError):
        results.replace_block("no markers here\n", "results", "new")


def test_spread_takes_the_lowest_and_highest_place_of_each_row(tmp_path):
    path = write(tmp_path, "low,ss temp=85 vdd=1.62,14.7,dB,schematic\nlow,tt,17.2,dB,schematic\n"
                           "high,tt,17.2,dB,schematic\nhigh,ss temp=-40 vdd=1.98,18.3,dB,schematic\n")
    text = results.spread(path, "low", "high", "S21")
    assert "| S21 | 14.7 dB (ss temp=85 vdd=1.62) | 18.3 dB (ss temp=-40 vdd=1.98) | 3.6 dB |" in text


def test_spread_in_both_orders(tmp_path):
    path = write(tmp_path, "high,ff,16.1,dB,schematic\nhigh,ss,18.0,dB,schematic\n"
                           "low,ff,16.1,dB,schematic\nlow,ss,18.0,dB,schematic\n")
    assert "| 16.1 dB (ff) | 18 dB (ss) | 1.9 dB |" in results.spread(path, "low", "high", "S21")

    path = write(tmp_path, "high,ss,16.1,dB,schematic\nhigh,ff,18.0,dB,schematic\n"
                           "low,ss,16.1,dB,schematic\nlow,ff,18.0,dB,schematic\n")
    assert "| 16.1 dB (ss) | 18 dB (ff) | 1.9 dB |" in results.spread(path, "low", "high", "S21")


def test_spread_without_a_row_fails(tmp_path):
    path = write(tmp_path, "low,tt,17.2,dB,schematic\n")
    with pytest.raises(ValueError):
        results.spread(path, "low", "high", "S21")
    assert results.main(["--spread", "low", "high", str(path)]) == 1


def test_spread_with_a_garbled_value_fails(tmp_path):
    path = write(tmp_path, "low,tt,17.2,dB,schematic\nhigh,tt,high,dB,schematic\n")
    with pytest.raises(ValueError):
        results.spread(path, "low", "high", "S21")
