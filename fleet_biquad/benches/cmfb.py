from .. import measure
from ..ngspice import read_table
from .common import main

CODES = (0, 7)
NODES = (1, 2, 3)
STOP = 1e10


def loop_gain(voltage, current):
    """Middlebrook's loop gain from the voltage and current injection ratios."""
    return (voltage * current - 1) / (voltage + current + 2)


def margins(folder, nodes=NODES):
    """Phase margin of each node's loop at each code, by (node, code), from the injection runs in the folder."""
    found = {}
    for code in CODES:
        voltage = read_table(folder / f"voltage_code_{code}", scale_end=STOP)
        current = read_table(folder / f"current_code_{code}", scale_end=STOP)
        for node in nodes:
            gain = loop_gain(voltage[f"tv{node}"], current[f"ti{node}"])
            found[(node, code)] = measure.phase_margin(voltage["frequency"], gain)
    return found


def figures(folder):
    found = {f"margin_node{node}_code{code}_deg": margin for (node, code), margin in margins(folder).items()}
    for margin in found.values():
        print(f"phase_margin_deg = {margin:.6g}")
    return found


if __name__ == "__main__":
    main(figures)
