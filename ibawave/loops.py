import numpy as np

from ibawave import from_file, read_wrdata

LINES = ("vbp1", "vbp2", "vbp3m")
# the high range and the low range, in the order that the deck runs them
SUFFIXES = ("", "_low")

# each window's last fifth is its settled stretch, and the fifth before each step its baseline
STRETCH = 0.2
SETTLED = 0.01

# the deck's steps move each line by 0.5 to 1.5 mV, and a line that moves less than this, some ten
# times what the deck's tolerances resolve, has made no step
MIN_STEP = 10e-6

# a loop crossing at 300 MHz peaks about 1.5 ns after its step, so a coarser record can miss the peak
MAX_CROSSING = 300e6
MAX_TIME_STEP = 1 / (30 * MAX_CROSSING)


def read(path):
    """Time, the three lines and the three drives from `wrdata FILE v(vbp1) v(vbp2) v(vbp3m)
    i(vdrive1) i(vdrive2) i(vdrive3)`."""
    time, vectors = read_wrdata(path, 2 * len(LINES))
    return time, vectors[:len(LINES)], vectors[len(LINES):]


def edge_time(time, drive, name):
    """Time of the one 50 % crossing of a drive's step, of either sign."""
    first, last = drive[0], drive[-1]
    if first == last:
        raise ValueError(f"the drive of {name} makes no step")
    level = (first + last) / 2
    above = drive >= level if last > first else drive <= level
    crossings = np.flatnonzero(np.diff(above.astype(int)))
    if above[0] or len(crossings) != 1:
        raise ValueError(f"the drive of {name} must step once, but it crosses its mid level "
                         f"{len(crossings)} times")

    before = int(crossings[0])
    fraction = (level - drive[before]) / (drive[before + 1] - drive[before])
    return time[before] + fraction * (time[before + 1] - time[before])


def windows(time, drives):
    """Start and length of each line's window, from its drive's step to the next step in time.

    The last line to step gets a window as long as the one before it.
    """
    edges = np.array([edge_time(time, drive, name) for drive, name in zip(drives, LINES)])
    order = np.argsort(edges)
    lengths = np.diff(edges[order])
    if np.any(lengths <= 0):
        raise ValueError("two drives step at the same time")
    lengths = np.append(lengths, lengths[-1])

    first, last = order[0], order[-1]
    if edges[first] - STRETCH * lengths[0] < time[0]:
        raise ValueError(f"record starts too close to the step of {LINES[first]} for its baseline")
    if edges[last] + lengths[-1] > time[-1]:
        raise ValueError(f"record ends {(edges[last] + lengths[-1] - time[-1]) * 1e9:.1f} ns "
                         f"before the window of {LINES[last]} is complete")

    spans = [None] * len(LINES)
    for line, length in zip(order, lengths):
        spans[line] = (edges[line], length)
    return spans


def overshoot_pct(time, line, edge, length, name):
    """Largest excursion of a line past its final value after its step, in percent of the step."""
    inside = (time >= edge) & (time <= edge + length)
    largest = np.max(np.diff(time[inside]))
    if largest > MAX_TIME_STEP:
        raise ValueError(f"time step of {largest * 1e12:.0f} ps after the step of {name} is too "
                         f"coarse, at most {MAX_TIME_STEP * 1e12:.0f} ps")

    before = (time >= edge - STRETCH * length) & (time < edge)
    settled = (time >= edge + (1 - STRETCH) * length) & (time <= edge + length)
    start = np.mean(line[before])
    final = np.mean(line[settled])
    step = final - start
    if abs(step) < MIN_STEP:
        raise ValueError(f"{name} makes no step, it moves {step * 1e6:.2f} uV")

    for stretch, where in ((before, "before its step"), (settled, "at the end of its window")):
        spread = np.ptp(line[stretch])
        if spread > SETTLED * abs(step):
            raise ValueError(f"{name} is still moving {where}, by {spread / abs(step) * 100:.2f} % "
                             f"of its step, more than {SETTLED * 100:g} %")

    past = np.sign(step) * (line[inside] - final)
    return float(np.max(past) / abs(step) * 100)


def overshoots(path):
    time, lines, drives = read(path)
    spans = windows(time, drives)
    return [overshoot_pct(time, line, edge, length, name)
            for line, (edge, length), name in zip(lines, spans, LINES)]


def figures(high_path, low_path):
    result = {}
    for suffix, path in zip(SUFFIXES, (high_path, low_path)):
        for number, value in enumerate(from_file(path, overshoots), start=1):
            result[f"loop{number}{suffix}_overshoot_pct"] = value
    return result
