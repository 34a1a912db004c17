import math

import numpy
import pytest

from fleet_biquad import poles
from fleet_biquad.model import MULTIPLES, Filter, Node, Trim, Unit

GM = 0.32e-3


def characteristic(gm11, gm12, gm21, gm22, c1, c2, loss1, loss2, tau2_a, tau2_b):
    """Denominator of the normal biquad built from its two node admittances and its loop, highest power first."""
    node1 = numpy.array([c1 - gm11 * tau2_a, gm11 + loss1])
    node2 = numpy.array([c2 - gm22 * tau2_b, gm22 + loss2])
    loop = gm12 * gm21 * numpy.polymul([-tau2_a, 1], [-tau2_b, 1])
    return numpy.polyadd(numpy.polymul(node1, node2), loop)


@pytest.mark.parametrize("tau2", [30e-12, -20e-12, 0.0])
@pytest.mark.parametrize("losses", [(40e-6, 15e-6), (15e-6, 40e-6)])
def test_biquad_poles_match_the_roots(tau2, losses):
    gm11, gm12, gm21, gm22 = GM, 2 * GM, 3 * GM, GM
    c1, c2 = 2.6e-12, 0.7e-12
    loss1, loss2 = losses
    omega_0, q_0, eta = poles.normal_biquad(gm11, gm12, gm21, gm22, c1, c2)
    arguments = (omega_0, q_0, eta, c1 / loss1, c2 / loss2, tau2, tau2 * 1.3)
    square, linear, constant = characteristic(gm11, gm12, gm21, gm22, c1, c2, loss1, loss2, tau2, tau2 * 1.3)
    assert poles.omega_0ni(*arguments) == pytest.approx(math.sqrt(constant / square), rel=1e-9)
    assert poles.q_0ni(*arguments) == pytest.approx(math.sqrt(constant * square) / linear, rel=1e-9)


def test_ideal_biquad_of_the_plan():
    # the plan's multiples reach Q = 1 at C1/C2 = (5 + sqrt(21)) / 2 with ideal units
    ratio = (5 + math.sqrt(21)) / 2
    _, q_0, _ = poles.normal_biquad(GM, 2 * GM, 3 * GM, GM, ratio * 1e-12, 1e-12)
    assert q_0 == pytest.approx(1.0)


def test_losses_lower_q_and_raise_omega():
    omega_0, q_0, eta = poles.normal_biquad(GM, 2 * GM, 3 * GM, GM, 2.6e-12, 0.7e-12)
    lossy = (omega_0, q_0, eta, 2.6e-12 / 40e-6, 0.7e-12 / 15e-6, 0.0, 0.0)
    assert poles.q_0ni(*lossy) < q_0
    assert poles.omega_0ni(*lossy) > omega_0


def test_first_order_pole():
    gm33, c3, loss, tau2 = GM, 0.5e-12, 12e-6, 25e-12
    root = (gm33 + loss) / (c3 - gm33 * tau2)
    assert poles.omega_cni(gm33 / c3, c3 / loss, tau2) == pytest.approx(root, rel=1e-12)
    assert poles.omega_cni(gm33 / c3, math.inf, 0.0) == pytest.approx(gm33 / c3)


def test_model_is_the_cascade_of_the_equations():
    tau2 = 25e-12
    unit = Unit(GM, 5e-6, 0.0, 0.0, tau2)
    trim = Trim(1e-15, 1.0)
    nodes = {1: Node(2.6e-12, 40e-6, trim), 2: Node(0.7e-12, 15e-6, trim), 3: Node(0.5e-12, 10e-6, trim)}
    circuit = Filter(unit, nodes, dict(MULTIPLES), 0.97, 900e6)
    frequency = numpy.array([1e6, 50e6, 100e6, 300e6])
    s = 2j * math.pi * frequency
    excess = 1 - s * tau2
    denominator = numpy.polyval(characteristic(GM, 2 * GM, 3 * GM, GM, 2.6e-12, 0.7e-12, 40e-6, 15e-6, tau2, tau2), s)
    biquad = 4 * GM * 2 * GM * excess**2 / denominator
    first_order = GM * excess / (GM * excess + 10e-6 + s * 0.5e-12)
    expected = biquad * first_order * 0.97 / (1 + s / (2 * math.pi * 900e6))
    assert circuit.response(frequency, 0) == pytest.approx(expected, rel=1e-9)
