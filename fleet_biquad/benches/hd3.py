from .. import measure
from ..ngspice import OutputError, read_table
from .common import main, supply

SETTLE = 200e-9
PERIODS = 4
STEP = 20e-12


def figures(folder):
    table = read_table(folder / "hd3.txt")
    time = table["time"]
    # the deck writes its tone beside the outputs, so the sweeps can change it
    tone = float(table["v(tone)"][0])
    stop = SETTLE + PERIODS / tone
    # ngspice is given the stop time to six digits, so a whole run can end a fraction of a step away from it
    if abs(time[-1] - stop) > STEP / 2:
        raise OutputError(f"hd3.txt ends at {time[-1]:g} s, not at {stop:g} s, four periods of the {tone / 1e6:g} MHz tone after settling")
    stop = float(time[-1])
    output = table["v(outp)"] - table["v(outn)"]
    current = -measure.uniform(time, table["i(vdd)"], stop - PERIODS / tone, stop, 4096)[1].mean()
    ends, amplitude, _ = measure.envelope(time, table["v(outp)"], table["v(outn)"], tone, stop - PERIODS / tone)
    return {
        "hd3_dbc": measure.harmonic_dbc(time, output, tone, harmonic=3, periods=PERIODS),
        "hd2_dbc": measure.harmonic_dbc(time, output, tone, harmonic=2, periods=PERIODS),
        "output_vppd": 2 * amplitude[-1],
        "power_mw": 1e3 * supply() * current,
    }


if __name__ == "__main__":
    main(figures)
