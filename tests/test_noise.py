import shutil

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from cases.make_cases import SOURCE_NOISE
from conftest import parse_figures
from ibawave import noise


def measure(path):
    return noise.figures(*noise.read(path))


def test_source_noise_alone_gives_3_db(cases):
    figures = measure(cases / "noise_source.txt")

    for name in ("nf_max_db", "nf_200m_db", "nf_500m_db", "nf_900m_db"):
        assert figures[name] == pytest.approx(3.0103, abs=1e-3), name


def test_reference_temperature_is_290_kelvin():
    inoise = np.sqrt(3 * 4 * BOLTZMANN * 290 * 50)
    assert noise.noise_figure_db(inoise) == pytest.approx(6.0206, abs=1e-3)


def test_worst_in_band(cases):
    figures = measure(cases / "noise_shaped.txt")

    # 10 MHz and 2 GHz are at 7.8 dB but lie outside the band
    assert figures["nf_max_db"] == pytest.approx(4.4878, abs=0.02)
    assert figures["nf_900m_db"] == pytest.approx(4.4878, abs=0.02)
    assert figures["nf_200m_db"] == pytest.approx(3.1175, abs=0.02)
    assert figures["nf_500m_db"] == pytest.approx(3.5249, abs=0.02)


def test_garbled_file_fails(cases):
    with pytest.raises(ValueError, match="not numeric"):
        noise.read(cases / "noise_garbled.txt")


def write_spectrum(path, frequency, inoise, columns=4):
    lines = []
    for point, value in zip(frequency, inoise):
        fields = [point, value, point, value / 3][:columns]
        lines.append(" " + " ".join(f"{field: .8e}" for field in fields) + " ")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage", ["empty", "three columns", "truncated", "negative", "scales differ"])
def test_damaged_file_fails(tmp_path, damage):
    frequency = 10e6 * 10 ** (np.arange(48) / 20)
    inoise = np.full(len(frequency), SOURCE_NOISE)
    path = tmp_path / "noise.txt"
    if damage == "empty":
        path.write_text("")
    elif damage == "three columns":
        write_spectrum(path, frequency, inoise, columns=3)
    elif damage == "truncated":
        write_spectrum(path, frequency, inoise)
        path.write_text(path.read_text()[:-30])
    elif damage == "negative":
        write_spectrum(path, frequency, -inoise)
    else:
        write_spectrum(path, frequency, inoise)
        text = path.read_text().splitlines()
        text[5] = text[5].replace(f"{frequency[5]: .8e}", f"{frequency[6]: .8e}", 1)
        path.write_text("\n".join(text) + "\n")

    with pytest.raises(ValueError):
        noise.read(path)


def test_band_not_covered_fails(tmp_path):
    frequency = 10e6 * 10 ** (np.arange(36) / 20)
    path = tmp_path / "noise.txt"
    write_spectrum(path, frequency, np.full(len(frequency), SOURCE_NOISE))

    assert frequency[-1] < 900e6
    with pytest.raises(ValueError, match="not the band"):
        measure(path)


def test_post_prints_figures(cases, tmp_path, run_post):
    shutil.copy(cases / "noise_source.txt", tmp_path / "noise.txt")
    code, out, err = run_post("noise", tmp_path)

    assert code == 0, err
    figures = parse_figures(out)
    assert set(figures) == {"nf_max_db", "nf_200m_db", "nf_500m_db", "nf_900m_db"}
    assert figures["nf_max_db"] == pytest.approx(3.0103, abs=1e-3)


@pytest.mark.parametrize("case", ["noise_garbled.txt", None])
def test_post_fails_on_bad_input(cases, tmp_path, run_post, case):
    if case:
        shutil.copy(cases / case, tmp_path / "noise.txt")
    code, out, err = run_post("noise", tmp_path)

    assert code != 0
    assert out == ""
    assert "noise.txt" in err
