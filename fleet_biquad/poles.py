"""Non-ideal pole positions of the normal low-pass biquad and the first-order low-pass cell.

The integrators follow "Gm/C Filtering", section 3.3: each transconductor is Gm(1 - tau2 p), and each node
loses C/tau1 through the output conductances on it. Names follow sections 4.3 and 8.1.
"""

import math


def normal_biquad(gm11, gm12, gm21, gm22, c1, c2):
    """(omega_0, Q_0, eta) of the ideal normal biquad, section 4.3; eta is the share of damping on the second integrator."""
    omega_0 = math.sqrt((gm12 * gm21 + gm11 * gm22) / (c1 * c2))
    q_0 = math.sqrt(c1 * c2 * (gm12 * gm21 + gm11 * gm22)) / (gm11 * c2 + gm22 * c1)
    eta = (gm22 / c2) / (gm11 / c1)
    return omega_0, q_0, eta


def _coefficients(omega_0, q_0, eta, tau1_a, tau1_b, tau2_a, tau2_b):
    """p^0, p^1 and p^2 coefficients of the non-ideal denominator, divided by C1 C2."""
    damping_a = omega_0 / q_0 / (1 + eta)
    damping_b = omega_0 / q_0 * eta / (1 + eta)
    constant = omega_0**2 + damping_a / tau1_b + damping_b / tau1_a + 1 / (tau1_a * tau1_b)
    # Each damping term meets the loss of the other integrator in the product of the two node admittances,
    # so tau2 of one integrator pairs with tau1 of the other here.
    linear = ((tau1_a + tau1_b) / (tau1_a * tau1_b) + damping_a * (1 - tau2_a / tau1_b)
              + damping_b * (1 - tau2_b / tau1_a) - omega_0**2 * (tau2_a + tau2_b))
    square = 1 - damping_a * tau2_a - damping_b * tau2_b + omega_0**2 * tau2_a * tau2_b
    return constant, linear, square


def omega_0ni(omega_0, q_0, eta, tau1_a, tau1_b, tau2_a, tau2_b):
    constant, _, square = _coefficients(omega_0, q_0, eta, tau1_a, tau1_b, tau2_a, tau2_b)
    return math.sqrt(constant / square)


def q_0ni(omega_0, q_0, eta, tau1_a, tau1_b, tau2_a, tau2_b):
    constant, linear, square = _coefficients(omega_0, q_0, eta, tau1_a, tau1_b, tau2_a, tau2_b)
    return math.sqrt(constant * square) / linear


def omega_cni(omega_c, tau1, tau2):
    """Pole of the first-order low-pass cell with its damping output conductance in tau1, section 8.1."""
    return omega_c * (1 + 1 / (omega_c * tau1)) / (1 - omega_c * tau2)
