import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cases.make_cases import case_files
from conftest import parse_figures
from ibawave import sparam

ROOT = Path(__file__).resolve().parents[1]
NAMES = {"s21_min_db", "s21_500m_db", "s11_max_db", "k_min", "delta_max",
         "s11_900m_db", "rezin_900m_ohm"}


def measure(path):
    return sparam.figures(sparam.read(path))


def test_known_gain(cases):
    figures = measure(cases / "known_gain.s2p")

    assert figures["s21_min_db"] == pytest.approx(15.0, abs=0.01)
    assert figures["s21_500m_db"] == pytest.approx(15.0, abs=0.01)
    assert figures["s11_max_db"] == pytest.approx(-26.02, abs=0.01)
    assert figures["s11_900m_db"] == pytest.approx(-26.02, abs=0.01)
    assert figures["rezin_900m_ohm"] == pytest.approx(55.263, abs=0.01)
    assert figures["k_min"] == pytest.approx(2.8705, abs=1e-3)
    assert figures["delta_max"] == pytest.approx(0.18283, abs=1e-4)


def test_swapped_ports_report_reverse_gain(cases):
    figures = measure(cases / "known_gain_swapped.s2p")

    assert figures["s21_min_db"] == pytest.approx(-30.0, abs=0.01)
    assert figures["s21_500m_db"] == pytest.approx(-30.0, abs=0.01)
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=0.01)
    assert figures["rezin_900m_ohm"] == pytest.approx(61.111, abs=0.01)
    assert figures["k_min"] == pytest.approx(2.8705, abs=1e-3)
    assert figures["delta_max"] == pytest.approx(0.18283, abs=1e-4)


def test_band_limits_and_interpolation(cases):
    figures = measure(cases / "lowpass.s2p")

    # the worst in-band S21 is at 900 MHz, between grid points; 10 GHz is far lower
    assert figures["s21_min_db"] == pytest.approx(12.423, abs=0.01)
    assert figures["s21_500m_db"] == pytest.approx(14.031, abs=0.01)
    assert figures["s11_max_db"] == pytest.approx(-16.948, abs=0.01)
    assert figures["s11_900m_db"] == pytest.approx(-16.948, abs=0.01)
    assert figures["rezin_900m_ohm"] == pytest.approx(66.56, abs=0.05)


def test_truncated_file_fails(cases):
    with pytest.raises(ValueError, match="truncated"):
        sparam.read(cases / "truncated.s2p")


def test_short_band_fails(cases):
    network = sparam.read(cases / "short_band.s2p")
    with pytest.raises(ValueError, match="not the band"):
        sparam.figures(network)


def test_garbled_file_fails(cases):
    with pytest.raises(ValueError, match="not numeric"):
        sparam.read(cases / "garbled.s2p")


@pytest.mark.parametrize("damage", ["empty", "unended", "nan", "columns", "no option line"])
def test_damaged_file_fails(cases, tmp_path, damage):
    text = (cases / "known_gain.s2p").read_text()
    if damage == "empty":
        text = ""
    elif damage == "unended":
        text = text.rstrip("\n")
    elif damage == "nan":
        text = text.replace("5.000000e-02", "nan", 1)
    elif damage == "columns":
        text = text.replace("  1.000000e-01   0.000000e+00  \n", "\n", 1)
    else:
        text = text.replace("# Hz S RI R 50\n", "")
    path = tmp_path / "sparam.s2p"
    path.write_text(text)

    with pytest.raises(ValueError):
        sparam.read(path)


def test_cases_match_their_generator(cases):
    for name, text in case_files().items():
        assert (cases / name).read_text() == text, name


def test_post_prints_figures(cases, tmp_path, run_post):
    shutil.copy(cases / "known_gain.s2p", tmp_path / "sparam.s2p")
    code, out, err = run_post("sparam", tmp_path)

    assert code == 0, err
    figures = parse_figures(out)
    assert set(figures) == NAMES
    assert figures["s21_min_db"] == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("case", ["truncated.s2p", "garbled.s2p", "short_band.s2p", None])
def test_post_fails_on_bad_input(cases, tmp_path, run_post, case):
    if case:
        shutil.copy(cases / case, tmp_path / "sparam.s2p")
    code, out, err = run_post("sparam", tmp_path)

    assert code != 0
    assert out == ""
    assert "sparam.s2p" in err


def test_post_as_module(cases, tmp_path):
    shutil.copy(cases / "known_gain.s2p", tmp_path / "sparam.s2p")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    good = subprocess.run([sys.executable, "-m", "ibawave.post", "sparam"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert parse_figures(good.stdout)["s21_500m_db"] == pytest.approx(15.0, abs=0.01)

    shutil.copy(cases / "truncated.s2p", tmp_path / "sparam.s2p")
    bad = subprocess.run([sys.executable, "-m", "ibawave.post", "sparam"], cwd=ROOT,
                         env=environment, capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "sparam.s2p" in bad.stderr
