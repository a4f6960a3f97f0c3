import numpy as np

from ibawave import from_file, read_wrdata, tone

SOURCE_RESISTANCE = 50.0
COMPRESSION_DB = 1.0
FLAT_DB = 0.2
RISE_DB = 0.1
WINDOW_DRIFT_DB = 0.02
SOURCE_FLAT_DB = 0.01
MIN_LEVELS = 4


def read(path):
    """Time, source EMF, load voltage and window marker from
    `wrdata FILE v(emf) v(load) v(window)`."""
    time, (emf, out, window) = read_wrdata(path, 3)
    return time, emf, out, window


def available_power_dbm(emf_peak):
    """Available power of a tone of this peak EMF behind the source resistance."""
    return 10 * np.log10(emf_peak ** 2 / (8 * SOURCE_RESISTANCE) / 1e-3)


def windows(grid, marker):
    """Start and end times of each stretch where the marker is high."""
    high = (marker > 0.5).astype(int)
    starts = list(grid[np.flatnonzero(np.diff(high) == 1) + 1])
    ends = list(grid[np.flatnonzero(np.diff(high) == -1)])
    if high[0]:
        starts.insert(0, grid[0])
    if high[-1]:
        ends.append(grid[-1])
    return list(zip(starts, ends))


def levels(time, emf, out, marker, frequency):
    """Available power (dBm), transducer gain (dB) and the output tone's drift
    across the window (dB) at each level."""
    grid, (emf, out, marker) = tone.resample(time, [emf, out, marker], frequency)
    envelope_time, emf_amplitude = tone.envelope(grid, emf, frequency)
    _, out_amplitude = tone.envelope(grid, out, frequency)

    # an envelope sample sees this far to either side of its time
    reach = (tone.WINDOW_PERIODS + 1) / 2 / frequency

    power, gain, drift = [], [], []
    for start, end in windows(grid, marker):
        inside = (envelope_time >= start + reach) & (envelope_time <= end - reach)
        where = f"the window at {start * 1e9:.0f} ns"
        if np.count_nonzero(inside) < tone.SAMPLES_PER_PERIOD:
            raise ValueError(f"{where} is too short for the envelope")
        source = emf_amplitude[inside]
        load = out_amplitude[inside]
        if np.min(source) <= 0 or np.min(load) <= 0:
            raise ValueError(f"{where} holds no tone")
        if 20 * np.log10(np.max(source) / np.min(source)) > SOURCE_FLAT_DB:
            raise ValueError(f"the source tone changes inside {where}")

        emf_peak = np.mean(source)
        power.append(available_power_dbm(emf_peak))
        # the load sees half the EMF when matched, so this is the transducer gain
        gain.append(20 * np.log10(2 * np.mean(load) / emf_peak))
        drift.append(tone.drift_db(load))

    if len(power) < MIN_LEVELS:
        raise ValueError(f"{len(power)} levels, at least {MIN_LEVELS} expected")
    power = np.array(power)
    if np.any(np.diff(power) <= 0):
        raise ValueError("the levels do not step upward")
    return power, np.array(gain), np.array(drift)


def compression_point(power, gain, drift):
    """Small-signal gain (dB) and the available power (dBm) at which the
    gain has fallen by COMPRESSION_DB."""
    if abs(gain[1] - gain[0]) > FLAT_DB:
        raise ValueError(
            f"the gain differs by {abs(gain[1] - gain[0]):.2f} dB between the lowest levels, "
            f"{power[0]:.1f} and {power[1]:.1f} dBm, so the sweep starts outside the "
            f"small-signal range")

    # Voltage gain falls in proportion to power at low levels, so the two lowest levels are
    # extrapolated to zero power on a line. This is exact for a cubic.
    milliwatts = 10 ** (power / 10)
    ratio = 10 ** (gain / 20)
    slope = (ratio[1] - ratio[0]) / (milliwatts[1] - milliwatts[0])
    small_ratio = ratio[0] - slope * milliwatts[0]
    if small_ratio <= 0:
        raise ValueError("the small-signal gain extrapolates to zero")
    small = 20 * np.log10(small_ratio)
    target = small - COMPRESSION_DB

    below = np.flatnonzero(gain <= target)
    if len(below) == 0:
        raise ValueError(
            f"the gain never falls by {COMPRESSION_DB:g} dB: it is at most "
            f"{small - np.min(gain):.2f} dB below its small-signal {small:.2f} dB "
            f"up to the top level, {power[-1]:.1f} dBm")
    crossing = below[0]
    if crossing < 2:
        raise ValueError(f"the gain has fallen by {COMPRESSION_DB:g} dB at the lowest levels")

    highest = int(np.argmax(gain[:crossing]))
    if gain[highest] - small > RISE_DB:
        raise ValueError(
            f"the gain rises {gain[highest] - small:.2f} dB above its small-signal "
            f"{small:.2f} dB, at {power[highest]:.1f} dBm, before it falls")

    for level in range(crossing + 1):
        if abs(drift[level]) > WINDOW_DRIFT_DB:
            raise ValueError(
                f"the output tone drifts {drift[level]:.3f} dB across the window at "
                f"{power[level]:.1f} dBm, so that level has not settled")

    # interpolate between the levels either side, on linear power and voltage gain
    low, high = crossing - 1, crossing
    fraction = (10 ** (target / 20) - ratio[low]) / (ratio[high] - ratio[low])
    point = milliwatts[low] + fraction * (milliwatts[high] - milliwatts[low])
    return float(small), float(10 * np.log10(point))


def sweep(path, frequency):
    return compression_point(*levels(*read(path), frequency))


def figures(high_path, low_path, frequency):
    small, point = from_file(high_path, sweep, frequency)
    small_low, point_low = from_file(low_path, sweep, frequency)
    return {
        "ip1db_dbm": point,
        "ip1db_low_dbm": point_low,
        "small_signal_gain_db": small,
        "small_signal_gain_low_db": small_low,
    }


def low_figures(low_path, frequency):
    small_low, point_low = from_file(low_path, sweep, frequency)
    return {"ip1db_low_dbm": point_low, "small_signal_gain_low_db": small_low}
