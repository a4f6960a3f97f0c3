import numpy as np

from ibawave import read_wrdata

SAMPLES_PER_PERIOD = 64
WINDOW_PERIODS = 4
SETTLED_STRETCH = 40e-9
SETTLE_DB = 0.5
DRIFT_DB = 0.1
MIN_ENABLE_SWING = 0.5

# linear interpolation flattens a tone sampled coarser than this, by 0.07 dB at the limit
MAX_STEP_PERIODS = 1 / 20


def read(path):
    """Time, source EMF, load voltage and enable from `wrdata FILE v(emf) v(load) v(en)`."""
    time, (emf, out, en) = read_wrdata(path, 3)
    return time, emf, out, en


def resample(time, waveforms, frequency):
    period = 1 / frequency
    largest = np.max(np.diff(time))
    if largest > period * MAX_STEP_PERIODS:
        raise ValueError(
            f"time step of {largest * 1e12:.0f} ps is too coarse for a "
            f"{frequency / 1e6:.0f} MHz tone, at most {period * MAX_STEP_PERIODS * 1e12:.0f} ps")

    step = period / SAMPLES_PER_PERIOD
    count = int(np.floor((time[-1] - time[0]) / step)) + 1
    grid = time[0] + step * np.arange(count)
    return grid, [np.interp(grid, time, waveform) for waveform in waveforms]


def period_mean(values, periods):
    """Mean over a sliding window of whole periods, centred on each output sample.

    End samples get half weight, so the window spans exactly the periods
    and a tone, DC and a ramp are averaged without error.
    """
    length = periods * SAMPLES_PER_PERIOD
    weights = np.ones(length + 1)
    weights[[0, -1]] = 0.5
    return np.convolve(values, weights / length, mode="valid")


def envelope(grid, values, frequency):
    """Tone amplitude by I/Q demodulation, with the time of each window centre."""
    half = SAMPLES_PER_PERIOD // 2
    window = WINDOW_PERIODS * SAMPLES_PER_PERIOD
    if len(grid) <= SAMPLES_PER_PERIOD + window:
        raise ValueError(f"record of {len(grid)} samples is shorter than the window")

    # remove the coupling capacitor's slow transient
    tone = values[half:-half] - period_mean(values, 1)
    time = grid[half:-half]

    # demodulate
    phase = 2 * np.pi * frequency * time
    in_phase = period_mean(tone * np.cos(phase), WINDOW_PERIODS)
    quadrature = period_mean(tone * np.sin(phase), WINDOW_PERIODS)
    return time[window // 2:-(window // 2)], 2 * np.hypot(in_phase, quadrature)


def edge_time(time, en, name="enable"):
    """Time of the first rising 50 % crossing of the enable, or of another pin named by name."""
    low, high = en[0], en[-1]
    if high - low < MIN_ENABLE_SWING:
        raise ValueError(f"{name} does not rise, it goes from {low:.3g} V to {high:.3g} V")
    level = (low + high) / 2

    first = int(np.argmax(en >= level))
    before, after = first - 1, first
    fraction = (level - en[before]) / (en[after] - en[before])
    return time[before] + fraction * (time[after] - time[before])


def drift_db(amplitude):
    """Change of the mean amplitude from the first half of a stretch to the second."""
    early, late = np.array_split(amplitude, 2)
    return 20 * np.log10(np.mean(late) / np.mean(early))


def settle(time, amplitude, edge, name="enable"):
    """Settled amplitude and the settling time after the edge."""
    if time[0] > edge:
        raise ValueError(f"record starts too close to the {name} edge for the window")
    stretch = time >= time[-1] - SETTLED_STRETCH
    if time[-1] - SETTLED_STRETCH <= edge:
        raise ValueError(f"record ends too soon after the {name} edge")
    settled = np.mean(amplitude[stretch])
    if settled <= 0:
        raise ValueError("no tone in the settled stretch")

    # a slow tail can stay inside the band over the whole stretch, so also
    # compare the two halves of the stretch
    drift = drift_db(amplitude[stretch])
    if abs(drift) > DRIFT_DB:
        raise ValueError(f"tone never settles, it drifts {drift:.2f} dB across the last "
                         f"{SETTLED_STRETCH * 1e9:.0f} ns")

    with np.errstate(divide="ignore"):
        error = np.abs(20 * np.log10(amplitude / settled))
    outside = error > SETTLE_DB
    first = int(np.argmax(time >= edge))
    if not outside[first]:
        raise ValueError(f"tone is already within the settling band at the {name} edge")

    last = int(np.flatnonzero(outside)[-1])
    if stretch[last]:
        raise ValueError(f"tone never settles within {SETTLE_DB} dB")
    fraction = (error[last] - SETTLE_DB) / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return settled, crossing - edge


def figures(time, emf, out, en, frequency):
    grid, (emf, out, en) = resample(time, [emf, out, en], frequency)
    edge = edge_time(grid, en)
    envelope_time, out_amplitude = envelope(grid, out, frequency)
    _, emf_amplitude = envelope(grid, emf, frequency)
    out_settled, wake = settle(envelope_time, out_amplitude, edge)

    stretch = envelope_time >= envelope_time[-1] - SETTLED_STRETCH
    emf_settled = np.mean(emf_amplitude[stretch])
    if emf_settled <= 0:
        raise ValueError("no tone at the source")

    # the load sees half the EMF when matched, so this is the transducer gain
    return {
        "wake_ns": float(wake * 1e9),
        "tone_gain_db": float(20 * np.log10(2 * out_settled / emf_settled)),
        "tone_out_mv": float(out_settled * 1e3),
    }
