# ==============================================================================
# mim_corrected.py  Extracted core without the doubled MIM overlap
# ==============================================================================
"""Magic counts the m4-over-m3 overlap above every MIM device as wiring
capacitance between its plates, beside the kit's device model, which already
holds it. This draws each MIM size of the extracted netlist alone
(scripts/mim_unit.tcl), reads that overlap from its extraction, and writes the
netlist with the overlap of every device taken off the capacitance between its
two plates.
"""

import argparse
import collections
import os
import pathlib
import re
import subprocess
import sys

MIM = "sky130_fd_pr__cap_mim_m3_1"
ROOT = pathlib.Path(__file__).resolve().parents[1]
UNIT_SCRIPT = ROOT / "scripts" / "mim_unit.tcl"

# Kit model at typical, for the report only: 2 fF/um2 over (w + dw)(l + dw)
MODEL_AREA = 2.0e-15
MODEL_DW = 0.15

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class ExtractionError(Exception):
    """A netlist or calibration that no corrected netlist can honestly come from."""


def number(word):
    """A SPICE number, with or without a scale suffix."""
    found = NUMBER.match(word.strip())
    if not found:
        raise ExtractionError(f"'{word}' is not a number")
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


def size_of(words):
    """(w, l) in um of a MIM instance line."""
    values = dict(word.split("=", 1) for word in words if "=" in word)
    try:
        return number(values["w"]), number(values["l"])
    except KeyError as missing:
        raise ExtractionError(f"MIM device {words[0]} has no {missing.args[0]}") from None


def mim_devices(lines):
    """(name, top, bottom, (w, l)) of every MIM device whose plates are on two nets."""
    devices = []
    for line in lines:
        words = line.split()
        if len(words) > 3 and words[0][0] in "Xx" and words[3] == MIM and words[1] != words[2]:
            devices.append((words[0], words[1], words[2], size_of(words[4:])))
    return devices


def unit_overlap(text):
    """Capacitance between the plates of the one MIM device of a lone extraction."""
    lines = text.splitlines()
    devices = [line.split() for line in lines if MIM in line.split()[3:4]]
    if len(devices) != 1:
        raise ExtractionError(f"the lone extraction holds {len(devices)} MIM devices, not one")
    plates = frozenset(devices[0][1:3])
    if len(plates) != 2:
        raise ExtractionError("the lone MIM device has both plates on one net")
    found = [number(line.split()[3]) for line in lines
             if line[:1] in "Cc" and len(line.split()) > 3 and frozenset(line.split()[1:3]) == plates]
    if len(found) != 1 or not found[0] > 0:
        raise ExtractionError(f"the lone extraction gives {found} between the plates, not one positive capacitance")
    return found[0]


def calibrate(sizes, folder):
    """Overlap of each (w, l), from scripts/mim_unit.tcl run in Magic."""
    rc = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rc.is_file():
        raise ExtractionError(f"no Magic start-up file at {rc}: is PDK_ROOT set?")
    overlaps = {}
    for w, l in sorted(sizes):
        unit = folder / f"mim_{w:g}x{l:g}"
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(UNIT_SCRIPT)],
                              stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              env=os.environ | {"MIM_W": f"{w:g}", "MIM_L": f"{l:g}", "MIM_DIR": str(unit.resolve())})
        netlist = unit / "mim_unit.spice"
        if done.returncode != 0 or not netlist.is_file():
            raise ExtractionError(f"Magic did not extract the {w:g} x {l:g} um unit:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        overlaps[w, l] = unit_overlap(netlist.read_text())
    return overlaps


def corrected(netlist, overlaps):
    """The netlist with each device's overlap taken off the capacitance between its plates, and a report."""
    lines = netlist.splitlines()
    devices = mim_devices(lines)
    if not devices:
        raise ExtractionError("the netlist holds no MIM device between two nets (is it a schematic?)")

    owed = collections.defaultdict(float)
    counts = collections.Counter()
    for name, top, bottom, size in devices:
        if size not in overlaps:
            raise ExtractionError(f"no lone extraction of the {size[0]:g} x {size[1]:g} um MIM ({name})")
        owed[frozenset((top, bottom))] += overlaps[size]
        counts[size] += 1

    wiring = {}
    for index, line in enumerate(lines):
        words = line.split()
        if line[:1] in "Cc" and len(words) > 3:
            pair = frozenset(words[1:3])
            if pair in owed:
                if pair in wiring:
                    raise ExtractionError(f"two capacitors join {' and '.join(sorted(pair))}")
                wiring[pair] = index

    total = sum(number(line.split()[3]) for line in lines if line[:1] in "Cc" and len(line.split()) > 3)
    removed = 0.0
    for pair, overlap in owed.items():
        if pair not in wiring:
            raise ExtractionError(f"no wiring capacitance between {' and '.join(sorted(pair))}")
        words = lines[wiring[pair]].split()
        value = number(words[3]) - overlap
        if value < 0:
            raise ExtractionError(f"{words[3]} F between {' and '.join(sorted(pair))} is less than "
                                  f"the {overlap:.4g} F of overlap of its devices")
        lines[wiring[pair]] = " ".join(words[:3] + [f"{value:.6g}"] + words[4:])
        removed += overlap

    report = ["size_um   area_um2  perimeter_um  model_fF  overlap_fF  share_pct  devices"]
    for (w, l), count in sorted(counts.items()):
        model = MODEL_AREA * (w + MODEL_DW) * (l + MODEL_DW)
        report.append(f"{w:g}x{l:<6g}{w * l:9.1f}{2 * (w + l):14.1f}{model * 1e15:10.1f}"
                      f"{overlaps[w, l] * 1e15:12.2f}{100 * overlaps[w, l] / model:11.2f}{count:9d}")
    report.append(f"removed {removed * 1e15:.1f} fF of {total * 1e15:.1f} fF extracted, "
                  f"{100 * (1 - removed / total):.1f}% kept")
    text = "\n".join(lines) + ("\n" if netlist.endswith("\n") else "")
    return text, "\n".join(report)


def main():
    options = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    options.add_argument("extracted", help="Magic's extraction of the core (signoff extract)")
    options.add_argument("out", help="corrected netlist to write")
    options.add_argument("--units", default="build/mim_units", help="folder for the lone extractions")
    arguments = options.parse_args()

    try:
        netlist = pathlib.Path(arguments.extracted).read_text()
        sizes = {size for *_, size in mim_devices(netlist.splitlines())}
        text, report = corrected(netlist, calibrate(sizes, pathlib.Path(arguments.units)))
    except (OSError, ExtractionError) as error:
        print(f"mim_corrected: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments.out).write_text(text)
    pathlib.Path(arguments.out).with_suffix(".txt").write_text(report + "\n")
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
