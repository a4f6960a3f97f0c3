import numpy as np
from scipy.interpolate import CubicSpline

from ibawave.compression import available_power_dbm, read, windows

LOWER_TONE = 500e6
UPPER_TONE = 510e6
SPACING = UPPER_TONE - LOWER_TONE
LOWER_PRODUCT = 2 * LOWER_TONE - UPPER_TONE
UPPER_PRODUCT = 2 * UPPER_TONE - LOWER_TONE

SAMPLES_PER_SPACING = 10000
MAX_STEP = 25e-12
STRETCH_TOLERANCE = 0.01
MIN_WINDOW_PERIODS = 4
MIN_LEVELS = 3
SOURCE_BALANCE_DB = 0.01
FLOOR_MARGIN_DB = 20.0
SLOPE = 3.0
SLOPE_TOLERANCE = 0.3
IIP3_SPREAD_DB = 1.0


def spectrum(time, values, start, periods):
    """Frequencies and peak amplitudes of a Hann-windowed record of whole spacing periods.

    Every line of a two-tone test falls on a multiple of the spacing, which is a
    whole bin, so the Hann window spreads each line into its two neighbours only.
    """
    count = periods * SAMPLES_PER_SPACING
    grid = start + np.arange(count) / (SAMPLES_PER_SPACING * SPACING)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise ValueError(f"the window at {start * 1e9:.0f} ns runs past the record")

    # even grid by cubic spline
    inside = (time >= start - 1 / SPACING) & (time <= grid[-1] + 1 / SPACING)
    resampled = CubicSpline(time[inside], values[inside])(grid)

    hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    amplitude = 2 * np.abs(np.fft.rfft(resampled * hann)) / np.sum(hann)
    frequency = np.arange(len(amplitude)) * SPACING / periods
    return frequency, amplitude


def at(frequency, amplitude, line):
    return amplitude[int(np.argmin(np.abs(frequency - line)))]


def empty_bins(frequency, periods):
    """Bins from the lower to the upper product that hold no line and no Hann spread of one."""
    bins = np.arange(len(frequency))
    offset = bins % periods
    between = (frequency > LOWER_PRODUCT) & (frequency < UPPER_PRODUCT)
    return between & (offset > 1) & (offset < periods - 1)


def level(time, emf, out, start, periods):
    """One level's input per tone (dBm), the weaker tone's gain (dB), the stronger
    product against the weaker tone (dBc), the empty bins' highest level against
    the weaker tone (dBc) and the stronger product's amplitude (V)."""
    _, source = spectrum(time, emf, start, periods)
    frequency, load = spectrum(time, out, start, periods)

    source_lower, source_upper = at(frequency, source, LOWER_TONE), at(frequency, source, UPPER_TONE)
    where = f"the window at {start * 1e9:.0f} ns"
    if min(source_lower, source_upper) <= 0:
        raise ValueError(f"{where} holds no source tones")
    if abs(20 * np.log10(source_lower / source_upper)) > SOURCE_BALANCE_DB:
        raise ValueError(f"the source tones differ by {20 * np.log10(source_lower / source_upper):.3f} dB "
                         f"in {where}")

    gains = [2 * at(frequency, load, LOWER_TONE) / source_lower,
             2 * at(frequency, load, UPPER_TONE) / source_upper]
    tones = [at(frequency, load, LOWER_TONE), at(frequency, load, UPPER_TONE)]
    products = [at(frequency, load, LOWER_PRODUCT), at(frequency, load, UPPER_PRODUCT)]
    if min(tones) <= 0:
        raise ValueError(f"{where} holds no output tones")
    if max(products) <= 0:
        raise ValueError(f"{where} holds no third-order products")

    # the weaker tone against the stronger product, so that the intercept is the lower one
    fundamental = min(tones)
    product = max(products)
    floor = np.max(load[empty_bins(frequency, periods)])
    return (float(available_power_dbm((source_lower + source_upper) / 2)),
            float(20 * np.log10(min(gains))),
            float(20 * np.log10(product / fundamental)),
            float(20 * np.log10(floor / fundamental)) if floor > 0 else -np.inf,
            float(product))


def spans(time, marker):
    """Start and whole number of spacing periods of each marked window."""
    largest = np.max(np.diff(time))
    if largest > MAX_STEP:
        raise ValueError(f"time step of {largest * 1e12:.0f} ps is too coarse, "
                         f"at most {MAX_STEP * 1e12:.0f} ps")

    found = []
    for start, end in windows(time, marker):
        periods = int(np.floor((end - start) * SPACING + STRETCH_TOLERANCE))
        if periods < MIN_WINDOW_PERIODS:
            raise ValueError(f"the window at {start * 1e9:.0f} ns holds {periods} periods of the "
                             f"{SPACING / 1e6:.0f} MHz spacing, at least {MIN_WINDOW_PERIODS} expected")
        # centred, so that the rounding of the marker's edges is shared by both ends
        centre = (start + end) / 2
        found.append((centre - periods / SPACING / 2, periods))
    return found


def levels(time, emf, out, marker):
    """Input per tone, gain, IM3, floor and product amplitude of each marked level."""
    rows = [level(time, emf, out, start, periods) for start, periods in spans(time, marker)]
    if len(rows) < MIN_LEVELS:
        raise ValueError(f"{len(rows)} levels, at least {MIN_LEVELS} expected")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError("the levels do not step upward")
    return table


def intercept(table):
    """IIP3 (dBm per tone) as the mean over the levels, its spread across them,
    and the slope of the stronger product against the input (dB/dB)."""
    power, _, im3, floor, product = table.T
    for tone_dbm, im3_dbc, floor_dbc in zip(power, im3, floor):
        if im3_dbc - floor_dbc < FLOOR_MARGIN_DB:
            raise ValueError(f"IM3 at {tone_dbm:.1f} dBm is {im3_dbc:.1f} dBc, only "
                             f"{im3_dbc - floor_dbc:.1f} dB above the floor of the empty bins, "
                             f"at least {FLOOR_MARGIN_DB:g} dB expected")

    slope = np.polyfit(power, 20 * np.log10(product), 1)[0]
    if abs(slope - SLOPE) > SLOPE_TOLERANCE:
        raise ValueError(f"IM3 rises {slope:.2f} dB for each dB of input, not {SLOPE:g}, "
                         f"so the levels are not all in the small-signal range")

    iip3 = power - im3 / 2
    spread = np.max(iip3) - np.min(iip3)
    if spread > IIP3_SPREAD_DB:
        raise ValueError(f"IIP3 moves {spread:.2f} dB across the levels, "
                         f"from {iip3[0]:.2f} to {iip3[-1]:.2f} dBm")
    return float(np.mean(iip3)), float(spread), float(slope)


def figures(path):
    table = levels(*read(path))
    iip3, spread, slope = intercept(table)
    power, gain, im3, floor, _ = table.T
    return {
        "iip3_dbm": iip3,
        "iip3_spread_db": spread,
        "im3_slope": slope,
        "im3_dbc": float(im3[-1]),
        "im3_tone_dbm": float(power[-1]),
        "twotone_gain_db": float(gain[0]),
        "floor_dbc": float(np.max(floor)),
    }
