from .. import measure
from ..ngspice import read_table
from .common import main, supply

TONE = 20e6
STOP = 400e-9
PERIODS = 4


def figures(folder):
    table = read_table(folder / "hd3.txt", scale_end=STOP)
    time = table["time"]
    output = table["v(outp)"] - table["v(outn)"]
    current = -measure.uniform(time, table["i(vdd)"], STOP - PERIODS / TONE, STOP, 4096)[1].mean()
    ends, amplitude, _ = measure.envelope(time, table["v(outp)"], table["v(outn)"], TONE, STOP - PERIODS / TONE)
    return {
        "hd3_dbc": measure.harmonic_dbc(time, output, TONE, harmonic=3, periods=PERIODS),
        "hd2_dbc": measure.harmonic_dbc(time, output, TONE, harmonic=2, periods=PERIODS),
        "output_vppd": 2 * amplitude[-1],
        "power_mw": 1e3 * supply() * current,
    }


if __name__ == "__main__":
    main(figures)
