import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from .. import measure
from ..characterise import ROOT, run
from ..ngspice import OutputError
from .command import run_command
from .common import design_parameter, report, supply

TONE = 20e6
ENABLES = (50e-9, 900e-9)
DISABLE = 450e-9
STOP = 1.45e-6
SPARE = 100e-9
CODES = (0, 7)
# the integrating nodes may not leave this window from their first reach of its floor after an enable until en falls
WINDOW = (0.6, 1.6)
# no junction forward-biased by more than this, over the whole burst
FORWARD = 0.1
# an integrating node counts as discharged below this
DISCHARGED = 0.1
NODES = {
    "n1": ("v(xdut.n1p)", "v(xdut.n1n)"),
    "n2": ("v(xdut.n2p)", "v(xdut.n2n)"),
    "n3": ("v(xdut.n3p)", "v(xdut.n3n)"),
}
TRIMS = ("xdut.xbiquad.xtrim1", "xdut.xbiquad.xtrim2", "xdut.xfirst.xtrim3")
UNITS = tuple(f"xdut.xbiquad.xgm{name}" for name in ("01_1", "01_2", "01_3", "01_4", "11_1", "21_1", "21_2", "21_3", "12_1", "12_2", "22_1"))
UNITS += ("xdut.xfirst.xgm03_1", "xdut.xfirst.xgm33_1")
TRIM_NODES = tuple(f"v({trim}.{side}{bit})" for trim in TRIMS for bit in range(3) for side in "ab")
SOURCE_NODES = tuple(f"v({unit}.{side})" for unit in UNITS for side in ("sp", "sn"))
DECK = "benches/wake.sp"
# the core's unit input pairs: the gates they take and the node nets they drive
PAIR_GATES = {"inp", "inn", "n1p", "n1n", "n2p", "n2n"}
PAIR_DRAINS = {"n1p", "n1n", "n2p", "n2n"}
CORE_UNITS = sum(unit.startswith("xdut.xbiquad.") for unit in UNITS)


def core_sources(text):
    """The extracted core's unit source nets, or None when the core is its schematic.

    The extraction names a net only where the match is unique, and the paired units are interchangeable, so their
    source nets are found as the far side of each lvt input pair finger from its node net.
    """
    block = re.search(r"^\.subckt biquad\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if block is None:
        raise OutputError("the netlist has no biquad subcircuit")
    if re.search(r"^xgm01_1\s", block[0], re.M | re.I):
        return None
    nets = set()
    for line in re.sub(r"\n\+", " ", block[0]).splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5] == "sky130_fd_pr__nfet_01v8_lvt" and words[2] in PAIR_GATES:
            ends = [net for net in (words[1], words[3]) if net not in PAIR_DRAINS]
            if len(ends) == 1:
                nets.add(ends[0])
    if len(nets) != 2 * CORE_UNITS:
        raise OutputError(f"the extracted core shows {len(nets)} unit source nets, not {2 * CORE_UNITS}")
    return sorted(nets)


def source_nodes(sources):
    if sources is None:
        return SOURCE_NODES
    kept = tuple(name for name in SOURCE_NODES if not name.startswith("v(xdut.xbiquad."))
    return kept + tuple(f"v(xdut.xbiquad.{net})" for net in sources)


def excursion_before(time, outputs, stop):
    """Largest magnitude, in volts, that any of the outputs reaches from the start of the run up to stop."""
    time = numpy.asarray(time, float)
    before = time < stop
    if before.sum() < 2:
        raise measure.MeasureError(f"the run holds fewer than two points before {stop:g} s")
    return float(max(numpy.max(numpy.abs(numpy.asarray(output, float)[before])) for output in outputs))


def rising_edges(time, signal, level, start, stop=numpy.inf):
    """Number of times the signal rises through the level between start and stop."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    inside = signal[(time >= start) & (time <= stop)]
    if len(inside) < 2:
        raise measure.MeasureError(f"the run holds fewer than two points after {start:g} s")
    above = inside > level
    return int(numpy.count_nonzero(above[1:] & ~above[:-1]) + above[0])


def last_fall(time, signal, level, start, stop=numpy.inf):
    """Time at which the signal last falls through the level between start and stop; start if it never rises above it."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    inside = (time >= start) & (time <= stop)
    above = numpy.nonzero(inside & (signal > level))[0]
    if not len(above):
        return float(start)
    if above[-1] + 1 >= len(time) or not inside[above[-1] + 1]:
        raise measure.MeasureError("the signal is still above the level at the end of the window")
    return float(time[above[-1] + 1])


def window_mean(time, signal, start, stop=numpy.inf):
    """Time-weighted mean of the signal from start to stop."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    inside = (time >= start) & (time <= stop)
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


def saved(vectors, names):
    """The named vectors under their schematic names, whether the run saved them so or flat (x1/n as x1_n)."""
    found = {}
    for name in names:
        flat = re.sub(r"\.([^.()]+)\)$", r"_\1)", name)
        present = [vectors[key] for key in (name, flat) if key in vectors]
        if len(present) != 1:
            raise OutputError(f"{name}: {'absent' if not present else 'saved under both names'} in the run")
        found[name] = present[0]
    return found


def wake_time(time, positive, negative, enable, stop):
    """Time from enable until the output settles, with the settled values those of the window before stop."""
    time = numpy.asarray(time, float)
    before = time <= stop
    ends, amplitude, common = measure.envelope(time[before], numpy.asarray(positive)[before], numpy.asarray(negative)[before], TONE, enable)
    return measure.settling_time(ends, amplitude, common, SPARE) - enable


def held(time, signal, level, start, stop):
    """Least and greatest of the signal from its first reach of the level after start until stop."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    reached = numpy.nonzero((time >= start) & (time < stop) & (signal >= level))[0]
    if not len(reached):
        raise measure.MeasureError(f"the signal never reaches {level:g} V between {start:g} and {stop:g} s")
    inside = signal[reached[0]:][time[reached[0]:] < stop]
    return float(inside.min()), float(inside.max())


def discharge_time(time, signals, start, stop):
    """Time from start until every signal has fallen below the discharged level, to stay there until stop."""
    time = numpy.asarray(time, float)
    inside = (time >= start) & (time < stop)
    last = start
    for signal in signals:
        above = numpy.nonzero(inside & (numpy.asarray(signal, float) >= DISCHARGED))[0]
        if len(above):
            if above[-1] + 1 >= len(time) or time[above[-1] + 1] >= stop:
                raise measure.MeasureError(f"a node is still up at {stop:g} s")
            last = max(last, time[above[-1] + 1])
    return float(last - start)


def burst(vectors, label, vdd, sources=SOURCE_NODES):
    """One run's figures under its label, and every window it breaks."""
    time = vectors["time"]
    nodes = saved(vectors, [side for sides in NODES.values() for side in sides])
    result, broken = {}, []
    for number, enable in enumerate(ENABLES, 1):
        stop = DISABLE if number == 1 else STOP
        result[f"wake_ns_{label}_{number}"] = 1e9 * wake_time(time, vectors["v(outp)"], vectors["v(outn)"], enable, stop)
        for name, sides in NODES.items():
            found = [held(time, nodes[side], WINDOW[0], enable, stop) for side in sides]
            least, greatest = min(low for low, _ in found), max(high for _, high in found)
            result[f"{name}_least_v_{label}_{number}"], result[f"{name}_greatest_v_{label}_{number}"] = least, greatest
            if least < WINDOW[0] or greatest > WINDOW[1]:
                broken.append(f"{label}, wake {number}: {name} leaves {WINDOW[0]} to {WINDOW[1]} V ({least:.3f} to {greatest:.3f} V)")
    result[f"discharge_ns_{label}"] = 1e9 * discharge_time(time, nodes.values(), DISABLE, ENABLES[1])
    for group, names in (("node", nodes), ("trim", saved(vectors, TRIM_NODES)), ("source", saved(vectors, sources))):
        least = min(float(numpy.min(signal)) for signal in names.values())
        greatest = max(float(numpy.max(signal)) for signal in names.values())
        result[f"{group}_least_v_{label}"], result[f"{group}_greatest_v_{label}"] = least, greatest
        if least < -FORWARD or greatest > vdd + FORWARD:
            broken.append(f"{label}: a {group} node forward-biases a junction ({least:.3f} to {greatest:.3f} V)")
    return result, broken


def startup(found, labels, vdd):
    """The rows' figures over every run: the worst wake, the integrating nodes' window and the largest forward bias."""
    windows = [f"{node}_{{}}_v_{label}_{number}" for node in NODES for label in labels for number in (1, 2)]
    groups = [f"{group}_{{}}_v_{label}" for group in ("node", "trim", "source") for label in labels]
    return {
        "wake_ns": max(found[f"wake_ns_{label}_{number}"] for label in labels for number in (1, 2)),
        "startup_least_v": min(found[name.format("least")] for name in windows),
        "startup_greatest_v": max(found[name.format("greatest")] for name in windows),
        "forward_bias_v": max(max(-found[name.format("least")], found[name.format("greatest")] - vdd) for name in groups),
    }


def design_figures(vectors):
    """The settled figures of the design code's run and its first wake's bias line."""
    time = vectors["time"]
    ends, amplitude, common = measure.envelope(time, vectors["v(outp)"], vectors["v(outn)"], TONE, ENABLES[1])
    _, pins, _ = measure.envelope(time, vectors["v(inp)"], vectors["v(inn)"], TONE, ENABLES[1])
    boost = vectors["v(xdut.xbias.boost)"]
    half = supply() / 2
    late = time >= STOP - SPARE
    return {
        "gain_db": float(20 * numpy.log10(amplitude[-1] / pins[-1])),
        "output_cm_v": float(common[-1]),
        "output_before_enable_mv": 1e3 * excursion_before(time, (vectors["v(outp)"], vectors["v(outn)"]), ENABLES[0]),
        "boost_pulses": rising_edges(time, boost, half, ENABLES[0], DISABLE),
        "boost_ns": 1e9 * (last_fall(time, boost, half, ENABLES[0], DISABLE) - ENABLES[0]),
        "vbp_v": window_mean(time, vectors["v(xdut.vbp)"], STOP - SPARE),
        "vbp_span_mv": float(1e3 * numpy.ptp(vectors["v(xdut.vbp)"][late])),
        "iref_ua": 1e6 * window_mean(time, vectors["i(viref_meter)"], STOP - SPARE),
    }


def wake_and_startup(folder, sources=SOURCE_NODES):
    """Every figure, each broken start-up window named on stderr; the start-up rows judge the figures."""
    vdd = supply()
    runs = {f"code{int(design_parameter('trim_design_code'))}": folder / "wake_design.raw"}
    runs |= {f"code{code}": folder / f"wake_code_{code}.raw" for code in CODES}
    result, broken = {}, []
    for label, path in runs.items():
        vectors = read_raw(path, scale_end=STOP)
        if path.name == "wake_design.raw":
            result |= design_figures(vectors)
        found, failed = burst(vectors, label, vdd, sources)
        result |= found
        broken += failed
    for reason in broken:
        print(f"window broken: {reason}", file=sys.stderr)
    return result | startup(result, list(runs), vdd)


def decks(body):
    """The deck split into one run a code, the design code's and codes 0 and 7, so that they run side by side."""
    head, separator, _ = body.partition("\nforeach code ")
    if not separator or "write wake_design.raw" not in head or head.count("\nsave none\n") != 1:
        raise OutputError(f"{DECK}: no design run followed by a loop over the codes")
    found = {"wake_design": head + "\n.endc\n.end\n"}
    for code in CODES:
        run = head.replace("write wake_design.raw", f"write wake_code_{code}.raw")
        found[f"wake_code_{code}"] = run.replace("\nsave none\n", f"\nalterparam code = {code}\nreset\nsave none\n") + "\n.endc\n.end\n"
    return found


def simulate(header, netlist, folder):
    """The deck on sign-off's header and netlist, with the extracted core's source nets added to its probes."""
    sources = source_nodes(core_sources(Path(netlist).read_text()))
    body = (ROOT / DECK).read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    # the deck's own includes are relative to benches/
    body = re.sub(r"^\.include (?!/)(\S+)", lambda found: f".include {(ROOT / 'benches' / found[1]).resolve()}", body, flags=re.M)
    probes = " ".join(name for name in sources if name not in SOURCE_NODES)
    if probes:
        body = body.replace("\nsave none\n", f"\nset nodes = ( $nodes {probes} )\nsave none\n", 1)
    paths = []
    for name, text in decks(body).items():
        path = folder / f"{name}.sp"
        path.write_text("\n".join([f"{name} at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}", f".include {header}",
                                   f".include {netlist}", text]))
        paths.append(path)
    with ThreadPoolExecutor(len(paths)) as pool:
        list(pool.map(lambda path: run(path, DECK, timeout=1800), paths))
    return sources


def main():
    return run_command(lambda header, netlist, folder: report(wake_and_startup(folder, simulate(header, netlist, folder))))


if __name__ == "__main__":
    sys.exit(main())
