"""Writes the made-up start-up waveforms of the wake window tests: python3 make_waveforms.py in this folder."""

from pathlib import Path

import numpy

HERE = Path(__file__).parent
TIME = numpy.linspace(0, 1.05e-6, 211)
NODES = ["v(xdut.xbiquad.n1p)", "v(xdut.xbiquad.n1n)", "v(xdut.n2p)", "v(xdut.n2n)", "v(xdut.n3p)", "v(xdut.n3n)"]
TRIMS = [f"v({trim}.{side}{bit})" for trim in ("xdut.xbiquad.xtrim1", "xdut.xbiquad.xtrim2", "xdut.xfirst.xtrim3")
         for bit in range(3) for side in "ab"]


def rise(final, overshoot=0.0, start=60e-9, tau=15e-9):
    """Held at 0 V before start, then a damped rise to final with the given overshoot."""
    after = numpy.clip(TIME - start, 0, None)
    shape = 1 - numpy.exp(-after / tau) * numpy.cos(numpy.pi * after / (4 * tau)) + overshoot * numpy.sin(numpy.pi * numpy.clip(after / (6 * tau), 0, 1))
    return numpy.where(TIME < start, 0.0, final * shape)


def write(name, columns, table):
    header = "".join(f" {column:<20}" for column in ["time", *columns])
    rows = [" " + " ".join(f"{value: .12e}" for value in row) for row in numpy.column_stack([TIME, *table])]
    (HERE / name).write_text(header + "\n" + "\n".join(rows) + "\n")


def main():
    clean = [rise(1.05) for _ in NODES]
    write("nodes_clean.txt", NODES, clean)
    write("nodes_overshoot.txt", NODES, [rise(1.05, 0.62) if index == 2 else node for index, node in enumerate(clean)])
    dipped = [node.copy() for node in clean]
    dipped[4][(TIME > 52e-9) & (TIME < 56e-9)] = -0.18
    write("nodes_dipped.txt", NODES, dipped)
    decay = numpy.where(TIME < 60e-9, 0.0, 0.9 * numpy.exp(-numpy.clip(TIME - 60e-9, 0, None) / 200e-9))
    write("trims_clean.txt", TRIMS, [decay for _ in TRIMS])
    negative = [decay.copy() for _ in TRIMS]
    negative[TRIMS.index("v(xdut.xbiquad.xtrim2.a2)")] -= numpy.where((TIME > 150e-9) & (TIME < 170e-9), 0.8, 0.0)
    write("trims_negative.txt", TRIMS, negative)


if __name__ == "__main__":
    main()
