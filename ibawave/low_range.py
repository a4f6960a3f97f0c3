from pathlib import Path

import numpy as np

from ibawave import at_frequency, from_file, in_band, noise, read_wrdata, sparam, tone

MIN_STEP_DB = 1.0
EDGE_TIME = 1e-9
# the step is also given at the band's ends, beside range_step_db at 500 MHz
STEP_FREQUENCIES = {"100m": 100e6, "900m": 900e6}
# the two sweeps must share their points, within ngspice's printed rounding
GRID_TOLERANCE = 1e-6


def read(path):
    """Time, load voltage and low_gain from `wrdata FILE v(p2) v(low_gain)`."""
    time, (out, low_gain) = read_wrdata(path, 2)
    return time, out, low_gain


def edges(time, low_gain):
    """Times of the one rise and the one fall of low_gain."""
    swing = np.max(low_gain) - np.min(low_gain)
    if swing < tone.MIN_ENABLE_SWING:
        raise ValueError(f"low_gain does not switch, it spans {swing:.3g} V")
    level = (np.max(low_gain) + np.min(low_gain)) / 2
    high = (low_gain >= level).astype(int)
    crossings = np.flatnonzero(np.diff(high)) + 1
    if high[0] or len(crossings) != 2:
        raise ValueError(f"low_gain must start low, rise once and fall once, but it crosses "
                         f"its mid level {len(crossings)} times")

    # split on the high plateau, so that each part ends on a settled level
    middle = (crossings[0] + crossings[1]) // 2
    rise = tone.edge_time(time[:middle], low_gain[:middle], "low_gain")
    fall = tone.edge_time(time[middle:], -low_gain[middle:], "low_gain")
    return rise, fall


def switch_times(time, out, low_gain, frequency):
    """Settling time of the output tone after the rise and after the fall of low_gain."""
    grid, (out, low_gain) = tone.resample(time, [out, low_gain], frequency)
    rise, fall = edges(grid, low_gain)
    envelope_time, amplitude = tone.envelope(grid, out, frequency)

    # keep each part clear of the other edge and of the envelope's reach
    clear = (tone.WINDOW_PERIODS + 1) / 2 / frequency + EDGE_TIME
    before = (envelope_time >= rise - clear - tone.SETTLED_STRETCH) & (envelope_time < rise - clear)
    if envelope_time[0] > rise - clear - tone.SETTLED_STRETCH:
        raise ValueError("record starts too close to the low_gain rise to see the settled tone")
    drift = tone.drift_db(amplitude[before])
    if abs(drift) > tone.DRIFT_DB:
        raise ValueError(f"tone is not settled before the low_gain rise, it drifts {drift:.2f} dB "
                         f"across the last {tone.SETTLED_STRETCH * 1e9:.0f} ns")

    rise_part = envelope_time < fall - clear
    after = envelope_time[rise_part] >= envelope_time[rise_part][-1] - tone.SETTLED_STRETCH
    step = 20 * np.log10(np.mean(amplitude[before]) / np.mean(amplitude[rise_part][after]))
    if abs(step) < MIN_STEP_DB:
        raise ValueError(f"the tone changes by only {step:.2f} dB at the low_gain rise, "
                         f"so low_gain does not switch the range")

    _, rise_time = tone.settle(envelope_time[rise_part], amplitude[rise_part], rise, "low_gain rise")
    fall_part = envelope_time > rise + clear
    _, fall_time = tone.settle(envelope_time[fall_part], amplitude[fall_part], fall, "low_gain fall")
    return rise_time, fall_time


def network_figures(path):
    return sparam.figures(sparam.read(path))


def s21_db(path):
    """Frequencies and S21 in dB of a Touchstone file."""
    network = sparam.read(path)
    return network.f, sparam.decibels(network.s[:, 1, 0])


def step_figures(high_path, low_path):
    """Fall of S21 from the high range to the low at 100 and 900 MHz, and its smallest and largest
    value across the band on the files' own points, with the band's ends interpolated."""
    frequency, high = from_file(high_path, s21_db)
    low_frequency, low = from_file(low_path, s21_db)
    if len(low_frequency) != len(frequency) or not np.allclose(
            low_frequency, frequency, rtol=GRID_TOLERANCE, atol=0):
        raise ValueError(f"{high_path.name} and {low_path.name} are not swept on the same "
                         f"frequency points")
    step = high - low
    across = in_band(frequency, step, sparam.BAND)
    figures = {f"range_step_{name}_db": float(at_frequency(frequency, step, at))
               for name, at in STEP_FREQUENCIES.items()}
    figures["range_step_min_db"] = float(np.min(across))
    figures["range_step_max_db"] = float(np.max(across))
    return figures


def noise_figures(path):
    return noise.figures(*noise.read(path))


def record_figures(path, frequency):
    return switch_times(*read(path), frequency)


def figures(high_path, low_path, noise_path, record_path, frequency):
    high = from_file(high_path, network_figures)
    low = from_file(low_path, network_figures)
    step = high["s21_500m_db"] - low["s21_500m_db"]
    if step < MIN_STEP_DB:
        raise ValueError(
            f"S21 at 500 MHz is {high['s21_500m_db']:.2f} dB with low_gain low and "
            f"{low['s21_500m_db']:.2f} dB with it high, a step of {step:.2f} dB, so low_gain "
            f"does not select a range at least {MIN_STEP_DB:g} dB lower")

    steps = step_figures(Path(high_path), Path(low_path))
    noise_low = from_file(noise_path, noise_figures)
    rise, fall = from_file(record_path, record_figures, frequency)
    return {
        "range_step_db": step,
        **steps,
        "range_s21_db": low["s21_500m_db"],
        "range_s11_max_db": low["s11_max_db"],
        "range_k_min": low["k_min"],
        "range_delta_max": low["delta_max"],
        "range_nf_max_db": noise_low["nf_max_db"],
        "range_switch_ns": max(rise, fall) * 1e9,
        "range_rise_ns": rise * 1e9,
        "range_fall_ns": fall * 1e9,
    }
