# ==============================================================================
# margins.py  Least Vds - Vdsat of the core at 80 fC
# ==============================================================================
"""Command bench of signoff: one corner, the cells that signoff netlists."""

import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

from measure import MeasureError, format_figures

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "margins.sp"
LEVELS = [ROOT / "cells" / "ibas_shaper.spice", ROOT / "cells" / "ibas.spice"]
SOLVER = ROOT / "benches" / "solver.spice"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
DECK_NAME = "margins.sp"
LOG_NAME = "margins.log"
ERROR_NAME = "margins.err"
TABLE_NAME = "margins.txt"
TIMEOUT = 1800

CORE = "ibas_core"
CORE_PATH = ("xdut", "xchannel", "xshaper", "xcore")
MOSFET = re.compile(r"sky130_fd_pr__([np])fet_\w+")
MODE_NET = re.compile(r"(^|[._])(ddf3|tlong)(_b|_d)?$")
# The tails of a complementary input pair leave saturation by design, each as
# its pair runs out of common-mode range and hands the signal to the other.
HANDOVER_TAIL = re.compile(r"(^|[._])tail[np]$")
LEAST_CURRENT = 10e-9

# The charge must reach the output, or an idle channel would pass. Half the
# swing of the lowest gain of the specification (4.5 mV/fC) is asked for.
LEAST_SWING = 0.5 * 80 * 4.5e-3

MARKERS = {
    "saves": "* <<device saves>>",
    "currents": "* <<device currents>>",
    "margins": "* <<device margins>>",
}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    callee: str


@dataclasses.dataclass(frozen=True)
class Device:
    path: tuple
    vector: str
    polarity: str
    nets: tuple

    @property
    def name(self):
        return ".".join(self.path)


def logical_lines(text):
    """Lines in lower case, continuations joined, comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"netlist line {number}: a continuation with no line before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def subcircuits(text):
    """{name: (ports, [Instance])} of every .subckt in the netlist."""
    circuits, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {words[1]} opens inside {current[0]}")
            ports = tuple(word for word in words[2:] if "=" not in word and word != "params:")
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends with no subcircuit open")
            circuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and words[0].startswith("m"):
            raise MeasureError(f"bare MOSFET {words[0]} in {current[0]}: the kit's fets are subcircuits")
        elif current is not None and words[0].startswith("x"):
            positional = []
            for word in words[1:]:
                if "=" in word:
                    break
                positional.append(word)
            if len(positional) < 2:
                raise MeasureError(f"instance {words[0]} in {current[0]} names no nets and subcircuit")
            current[2].append(Instance(words[0], tuple(positional[:-1]), positional[-1]))
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} has no .ends")
    return circuits


def core_devices(text):
    """Every MOSFET of ibas_core, subcircuits of the schematic expanded.

    Nets are named as seen from the core: a port by the net that it joins,
    an inner net by its instance path (xstage1.fold1), as ngspice names it.
    """
    circuits = subcircuits(text)
    if CORE not in circuits:
        raise MeasureError(f"the netlist holds no subcircuit {CORE}")
    devices = []

    def expand(name, path, outer, stack):
        ports, instances = circuits[name]
        prefix = "".join(f"{part}." for part in path)

        def net(local):
            return local if local == "0" else outer.get(local, prefix + local)

        for instance in instances:
            nets = tuple(net(local) for local in instance.nets)
            model = MOSFET.fullmatch(instance.callee)
            if instance.callee in circuits:
                inner_ports, _ = circuits[instance.callee]
                if instance.callee in stack:
                    raise MeasureError(f"subcircuit {instance.callee} holds itself")
                if len(inner_ports) != len(nets):
                    raise MeasureError(f"instance {prefix}{instance.name} gives {len(nets)} nets to "
                                       f"{instance.callee}, which has {len(inner_ports)} ports")
                expand(instance.callee, path + (instance.name,), dict(zip(inner_ports, nets)),
                       stack | {instance.callee})
            elif model:
                if len(nets) != 4:
                    raise MeasureError(f"MOSFET {prefix}{instance.name} has {len(nets)} terminals")
                # the kit wraps each fet in a subcircuit around one M element
                vector = "@m." + ".".join(CORE_PATH + path + (instance.name, "m" + instance.callee))
                devices.append(Device(path + (instance.name,), vector, model[1], nets))

    expand(CORE, (), {port: port for port in circuits[CORE][0]}, {CORE})
    if not devices:
        raise MeasureError(f"{CORE} holds no MOSFET")
    return devices


def exclusion(device, current):
    """Why a device is not judged, or None when it is."""
    if any(MODE_NET.search(net) for net in device.nets):
        return "mode net"
    drain, gate, source, _ = device.nets
    if drain == gate == source:
        return "dummy"
    # the tail source itself runs from its tail net to a rail; the pair devices do not
    if {drain, source} & {"vdd", "vss"} and (HANDOVER_TAIL.search(drain) or HANDOVER_TAIL.search(source)):
        return "handover tail"
    if not abs(current) >= LEAST_CURRENT:
        return "idle"
    return None


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def header_parameters(header_text):
    """Names that the header sets with .param."""
    names = set()
    for line in logical_lines(header_text):
        if line.startswith(".param"):
            names.update(re.findall(r"(\w+)\s*=", line[len(".param"):]))
    return names


def device_lines(devices):
    """The three generated parts of the control section."""
    saves, currents, margins = [], [], []
    for index, device in enumerate(devices):
        vector = device.vector
        saves.append(f"save {vector}[vds] {vector}[vdsat] {vector}[id]")
        currents.append(f"let id_{index} = abs({vector}[id])")
        currents.append(f"let op_{index} = abs({vector}[vds]) - {vector}[vdsat]")
        currents.append(f'echo "device {index} id = $&id_{index}"')
        currents.append(f'echo "device {index} op = $&op_{index}"')
        margins.append(f"let least_{index} = vecmin(abs({vector}[vds]) - {vector}[vdsat])")
        margins.append(f'echo "device {index} least = $&least_{index}"')
    return {"saves": saves, "currents": currents, "margins": margins}


def deck_text(template, header, netlist, header_text, devices):
    """The deck: corner header, cells, channel levels, then the template.

    ngspice takes the last .param of a name, so a default of the template
    that the header also sets is dropped, or it would undo the header.
    """
    overridden = header_parameters(header_text)
    generated = device_lines(devices)
    lines = ["* core device margins at 80 fC", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in LEVELS + [SOLVER]]
    kept = [line for line in template.splitlines()
            if not (line.lower().split()[:1] == [".param"]
                    and set(re.findall(r"(\w+)\s*=", line.lower())) & overridden)]
    return "\n".join(lines + filled(kept, MARKERS, generated)) + "\n"


def filled(template_lines, markers, generated):
    """The template lines with each marker line replaced by its generated lines, every marker once."""
    lines, found = [], set()
    for line in template_lines:
        part = next((key for key, marker in markers.items() if line.strip() == marker), None)
        if part is None:
            lines.append(line)
            continue
        if part in found:
            raise MeasureError(f"the deck template holds '{markers[part]}' twice")
        found.add(part)
        lines += generated[part]
    missing = [markers[part] for part in markers if part not in found]
    if missing:
        raise MeasureError(f"the deck template lacks {', '.join(missing)}")
    return lines


def simulate(folder):
    """The standard output of ngspice, after a check of both streams.

    ngspice writes its notes to stderr unbuffered, so in one shared file they
    can land inside an echo line. The streams are therefore kept apart.
    """
    for name in (LOG_NAME, ERROR_NAME):
        (folder / name).unlink(missing_ok=True)
    with open(folder / LOG_NAME, "w") as log, open(folder / ERROR_NAME, "w") as errors:
        result = subprocess.run(["ngspice", "-b", DECK_NAME], cwd=folder, stdout=log, stderr=errors,
                                timeout=TIMEOUT)
    text = (folder / LOG_NAME).read_text(errors="replace")
    both = text + "\n" + (folder / ERROR_NAME).read_text(errors="replace")
    errors = [line for line in both.splitlines() if line.lower().lstrip().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed (exit {result.returncode}): "
                           f"{errors[0] if errors else 'see ' + LOG_NAME + ' and ' + ERROR_NAME}")
    return text


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
RESULT = re.compile(r"device (\d+) (id|op|least) = (\S+)")
SWING = re.compile(r"output swing = (\S+)")


def _value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is no number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text} is not finite")
    return value


def read_results(text, count):
    """(op currents, op margins, least margins, output swing) from the ngspice output."""
    values = {"id": {}, "op": {}, "least": {}}
    swings = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("device "):
            match = RESULT.fullmatch(line)
            if not match:
                raise MeasureError(f"line {number}: unparsed device line '{line[:80]}'")
            index, kind = int(match[1]), match[2]
            if index >= count:
                raise MeasureError(f"line {number}: device {index} of {count}")
            if index in values[kind]:
                raise MeasureError(f"line {number}: device {index} {kind} given twice")
            values[kind][index] = _value(match[3], f"line {number}")
        elif line.startswith("output swing"):
            match = SWING.fullmatch(line)
            if not match:
                raise MeasureError(f"line {number}: unparsed swing line '{line[:80]}'")
            swings.append(_value(match[1], f"line {number}"))
    for kind, found in values.items():
        missing = sorted(set(range(count)) - set(found))
        if missing:
            raise MeasureError(f"no {kind} for {len(missing)} of {count} devices (first: device {missing[0]})")
    if len(swings) != 1:
        raise MeasureError(f"{len(swings)} output swing lines, one expected")
    return (*([values[kind][index] for index in range(count)] for kind in ("id", "op", "least")), swings[0])


def judge(devices, currents, margins):
    """(worst device, its margin, [(device, id, margin, exclusion)])."""
    rows = [(device, current, margin, exclusion(device, current))
            for device, current, margin in zip(devices, currents, margins, strict=True)]
    judged = [(margin, index) for index, (_, _, margin, reason) in enumerate(rows) if reason is None]
    if not judged:
        raise MeasureError(f"no device of {CORE} is judged ({len(rows)} left out)")
    margin, index = min(judged)
    return rows[index][0], margin, rows


def table(rows, operating):
    """Every device, worst first, with its margin at the operating point."""
    lines = [f"{'device':<28} {'type':<4} {'drain':<20} {'gate':<20} {'source':<20} "
             f"{'id_op_ua':>10} {'op_mv':>10} {'least_mv':>10}  judged"]
    order = sorted(range(len(rows)), key=lambda index: rows[index][2])
    for index in order:
        device, current, margin, reason = rows[index]
        drain, gate, source, _ = device.nets
        lines.append(f"{device.name:<28} {device.polarity + 'fet':<4} {drain:<20} {gate:<20} {source:<20} "
                     f"{current * 1e6:>10.4g} {operating[index] * 1e3:>10.1f} {margin * 1e3:>10.1f}  "
                     f"{reason or 'yes'}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: the margins bench runs under signoff")
    return value


def run():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    devices = core_devices(pathlib.Path(netlist).read_text())
    text = deck_text(DECK.read_text(), header, netlist, pathlib.Path(header).read_text(), devices)
    (folder / DECK_NAME).write_text(text)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    output = simulate(folder)
    currents, operating, margins, swing = read_results(output, len(devices))
    if not swing >= LEAST_SWING:
        raise MeasureError(f"the output swings {swing * 1e3:.1f} mV at 80 fC, "
                           f"less than {LEAST_SWING * 1e3:.0f} mV: the charge did not reach it")
    worst, margin, rows = judge(devices, currents, margins)
    (folder / TABLE_NAME).write_text(table(rows, operating))

    drain, gate, source, body = worst.nets
    judged = sum(1 for row in rows if row[3] is None)
    print(f"margins: worst {worst.name} ({worst.polarity}fet, d {drain}, g {gate}, s {source}, b {body}) "
          f"at {margin * 1e3:.1f} mV, {judged} of {len(rows)} devices judged", file=sys.stderr)
    return [
        ("least_core_vds_margin_mv", margin * 1e3),
        ("core_devices_judged", judged),
        ("output_swing_mv", swing * 1e3),
    ]


def main():
    try:
        text = format_figures(run())
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"measure.margins: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
