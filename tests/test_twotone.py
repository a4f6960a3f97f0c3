import numpy as np
import pytest

from cases.make_cases import wrdata_text
from conftest import parse_figures
from ibawave import twotone

LINEAR_GAIN = 10.0
LEVELS_DBM = (-45.0, -40.0, -35.0)
SETTLE = 30e-9
WINDOW = 400e-9
HOLD = SETTLE + WINDOW


def cubic_for(intercept_dbm):
    """Third-order coefficient of a1*v + a3*v^3 whose IIP3 is intercept_dbm.

    With two tones of amplitude A, each third-order product has 3/4*|a3|*A^3 against
    a1*A for each tone, so the two meet at A^2 = 4/3*|a1/a3|. The matched input sees
    half the EMF, so A^2 = 2 * 50 ohm * available power per tone.
    """
    amplitude_squared = 2 * 50 * 1e-3 * 10 ** (intercept_dbm / 10)
    return 4 * LINEAR_GAIN / (3 * amplitude_squared)


def time_points(stop, seed=5, largest=12e-12):
    # uneven steps, as ngspice takes them
    steps = np.random.default_rng(seed).uniform(8e-12, largest, size=int(stop / 8e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def stepped(levels=LEVELS_DBM, window=WINDOW, largest=12e-12):
    """Time, the index of each level, the source EMF of each tone and the window marker."""
    hold = SETTLE + window
    time = time_points(len(levels) * hold, largest=largest)
    index = np.minimum(np.floor(time / hold), len(levels) - 1).astype(int)
    peak = 0.02 * 10 ** ((np.array(levels)[index] + 30) / 20)
    marker = (time - hold * np.floor(time / hold) >= SETTLE).astype(float)
    return time, index, peak, marker


def tone(time, frequency, phase=0.0):
    return np.sin(2 * np.pi * frequency * time + phase)


def through_cubic(third, **options):
    """Record of two tones through a1*v + a3*v^3, with a slow DC tail at the load."""
    time, _, peak, marker = stepped(**options)
    emf = peak * (tone(time, twotone.LOWER_TONE) + tone(time, twotone.UPPER_TONE))
    v = emf / 2
    out = LINEAR_GAIN * v + third * v ** 3 + 0.2 * np.exp(-time / 60e-9)
    return time, emf, out, marker


def with_products(lower_dbc, upper_dbc, lower_gain=LINEAR_GAIN, upper_gain=LINEAR_GAIN, order=3):
    """Record with each product set against its own tone at the lowest level, rising as
    the input to the power order."""
    time, index, peak, marker = stepped()
    emf = peak * (tone(time, twotone.LOWER_TONE) + tone(time, twotone.UPPER_TONE))
    lowest = peak[index == 0][0]
    rise = (peak / lowest) ** (order - 1)
    out = (lower_gain * peak / 2 * (tone(time, twotone.LOWER_TONE, 0.3)
                                    + 10 ** (lower_dbc / 20) * rise * tone(time, twotone.LOWER_PRODUCT, 1.1))
           + upper_gain * peak / 2 * (tone(time, twotone.UPPER_TONE, 0.5)
                                      + 10 ** (upper_dbc / 20) * rise * tone(time, twotone.UPPER_PRODUCT, 2.0)))
    return time, emf, out, marker


def write_record(path, record):
    time, emf, out, marker = record
    path.write_text(wrdata_text(time, [emf, out, marker], "synthetic two-tone record"))


@pytest.mark.parametrize("intercept", [-12.5, -4.0])
@pytest.mark.parametrize("sign", [-1, 1])
def test_cubic_intercept_is_found(intercept, sign):
    table = twotone.levels(*through_cubic(sign * cubic_for(intercept)))
    iip3, spread, slope = twotone.intercept(table)

    assert iip3 == pytest.approx(intercept, abs=0.1)
    assert spread < 0.2
    assert slope == pytest.approx(3.0, abs=0.02)
    assert table[:, 0] == pytest.approx(LEVELS_DBM, abs=0.001)


def test_gain_falls_for_a_compressing_cubic_and_rises_for_an_expanding_one():
    compressing = twotone.levels(*through_cubic(-cubic_for(-12.5)))[:, 1]
    expanding = twotone.levels(*through_cubic(cubic_for(-12.5)))[:, 1]

    assert compressing[0] == pytest.approx(20.0, abs=0.05)
    assert np.all(np.diff(compressing) < 0)
    assert np.all(np.diff(expanding) > 0)


def test_level_reports_the_product_against_the_tone():
    table = twotone.levels(*with_products(-60.0, -60.0))
    power, gain, im3, floor, _ = table.T

    assert gain == pytest.approx(20.0, abs=0.001)
    assert im3 == pytest.approx([-60.0, -50.0, -40.0], abs=0.001)
    assert power - im3 / 2 == pytest.approx([-15.0] * 3, abs=0.001)
    assert np.all(floor < -100)


@pytest.mark.parametrize("lower, upper", [(-55.0, -61.0), (-61.0, -55.0)])
def test_stronger_product_is_taken(lower, upper):
    iip3, _, _ = twotone.intercept(twotone.levels(*with_products(lower, upper)))
    assert iip3 == pytest.approx(-45.0 + 55.0 / 2, abs=0.001)


@pytest.mark.parametrize("lower_gain, upper_gain", [(10.0, 5.0), (5.0, 10.0)])
def test_weaker_tone_is_taken(lower_gain, upper_gain):
    # each product is set against its own tone, so the stronger one lies 6 dB above the weaker tone's -60 dBc
    table = twotone.levels(*with_products(-60.0, -60.0, lower_gain, upper_gain))
    assert table[0, 1] == pytest.approx(20 * np.log10(5.0), abs=0.001)
    assert table[0, 2] == pytest.approx(-60.0 + 20 * np.log10(2.0), abs=0.001)


def test_second_order_rise_fails():
    table = twotone.levels(*with_products(-60.0, -60.0, order=2))
    with pytest.raises(ValueError, match="IM3 rises 2.00 dB for each dB"):
        twotone.intercept(table)


def test_intercept_that_moves_across_the_levels_fails():
    table = twotone.levels(*with_products(-60.0, -60.0))
    table[2, 2] += 2.4
    table[2, 4] *= 10 ** (2.4 / 20)
    with pytest.raises(ValueError, match="IIP3 moves 1.20 dB"):
        twotone.intercept(table)


def test_products_in_the_floor_fail():
    time, emf, out, marker = through_cubic(-cubic_for(-12.5))
    out = out + 3e-4 * np.random.default_rng(11).standard_normal(len(out))
    with pytest.raises(ValueError, match="above the floor of the empty bins"):
        twotone.intercept(twotone.levels(time, emf, out, marker))


def test_unequal_source_tones_fail():
    time, emf, out, marker = through_cubic(0.0)
    emf = emf + 1e-4 * tone(time, twotone.UPPER_TONE)
    with pytest.raises(ValueError, match="source tones differ"):
        twotone.levels(time, emf, out, marker)


def test_short_window_fails():
    with pytest.raises(ValueError, match="holds 3 periods"):
        twotone.levels(*through_cubic(0.0, window=300e-9))


def test_two_levels_fail():
    with pytest.raises(ValueError, match="2 levels"):
        twotone.levels(*through_cubic(0.0, levels=(-45.0, -40.0)))


def test_coarse_time_steps_fail():
    with pytest.raises(ValueError, match="too coarse"):
        twotone.levels(*through_cubic(0.0, largest=40e-12))


def test_post_prints_the_intercept(tmp_path, run_post):
    write_record(tmp_path / "twotone.txt", through_cubic(-cubic_for(-12.5)))
    code, out, err = run_post("twotone", tmp_path)

    assert code == 0, err
    figures = parse_figures(out)
    assert set(figures) == {"iip3_dbm", "iip3_spread_db", "im3_slope", "im3_dbc", "im3_tone_dbm",
                            "twotone_gain_db", "floor_dbc"}
    assert figures["iip3_dbm"] == pytest.approx(-12.5, abs=0.1)
    assert figures["im3_tone_dbm"] == pytest.approx(-35.0, abs=0.001)
    assert figures["im3_dbc"] == pytest.approx(2 * (-35.0 + 12.5), abs=0.2)
    assert figures["twotone_gain_db"] == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("damage", ["missing", "garbled", "truncated"])
def test_post_fails_on_bad_input(tmp_path, run_post, damage):
    path = tmp_path / "twotone.txt"
    if damage != "missing":
        write_record(path, through_cubic(-cubic_for(-12.5)))
        text = path.read_text()
        if damage == "garbled":
            lines = text.splitlines()
            lines[500] = lines[500].replace("e", "x", 1)
            text = "\n".join(lines) + "\n"
        else:
            text = text[: len(text) // 2]
        path.write_text(text)
    code, out, err = run_post("twotone", tmp_path)

    assert code != 0
    assert out == ""
    assert "twotone.txt" in err
