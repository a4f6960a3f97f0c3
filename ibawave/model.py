from dataclasses import dataclass, field

import numpy as np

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
    nonlinear lists (port, controlling port, a2, a3): the current into port, beyond its linear part,
    is a2 v**2 + a3 v**3 of the controlling port's voltage.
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


def _nonlinear_current(blocks, orders):
    """Second- and third-order currents at each node, from the listed products of lower orders."""
    index = {node: i for i, node in enumerate(nodes(blocks))}
    current = np.zeros(len(index), complex)
    for block in blocks:
        for port, control, a2, a3 in block.nonlinear:
            c = index[control]
            current[index[port]] += a2 * orders["second"](c) + a3 * orders["third"](c)
    return current


def _solve(blocks, frequency, current):
    z = impedance(blocks, abs(frequency))
    if frequency < 0:
        z = np.conj(z)
    return -z @ current


def two_tone(blocks, f1, f2, amplitude):
    """Load voltage phasors at f1 and at 2 f1 - f2 for two tones of equal EMF amplitude.

    The method of nonlinear currents: first-order voltages drive the second-order currents
    at f1 + f1 and f1 - f2, and both orders drive the third-order current at 2 f1 - f2.
    """
    v1 = _first_order(blocks, (f1, f2, -f2), amplitude)

    def second(frequency_pair):
        a, b = frequency_pair
        factor = 1 if a == b else 2
        current = _nonlinear_current(blocks, {
            "second": lambda c: factor * v1[a][c] * v1[b][c],
            "third": lambda c: 0,
        })
        return _solve(blocks, a + b, current)

    v_sum = second((f1, f1))
    v_difference = second((f1, -f2))
    im3 = 2 * f1 - f2
    current = _nonlinear_current(blocks, {
        "second": lambda c: 2 * (v1[f1][c] * v_difference[c] + v1[-f2][c] * v_sum[c]),
        "third": lambda c: 3 * v1[f1][c] ** 2 * v1[-f2][c],
    })
    v3 = _solve(blocks, im3, current)
    fundamental = load_voltage(blocks, v1[f1], f1)
    intermodulation = load_voltage(blocks, v3, im3)
    return fundamental, intermodulation


def available_power_dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / (8 * RS) / 1e-3)


def iip3_dbm(blocks, f1=500e6, f2=510e6, amplitude=1e-3):
    """Input third-order intercept, as the available power of each tone."""
    fundamental, intermodulation = two_tone(blocks, f1, f2, amplitude)
    ratio = abs(intermodulation) / abs(fundamental)
    return available_power_dbm(amplitude) - 10 * np.log10(ratio)


def compression_coefficient(blocks, frequency, amplitude):
    """Third-order part of the load voltage at the tone over its first-order part, per amplitude squared."""
    v1 = _first_order(blocks, (frequency, -frequency), amplitude)

    def second(a, b):
        factor = 1 if a == b else 2
        current = _nonlinear_current(blocks, {
            "second": lambda c: factor * v1[a][c] * v1[b][c],
            "third": lambda c: 0,
        })
        return _solve(blocks, a + b if a + b else LOW_FREQUENCY, current)

    v_double = second(frequency, frequency)
    v_zero = second(frequency, -frequency)
    current = _nonlinear_current(blocks, {
        "second": lambda c: 2 * (v1[frequency][c] * v_zero[c] + v1[-frequency][c] * v_double[c]),
        "third": lambda c: 3 * v1[frequency][c] ** 2 * v1[-frequency][c],
    })
    v3 = _solve(blocks, frequency, current)
    return load_voltage(blocks, v3, frequency) / load_voltage(blocks, v1[frequency], frequency) / amplitude ** 2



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
