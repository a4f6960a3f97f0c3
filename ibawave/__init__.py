from pathlib import Path

import numpy as np

# ngspice rounds its sweep ends when it prints them
EDGE_TOLERANCE = 1e-5


def read_wrdata(path, count):
    """Read a file written by ngspice's wrdata for count vectors.

    wrdata writes a scale column before every vector, so a line holds
    2 * count numbers. Lines that begin with # are comments. Returns the
    scale and the list of vectors.
    """
    text = Path(path).read_text()
    if not text.strip():
        raise ValueError("file is empty")
    if not text.endswith("\n"):
        raise ValueError("file is truncated, its last line is not ended")

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 * count:
            raise ValueError(f"line {number} has {len(fields)} columns, {2 * count} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"line {number} is not numeric") from None
    if not rows:
        raise ValueError("file holds no data")
    table = np.array(rows)

    if not np.all(np.isfinite(table)):
        raise ValueError("file holds a non-finite number")
    scale = table[:, 0]
    for column, values in enumerate(table.T[2::2], start=1):
        if not np.array_equal(values, scale):
            raise ValueError(f"scale column {2 * column + 1} differs from column 1")
    if len(scale) < 2 or np.any(np.diff(scale) <= 0):
        raise ValueError("scale is not strictly increasing")
    return scale, list(table.T[1::2])


def check_span(frequency, band):
    low, high = band
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise ValueError(
            f"file spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
            f"not the band {low:.4g} to {high:.4g} Hz")


def interpolate(frequency, values, at):
    # sweeps are logarithmic, so interpolate on log frequency
    return np.interp(np.log(at), np.log(frequency), values)


def in_band(frequency, values, band):
    """Values on the grid inside the band, with the band edges interpolated."""
    check_span(frequency, band)
    low, high = band
    inside = (frequency > low) & (frequency < high)
    edges = interpolate(frequency, values, np.array(band))
    return np.concatenate([edges, values[inside]])


def at_frequency(frequency, values, at):
    check_span(frequency, (at, at))
    return interpolate(frequency, values, at)


def from_file(path, measure, *arguments):
    """measure(path, *arguments), with the file's name on any error it raises."""
    try:
        return measure(path, *arguments)
    except ValueError as error:
        raise ValueError(f"{Path(path).name}: {error}") from None
