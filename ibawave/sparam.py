from pathlib import Path

import numpy as np
import skrf

from ibawave import EDGE_TOLERANCE, at_frequency, check_span, in_band

BAND = (100e6, 900e6)
STABILITY_BAND = (10e6, 10e9)
MID_FREQUENCY = 500e6
TOP_FREQUENCY = 900e6


def read(path):
    """Read a two-port Touchstone v1 file, as ngspice's wrs2p writes it."""
    check_layout(Path(path).read_text())
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"scikit-rf cannot read it ({error})") from None

    if network.nports != 2:
        raise ValueError(f"{network.nports} ports, 2 expected")
    if not (np.all(np.isfinite(network.s)) and np.all(np.isfinite(network.f))):
        raise ValueError("file holds a non-finite number")
    if np.any(np.diff(network.f) <= 0):
        raise ValueError("frequencies are not strictly increasing")
    return network


def check_layout(text):
    if not text.strip():
        raise ValueError("file is empty")
    if not text.endswith("\n"):
        raise ValueError("file is truncated, its last line is not ended")

    options = 0
    points = 0
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            options += 1
            continue
        fields = line.split()
        if len(fields) != 9:
            raise ValueError(f"line {number} has {len(fields)} numbers, 9 expected")
        try:
            [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"line {number} is not numeric") from None
        points += 1

    if options != 1:
        raise ValueError(f"{options} option lines, 1 expected")
    if points < 2:
        raise ValueError(f"{points} frequency points, at least 2 expected")


def decibels(s):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(s))


def rollett_k(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))


def determinant(s):
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def figures(network):
    frequency = network.f
    s11 = network.s[:, 0, 0]
    s21 = network.s[:, 1, 0]
    z0 = network.z0[:, 0]

    # stability over the part of the file inside its band
    check_span(frequency, STABILITY_BAND)
    low, high = STABILITY_BAND
    inside = (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))
    with np.errstate(divide="ignore"):
        k = rollett_k(network.s[inside])

    zin = z0 * (1 + s11) / (1 - s11)

    return {
        "s21_min_db": float(np.min(in_band(frequency, decibels(s21), BAND))),
        "s21_500m_db": float(at_frequency(frequency, decibels(s21), MID_FREQUENCY)),
        "s11_max_db": float(np.max(in_band(frequency, decibels(s11), BAND))),
        "k_min": float(np.min(k)),
        "delta_max": float(np.max(determinant(network.s[inside]))),
        "s11_900m_db": float(at_frequency(frequency, decibels(s11), TOP_FREQUENCY)),
        "rezin_900m_ohm": float(at_frequency(frequency, zin.real, TOP_FREQUENCY)),
    }
