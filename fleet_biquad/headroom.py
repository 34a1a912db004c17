"""make headroom: Vds less Vdsat of every saturated device and the overdrive of every switch that is on.

It runs as the sign-off tool's command bench on the whole filter's schematic, so the operating points come from
sign-off's own header and models.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from .characterise import CharacterisationError, sign_off_paths, simulate

DECK = "benches/headroom.sp"
# label: (input common mode, differential input) in volts
# The swing cases hold the input at the peaks of the rated 300 mVppd output, where the DC gain near 0 dB puts them, and
# every internal node at the DC swing that this implies; at 20 MHz the internal swings are within a few % of it.
SWING = 0.15
CASES = {"1.0": (1.0, 0.0), "1.1": (1.1, 0.0), "1.2": (1.2, 0.0),
         "1.0+": (1.0, SWING), "1.0-": (1.0, -SWING), "1.2+": (1.2, SWING), "1.2-": (1.2, -SWING)}
QUIESCENT = ("1.0", "1.1", "1.2")
QUANTITIES = ("vds", "vdsat", "vgs", "vth")
SATURATION_FLOOR = 0.05
OVERDRIVE_FLOOR = 0.2
REPORT = "headroom.txt"

# parent instance prefix to its cell
CELLS = (("xfirst", "first_order"), ("xbias", "bias"), ("xbuffer", "buffer"), ("xcmfb", "cmfb"), ("xtrim", "trim"), ("xgm", "ota"))

# devices that are switches or logic, by cell; the rest are meant to be saturated
SWITCHES = {
    "bias": (
        "xenn", "xenp", "xrunp", "xrunn", "xrunfast", "xrunstop", "xparkp", "xparkn", "xparktails", "xpdn", "xpdp", "xiswitch", "xcasswitch", "xnorp1", "xnorp2", "xnorp3", "xnorn1", "xnorn2",
        "xnorn3", "xboost", "xtimerp", "xexpp", "xexpn", "xdivswitch", "xholdp", "xreleasep", "xreleasen", "xreadyp1", "xreadyp2", "xreadyn1",
        "xreadyn2", "xreadyip", "xreadyin", "xnandp1", "xnandp2", "xnandn1", "xnandn2", "xtailenable", "xpdinvp", "xpdinvn", "xparkedp", "xparkedn", "xclampn", "xclampb", "xclampc",
        "xclampcm", "xclampdet", "xclampp", "xclampm", "xclampcas",
    ),
    "trim": (
        "xnor0a", "xnor0b", "xnor0c", "xnor0d", "xnor1a", "xnor1b", "xnor1c", "xnor1d", "xnor2a", "xnor2b", "xnor2c",
        "xnor2d", "xinv0a", "xinv0b", "xinv1a", "xinv1b", "xinv2a", "xinv2b", "xs0", "xs1a", "xs1b", "xs2a", "xs2b", "xs2c", "xs2d", "xd0a", "xd0b", "xd1a", "xd1b", "xd2a", "xd2b",
    ),
    "cmfb": ("xmclampp", "xmclampn", "xmholdp", "xmholdn", "xmpdinvp", "xmpdinvn", "xmholdset", "xmholdsense", "xmholdlatch", "xmholdinvp", "xmholdinvn", "xmholdreset", "xmpark"),
    "ota": ("xhold1", "xhold2"),
    "buffer": ("xhold",),
    "first_order": (
        "xcatchswitch", "xcatchset", "xcatchend1", "xcatchend2", "xlowset", "xlown1", "xlown2", "xorp1", "xorp2", "xorn1",
        "xorn2", "xpd3p", "xpd3n",
    ),
}

# devices deliberately in triode, or idle, once the filter has settled
TRIODE = {
    ("bias", "xdetect"): "the boost's detector, a replica load pulled into triode once vbp conducts",
    ("bias", "xtimern"): "the boost timer's sink, which has discharged the timer once the boost expired",
    ("bias", "xtailsense"): "the load release's detector, which holds its node low once vbn is up",
    ("first_order", "xcatchload"): "the catch's end detector load, pulled into triode once node 1 is up",
    ("first_order", "xcatchtail"): "the start-up catch's tail, off behind its switch once node 1 is up",
    ("first_order", "xcatchp"): "the start-up catch, which carries no current once node 1 is up",
    ("first_order", "xcatchn"): "the start-up catch, which carries no current once node 1 is up",
    ("first_order", "xcatchref"): "the start-up catch, which carries no current once node 1 is up",
}

DEVICE = re.compile(r"@(m\.xdut\.[^\[\s]*\.msky130_fd_pr__[np]fet\w*)\[id\]")
VALUE = re.compile(r"^@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$")


class HeadroomError(Exception):
    pass


def device_names(listing):
    """The filter's MOS devices, as ngspice names them, from a 'display' listing of a run with savecurrents."""
    names = sorted(set(DEVICE.findall(listing)))
    if not names:
        raise HeadroomError("the listing names no MOS device of the filter")
    return names


def role(name):
    """(cell, instance, kind) of a device, kind being saturated, switch or triode."""
    parts = name.split(".")
    if len(parts) < 4:
        raise HeadroomError(f"{name}: no parent cell in its name")
    parent, instance = parts[-3], parts[-2]
    cell = next((cell for prefix, cell in CELLS if parent.startswith(prefix)), None)
    if cell is None:
        raise HeadroomError(f"{name}: parent {parent} is no known cell")
    if instance in SWITCHES.get(cell, ()):
        return cell, instance, "switch"
    if (cell, instance) in TRIODE:
        return cell, instance, "triode"
    return cell, instance, "saturated"


def probe_control(names, labels=tuple(CASES)):
    """The control section: an operating point at each input case, each device's quantities to a file."""
    lines = [".control", "set num_threads=1", "alterparam code=7"]
    for common_mode in labels:
        level, difference = CASES[common_mode]
        lines += [f"alterparam input_cm={level}", f"alterparam input_difference={difference}", "reset", "op"]
        for name in names:
            vectors = " ".join(f"@{name}[{quantity}]" for quantity in QUANTITIES)
            lines.append(f"print {vectors} >> devices_{common_mode}.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines)


def read_quantities(text):
    """{device: {quantity: value}} from the printed lines of one operating point."""
    devices = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = VALUE.match(line.strip())
        if not found:
            raise HeadroomError(f"unparsed line: {line.strip()}")
        try:
            value = float(found[3])
        except ValueError:
            raise HeadroomError(f"unparsed value: {line.strip()}") from None
        devices.setdefault(found[1], {})[found[2]] = value
    return devices


def assess(name, quantities, vdd):
    """One device's figure: (kind, figure in volts, flagged, note)."""
    cell, instance, kind = role(name)
    missing = [quantity for quantity in QUANTITIES if quantity not in quantities]
    if missing:
        raise HeadroomError(f"{name}: no {', '.join(missing)}")
    vds, vdsat, vgs, vth = (abs(quantities[quantity]) for quantity in QUANTITIES)
    if kind == "switch":
        if vgs < vdd / 2:
            return kind, None, False, "off"
        overdrive = vgs - vth
        return kind, overdrive, overdrive < OVERDRIVE_FLOOR, "on"
    if kind == "triode":
        return kind, None, False, TRIODE[(cell, instance)]
    margin = vds - vdsat
    return kind, margin, margin < SATURATION_FLOOR, ""


def headroom(folder, vdd, common_modes=tuple(CASES)):
    """Rows of (device, kind, {common mode: (figure, flagged, note)}) from the run folder's device files."""
    rows = {}
    for common_mode in common_modes:
        path = Path(folder) / f"devices_{common_mode}.txt"
        if not path.is_file():
            raise HeadroomError(f"{path}: no such file")
        devices = read_quantities(path.read_text())
        if not devices:
            raise HeadroomError(f"{path}: no device")
        for name, quantities in devices.items():
            kind, figure, flagged, note = assess(name, quantities, vdd)
            rows.setdefault(name, (kind, {}))[1][common_mode] = (figure, flagged, note)
    for name, (_, figures) in rows.items():
        if absent := [common_mode for common_mode in common_modes if common_mode not in figures]:
            raise HeadroomError(f"{name}: no figures at {', '.join(absent)} V")
    return rows


def least(rows, kind):
    figures = [figure for row_kind, by_mode in rows.values() if row_kind == kind for figure, _, _ in by_mode.values()
               if figure is not None]
    return min(figures) if figures else float("nan")


def flagged(rows):
    return sorted(name for name, (_, by_mode) in rows.items() if any(flag for _, flag, _ in by_mode.values()))


def short(name):
    return name.removeprefix("m.xdut.").rsplit(".", 1)[0]


def format_report(rows, common_modes=tuple(CASES)):
    width = max(len(short(name)) for name in rows)
    head = " ".join(f"{common_mode + ' V':>9}" for common_mode in common_modes)
    lines = []
    for kind, title, meaning in (("saturated", "saturated device", "Vds less Vdsat in mV at each input common mode"),
                                 ("switch", "switch", "Vgs less Vth in mV of each switch that is on")):
        if lines:
            lines.append("")
        lines.append(f"{title:<{width}} {head}   {meaning}")
        for name in sorted(rows):
            row_kind, by_mode = rows[name]
            if row_kind != kind:
                continue
            cells = [f"{1e3 * figure:9.1f}" if figure is not None else f"{note:>9}" for figure, _, note in
                     (by_mode[common_mode] for common_mode in common_modes)]
            mark = "  FLAGGED" if any(by_mode[common_mode][1] for common_mode in common_modes) else ""
            lines.append(f"{short(name):<{width}} {' '.join(cells)}{mark}")
    triode = [name for name in sorted(rows) if rows[name][0] == "triode"]
    if triode:
        lines += ["", "deliberately in triode or idle"]
        lines += [f"{short(name):<{width}} {rows[name][1][common_modes[0]][2]}" for name in triode]
    return "\n".join(lines)


def run():
    """The command bench: list the devices, take their operating points, print the least figures."""
    header, netlist, folder = sign_off_paths()
    vdd = float(os.environ["SIGNOFF_VDD"])
    for common_mode in CASES:
        (folder / f"devices_{common_mode}.txt").unlink(missing_ok=True)
    listing = "\n".join([".control", "set num_threads=1", "op", "display > vectors.txt", ".endc", ".end"])
    simulate(DECK, header, netlist, folder, timeout=900, control=listing, name="devices")
    names = device_names((folder / "vectors.txt").read_text())
    simulate(DECK, header, netlist, folder, timeout=900, control=probe_control(names), name="headroom")
    rows = headroom(folder, vdd)
    (folder / REPORT).write_text(format_report(rows) + "\n")
    print(f"devices = {len(rows)}")
    print(f"least_saturation_margin_mv = {1e3 * least(rows, 'saturated'):.1f}")
    print(f"least_switch_overdrive_mv = {1e3 * least(rows, 'switch'):.1f}")
    print(f"flagged = {len(flagged(rows))}")


def report(folder):
    """make headroom's printout; the exit status is 1 when a device is flagged."""
    path = Path(folder) / REPORT
    if not path.is_file():
        raise HeadroomError(f"{path}: no such file; the headroom run did not finish")
    text = path.read_text()
    print(text, end="")
    marked = [line.split()[0] for line in text.splitlines() if line.endswith("FLAGGED")]
    if marked:
        print(f"\n{len(marked)} flagged: {', '.join(marked)}")
        return 1
    print("\nnothing flagged")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--report", metavar="FOLDER", help="print the report of a finished run and judge it")
    arguments = parser.parse_args()
    try:
        if arguments.report:
            return report(arguments.report)
        run()
    except KeyError as missing:
        print(f"error: {missing} is not set; run this through make headroom CORNER=NAME", file=sys.stderr)
        return 1
    except (HeadroomError, CharacterisationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
