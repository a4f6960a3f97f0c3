import shutil

import numpy as np
import pytest

from cases.make_cases import (LOW_S11, LOW_S21_DB, S12_DB, S22, step_falling, step_rising,
                              wrdata_text)
from conftest import parse_figures
from ibawave import low_range

FREQUENCY = 500e6
RISE = 100e-9
FALL = 400e-9
STOP = 700e-9
HIGH = 0.1
LOW = HIGH / 4
BAND = 10 ** (0.5 / 20)


def settling(start, end, tau):
    """Time for start + (end - start) * (1 - exp(-t / tau)) to stay within 0.5 dB of end."""
    if start > end:
        return tau * np.log((start / end - 1) / (BAND - 1))
    return tau * np.log((1 - start / end) / (1 - 1 / BAND))


def time_points(stop, seed=5, largest=40e-12):
    steps = np.random.default_rng(seed).uniform(10e-12, largest, size=int(stop / 10e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def edge(time, at):
    return np.clip((time - at) / 1e-9 + 0.5, 0, 1)


def record(rise_tau, fall_tau, low=LOW, stop=STOP, early_tau=None):
    """Load voltage and low_gain with exponential settling after each edge."""
    time = time_points(stop)
    amplitude = np.full(len(time), HIGH)
    if early_tau:
        amplitude *= 1 + 0.5 * np.exp(-time / early_tau)
    between = (time >= RISE) & (time < FALL)
    amplitude[between] = low + (HIGH - low) * np.exp(-(time[between] - RISE) / rise_tau)
    start = low + (HIGH - low) * np.exp(-(FALL - RISE) / rise_tau)
    after = time >= FALL
    amplitude[after] = HIGH - (HIGH - start) * np.exp(-(time[after] - FALL) / fall_tau)

    out = amplitude * np.sin(2 * np.pi * FREQUENCY * time + 0.4) + 0.1 * np.exp(-time / 60e-9)
    low_gain = 1.8 * (edge(time, RISE) - edge(time, FALL))
    return time, out, low_gain


SLOWER_RISE = (30e-9, 10e-9)
SLOWER_FALL = (5e-9, 40e-9)


@pytest.mark.parametrize("taus", [SLOWER_RISE, SLOWER_FALL])
def test_settling_after_each_edge(taus):
    rise_tau, fall_tau = taus
    rise, fall = low_range.switch_times(*record(rise_tau, fall_tau), FREQUENCY)

    assert rise * 1e9 == pytest.approx(settling(HIGH, LOW, rise_tau) * 1e9, abs=1.0)
    assert fall * 1e9 == pytest.approx(settling(LOW, HIGH, fall_tau) * 1e9, abs=1.0)


def test_edges_are_the_50_percent_crossings():
    time, _, low_gain = record(*SLOWER_RISE)
    rise, fall = low_range.edges(time, low_gain)

    assert rise == pytest.approx(RISE, abs=0.02e-9)
    assert fall == pytest.approx(FALL, abs=0.02e-9)


def test_tone_without_a_step_fails():
    with pytest.raises(ValueError, match="does not switch the range"):
        low_range.switch_times(*record(*SLOWER_RISE, low=HIGH), FREQUENCY)


def test_tone_unsettled_before_the_rise_fails():
    with pytest.raises(ValueError, match="not settled before the low_gain rise"):
        low_range.switch_times(*record(*SLOWER_RISE, early_tau=40e-9), FREQUENCY)


def test_record_ending_too_soon_fails():
    with pytest.raises(ValueError, match="ends too soon after the low_gain fall"):
        low_range.switch_times(*record(*SLOWER_RISE, stop=FALL + 30e-9), FREQUENCY)


@pytest.mark.parametrize("shape", ["flat", "twice", "high first"])
def test_low_gain_that_does_not_toggle_once_fails(shape):
    time, out, low_gain = record(*SLOWER_RISE)
    if shape == "flat":
        low_gain = np.zeros_like(low_gain)
    elif shape == "twice":
        low_gain = low_gain + 1.8 * edge(time, 550e-9)
    else:
        low_gain = 1.8 - low_gain
    with pytest.raises(ValueError, match="low_gain"):
        low_range.switch_times(time, out, low_gain, FREQUENCY)


def write_folder(folder, cases, high="known_gain.s2p", low="known_gain_low.s2p", taus=SLOWER_RISE):
    shutil.copy(cases / high, folder / "range_high.s2p")
    shutil.copy(cases / low, folder / "range_low.s2p")
    shutil.copy(cases / "noise_source.txt", folder / "range_noise.txt")
    time, out, low_gain = record(*taus)
    (folder / "range.txt").write_text(wrdata_text(time, [out, low_gain], "synthetic range switch"))


def low_range_stability():
    s11, s22 = LOW_S11, S22
    s21, s12 = -10 ** (LOW_S21_DB / 20), 10 ** (S12_DB / 20)
    delta = abs(s11 * s22 - s12 * s21)
    k = (1 - s11 ** 2 - s22 ** 2 + delta ** 2) / (2 * abs(s12 * s21))
    return k, delta


@pytest.mark.parametrize("taus", [SLOWER_RISE, SLOWER_FALL])
def test_post_prints_figures(cases, tmp_path, run_post, taus):
    write_folder(tmp_path, cases, taus=taus)
    code, out, err = run_post("range", tmp_path)

    assert code == 0, err
    figures = parse_figures(out)
    assert set(figures) == {"range_step_db", "range_step_100m_db", "range_step_900m_db",
                            "range_step_min_db", "range_step_max_db", "range_s21_db",
                            "range_s11_max_db", "range_k_min", "range_delta_max",
                            "range_nf_max_db", "range_switch_ns", "range_rise_ns",
                            "range_fall_ns"}
    assert figures["range_step_db"] == pytest.approx(12.0, abs=0.01)
    for name in ["range_step_100m_db", "range_step_900m_db", "range_step_min_db",
                 "range_step_max_db"]:
        assert figures[name] == pytest.approx(12.0, abs=0.01)
    assert figures["range_s21_db"] == pytest.approx(3.0, abs=0.01)
    assert figures["range_s11_max_db"] == pytest.approx(20 * np.log10(LOW_S11), abs=0.01)
    k, delta = low_range_stability()
    assert figures["range_k_min"] == pytest.approx(k, rel=1e-4)
    assert figures["range_delta_max"] == pytest.approx(delta, rel=1e-4)
    assert figures["range_nf_max_db"] == pytest.approx(3.0103, abs=1e-3)

    rise_tau, fall_tau = taus
    rise = settling(HIGH, LOW, rise_tau) * 1e9
    fall = settling(LOW, HIGH, fall_tau) * 1e9
    assert figures["range_rise_ns"] == pytest.approx(rise, abs=1.0)
    assert figures["range_fall_ns"] == pytest.approx(fall, abs=1.0)
    assert figures["range_switch_ns"] == pytest.approx(max(rise, fall), abs=1.0)
    assert abs(rise - fall) > 50


# high file, low file, and the step at 100, 500 and 900 MHz, its smallest and its largest
STEP_CASES = {
    "rising": ("range_flat_high.s2p", "range_rising_low.s2p",
               (step_rising(100e6), 12.0, 14.0, step_rising(100e6), 14.0)),
    "falling": ("range_falling_high.s2p", "range_flat_low.s2p",
                (step_falling(100e6), 12.0, 9.0, 9.0, step_falling(100e6))),
    "dip and peak inside": ("range_dip_high.s2p", "range_flat_low.s2p",
                            (12.0, 12.0, 12.0, 8.0, 15.0)),
}


def test_step_cases_differ_enough():
    # the known answers are far apart, so a factor of 2 or a swapped sign cannot pass
    assert step_rising(100e6) == pytest.approx(6.524, abs=1e-3)
    assert step_falling(100e6) == pytest.approx(20.214, abs=1e-3)


@pytest.mark.parametrize("case", STEP_CASES)
def test_step_across_the_band(cases, case):
    high, low, (at_100m, at_500m, at_900m, smallest, largest) = STEP_CASES[case]
    figures = low_range.step_figures(cases / high, cases / low)

    assert set(figures) == {"range_step_100m_db", "range_step_900m_db", "range_step_min_db",
                            "range_step_max_db"}
    assert figures["range_step_100m_db"] == pytest.approx(at_100m, abs=0.01)
    assert figures["range_step_900m_db"] == pytest.approx(at_900m, abs=0.01)
    assert figures["range_step_min_db"] == pytest.approx(smallest, abs=0.01)
    assert figures["range_step_max_db"] == pytest.approx(largest, abs=0.01)


@pytest.mark.parametrize("case", STEP_CASES)
def test_post_prints_the_step_across_the_band(cases, tmp_path, run_post, case):
    high, low, (at_100m, at_500m, at_900m, smallest, largest) = STEP_CASES[case]
    write_folder(tmp_path, cases, high=high, low=low)
    code, out, err = run_post("range", tmp_path)

    assert code == 0, err
    figures = parse_figures(out)
    assert figures["range_step_db"] == pytest.approx(at_500m, abs=0.01)
    assert figures["range_step_100m_db"] == pytest.approx(at_100m, abs=0.01)
    assert figures["range_step_900m_db"] == pytest.approx(at_900m, abs=0.01)
    assert figures["range_step_min_db"] == pytest.approx(smallest, abs=0.01)
    assert figures["range_step_max_db"] == pytest.approx(largest, abs=0.01)
    # the low range's own figures come from the low range's file
    assert figures["range_s21_db"] == pytest.approx(15.0 - at_500m, abs=0.01)


def test_swapped_tilted_ranges_fail_by_sign(cases, tmp_path, run_post):
    write_folder(tmp_path, cases, high="range_rising_low.s2p", low="range_flat_high.s2p")
    code, out, err = run_post("range", tmp_path)

    assert code != 0
    assert out == ""
    assert "a step of -12.00 dB" in err


def test_ranges_on_different_points_fail(cases, tmp_path, run_post):
    # 10 points a decade against 50, with the same 12 dB step
    write_folder(tmp_path, cases, high="known_gain.s2p", low="range_flat_low.s2p")
    code, out, err = run_post("range", tmp_path)

    assert code != 0
    assert out == ""
    assert "range_high.s2p and range_low.s2p are not swept on the same frequency points" in err


def test_swapped_ranges_fail_by_sign(cases, tmp_path, run_post):
    write_folder(tmp_path, cases, high="known_gain_low.s2p", low="known_gain.s2p")
    code, out, err = run_post("range", tmp_path)

    assert code != 0
    assert out == ""
    assert "a step of -12.00 dB" in err


def test_equal_ranges_fail(cases, tmp_path, run_post):
    write_folder(tmp_path, cases, high="known_gain.s2p", low="known_gain.s2p")
    code, out, err = run_post("range", tmp_path)

    assert code != 0
    assert out == ""
    assert "a step of 0.00 dB" in err


@pytest.mark.parametrize("damage", ["missing record", "missing noise", "garbled network",
                                    "garbled record", "missing high network",
                                    "truncated high network"])
def test_post_fails_on_bad_input(cases, tmp_path, run_post, damage):
    write_folder(tmp_path, cases)
    if damage == "missing high network":
        (tmp_path / "range_high.s2p").unlink()
        name = "range_high.s2p"
    elif damage == "truncated high network":
        shutil.copy(cases / "truncated.s2p", tmp_path / "range_high.s2p")
        name = "range_high.s2p"
    elif damage == "missing record":
        (tmp_path / "range.txt").unlink()
        name = "range.txt"
    elif damage == "missing noise":
        (tmp_path / "range_noise.txt").unlink()
        name = "range_noise.txt"
    elif damage == "garbled network":
        shutil.copy(cases / "garbled.s2p", tmp_path / "range_low.s2p")
        name = "range_low.s2p"
    else:
        path = tmp_path / "range.txt"
        lines = path.read_text().splitlines()
        lines[300] = lines[300].replace("e", "E+", 1)
        path.write_text("\n".join(lines) + "\n")
        name = "range.txt"
    code, out, err = run_post("range", tmp_path)

    assert code != 0
    assert out == ""
    assert name in err
