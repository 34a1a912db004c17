"""Linear model of the whole filter: three integrating nodes, unit transconductors Gm(1 - s tau2), trim arrays and the buffer.

The elementary module is that of "Gm/C Filtering", section 3.3. The poles of the normal biquad (omega_0ni, Q_0ni,
section 4.3) and of the first-order cell (omega_cni, section 8.1) are read from the node admittances at one frequency,
where the trim switches' loss turns into a conductance and the excess phase of each Gm into tau2.
"""

import dataclasses

import numpy

from . import poles

# transconductor: (input node, output node, sign of the current into the output)
TOPOLOGY = {
    "gm01": ("in", 1, +1),
    "gm11": (1, 1, -1),
    "gm21": (2, 1, -1),
    "gm12": (1, 2, +1),
    "gm22": (2, 2, -1),
    "gm03": (2, 3, +1),
    "gm33": (3, 3, -1),
}
MULTIPLES = {"gm01": 4, "gm11": 1, "gm21": 3, "gm12": 2, "gm22": 1, "gm03": 1, "gm33": 1}
NODES = (1, 2, 3)


@dataclasses.dataclass
class Unit:
    gm: float
    gout: float
    cout: float
    cin: float
    tau2: float


@dataclasses.dataclass
class Trim:
    """A binary array of bits weighted 1:2:4; each bit is n series pairs of unit capacitors across one switch of n units."""

    unit_capacitance: float  # floating-equivalent of one series pair
    unit_resistance: float  # one switch unit, on
    off_capacitance: float = 0.0  # what the whole array leaves on the node at every code
    off_bits: tuple = (0.0, 0.0, 0.0)  # what each bit leaves on the node while its switch is open

    def admittance(self, code, s):
        total = self.off_capacitance * s
        for bit in range(3):
            weight = 2**bit
            if code >> bit & 1:
                total = total + 1 / (1 / (s * weight * self.unit_capacitance) + self.unit_resistance / weight)
            else:
                total = total + s * self.off_bits[bit]
        return total


@dataclasses.dataclass
class Node:
    capacitance: float  # everything but the trim array: the integrating pair, parasitics, wire
    conductance: float
    trim: Trim

    def admittance(self, code, s):
        return s * self.capacitance + self.conductance + self.trim.admittance(code, s)


@dataclasses.dataclass
class Filter:
    unit: Unit
    nodes: dict
    multiples: dict
    buffer_gain: float
    buffer_pole: float  # Hz
    spread: dict = dataclasses.field(default_factory=dict)  # each transconductor's Gm over its multiple of the unit's
    tau2_spread: dict = dataclasses.field(default_factory=dict)  # each transconductor's tau2 over the unit's

    def gm(self, name):
        return self.spread.get(name, 1.0) * self.multiples[name] * self.unit.gm

    def tau2(self, name):
        return self.tau2_spread.get(name, 1.0) * self.unit.tau2

    def transconductance(self, name, s):
        return self.gm(name) * (1 - s * self.tau2(name))

    def response(self, frequency, code):
        """Differential output over differential input at the pins, for each frequency."""
        s = 2j * numpy.pi * numpy.asarray(frequency, float)
        matrix = numpy.zeros((len(s), 3, 3), complex)
        source = numpy.zeros((len(s), 3), complex)
        for node in NODES:
            matrix[:, node - 1, node - 1] += self.nodes[node].admittance(code, s)
        for name, (start, end, sign) in TOPOLOGY.items():
            if start == "in":
                source[:, end - 1] += sign * self.transconductance(name, s)
            else:
                matrix[:, end - 1, start - 1] -= sign * self.transconductance(name, s)
        voltages = numpy.linalg.solve(matrix, source[..., None])[..., 0]
        return voltages[:, 2] * self.buffer_gain / (1 + s / (2 * numpy.pi * self.buffer_pole))

    def dc_gain(self, code=0):
        return float(abs(self.response([1.0], code)[0]))

    def node(self, node, code, omega):
        """(capacitance, conductance) of a node at one code and angular frequency, the switches' loss included."""
        admittance = self.nodes[node].admittance(code, 1j * omega)
        return admittance.imag / omega, admittance.real

    def biquad_poles(self, code, omega):
        """(omega_0ni, Q_0ni) of the normal biquad on nodes 1 and 2, each node's loss in its tau1, at the unit's tau2."""
        (c1, loss1), (c2, loss2) = self.node(1, code, omega), self.node(2, code, omega)
        omega_0, q_0, eta = poles.normal_biquad(self.gm("gm11"), self.gm("gm12"), self.gm("gm21"), self.gm("gm22"), c1, c2)
        arguments = (omega_0, q_0, eta, c1 / loss1, c2 / loss2, self.unit.tau2, self.unit.tau2)
        return poles.omega_0ni(*arguments), poles.q_0ni(*arguments)

    def omega_cni(self, code, omega):
        """Pole of the first-order cell on node 3."""
        c3, loss3 = self.node(3, code, omega)
        return poles.omega_cni(self.gm("gm33") / c3, c3 / loss3, self.unit.tau2)
