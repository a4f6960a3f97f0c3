import numpy as np
import pytest

from ibawave import datasheet

HEADER = "row,where,value,unit,netlist\n"
CORNERS = ["tt", "ss", "ff"]
CONFIG = datasheet.load_config(datasheet.ROOT / datasheet.DEFAULT_CONFIG)
SPECS = {spec["name"]: spec for spec in CONFIG["spec"]}
EXTRACTED = {bench["name"]: frozenset({"lna_core"}) for bench in CONFIG["bench"]}


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + text)
    return path


def table(tmp_path, text, extracted=None):
    values = datasheet.read_values(write(tmp_path, text), CORNERS)
    return datasheet.rows_table(CONFIG, values, EXTRACTED if extracted is None else extracted)


def line_of(text, row):
    return next(line for line in text.splitlines() if f"({row}) |" in line)


def test_lower_limit_picks_the_lowest_in_both_orders(tmp_path):
    forward = table(tmp_path, "s21_band,tt,15.4,dB,schematic\ns21_band,ss,14.5,dB,schematic\n"
                              "s21_band,ff,15.8,dB,schematic\n")
    assert "| 15.4 dB | 14.5 dB | ss |" in line_of(forward, "s21_band")

    backward = table(tmp_path, "s21_band,ff,14.5,dB,schematic\ns21_band,ss,15.8,dB,schematic\n"
                               "s21_band,tt,15.4,dB,schematic\n")
    assert "| 15.4 dB | 14.5 dB | ff |" in line_of(backward, "s21_band")


def test_upper_limit_picks_the_highest_in_both_orders(tmp_path):
    forward = table(tmp_path, "nf_band,tt,4.3,dB,schematic\nnf_band,ss,4.0,dB,schematic\nnf_band,ff,4.5,dB,schematic\n")
    assert "| 4.3 dB | 4.5 dB | ff |" in line_of(forward, "nf_band")

    backward = table(tmp_path, "nf_band,ff,4.0,dB,schematic\nnf_band,ss,4.5,dB,schematic\nnf_band,tt,4.3,dB,schematic\n")
    assert "| 4.3 dB | 4.5 dB | ss |" in line_of(backward, "nf_band")


def test_negative_upper_limit_keeps_its_sign(tmp_path):
    text = table(tmp_path, "s11_band,tt,-13.3,dB,schematic\ns11_band,ss,-10.2,dB,schematic\n"
                           "s11_band,ff,-15.6,dB,schematic\n")
    assert "| -13.3 dB | -10.2 dB | ss |" in line_of(text, "s11_band")


def test_two_sided_row_picks_the_least_margin_in_both_orders():
    spec = SPECS["range_step"]
    assert datasheet.pick({"tt": 10.8, "ff": 13.9, "ss": 12.0}, spec) == ("ff", 13.9)
    assert datasheet.pick({"ss": 12.0, "ff": 10.8, "tt": 13.9}, spec) == ("tt", 13.9)
    assert datasheet.pick({"tt": 10.2, "ff": 13.5, "ss": 12.0}, spec) == ("tt", 10.2)
    assert datasheet.pick({"ss": 12.0, "ff": 10.2, "tt": 13.5}, spec) == ("ff", 10.2)


def test_samples_give_their_span_and_worst_sample(tmp_path):
    text = table(tmp_path, "s21_band_mc,tt sample 1,15.2,dB,schematic\ns21_band_mc,tt sample 2,14.9,dB,schematic\n"
                           "s21_band_mc,tt sample 3,15.7,dB,schematic\n")
    assert "| 14.9 to 15.7 dB | 14.9 dB | tt sample 2 |" in line_of(text, "s21_band_mc")


def test_statistic_is_printed_with_its_place(tmp_path):
    text = table(tmp_path, 's21_mid_sigma,"tt, sigma of 16 samples",0.246,dB,schematic\n')
    assert "| 0.246 dB | 0.246 dB | tt, sigma of 16 samples |" in line_of(text, "s21_mid_sigma")


def test_model_rows_absent_are_not_measured(tmp_path):
    text = table(tmp_path, "s21_band,tt,15.4,dB,schematic\n", {"sparam": frozenset({"lna_core"})})
    assert "| not measured | | | model |" in line_of(text, "model_agree")
    assert "| not measured | | | model |" in line_of(text, "iip3")
    assert line_of(text, "s21_band").endswith("| extracted |")


def test_model_rows_present_are_printed_as_model(tmp_path):
    text = table(tmp_path, "model_agree,tt,0.3,dB,model\nmodel_agree,ss,0.7,dB,model\nmodel_agree,ff,0.2,dB,model\n"
                           "iip3,tt,-9.5,dBm,model\niip3,ss,-11.0,dBm,model\niip3,ff,-8.7,dBm,model\n")
    assert "| 0.3 dB | 0.7 dB | ss | model |" in line_of(text, "model_agree")
    assert "| -9.5 dBm | -11 dBm | ss | model |" in line_of(text, "iip3")


def test_schematic_bench_is_marked_schematic(tmp_path):
    text = table(tmp_path, "s21_band,tt,15.4,dB,schematic\n", {"sparam": frozenset()})
    assert line_of(text, "s21_band").endswith("| schematic |")


def test_values_without_their_bench_folder_fail(tmp_path):
    with pytest.raises(ValueError):
        table(tmp_path, "s21_band,tt,15.4,dB,schematic\n", {"noise": frozenset({"lna_core"})})


def test_extracted_blocks_are_read_from_each_run(tmp_path):
    for corner in CORNERS:
        folder = tmp_path / "spec" / "sparam" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* The cells of bench sparam\n* lna_core, extracted by Magic\n"
                                            ".subckt lna_core vdd vss\n.ends\n* lna_ref\n.subckt lna_ref vdd vss\n.ends\n")
    assert datasheet.netlists(tmp_path) == {"sparam": frozenset({"lna_core"})}

    (tmp_path / "spec" / "sparam" / "ss" / "cells.spice").write_text("* lna_core\n.subckt lna_core vdd vss\n.ends\n")
    with pytest.raises(ValueError):
        datasheet.netlists(tmp_path)


def test_spread_goal_in_both_orders(tmp_path):
    goal = CONFIG["goal"][0]
    forward = datasheet.read_values(write(tmp_path, (
        "s21_mid,tt,16.8,dB,schematic\ns21_mid,ss,16.4,dB,schematic\ns21_mid,ff,16.9,dB,schematic\n"
        "s21_mid_top,tt,16.8,dB,schematic\ns21_mid_top,ss,16.4,dB,schematic\ns21_mid_top,ff,16.9,dB,schematic\n")),
        CORNERS)
    assert datasheet.goal_value(goal, CONFIG, forward) == pytest.approx(0.5)

    backward = datasheet.read_values(write(tmp_path, (
        "s21_mid,ff,16.4,dB,schematic\ns21_mid,ss,16.9,dB,schematic\ns21_mid,tt,16.8,dB,schematic\n"
        "s21_mid_top,ff,16.4,dB,schematic\ns21_mid_top,ss,16.9,dB,schematic\ns21_mid_top,tt,16.8,dB,schematic\n")),
        CORNERS)
    assert datasheet.goal_value(goal, CONFIG, backward) == pytest.approx(0.5)
    assert datasheet.goal_value(goal, CONFIG, {}) is None


def test_places_outside_a_rows_own_corners_are_dropped(tmp_path):
    values = datasheet.read_values(write(tmp_path, "nf_typ,tt,4.3,dB,schematic\nnf_typ,ff,4.5,dB,schematic\n"
                                                   "nf_band,ff,4.5,dB,schematic\n"), CORNERS, CONFIG["spec"])
    assert values["nf_typ"]["corner"] == {"tt": 4.3}
    assert values["nf_band"]["corner"] == {"ff": 4.5}
    assert "| 4.3 dB | 4.3 dB | tt |" in line_of(datasheet.rows_table(CONFIG, values, EXTRACTED), "nf_typ")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        datasheet.read_values(write(tmp_path, "s21_band,tt,fifteen,dB,schematic\n"), CORNERS)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\ns21_band,15.4\n")
    with pytest.raises(ValueError):
        datasheet.read_values(path, CORNERS)


def test_supply_and_temperature_places_pick_the_worst_in_both_orders(tmp_path):
    forward = table(tmp_path, "range_s11_supply,tt temp=-40 vdd=1.62,-18.0,dB,schematic\n"
                              "range_s11_supply,ss temp=85 vdd=1.62,-11.1,dB,schematic\n"
                              "range_s11_supply,ff temp=85 vdd=1.98,-15.0,dB,schematic\n")
    assert "| -11.1 dB | ss temp=85 vdd=1.62 |" in line_of(forward, "range_s11_supply")

    backward = table(tmp_path, "range_s11_supply,ff temp=85 vdd=1.98,-11.1,dB,schematic\n"
                               "range_s11_supply,ss temp=85 vdd=1.62,-15.0,dB,schematic\n"
                               "range_s11_supply,tt temp=-40 vdd=1.62,-18.0,dB,schematic\n")
    assert "| -11.1 dB | ff temp=85 vdd=1.98 |" in line_of(backward, "range_s11_supply")


def test_supply_place_of_an_unknown_corner_fails(tmp_path):
    with pytest.raises(ValueError):
        datasheet.read_values(write(tmp_path, "range_s11_supply,hot temp=85 vdd=1.62,-11.1,dB,schematic\n"), CORNERS)


def test_unknown_place_fails(tmp_path):
    with pytest.raises(ValueError):
        datasheet.read_values(write(tmp_path, "s21_band,hot,15.4,dB,schematic\n"), CORNERS)


def test_status_table_without_status_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst |\n|---|---|---|\n| S21, 100 to 900 MHz | at least 12 | 14.5 |\n")
    with pytest.raises(ValueError):
        datasheet.read_status(path)


def test_unmet_row_carries_its_pending_reason(tmp_path):
    values = datasheet.read_values(write(tmp_path, "p1db_low,tt,-14.9,dBm,schematic\np1db_low,ss,-24.8,dBm,schematic\n"
                                                   "p1db_low,ff,-11.0,dBm,schematic\n"), CORNERS)
    status = {spec["about"]: "met on the schematic" for spec in CONFIG["spec"]}
    status[SPECS["p1db_low"]["about"]] = "missed on the schematic"
    status[SPECS["model_agree"]["about"]] = "not measured"
    pending = [("ibawave:spec:p1db_low", "the low range does not switch in at ss"),
               ("model", "the chain model is not built yet")]
    benches = {bench["name"] for bench in CONFIG["bench"]} - {"model"}
    lines = datasheet.unmet(CONFIG, values, status, pending, "ibawave", benches)
    assert [line.split(" (")[1].split(",")[0] for _, line in lines] == ["model_agree", "iip3", "p1db_low"]
    (model_reason, model_agree), (iip3_reason, iip3), (p1db_reason, p1db_low) = lines
    assert "(p1db_low, compression.ip1db_low_dbm): -24.8 dBm at ss against at least -15 dBm" in p1db_low
    assert p1db_reason == "In signoff/pending: the low range does not switch in at ss."
    assert "(model_agree, model.s21_error_db): not measured" in model_agree
    assert iip3.endswith("A stretch row, which gates nothing.")
    assert iip3_reason == "In signoff/pending under model: the chain model is not built yet."

    text = datasheet.grouped(lines)
    assert text[0] == "- In signoff/pending under model: the chain model is not built yet."
    assert text[1].startswith("  - Model S21") and text[2].startswith("  - IIP3")


def test_stretch_row_takes_its_reason_from_its_own_key(tmp_path):
    values = datasheet.read_values(write(tmp_path, "nf_typ,tt,4.34,dB,schematic\n"), CORNERS)
    status = {spec["about"]: "met on the schematic" for spec in CONFIG["spec"]}
    status[SPECS["nf_typ"]["about"]] = "missed on the schematic"
    pending = [("stretch-nf_typ", "the noise budget is 4.3 dB at tt")]
    benches = {bench["name"] for bench in CONFIG["bench"]} | {"model"}
    values.update(datasheet.read_values(write(tmp_path, "model_agree,tt,0.3,dB,model\niip3,tt,-7.0,dBm,model\n"),
                                        CORNERS))
    lines = datasheet.unmet(CONFIG, values, status, pending, "ibawave", benches)
    assert [reason for reason, _ in lines] == ["In signoff/pending under stretch-nf_typ: the noise budget is 4.3 dB at tt."]
    assert "4.34 dB at tt" in lines[0][1]


def test_model_rows_met_by_a_model_bench_are_not_listed(tmp_path):
    values = datasheet.read_values(write(tmp_path, "model_agree,tt,0.3,dB,model\niip3,tt,-7.0,dBm,model\n"), CORNERS)
    status = {spec["about"]: "met on the schematic" for spec in CONFIG["spec"]}
    benches = {bench["name"] for bench in CONFIG["bench"]} | {"model"}
    assert datasheet.unmet(CONFIG, values, status, [], "ibawave", benches) == []


def write_range(folder, cases, high, low):
    folder.mkdir(parents=True)
    (folder / "range_high.s2p").write_text((cases / high).read_text())
    (folder / "range_low.s2p").write_text((cases / low).read_text())


def test_range_step_has_its_sign(tmp_path, cases):
    write_range(tmp_path / "spec" / "range" / "tt", cases, "known_gain.s2p", "known_gain_low.s2p")
    write_range(tmp_path / "spec" / "range" / "ss", cases, "known_gain.s2p", "known_gain.s2p")
    write_range(tmp_path / "spec" / "range" / "ff", cases, "known_gain_low.s2p", "known_gain.s2p")
    steps = datasheet.range_steps(tmp_path, CORNERS)
    assert steps == pytest.approx({"tt": 12.0, "ss": 0.0, "ff": -12.0}, abs=1e-4)
    assert datasheet.steps_sentence({"tt": 12.0, "ss": 0.0}) == (
        "S21 at 500 MHz falls from the high range to the low by 12.0 dB at tt, read from range_high.s2p and "
        "range_low.s2p. At ss (0.00 dB) the low range does not switch in, so its low-range curves lie on the "
        "high range's.")


def test_truncated_range_file_fails(tmp_path, cases):
    write_range(tmp_path / "spec" / "range" / "tt", cases, "known_gain.s2p", "truncated.s2p")
    with pytest.raises(ValueError, match="range_low.s2p"):
        datasheet.range_steps(tmp_path, ["tt"])


def test_missing_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    code = datasheet.main([str(tmp_path), "--command", "signoff sim", "--datasheet", str(tmp_path / "d.md"),
                           "--plots", str(tmp_path / "plots"), "--readme", str(tmp_path / "README.md")])
    assert code == 1
    assert not (tmp_path / "d.md").exists()


def test_garbled_values_fail_the_command(tmp_path):
    (tmp_path / "spec").mkdir()
    write(tmp_path / "spec", "s21_band,tt,,,\ns21_band,ss,x,dB,schematic\n")
    code = datasheet.main([str(tmp_path), "--command", "signoff sim", "--datasheet", str(tmp_path / "d.md"),
                           "--plots", str(tmp_path / "plots"), "--readme", str(tmp_path / "README.md")])
    assert code == 1


def test_missing_run_folder_fails(tmp_path):
    code = datasheet.main([str(tmp_path / "absent"), "--command", "signoff sim",
                           "--datasheet", str(tmp_path / "d.md"), "--plots", str(tmp_path / "plots"),
                           "--readme", str(tmp_path / "README.md")])
    assert code == 1


def test_run_without_report_needs_its_command(tmp_path):
    with pytest.raises(ValueError):
        datasheet.run_command(tmp_path, None, datasheet.ROOT / datasheet.DEFAULT_CONFIG)
    (tmp_path / "report.json").write_text("{}")
    assert datasheet.run_command(tmp_path, None, datasheet.ROOT / datasheet.DEFAULT_CONFIG).startswith(
        "signoff run signoff/ibawave.toml --out ")


def test_readme_block_is_the_results_table(tmp_path):
    path = write(tmp_path, "s21_band,tt,15.4,dB,schematic\ns21_band,ss,14.5,dB,schematic\n")
    block = datasheet.readme_block("signoff run signoff/ibawave.toml", "build/signoff/ibawave/spec/values.csv",
                                   datasheet.corner_values(datasheet.read_values(path, CORNERS), CORNERS))
    assert block.startswith("From `signoff run signoff/ibawave.toml` (build/signoff/ibawave/spec/values.csv):\n\n")
    assert "| S21, 100 to 900 MHz, high range | 15.4 dB | 14.5 dB (ss) |" in block


def test_band_edges_read_the_low_range(tmp_path):
    folder = tmp_path / "spec" / "range" / "tt"
    folder.mkdir(parents=True)
    lines = ["# Hz S RI R 50"]
    for f in (50e6, 100e6, 500e6, 900e6, 1e9):
        gain = 4.0 if f <= 100e6 else (2.0 if f < 900e6 else 0.5)
        lines.append(f"{f:.6e} 0 0 {gain} 0 0 0 0 0")
    (folder / "range_low.s2p").write_text("\n".join(lines) + "\n")
    low, high = datasheet.band_edges(tmp_path, "tt")
    assert low == pytest.approx(20 * np.log10(4.0), abs=1e-6)
    assert high == pytest.approx(20 * np.log10(0.5), abs=1e-6)


def test_band_edges_of_a_missing_file_fail(tmp_path):
    with pytest.raises((OSError, ValueError)):
        datasheet.band_edges(tmp_path, "tt")


CROSSINGS = ["ss_cold_low_passives", "ff_hot_low_supply", "ff_hot_high_passives", "ss_cold_high_supply"]


def sentences(found, crossing_found):
    return datasheet.current_sentences(SPECS["idd_active"], CORNERS, found, "run/spec/values.csv", CROSSINGS,
                                       crossing_found, "crossings/spec/values.csv")


def test_current_over_the_corners_in_both_orders(tmp_path):
    forward = datasheet.currents(write(tmp_path, "idd_active,tt,11.9,mA,schematic\nidd_active,ss,8.86,mA,schematic\n"
                                                 "idd_active,ff,15.8,mA,schematic\nidd_low,ff,11.8,mA,schematic\n"),
                                 CORNERS)
    assert forward == {"tt": 11.9, "ss": 8.86, "ff": 15.8}
    assert "runs from 8.86 mA at ss to 15.8 mA at ff, read from run/spec/values.csv." in sentences(forward, {})

    backward = datasheet.currents(write(tmp_path, "idd_active,ff,8.86,mA,schematic\nidd_active,ss,15.8,mA,schematic\n"
                                                  "idd_active,tt,11.9,mA,schematic\n"), CORNERS)
    assert "runs from 8.86 mA at ff to 15.8 mA at ss, read from run/spec/values.csv." in sentences(backward, {})


def test_current_over_the_crossings_in_both_orders(tmp_path):
    (tmp_path / "crossings").mkdir()
    path = write(tmp_path / "crossings", "idd_active,ss_cold_low_passives,10.7,mA,schematic\n"
                                         "idd_active,ff_hot_low_supply,13.9,mA,schematic\n"
                                         "idd_active,ff_hot_high_passives,11.9,mA,schematic\n"
                                         "idd_active,ss_cold_high_supply,8.63,mA,schematic\n"
                                         "idd_active,tt,20.0,mA,schematic\n")
    crossings, found = datasheet.crossing_currents(path, datasheet.ROOT / datasheet.CROSSINGS_CONFIG, CORNERS)
    assert crossings == CROSSINGS
    text = sentences({"tt": 11.9}, found)
    assert ("it runs from 8.63 mA at ss_cold_high_supply to 13.9 mA at ff_hot_low_supply, read from "
            "crossings/spec/values.csv.") in text
    assert "holds no active supply current at ss and ff." in text

    backward = {"ss_cold_low_passives": 13.9, "ff_hot_low_supply": 10.7, "ff_hot_high_passives": 8.63,
                "ss_cold_high_supply": 11.9}
    assert "from 8.63 mA at ff_hot_high_passives to 13.9 mA at ss_cold_low_passives" in sentences({}, backward)


def test_missing_crossings_run_is_said_and_does_not_stop(tmp_path):
    crossings, found = datasheet.crossing_currents(tmp_path / "absent.csv", datasheet.ROOT / datasheet.CROSSINGS_CONFIG,
                                                   CORNERS)
    assert crossings == CROSSINGS and found is None
    text = sentences({"tt": 11.9, "ss": 8.86, "ff": 15.8}, found)
    assert "No crossings run was read, because crossings/spec/values.csv does not exist" in text
    assert "runs from 8.86 mA at ss to 15.8 mA at ff" in text


def test_missing_current_is_named(tmp_path):
    found = datasheet.currents(write(tmp_path, "idd_off,ff,1.3,uA,schematic\n"), CROSSINGS)
    text = sentences({"tt": 11.9}, found)
    assert "is 11.9 mA at tt, read from run/spec/values.csv. run/spec/values.csv holds no active supply current at " \
           "ss and ff." in text
    assert ("crossings/spec/values.csv holds no active supply current at ss_cold_low_passives, ff_hot_low_supply, "
            "ff_hot_high_passives and ss_cold_high_supply.") in text


def test_garbled_crossings_run_fails(tmp_path):
    path = write(tmp_path, "idd_active,ff_hot_low_supply,thirteen,mA,schematic\n")
    with pytest.raises(ValueError):
        datasheet.crossing_currents(path, datasheet.ROOT / datasheet.CROSSINGS_CONFIG, CORNERS)


def test_rows_over_supply_are_kept_apart_from_their_plain_rows(tmp_path):
    values = datasheet.read_values(write(tmp_path, (
        "s11_band,tt,-14.6,dB,schematic\ns11_band,ss,-11.2,dB,schematic\ns11_band,ff,-18.6,dB,schematic\n"
        "s11_band_supply,tt temp=-40 vdd=1.98,-10.8,dB,schematic\n"
        "s11_band_supply,ss temp=-40 vdd=1.98,-9.77,dB,schematic\n"
        "s11_band_supply,ff temp=85 vdd=1.62,-15.2,dB,schematic\n")), CORNERS, CONFIG["spec"])
    text = datasheet.rows_table(CONFIG, values, EXTRACTED)
    assert "| -14.6 dB | -11.2 dB | ss |" in line_of(text, "s11_band")
    assert "|  | -9.77 dB | ss temp=-40 vdd=1.98 |" in line_of(text, "s11_band_supply")
    assert datasheet.corner_values(values, CORNERS) == {"s11_band": {"tt": -14.6, "ss": -11.2, "ff": -18.6}}


def test_loop_rows_are_printed_like_any_other(tmp_path):
    text = table(tmp_path, "loop1_overshoot,tt,4.2,%,schematic\nloop1_overshoot,ss,11.5,%,schematic\n"
                           "loop1_overshoot,ff,7.0,%,schematic\n", {"loops": frozenset({"lna_core"})})
    assert line_of(text, "loop1_overshoot").endswith("| at most 20 % | 4.2 % | 11.5 % | ss | extracted |")
