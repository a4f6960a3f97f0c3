import numpy as np
from scipy.constants import k as BOLTZMANN

from ibawave import at_frequency, in_band, read_wrdata

SOURCE_RESISTANCE = 50.0
REFERENCE_TEMPERATURE = 290.0
BAND = (200e6, 900e6)
POINTS = (200e6, 500e6, 900e6)


def read(path):
    """Frequency and input-referred noise density (V/sqrt(Hz)) from
    `wrdata FILE inoise_spectrum onoise_spectrum`."""
    frequency, (inoise, onoise) = read_wrdata(path, 2)
    if np.any(frequency <= 0):
        raise ValueError("frequencies are not positive")
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise ValueError("noise densities are not positive")
    return frequency, inoise


def noise_figure_db(inoise, resistance=SOURCE_RESISTANCE):
    # the source resistor is noiseless in the bench, so inoise is the excess noise alone
    source = 4 * BOLTZMANN * REFERENCE_TEMPERATURE * resistance
    return 10 * np.log10(1 + inoise ** 2 / source)


def figures(frequency, inoise):
    nf = noise_figure_db(inoise)
    result = {"nf_max_db": float(np.max(in_band(frequency, nf, BAND)))}
    for point in POINTS:
        result[f"nf_{point / 1e6:.0f}m_db"] = float(at_frequency(frequency, nf, point))
    return result
