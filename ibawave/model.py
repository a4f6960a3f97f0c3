import itertools
from dataclasses import dataclass, field

import numpy as np

from ibawave.compression import available_power_dbm

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0
C_IN = 100e-12
C_OUT = 1e-9
NODES = ("in", "n1", "n2", "y", "out")

# the bias shift at zero frequency is taken at the lowest frequency that the blocks were measured at,
# since the coupling capacitors and the replicas make the block admittances at DC meaningless here
LOW_FREQUENCY = 10e6


@dataclass
class Block:
    """A block of the chain seen from its ports, each held at its operating point.

    admittance maps a frequency to the block's short-circuit admittance matrix in the order of ports.
    noise lists (ports, density): the short-circuit noise current density (A2/Hz) at 500 MHz into one
    port, or through a branch from the first of two ports to the second.
    nonlinear lists (port, factors, coefficient): beyond its linear part, the current into port holds
    coefficient times the product of the voltages at the ports named in factors, two or three of them.
    """

    ports: tuple
    admittance: dict
    noise: list = field(default_factory=list)
    nonlinear: list = field(default_factory=list)

    def at(self, frequency):
        nearest = min(self.admittance, key=lambda known: abs(known - frequency))
        if abs(nearest - frequency) > 0.05 * frequency + 1e6:
            raise ValueError(f"no admittance near {frequency:.4g} Hz")
        return self.admittance[nearest]


def source_admittance(frequency):
    return 1 / (RS + 1 / (2j * np.pi * frequency * C_IN))


def load_admittance(frequency):
    return 1 / (RS + 1 / (2j * np.pi * frequency * C_OUT))


def nodes(blocks):
    """The chain's nodes in their usual order, then any other that a block names."""
    named = [port for block in blocks for port in block.ports]
    return [node for node in NODES if node in named or node in ("in", "out")] + \
        sorted({port for port in named if port not in NODES})


def kirchhoff(blocks, frequency):
    """Current law at every node: each block adds its admittance between its ports."""
    index = {node: i for i, node in enumerate(nodes(blocks))}
    matrix = np.zeros((len(index), len(index)), complex)
    for block in blocks:
        local = block.at(frequency)
        for a, port_a in enumerate(block.ports):
            for b, port_b in enumerate(block.ports):
                matrix[index[port_a], index[port_b]] += local[a, b]
    matrix[index["in"], index["in"]] += source_admittance(frequency)
    matrix[index["out"], index["out"]] += load_admittance(frequency)
    return matrix


def impedance(blocks, frequency):
    return np.linalg.inv(kirchhoff(blocks, frequency))


def voltages(blocks, frequency, emf=1.0):
    """Node voltages for a source EMF, which drives in through RS and the input capacitor."""
    drive = np.zeros(len(nodes(blocks)), complex)
    drive[0] = emf * source_admittance(frequency)
    return impedance(blocks, frequency) @ drive


def load_voltage(blocks, node_voltages, frequency):
    return node_voltages[nodes(blocks).index("out")] * RS * load_admittance(frequency)


def s21(blocks, frequency):
    return 2 * load_voltage(blocks, voltages(blocks, frequency), frequency)


def s11(blocks, frequency):
    v_in = voltages(blocks, frequency)[0]
    current = (1 - v_in) * source_admittance(frequency)
    z_port = (1 - RS * current) / current
    return (z_port - RS) / (z_port + RS)


def noise_figure(blocks, frequency):
    """Noise at the load from each port's noise current, over the part due to the source."""
    z = impedance(blocks, frequency)
    index = {node: i for i, node in enumerate(nodes(blocks))}
    out = index["out"]
    to_load = RS * load_admittance(frequency)
    y_s = source_admittance(frequency)
    source = 4 * BOLTZMANN * T0 * y_s.real * abs(z[out, index["in"]] * to_load) ** 2
    total = source
    for block in blocks:
        for ports, density in block.noise:
            transfer = sum(sign * z[out, index[port]] for sign, port in zip((1, -1), ports))
            total += density * abs(transfer * to_load) ** 2
    return 10 * np.log10(total / source)


def _first_order(blocks, tones, amplitude):
    return {frequency: voltages(blocks, abs(frequency), amplitude / 2) if frequency > 0
            else np.conj(voltages(blocks, abs(frequency), amplitude / 2)) for frequency in tones}


def _current(blocks, order, pieces):
    """The nonlinear current at each node from the terms of one order.

    pieces lists the (label, node voltages) that make up each product; a term's factors take them in
    every distinct order, which is where the 2 and 3 of the usual formulas come from.
    """
    index = {node: i for i, node in enumerate(nodes(blocks))}
    current = np.zeros(len(index), complex)
    labels = [label for label, _ in pieces]
    vectors = dict(pieces)
    orders = set(itertools.permutations(labels))
    for block in blocks:
        for port, factors, coefficient in block.nonlinear:
            if len(factors) != order:
                continue
            total = sum(np.prod([vectors[label][index[node]] for label, node in zip(ordering, factors)])
                        for ordering in orders)
            current[index[port]] += coefficient * total
    return current


def _solve(blocks, frequency, current):
    z = impedance(blocks, abs(frequency) if frequency else LOW_FREQUENCY)
    if frequency < 0:
        z = np.conj(z)
    return -z @ current


def _third_order(blocks, first, a, b, c):
    """The third-order node voltages at a + b + c, from the first-order voltages at a, b and c.

    Cubic terms act on three first-order voltages. Square terms act on a first-order voltage and the
    second-order voltage that the other two made, once for each distinct way to split the three.
    """
    total = _current(blocks, 3, [(a, first[a]), (b, first[b]), (c, first[c])])
    splits = {(single, tuple(sorted(pair))) for single, pair in ((a, (b, c)), (b, (a, c)), (c, (a, b)))}
    for single, (p, q) in sorted(splits):
        second = _solve(blocks, p + q, _current(blocks, 2, [(p, first[p]), (q, first[q])]))
        total += _current(blocks, 2, [(single, first[single]), ("second", second)])
    return _solve(blocks, a + b + c, total)


def two_tone(blocks, f1, f2, amplitude):
    """Load voltage phasors at f1 and at 2 f1 - f2 for two tones of equal EMF amplitude, by the method of
    nonlinear currents."""
    first = _first_order(blocks, (f1, f2, -f2), amplitude)
    third = _third_order(blocks, first, f1, f1, -f2)
    return load_voltage(blocks, first[f1], f1), load_voltage(blocks, third, 2 * f1 - f2)


def iip3_dbm(blocks, f1=500e6, f2=510e6, amplitude=1e-3):
    """Input third-order intercept, as the available power of each tone."""
    fundamental, intermodulation = two_tone(blocks, f1, f2, amplitude)
    ratio = abs(intermodulation) / abs(fundamental)
    return available_power_dbm(amplitude) - 10 * np.log10(ratio)


def compression_coefficient(blocks, frequency, amplitude):
    """Third-order part of the load voltage at the tone over its first-order part, per amplitude squared."""
    first = _first_order(blocks, (frequency, -frequency), amplitude)
    third = _third_order(blocks, first, frequency, frequency, -frequency)
    return load_voltage(blocks, third, frequency) / load_voltage(blocks, first[frequency], frequency) / amplitude ** 2


def p1db_dbm(blocks, frequency=500e6):
    """Input power of one tone at which the third-order part of the response is 1 dB's worth of the first.

    The third-order part is taken as opposing the first whatever its phase. Where the stages turn it
    mostly in quadrature, a cubic alone would never lose 1 dB, so this reads low rather than never.
    """
    k = compression_coefficient(blocks, frequency, 1e-3)
    return available_power_dbm(np.sqrt((1 - 10 ** (-1 / 20)) / abs(k)))


def core_parameters(core, frequency=500e6):
    """The core's admittances by name: each stage's transconductance, load and node capacitance, and RF and Cf."""
    y = core.at(frequency)
    omega = 2 * np.pi * frequency
    index = {port: i for i, port in enumerate(core.ports)}
    named = {}
    for stage, (output, control) in enumerate((("n1", "in"), ("n2", "n1"), ("y", "n2")), 1):
        named[f"gm{stage}"] = y[index[output], index[control]].real
        named[f"g{stage}"] = y[index[output], index[output]].real
        named[f"c{stage}"] = y[index[output], index[output]].imag / omega
    feedback = -y[index["in"], index["y"]]
    named["rf"] = 1 / feedback.real
    named["cf"] = feedback.imag / omega
    named["gain_in_y"] = abs(y[index["n1"], index["in"]] * y[index["n2"], index["n1"]] * y[index["y"], index["n2"]]
                             / (y[index["n1"], index["n1"]] * y[index["n2"], index["n2"]] * y[index["y"], index["y"]]))
    return named
