import re
import sys

import numpy

from .. import measure
from ..ngspice import OutputError, read_table
from .common import main, supply

TONE = 20e6
ENABLE = 50e-9
STOP = 1.05e-6
SPARE = 100e-9
CODES = (0, 7)
# the integrating nodes may not leave this window once they first reach its floor after enable
WINDOW = (0.6, 1.6)
# no junction forward-biased by more than this
FORWARD = 0.1
NODES = {
    "n1": ("v(xdut.xbiquad.n1p)", "v(xdut.xbiquad.n1n)"),
    "n2": ("v(xdut.n2p)", "v(xdut.n2n)"),
    "n3": ("v(xdut.n3p)", "v(xdut.n3n)"),
}
TRIMS = ("xdut.xbiquad.xtrim1", "xdut.xbiquad.xtrim2", "xdut.xfirst.xtrim3")


def excursion_before(time, outputs, stop):
    """Largest magnitude, in volts, that any of the outputs reaches from the start of the run up to stop."""
    time = numpy.asarray(time, float)
    before = time < stop
    if before.sum() < 2:
        raise measure.MeasureError(f"the run holds fewer than two points before {stop:g} s")
    return float(max(numpy.max(numpy.abs(numpy.asarray(output, float)[before])) for output in outputs))


def rising_edges(time, signal, level, start):
    """Number of times the signal rises through the level after start."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    after = signal[time >= start]
    if len(after) < 2:
        raise measure.MeasureError(f"the run holds fewer than two points after {start:g} s")
    above = after > level
    return int(numpy.count_nonzero(above[1:] & ~above[:-1]) + above[0])


def last_fall(time, signal, level, start):
    """Time at which the signal last falls through the level after start; start if it never rises above it."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    after = time >= start
    above = numpy.nonzero(after & (signal > level))[0]
    if not len(above):
        return float(start)
    if above[-1] + 1 >= len(time):
        raise measure.MeasureError("the signal is still above the level at the end of the run")
    return float(time[above[-1] + 1])


def window_mean(time, signal, start):
    """Time-weighted mean of the signal from start to the end of the run."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    inside = time >= start
    if inside.sum() < 2:
        raise measure.MeasureError(f"the run holds fewer than two points after {start:g} s")
    return float(numpy.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def read_raw(path, scale_end=None):
    """The vectors of a binary ngspice raw file of one real analysis, by name, checked as read_table checks a table."""
    if not path.is_file():
        raise OutputError(f"{path}: no such file")
    data = path.read_bytes()
    head, binary, body = data.partition(b"Binary:\n")
    if not binary:
        raise OutputError(f"{path}: no binary section")
    text = head.decode(errors="replace")
    counts = re.search(r"No\. Variables: (\d+)\s+No\. Points: (\d+)", text)
    if not counts or "Flags: real" not in text:
        raise OutputError(f"{path}: not a raw file of one real analysis")
    variables, points = int(counts[1]), int(counts[2])
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", text.split("Variables:", 1)[1], re.M)
    if len(names) != variables or len(body) != 8 * variables * points or points < 2:
        raise OutputError(f"{path}: cut off or malformed")
    values = numpy.frombuffer(body, "<f8").reshape(points, variables)
    if not numpy.all(numpy.isfinite(values)) or not numpy.all(numpy.diff(values[:, 0]) > 0):
        raise OutputError(f"{path}: a value is not finite or the time does not rise")
    if scale_end is not None and not numpy.isclose(values[-1, 0], scale_end, rtol=1e-6, atol=0):
        raise OutputError(f"{path}: ends at {values[-1, 0]:g} s, not at {scale_end:g} s")
    return {name: values[:, column] for column, name in enumerate(names)}


def trim_nodes(vectors):
    """The trim switch nodes under their schematic names, whether the run saved them so or flat (x1/n as x1_n)."""
    found = {"time": vectors["time"]}
    for name in on_state_trim_nodes(7):
        flat = re.sub(r"\.(xtrim\d)\.", r".\1_", name)
        present = [vectors[key] for key in (name, flat) if key in vectors]
        if len(present) != 1:
            raise OutputError(f"{name}: {'absent' if not present else 'saved under both names'} in the run")
        found[name] = present[0]
    return found


def from_first_reach(time, signal, level, start):
    """Least and greatest of the signal from the time it first reaches the level after start to the end."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    reached = numpy.nonzero((time >= start) & (signal >= level))[0]
    if not len(reached):
        raise measure.MeasureError(f"the signal never reaches {level:g} V after {start:g} s")
    held = signal[reached[0]:]
    return float(held.min()), float(held.max())


def extremes(time, signal, start):
    """Least and greatest of the signal from start to the end."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    after = time >= start
    if after.sum() < 2:
        raise measure.MeasureError(f"the run holds fewer than two points after {start:g} s")
    return float(signal[after].min()), float(signal[after].max())


def on_state_trim_nodes(code):
    """The switch nodes of the trim bits that the code turns on, in every trim array."""
    return [f"v({trim}.{side}{bit})" for trim in TRIMS for bit in range(3) if code >> bit & 1 for side in "ab"]


def windows(nodes, trims, code, vdd):
    """Least and greatest voltages of one code's integrating and on-state trim nodes, and the windows they break."""
    time = nodes["time"]
    result, broken, lowest, highest = {}, [], [], []
    for name, sides in NODES.items():
        held = [from_first_reach(time, nodes[side], WINDOW[0], ENABLE) for side in sides]
        least, greatest = min(low for low, _ in held), max(high for _, high in held)
        result[f"{name}_least_v_code{code}"], result[f"{name}_greatest_v_code{code}"] = least, greatest
        if least < WINDOW[0] or greatest > WINDOW[1]:
            broken.append(f"code {code}: {name} leaves {WINDOW[0]} to {WINDOW[1]} V ({least:.3f} to {greatest:.3f} V)")
        for side in sides:
            low, high = extremes(time, nodes[side], ENABLE)
            lowest.append(low)
            highest.append(high)
    result[f"node_least_v_code{code}"], result[f"node_greatest_v_code{code}"] = min(lowest), max(highest)
    if min(lowest) < -FORWARD or max(highest) > vdd + FORWARD:
        broken.append(f"code {code}: an integrating node forward-biases a junction ({min(lowest):.3f} to {max(highest):.3f} V)")
    switched = on_state_trim_nodes(code)
    if switched:
        found = [extremes(trims["time"], trims[node], ENABLE) for node in switched]
        least, greatest = min(low for low, _ in found), max(high for _, high in found)
        result[f"trim_least_v_code{code}"], result[f"trim_greatest_v_code{code}"] = least, greatest
        if least < -FORWARD:
            broken.append(f"code {code}: an on-state trim node forward-biases its switch junction ({least:.3f} V)")
    return result, broken


def figures(folder):
    table = read_table(folder / "wake.txt", scale_end=STOP)
    time = table["time"]
    ends, amplitude, common = measure.envelope(time, table["v(outp)"], table["v(outn)"], TONE, ENABLE)
    settled = measure.settling_time(ends, amplitude, common, SPARE)
    _, pins, _ = measure.envelope(time, table["v(inp)"], table["v(inn)"], TONE, ENABLE)
    held = excursion_before(time, (table["v(outp)"], table["v(outn)"]), ENABLE)
    bias = read_table(folder / "bias.txt", scale_end=STOP)
    half = supply() / 2
    late = bias["time"] >= STOP - SPARE
    return {
        "wake_ns": 1e9 * (settled - ENABLE),
        "gain_db": float(20 * numpy.log10(amplitude[-1] / pins[-1])),
        "output_cm_v": float(common[-1]),
        "output_before_enable_mv": 1e3 * held,
        "boost_pulses": rising_edges(bias["time"], bias["v(xdut.xbias.boost)"], half, ENABLE),
        "boost_ns": 1e9 * (last_fall(bias["time"], bias["v(xdut.xbias.boost)"], half, ENABLE) - ENABLE),
        "vbp_v": window_mean(bias["time"], bias["v(xdut.vbp)"], STOP - SPARE),
        "vbp_span_mv": float(1e3 * numpy.ptp(bias["v(xdut.vbp)"][late])),
        "iref_ua": 1e6 * window_mean(bias["time"], bias["i(viref_meter)"], STOP - SPARE),
    }


def codes(folder, vdd):
    """The start-up figures at each end of the code range, and every window broken."""
    result, broken = {}, []
    for code in CODES:
        nodes = read_table(folder / f"nodes_code_{code}", scale_end=STOP)
        trims = trim_nodes(read_raw(folder / f"trim_code_{code}.raw", scale_end=STOP))
        ends, amplitude, common = measure.envelope(nodes["time"], nodes["v(outp)"], nodes["v(outn)"], TONE, ENABLE)
        result[f"wake_ns_code{code}"] = 1e9 * (measure.settling_time(ends, amplitude, common, SPARE) - ENABLE)
        found, failed = windows(nodes, trims, code, vdd)
        result |= found
        broken += failed
    result |= startup(result, vdd)
    return result, broken


def startup(found, vdd):
    """The start-up rows' figures over both codes: the integrating nodes' window and the largest forward bias."""
    least = min(found[f"{node}_least_v_code{code}"] for node in NODES for code in CODES)
    greatest = max(found[f"{node}_greatest_v_code{code}"] for node in NODES for code in CODES)
    forward = [-found[f"node_least_v_code{code}"] for code in CODES]
    forward += [found[f"node_greatest_v_code{code}"] - vdd for code in CODES]
    forward += [-found[f"trim_least_v_code{code}"] for code in CODES if f"trim_least_v_code{code}" in found]
    return {"startup_least_v": least, "startup_greatest_v": greatest, "forward_bias_v": max(forward)}


def wake_and_startup(folder):
    """Every figure, each broken start-up window named on stderr; the start-up rows judge the figures."""
    result = figures(folder)
    found, broken = codes(folder, supply())
    for reason in broken:
        print(f"window broken: {reason}", file=sys.stderr)
    return result | found


if __name__ == "__main__":
    main(wake_and_startup)
