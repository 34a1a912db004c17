"""Linear model of the whole filter: three integrating nodes, unit transconductors Gm(1 - s tau2), trim arrays and the buffer."""

import dataclasses

import numpy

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
    off_capacitance: float = 0.0  # what the whole array leaves on the node at code 0

    def admittance(self, code, s):
        total = self.off_capacitance * s
        for bit in range(3):
            if code >> bit & 1:
                weight = 2**bit
                total = total + 1 / (1 / (s * weight * self.unit_capacitance) + self.unit_resistance / weight)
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

    def transconductance(self, name, s):
        return self.multiples[name] * self.unit.gm * (1 - s * self.unit.tau2)

    def response(self, frequency, code):
        """Differential output over differential input at the pins, for each frequency."""
        result = numpy.empty(len(frequency), complex)
        for index, s in enumerate(2j * numpy.pi * numpy.asarray(frequency, float)):
            matrix = numpy.zeros((3, 3), complex)
            source = numpy.zeros(3, complex)
            for node in NODES:
                matrix[node - 1, node - 1] += self.nodes[node].admittance(code, s)
            for name, (start, end, sign) in TOPOLOGY.items():
                if start == "in":
                    source[end - 1] += sign * self.transconductance(name, s)
                else:
                    matrix[end - 1, start - 1] -= sign * self.transconductance(name, s)
            voltages = numpy.linalg.solve(matrix, source)
            result[index] = voltages[2] * self.buffer_gain / (1 + s / (2 * numpy.pi * self.buffer_pole))
        return result

    def dc_gain(self, code=0):
        return float(abs(self.response([1.0], code)[0]))
