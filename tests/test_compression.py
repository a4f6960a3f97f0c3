import numpy as np
import pytest

from cases.make_cases import wrdata_text
from conftest import parse_figures
from ibawave import compression

FREQUENCY = 500e6
LINEAR_GAIN = 10.0
START_DBM = -50.0
STEP_DB = 2.0
LEVELS = 23
HOLD = 20e-9
SETTLE = 6e-9


def cubic_for(point_dbm):
    """Third-order coefficient that puts a cubic's input P1dB at point_dbm.

    The fundamental of a1*v - a3*v^3 at amplitude A is (a1 - 3/4*a3*A^2)*A, and the
    matched input sees half the EMF, so A^2 = 2 * 50 ohm * available power.
    """
    amplitude_squared = 2 * 50 * 1e-3 * 10 ** (point_dbm / 10)
    return 4 * (1 - 10 ** (-1 / 20)) * LINEAR_GAIN / (3 * amplitude_squared)


def limited_cubic(third):
    # held at the cubic's peak beyond it, so that high levels limit rather than fold back
    peak = np.sqrt(LINEAR_GAIN / (3 * third)) if third > 0 else np.inf

    def amplifier(v):
        v = np.clip(v, -peak, peak)
        return LINEAR_GAIN * v - third * v ** 3
    return amplifier


def time_points(stop, seed=3, largest=40e-12):
    steps = np.random.default_rng(seed).uniform(10e-12, largest, size=int(stop / 10e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def sweep(amplifier, levels=LEVELS, largest=40e-12):
    """EMF, load voltage and window marker of a stepped sweep, with a slow DC tail at the load."""
    time = time_points(levels * HOLD, largest=largest)
    index = np.minimum(np.floor(time / HOLD), levels - 1)
    peak = 0.02 * 10 ** ((START_DBM + 30 + STEP_DB * index) / 20)
    emf = peak * np.sin(2 * np.pi * FREQUENCY * time)
    out = amplifier(emf / 2) + 0.2 * np.exp(-time / 50e-9)
    marker = (time - HOLD * np.floor(time / HOLD) >= SETTLE).astype(float)
    return time, emf, out, marker


def write_sweep(path, amplifier, **options):
    time, emf, out, marker = sweep(amplifier, **options)
    path.write_text(wrdata_text(time, [emf, out, marker], "synthetic compression sweep"))


@pytest.mark.parametrize("point", [-20.0, -27.3, -41.5, -44.0])
def test_cubic_point_is_found(point):
    small, found = compression.compression_point(
        *compression.levels(*sweep(limited_cubic(cubic_for(point))), FREQUENCY))

    assert small == pytest.approx(20.0, abs=0.01)
    assert found == pytest.approx(point, abs=0.03)


def test_linear_amplifier_never_compresses():
    with pytest.raises(ValueError, match="never falls by 1 dB"):
        compression.compression_point(*compression.levels(*sweep(limited_cubic(0.0)), FREQUENCY))


def test_levels_report_power_and_gain():
    power, gain, drift = compression.levels(*sweep(limited_cubic(0.0)), FREQUENCY)

    assert power == pytest.approx(START_DBM + STEP_DB * np.arange(LEVELS), abs=0.01)
    assert gain == pytest.approx(np.full(LEVELS, 20.0), abs=0.01)
    assert np.max(np.abs(drift)) < 0.005


POWER = START_DBM + STEP_DB * np.arange(12)
STILL = np.zeros(12)


def test_interpolation_between_levels():
    # falls 0.5 dB at -34 dBm and 1.5 dB at -32 dBm
    gain = np.array([20, 20, 20, 20, 20, 20, 20, 20, 19.5, 18.5, 17, 15])
    _, found = compression.compression_point(POWER, gain, STILL)

    ratio = 10 ** (np.array([19.5, 18.5, 19.0]) / 20)
    expected = 10 * np.log10(10 ** -3.4 + (ratio[2] - ratio[0]) / (ratio[1] - ratio[0])
                             * (10 ** -3.2 - 10 ** -3.4))
    assert found == pytest.approx(expected, abs=1e-6)
    assert -34 < found < -32


def test_gain_that_rises_before_falling_fails():
    gain = np.array([20, 20, 20.05, 20.1, 20.2, 20.3, 20.1, 19.6, 18.5, 17, 15, 13])
    with pytest.raises(ValueError, match=r"rises 0\.30 dB .* at -40\.0 dBm"):
        compression.compression_point(POWER, gain, STILL)


def test_small_rise_is_tolerated():
    gain = np.array([20, 20, 20.02, 20.05, 20.05, 19.8, 19.4, 18.6, 17, 15, 13, 11])
    _, found = compression.compression_point(POWER, gain, STILL)
    assert -38 < found < -36


def test_sweep_that_starts_in_compression_fails():
    gain = np.array([20, 19.7, 19.3, 19, 18, 17, 16, 15, 14, 13, 12, 11])
    with pytest.raises(ValueError, match="starts outside the small-signal range"):
        compression.compression_point(POWER, gain, STILL)


def test_unsettled_level_fails():
    gain = np.array([20, 20, 20, 20, 19.9, 19.6, 18.8, 17, 15, 13, 11, 9])
    drift = STILL.copy()
    drift[5] = -0.05
    with pytest.raises(ValueError, match="at -40.0 dBm, so that level has not settled"):
        compression.compression_point(POWER, gain, drift)

    # drift above the crossing does not matter
    drift = STILL.copy()
    drift[9] = -0.5
    compression.compression_point(POWER, gain, drift)


def test_marker_without_windows_fails():
    time, emf, out, marker = sweep(limited_cubic(0.0))
    with pytest.raises(ValueError, match="0 levels"):
        compression.levels(time, emf, out, np.zeros_like(marker), FREQUENCY)


def test_window_across_a_level_change_fails():
    time, emf, out, marker = sweep(limited_cubic(0.0))
    with pytest.raises(ValueError, match="source tone changes"):
        compression.levels(time, emf, out, np.ones_like(marker), FREQUENCY)


def test_coarse_time_steps_fail():
    with pytest.raises(ValueError, match="too coarse"):
        compression.levels(*sweep(limited_cubic(0.0), largest=200e-12), FREQUENCY)


def test_post_prints_each_range(tmp_path, run_post):
    write_sweep(tmp_path / "compression_high.txt", limited_cubic(cubic_for(-38.0)))
    write_sweep(tmp_path / "compression_low.txt", limited_cubic(cubic_for(-14.5)))
    code, out, err = run_post("compression", tmp_path)

    assert code == 0, err
    figures = parse_figures(out)
    assert set(figures) == {"ip1db_dbm", "ip1db_low_dbm",
                            "small_signal_gain_db", "small_signal_gain_low_db"}
    assert figures["ip1db_dbm"] == pytest.approx(-38.0, abs=0.03)
    assert figures["ip1db_low_dbm"] == pytest.approx(-14.5, abs=0.03)
    assert figures["small_signal_gain_db"] == pytest.approx(20.0, abs=0.01)


def test_post_fails_on_a_range_that_never_compresses(tmp_path, run_post):
    write_sweep(tmp_path / "compression_high.txt", limited_cubic(cubic_for(-38.0)))
    write_sweep(tmp_path / "compression_low.txt", limited_cubic(0.0))
    code, out, err = run_post("compression", tmp_path)

    assert code != 0
    assert out == ""
    assert "compression_low.txt: the gain never falls" in err


@pytest.mark.parametrize("damage", ["missing", "garbled", "truncated"])
def test_post_fails_on_bad_input(tmp_path, run_post, damage):
    write_sweep(tmp_path / "compression_low.txt", limited_cubic(cubic_for(-14.5)))
    path = tmp_path / "compression_high.txt"
    if damage != "missing":
        write_sweep(path, limited_cubic(cubic_for(-38.0)))
        text = path.read_text()
        if damage == "garbled":
            lines = text.splitlines()
            lines[500] = lines[500].replace("e", "x", 1)
            text = "\n".join(lines) + "\n"
        else:
            text = text[: len(text) // 2]
        path.write_text(text)
    code, out, err = run_post("compression", tmp_path)

    assert code != 0
    assert out == ""
    assert "compression_high.txt" in err


def test_post_of_the_low_range_alone(tmp_path, run_post):
    write_sweep(tmp_path / "compression_low.txt", limited_cubic(cubic_for(-14.5)))
    code, out, err = run_post("compression_low", tmp_path)

    assert code == 0, err
    figures = parse_figures(out)
    assert set(figures) == {"ip1db_low_dbm", "small_signal_gain_low_db"}
    assert figures["ip1db_low_dbm"] == pytest.approx(-14.5, abs=0.03)


def test_post_of_the_low_range_alone_fails_without_its_record(tmp_path, run_post):
    code, out, err = run_post("compression_low", tmp_path)

    assert code != 0
    assert out == ""
    assert "compression_low.txt" in err
