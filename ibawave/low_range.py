import numpy as np

from ibawave import from_file, noise, read_wrdata, sparam, tone

MIN_STEP_DB = 1.0
EDGE_TIME = 1e-9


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

    noise_low = from_file(noise_path, noise_figures)
    rise, fall = from_file(record_path, record_figures, frequency)
    return {
        "range_step_db": step,
        "range_s21_db": low["s21_500m_db"],
        "range_s11_max_db": low["s11_max_db"],
        "range_k_min": low["k_min"],
        "range_delta_max": low["delta_max"],
        "range_nf_max_db": noise_low["nf_max_db"],
        "range_switch_ns": max(rise, fall) * 1e9,
        "range_rise_ns": rise * 1e9,
        "range_fall_ns": fall * 1e9,
    }
