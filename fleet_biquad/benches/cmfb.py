from .. import measure
from ..ngspice import read_table
from .common import main

CODES = (0, 7)
NODES = (1, 2, 3)
STOP = 1e10


def loop_gain(voltage, current):
    """Middlebrook's loop gain from the voltage and current injection ratios."""
    return (voltage * current - 1) / (voltage + current + 2)


def figures(folder):
    found = {}
    for code in CODES:
        voltage = read_table(folder / f"voltage_code_{code}", scale_end=STOP)
        current = read_table(folder / f"current_code_{code}", scale_end=STOP)
        for node in NODES:
            gain = loop_gain(voltage[f"tv{node}"], current[f"ti{node}"])
            found[f"margin_node{node}_code{code}_deg"] = measure.phase_margin(voltage["frequency"], gain)
    for margin in found.values():
        print(f"phase_margin_deg = {margin:.6g}")
    return found


if __name__ == "__main__":
    main(figures)
