import numpy as np
import pytest

from cases.make_cases import wrdata_text
from conftest import parse_figures
from ibawave import tone

FREQUENCY = 500e6
EMF = 0.02
GAIN_DB = 15.0
OUT = EMF / 2 * 10 ** (GAIN_DB / 20)
EDGE = 30e-9
TAU = 40e-9

# 1 - exp(-t / tau) comes within 0.5 dB of 1 at t = tau * ln(1 / (1 - 10^(-0.5 / 20)))
SETTLE_TAUS = 2.8835


def time_points(stop, seed=7, largest=40e-12):
    # uneven steps, as ngspice takes them
    steps = np.random.default_rng(seed).uniform(5e-12, largest, size=int(stop / 5e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def enable(time, edge):
    return 1.8 * np.clip((time - edge) / 1e-9 + 0.5, 0, 1)


def record(amplitude, edge=EDGE, stop=400e-9, largest=40e-12):
    """Source EMF, load voltage with a slow DC tail, and enable.

    The output always starts at EDGE, so edge moves the enable alone.
    """
    time = time_points(stop, largest=largest)
    emf = EMF * np.sin(2 * np.pi * FREQUENCY * time)
    after = np.maximum(time - EDGE, 0)
    tail = 0.3 * np.exp(-after / 70e-9)
    out = amplitude(after) * np.sin(2 * np.pi * FREQUENCY * time + 0.7) + tail
    return time, emf, out, enable(time, edge)


def exponential(after, tau=TAU):
    return OUT * (1 - np.exp(-after / tau))


def test_exponential_rise():
    figures = tone.figures(*record(exponential), FREQUENCY)

    assert figures["wake_ns"] == pytest.approx(SETTLE_TAUS * TAU * 1e9, abs=1.0)
    assert figures["tone_gain_db"] == pytest.approx(GAIN_DB, abs=0.02)
    assert figures["tone_out_mv"] == pytest.approx(OUT * 1e3, rel=2e-3)


@pytest.mark.parametrize("shift", [-20e-9, 15e-9])
def test_wake_is_measured_from_the_enable_edge(shift):
    figures = tone.figures(*record(exponential, edge=EDGE + shift), FREQUENCY)

    assert figures["wake_ns"] == pytest.approx((SETTLE_TAUS * TAU - shift) * 1e9, abs=1.0)


def test_edge_is_the_50_percent_crossing():
    time = time_points(40e-9)
    en = 1.8 * np.clip((time - 10e-9) / 10e-9, 0, 1)
    assert tone.edge_time(time, en) == pytest.approx(15e-9, abs=0.05e-9)


def test_last_exit_from_the_band_counts():
    # a linear rise over 50 ns that enters the band at 47 ns, then a 1 dB dip
    # centred 150 ns after the edge that leaves it again until 162.2 ns
    def rise_and_dip(after):
        rise = np.minimum(after / 50e-9, 1)
        dip = 1 - (1 - 10 ** (-1 / 20)) * np.exp(-((after - 150e-9) / 15e-9) ** 2)
        return OUT * rise * dip

    figures = tone.figures(*record(rise_and_dip), FREQUENCY)
    assert figures["wake_ns"] == pytest.approx(162.2, abs=1.0)


def test_envelope_rejects_a_slow_transient():
    time = np.arange(0, 200e-9, 1 / FREQUENCY / tone.SAMPLES_PER_PERIOD)
    out = OUT * np.sin(2 * np.pi * FREQUENCY * time) + 0.5 * np.exp(-time / 20e-9)
    envelope_time, amplitude = tone.envelope(time, out, FREQUENCY)

    assert envelope_time[0] == pytest.approx(2.5 / FREQUENCY)
    assert np.max(np.abs(20 * np.log10(amplitude / OUT))) < 0.01


def test_envelope_that_never_settles_fails():
    with pytest.raises(ValueError, match="never settles"):
        tone.figures(*record(lambda after: exponential(after, tau=200e-9)), FREQUENCY)


def test_record_too_short_after_edge_fails():
    with pytest.raises(ValueError, match="too soon"):
        tone.figures(*record(exponential, stop=EDGE + 30e-9), FREQUENCY)


def test_record_shorter_than_window_fails():
    with pytest.raises(ValueError, match="shorter than the window"):
        tone.figures(*record(exponential, edge=2e-9, stop=6e-9), FREQUENCY)


def test_record_starting_at_the_edge_fails():
    with pytest.raises(ValueError, match="starts too close"):
        tone.figures(*record(exponential, edge=2e-9), FREQUENCY)


def test_tone_settled_before_the_edge_fails():
    with pytest.raises(ValueError, match="already within"):
        tone.figures(*record(lambda after: np.full_like(after, OUT)), FREQUENCY)


def test_coarse_time_steps_fail():
    with pytest.raises(ValueError, match="too coarse"):
        tone.figures(*record(exponential, largest=200e-12), FREQUENCY)


def test_missing_enable_edge_fails():
    time, emf, out, en = record(exponential)
    with pytest.raises(ValueError, match="enable does not rise"):
        tone.figures(time, emf, out, np.zeros_like(en), FREQUENCY)


def test_falling_enable_fails():
    time, emf, out, en = record(exponential)
    with pytest.raises(ValueError, match="enable does not rise"):
        tone.figures(time, emf, out, 1.8 - en, FREQUENCY)


# the low-range record: the high range's gain while pre holds it, then the low range's
GAIN_LOW_DB = 3.0
OUT_LOW = EMF / 2 * 10 ** (GAIN_LOW_DB / 20)
PRE = 90e-9
LOW_TAU = 10e-9


def held_then_low(after):
    """Rise toward the high range's tone, then a fall to the low range's tone after pre."""
    held = exponential(after)
    at_pre = exponential(PRE)
    low = OUT_LOW + (at_pre - OUT_LOW) * np.exp(-np.maximum(after - PRE, 0) / LOW_TAU)
    return np.where(after < PRE, held, low)


def low_settling():
    """Time after the edge for the fall after pre to stay within 0.5 dB of OUT_LOW."""
    band = 10 ** (0.5 / 20)
    return PRE + LOW_TAU * np.log((exponential(PRE) / OUT_LOW - 1) / (band - 1))


def write_wake(folder, stop=400e-9):
    time, emf, out, en = record(exponential, stop=stop)
    (folder / "wake.txt").write_text(wrdata_text(time, [emf, out, en], "synthetic wake record"))
    time, emf, out, en = record(held_then_low, stop=stop)
    (folder / "wake_low.txt").write_text(
        wrdata_text(time, [emf, out, en], "synthetic wake record, low range"))


def test_low_range_record_has_a_distinct_answer():
    # the low range's answers are far from the high range's, so swapped files cannot pass
    assert low_settling() * 1e9 == pytest.approx(127.66, abs=0.01)
    assert SETTLE_TAUS * TAU * 1e9 == pytest.approx(115.34, abs=0.01)


def test_low_range_record():
    figures = tone.figures(*record(held_then_low), FREQUENCY)

    assert figures["wake_ns"] == pytest.approx(low_settling() * 1e9, abs=1.0)
    assert figures["tone_gain_db"] == pytest.approx(GAIN_LOW_DB, abs=0.02)


NAMES = {
    "wake": {"wake_ns": "wake_ns", "tone_gain_db": "tone_gain_db",
             "wake_low_ns": "wake_low_ns", "tone_gain_low_db": "tone_gain_low_db"},
    "rewake": {"wake_ns": "rewake_ns", "tone_gain_db": "rewake_gain_db",
               "wake_low_ns": "rewake_low_ns", "tone_gain_low_db": "rewake_gain_low_db"},
}


@pytest.mark.parametrize("bench", NAMES)
def test_post_prints_figures(tmp_path, run_post, bench):
    write_wake(tmp_path)
    code, out, err = run_post(bench, tmp_path)

    assert code == 0, err
    figures = parse_figures(out)
    names = NAMES[bench]
    assert set(figures) == set(names.values()) | {"tone_out_mv"}
    assert figures[names["wake_ns"]] == pytest.approx(SETTLE_TAUS * TAU * 1e9, abs=1.0)
    assert figures[names["tone_gain_db"]] == pytest.approx(GAIN_DB, abs=0.02)
    assert figures["tone_out_mv"] == pytest.approx(OUT * 1e3, rel=2e-3)
    assert figures[names["wake_low_ns"]] == pytest.approx(low_settling() * 1e9, abs=1.0)
    assert figures[names["tone_gain_low_db"]] == pytest.approx(GAIN_LOW_DB, abs=0.02)


def damage_record(path, damage):
    text = path.read_text()
    lines = text.splitlines()
    fields = lines[100].split()
    if damage == "truncated":
        text = text[: len(text) // 2]
    elif damage == "garbled":
        fields[3] = fields[3].replace("e", "E+", 1)
    elif damage == "nan":
        fields[3] = "nan"
    else:
        fields = fields[:4]
    if damage != "truncated":
        lines[100] = " ".join(fields)
        text = "\n".join(lines) + "\n"
    path.write_text(text)


@pytest.mark.parametrize("bench", NAMES)
@pytest.mark.parametrize("name", ["wake.txt", "wake_low.txt"])
@pytest.mark.parametrize("damage", ["truncated", "garbled", "nan", "columns", "missing"])
def test_post_fails_on_bad_input(tmp_path, run_post, bench, name, damage):
    write_wake(tmp_path)
    path = tmp_path / name
    if damage == "missing":
        path.unlink()
    else:
        damage_record(path, damage)
    code, out, err = run_post(bench, tmp_path)

    assert code != 0
    assert out == ""
    assert name in err


@pytest.mark.parametrize("bench", NAMES)
def test_low_range_record_that_never_settles_fails(tmp_path, run_post, bench):
    write_wake(tmp_path)
    time, emf, out, en = record(lambda after: exponential(after, tau=200e-9))
    (tmp_path / "wake_low.txt").write_text(wrdata_text(time, [emf, out, en], "unsettled"))
    code, out, err = run_post(bench, tmp_path)

    assert code != 0
    assert out == ""
    assert "wake_low.txt" in err and "never settles" in err
