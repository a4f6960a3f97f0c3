import numpy as np
import pytest

from ibawave import model

FREQUENCIES = (10e6, 490e6, 500e6, 510e6, 520e6, 1000e6, 1010e6, 1020e6)


def flat(ports, matrix, noise=(), nonlinear=()):
    matrix = np.array(matrix, complex)
    return model.Block(tuple(ports), {f: matrix for f in FREQUENCIES}, list(noise), list(nonlinear))


def divider(frequency, conductance):
    y_s = model.source_admittance(frequency)
    return y_s / (y_s + conductance)


def stage(g_in=1e-3, gm=0.1, g_load=0.02, noise=(), nonlinear=()):
    return flat(("in", "out"), [[g_in, 0], [gm, g_load]], noise, nonlinear)


def test_gain_of_one_stage():
    f = 500e6
    y_l = model.load_admittance(f)
    expected = 2 * divider(f, 1e-3) * (-0.1) / (0.02 + y_l) * model.RS * y_l
    assert model.s21([stage()], f) == pytest.approx(expected, rel=1e-9)
    assert 20 * np.log10(abs(expected)) == pytest.approx(20 * np.log10(2 * (0.02 / 0.021) * 0.1 / 0.04), abs=0.05)


def test_gain_sign_follows_the_transconductance():
    assert model.s21([stage(gm=0.1)], 500e6).real < 0
    assert model.s21([stage(gm=-0.1)], 500e6).real > 0


def test_reflection_of_a_resistive_input():
    f = 500e6
    for r in (50.0, 200.0):
        z = r + 1 / (2j * np.pi * f * model.C_IN)
        expected = (z - model.RS) / (z + model.RS)
        assert model.s11([stage(g_in=1 / r)], f) == pytest.approx(expected, rel=1e-9)
    assert abs(model.s11([stage(g_in=1 / 200)], f)) == pytest.approx(150 / 250, abs=0.02)


def test_noise_figure_of_a_shunt_resistor():
    f, r = 500e6, 200.0
    density = 4 * model.BOLTZMANN * model.T0 / r
    noisy = stage(g_in=1 / r, noise=[(("in",), density)])
    expected = 10 * np.log10(1 + (1 / r) / model.source_admittance(f).real)
    assert model.noise_figure([noisy], f) == pytest.approx(expected, abs=1e-6)
    assert model.noise_figure([stage(g_in=1 / r)], f) == pytest.approx(0, abs=1e-9)


def test_branch_noise_is_correlated_between_its_ports():
    f, density = 500e6, 1e-22
    z = model.impedance([stage()], f)
    to_load = model.RS * model.load_admittance(f)
    source = 4 * model.BOLTZMANN * model.T0 * model.source_admittance(f).real * abs(z[1, 0] * to_load) ** 2
    branch = density * abs((z[1, 0] - z[1, 1]) * to_load) ** 2
    expected = 10 * np.log10((source + branch) / source)
    assert model.noise_figure([stage(noise=[(("in", "out"), density)])], f) == pytest.approx(expected, abs=1e-9)
    apart = model.noise_figure([stage(noise=[(("in",), density), (("out",), density)])], f)
    assert abs(apart - expected) > 0.01


def test_iip3_of_a_cubic():
    f, gm, a3 = 500e6, 0.1, -2.0
    cubic = stage(gm=gm, nonlinear=[("out", ("in", "in", "in"), a3)])
    h = abs(divider(f, 1e-3))
    amplitude = np.sqrt(4 / 3 * gm / abs(a3)) / h
    assert model.iip3_dbm([cubic]) == pytest.approx(model.available_power_dbm(amplitude), abs=0.02)


def test_iip3_scales_with_the_cubic_term():
    weak = model.iip3_dbm([stage(nonlinear=[("out", ("in", "in", "in"), -1.0)])])
    strong = model.iip3_dbm([stage(nonlinear=[("out", ("in", "in", "in"), -4.0)])])
    assert weak - strong == pytest.approx(10 * np.log10(4), abs=0.02)


def cascade(a1, a2, a3, b1, b2, g1=0.05, g_load=0.02):
    first = flat(("in", "n1"), [[1e-3, 0], [a1, g1]],
                 nonlinear=[("n1", ("in", "in"), a2), ("n1", ("in", "in", "in"), a3)])
    second = flat(("n1", "out"), [[0, 0], [b1, g_load]], nonlinear=[("out", ("n1", "n1"), b2)])
    return [first, second]


def test_second_order_terms_make_the_cascade_cubic():
    a1, a2, b1, b2, g1 = 0.1, 0.5, 0.2, 1.0, 0.05
    p1, p2 = -a1 / g1, -a2 / g1
    c3 = 2 * b2 * p1 * p2
    c1 = b1 * p1
    h = abs(divider(500e6, 1e-3))
    amplitude = np.sqrt(4 / 3 * abs(c1 / c3)) / h
    found = model.iip3_dbm(cascade(a1, a2, 0.0, b1, b2, g1))
    assert found == pytest.approx(model.available_power_dbm(amplitude), abs=0.05)


def test_cascade_terms_of_opposite_sign_cancel():
    a1, a2, b1, b2, g1 = 0.1, 0.5, 0.2, 1.0, 0.05
    p1, p2 = -a1 / g1, -a2 / g1
    cancelling = 2 * b2 * p1 * p2 * g1 / b1
    cancelled = model.iip3_dbm(cascade(a1, a2, cancelling, b1, b2, g1))
    doubled = model.iip3_dbm(cascade(a1, a2, -cancelling, b1, b2, g1))
    assert cancelled > doubled + 30


def test_p1db_of_a_compressive_cubic():
    f, gm, a3 = 500e6, 0.1, -2.0
    h = abs(divider(f, 1e-3))
    amplitude = np.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * gm / abs(a3)) / h
    found = model.p1db_dbm([stage(gm=gm, nonlinear=[("out", ("in", "in", "in"), a3)])], f)
    assert found == pytest.approx(model.available_power_dbm(amplitude), abs=0.02)


def test_p1db_takes_the_third_order_part_as_opposing():
    compressive = model.p1db_dbm([stage(gm=0.1, nonlinear=[("out", ("in", "in", "in"), -2.0)])])
    expansive = model.p1db_dbm([stage(gm=0.1, nonlinear=[("out", ("in", "in", "in"), 2.0)])])
    assert expansive == pytest.approx(compressive, abs=1e-9)
    weaker = model.p1db_dbm([stage(gm=0.1, nonlinear=[("out", ("in", "in", "in"), -0.5)])])
    assert weaker - compressive == pytest.approx(10 * np.log10(4), abs=0.01)


def test_missing_frequency_fails():
    block = model.Block(("in", "out"), {500e6: np.eye(2, dtype=complex)})
    with pytest.raises(ValueError):
        model.s21([block], 900e6)


def test_core_parameters_by_name():
    f = 500e6
    omega = 2 * np.pi * f
    g_f, c_f = 1 / 500, 0.3e-12
    y_f = g_f + 1j * omega * c_f
    matrix = np.array([
        [1e-3 + y_f, 0, 0, -y_f],
        [0.2, 0.012 + 1j * omega * 0.4e-12, 0, 0],
        [0, 0.03, 0.01 + 1j * omega * 0.1e-12, 0],
        [-y_f, 0, 0.015, 0.005 + y_f],
    ], complex)
    core = model.Block(("in", "n1", "n2", "y"), {f: matrix})
    named = model.core_parameters(core, f)
    assert named["gm1"] == pytest.approx(0.2)
    assert named["gm3"] == pytest.approx(0.015)
    assert named["g2"] == pytest.approx(0.01)
    assert named["c1"] == pytest.approx(0.4e-12)
    assert named["rf"] == pytest.approx(500)
    assert named["cf"] == pytest.approx(0.3e-12)


def test_a_product_term_is_the_same_in_either_order():
    forward = cascade(0.1, 0.5, 0.0, 0.2, 1.0)
    backward = cascade(0.1, 0.5, 0.0, 0.2, 1.0)
    backward[1].nonlinear = [("out", ("n1", "n1"), 0.5), ("out", ("n1", "in"), 0.25)]
    forward[1].nonlinear = [("out", ("n1", "n1"), 0.5), ("out", ("in", "n1"), 0.25)]
    assert model.iip3_dbm(forward) == pytest.approx(model.iip3_dbm(backward), abs=1e-9)


def test_a_product_term_of_two_equal_voltages_is_a_square():
    square = cascade(0.1, 0.5, 0.0, 0.2, 1.0)
    product = cascade(0.1, 0.5, 0.0, 0.2, 0.0)
    product[1].nonlinear = [("out", ("n1", "n1"), 1.0)]
    assert model.iip3_dbm(product) == pytest.approx(model.iip3_dbm(square), abs=1e-9)
