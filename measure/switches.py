# ==============================================================================
# switches.py  On-resistance share and leakage of the mode switches
# ==============================================================================
"""Command bench of signoff: one corner, the cells that signoff netlists."""

import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from measure import MeasureError, format_figures
from measure import margins, waveform, wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "switches.sp"
TABLE_NAME = "switches.txt"
TIMEOUT = 1800
TLONG_LEVELS = (0, 1)
CHARGES = ("small", "full")
T0 = 2e-6

# A share is taken where its string carries at least this part of its peak
WINDOW = 0.2
LEAST_STRING_SIGNAL = 1e-3

DRIVER_NETS = ("ddf3_b", "ddf3_d", "tlong_b", "tlong_d")
QUANTITIES = ("gds", "id", "ibd", "ibs", "igidl", "igisl")
LEAKAGE = ("id", "ibd", "ibs", "igidl", "igisl")
JUNCTION = ("ibd", "ibs", "igidl", "igisl")

# Core ports as the bench names them, and the path of the core's own nets
PORT_NODES = {"in": "xdut.xchannel.shin", "out": "out", "s1load": "xdut.s1", "avload": "xdut.av"}
INNER = "xdut.xchannel.xshaper.xcore."

BYPASS = 1.0
MARKERS = {
    "resistors": "* <<bypass resistors>>",
    "saves": "* <<node saves>>",
    "values": "* <<device values>>",
    "small": "* <<small writes>>",
    "small_bypass": "* <<small bypass>>",
    "small_bypassed": "* <<small bypassed writes>>",
    "full": "* <<full writes>>",
    "full_bypass": "* <<full bypass>>",
    "full_bypassed": "* <<full bypassed writes>>",
}


@dataclasses.dataclass(frozen=True)
class String:
    name: str
    start: str
    end: str
    pattern: str


STRINGS = (
    String("r1a", "avload", "in", r"r1a\w*"),
    String("r1b", "out", "in", r"r1b\w*"),
    String("r2", "s1load", "v2", r"r2\w*|v2"),
    String("r3", "avload", "v3", r"r3\w*|v3"),
)
ACTIVE = {False: ("r1a", "r2", "r3"), True: ("r1b", "r2", "r3")}

# Nets whose leakage the stage-1 loop turns into an output shift: the
# virtual ground and every inner node of both R1 strings
R1_NETS = re.compile(r"in|r1a\w*|r1b\w*")


@dataclasses.dataclass
class Switch:
    nets: tuple
    gate: str
    devices: list
    string: str

    @property
    def name(self):
        return "/".join(sorted({device.path[0] for _, device in self.devices}))


# ------------------------------------------------------------------------------
# Switches of the netlist
# ------------------------------------------------------------------------------
def node(net):
    return PORT_NODES.get(net, INNER + net)


def closed(gate, ddf3, tlong):
    """True when a gate whose nfet is driven from gate conducts in that mode."""
    signal, kind = gate.rsplit("_", 1)
    level = ddf3 if signal == "ddf3" else tlong
    return bool(level) if kind == "d" else not level


def string_of(nets):
    """Name of the resistor string that a switch lies on, or None."""
    found = {string.name for string in STRINGS for net in nets
             if net not in (string.start, string.end) and re.fullmatch(string.pattern, net)}
    if len(found) > 1:
        raise MeasureError(f"the switch between {nets[0]} and {nets[1]} lies on strings {sorted(found)}")
    return found.pop() if found else None


def find_switches(devices):
    """Transmission gates of the core: devices whose gate a mode driver sets."""
    groups = {}
    for index, device in enumerate(devices):
        drain, gate, source, _ = device.nets
        if gate not in DRIVER_NETS or margins.MODE_NET.search(drain) or margins.MODE_NET.search(source):
            continue
        groups.setdefault(tuple(sorted((drain, source))), []).append((index, device))
    if not groups:
        raise MeasureError("no device of the core has its gate on a mode driver")

    switches = []
    for nets, members in groups.items():
        gates = {polarity: {device.nets[1] for _, device in members if device.polarity == polarity}
                 for polarity in "np"}
        if len(gates["n"]) != 1 or len(gates["p"]) != 1:
            raise MeasureError(f"the switch between {nets[0]} and {nets[1]} is no transmission gate "
                               f"(nfet gates {sorted(gates['n'])}, pfet gates {sorted(gates['p'])})")
        gate, other = gates["n"].pop(), gates["p"].pop()
        if other != gate[:-1] + ("d" if gate.endswith("_b") else "b"):
            raise MeasureError(f"the switch between {nets[0]} and {nets[1]} has gates {gate} and {other}, "
                               "which are not complementary")
        switches.append(Switch(nets, gate, members, string_of(nets)))
    for string in STRINGS:
        if not any(switch.string == string.name for switch in switches):
            raise MeasureError(f"no switch found on string {string.name}")
    return sorted(switches, key=lambda switch: (switch.string or "~", switch.nets))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def probed_nets(switches):
    nets = set()
    for switch in switches:
        if switch.string is not None:
            nets.update(switch.nets)
    for string in STRINGS:
        nets.update((string.start, string.end))
    return sorted(nets)


def bypassed(switches, ddf3, tlong):
    """Indices of the switches that carry a string's signal in that mode."""
    return [number for number, switch in enumerate(switches)
            if switch.string in ACTIVE[ddf3] and closed(switch.gate, ddf3, tlong)]


def generated_lines(switches, level, ddf3):
    vectors = " ".join(f"v({node(net)})" for net in probed_nets(switches))
    values = []
    for switch in switches:
        for index, device in switch.devices:
            for quantity in QUANTITIES:
                values.append(f"let value_{index}_{quantity} = {device.vector}[{quantity}]")
                values.append(f'echo "device {index} {quantity} = $&value_{index}_{quantity}"')
    values.append("let ddf3_level = v(ddf3) / v(vdd)")
    values.append("let tlong_level = v(tlong) / v(vdd)")
    values.append('echo "ddf3 level = $&ddf3_level"')
    values.append('echo "tlong level = $&tlong_level"')
    resistors = [f"Rbypass{number} {node(switch.nets[0])} {node(switch.nets[1])} 1e12"
                 for number, switch in enumerate(switches) if switch.string is not None]
    bypass = [f"alter @rbypass{number}[resistance] = {BYPASS:g}" for number in bypassed(switches, ddf3, level)]
    return {
        "resistors": resistors,
        "saves": [f"save v(out) {vectors} v(ddf3) v(tlong) v(vdd)"],
        "values": values,
        "small": [f"wrdata switches_{level}_small.dat v(out) {vectors}"],
        "small_bypass": bypass,
        "small_bypassed": [f"wrdata switches_{level}_small_bypassed.dat v(out)"],
        "full": [f"wrdata switches_{level}_full.dat v(out) {vectors}"],
        "full_bypass": bypass,
        "full_bypassed": [f"wrdata switches_{level}_full_bypassed.dat v(out)"],
    }


def header_order(header_text):
    """mode_ddf3 of the corner header, or the deck's default of 0."""
    found = [value for line in margins.logical_lines(header_text) if line.startswith(".param")
             for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]) if name == "mode_ddf3"]
    if not found:
        return False
    return _value(found[-1], "mode_ddf3 of the header") > 0.5


def deck_text(template, header, netlist, header_text, switches, level):
    """The deck of one tlong level: corner header, cells, channel levels, template."""
    overridden = margins.header_parameters(header_text)
    generated = generated_lines(switches, level, header_order(header_text))
    lines = [f"* core switches, tlong {level}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in margins.LEVELS + [margins.SOLVER]]
    kept = []
    for line in template.splitlines():
        names = set(re.findall(r"(\w+)\s*=", line.lower()))
        if line.lower().split()[:1] == [".param"]:
            if "switch_tlong" in names:
                kept.append(f".param switch_tlong = {level}")
                continue
            if names & overridden:
                continue
        kept.append(line)
    if "switch_tlong" in overridden:
        raise MeasureError("the corner header sets switch_tlong, which the bench sets itself")
    lines += margins.filled(kept, MARKERS, generated)
    return "\n".join(lines) + "\n"


def simulate(folder, level):
    """Standard output of one run, after a check of both streams."""
    log, errors_name = folder / f"switches_{level}.log", folder / f"switches_{level}.err"
    with open(log, "w") as out, open(errors_name, "w") as err:
        result = subprocess.run(["ngspice", "-b", f"switches_{level}.sp"], cwd=folder, stdout=out, stderr=err,
                                timeout=TIMEOUT)
    text = log.read_text(errors="replace")
    both = text + "\n" + errors_name.read_text(errors="replace")
    errors = [line for line in both.splitlines() if line.lower().lstrip().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed at tlong {level} (exit {result.returncode}): "
                           f"{errors[0] if errors else 'see ' + log.name}")
    return text


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
DEVICE_LINE = re.compile(r"device (\d+) (\w+) = (\S+)")
LEVEL_LINE = re.compile(r"(ddf3|tlong) level = (\S+)")
OUTPUT_LINE = re.compile(r"output (at rest|with test current) = (\S+)")
TEST_CURRENT = 1e-8


def _value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is no number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text} is not finite")
    return value


def read_values(text, indices):
    """({device: {quantity: value}}, {input: level}, transimpedance) from one run's output."""
    values, levels, outputs = {}, {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        where = f"line {number}"
        if line.startswith("device "):
            match = DEVICE_LINE.fullmatch(line)
            if not match or match[2] not in QUANTITIES:
                raise MeasureError(f"{where}: unparsed device line '{line[:80]}'")
            index, quantity = int(match[1]), match[2]
            if index not in indices:
                raise MeasureError(f"{where}: device {index} is no switch device")
            if quantity in values.setdefault(index, {}):
                raise MeasureError(f"{where}: device {index} {quantity} given twice")
            values[index][quantity] = _value(match[3], where)
        elif re.match(r"(ddf3|tlong) level", line):
            match = LEVEL_LINE.fullmatch(line)
            if not match or match[1] in levels:
                raise MeasureError(f"{where}: unparsed or repeated level line '{line[:80]}'")
            levels[match[1]] = _value(match[2], where)
        elif line.startswith("output "):
            match = OUTPUT_LINE.fullmatch(line)
            if not match or match[1] in outputs:
                raise MeasureError(f"{where}: unparsed or repeated output line '{line[:80]}'")
            outputs[match[1]] = _value(match[2], where)
    for index in indices:
        missing = [quantity for quantity in QUANTITIES if quantity not in values.get(index, {})]
        if missing:
            raise MeasureError(f"no {', '.join(missing)} for device {index}")
    if set(levels) != {"ddf3", "tlong"}:
        raise MeasureError("the run gives no level of the mode inputs")
    if set(outputs) != {"at rest", "with test current"}:
        raise MeasureError("the run gives the output at rest and with the test current, not both")
    return values, levels, (outputs["at rest"] - outputs["with test current"]) / TEST_CURRENT


def mode_of(levels, level):
    """(ddf3, tlong) from the pin levels, which must be near a rail and match the run."""
    modes = {}
    for name, fraction in levels.items():
        if 0.2 < fraction < 0.8:
            raise MeasureError(f"{name} sits at {fraction:.3g} of vdd, neither low nor high")
        modes[name] = fraction > 0.5
    if modes["tlong"] != bool(level):
        raise MeasureError(f"the run meant for tlong {level} has tlong {'high' if modes['tlong'] else 'low'}")
    return modes["ddf3"], modes["tlong"]


def share(time, across, string):
    """Part of the string's resistance that one switch takes over the pulse.

    The least-squares ratio of the two voltages, where the string carries at
    least WINDOW of its peak, weights each instant by the string's current.
    """
    after = time > T0
    peak = float(np.max(np.abs(string[after]))) if after.any() else 0.0
    if not peak >= LEAST_STRING_SIGNAL:
        raise MeasureError(f"the string carries {peak * 1e3:.3g} mV at most: the charge did not reach it")
    window = after & (np.abs(string) >= WINDOW * peak)
    return float(np.trapezoid(across[window] * string[window], time[window])
                 / np.trapezoid(string[window] ** 2, time[window]))


def peaking_time(time, value):
    """Peaking time of a negative-going pulse at T0, its peak refined by a parabola."""
    return waveform.analyse(time, value, T0).peaking_time


def shares(table, switches, ddf3, tlong):
    """{switch name: share} of every closed switch on a string that carries the signal."""
    result = {}
    ends = {string.name: string for string in STRINGS}
    for switch in switches:
        if switch.string not in ACTIVE[ddf3] or not closed(switch.gate, ddf3, tlong):
            continue
        string = ends[switch.string]
        a, b = switch.nets
        across = table.vector(f"v({node(a)})") - table.vector(f"v({node(b)})")
        signal = table.vector(f"v({node(string.start)})") - table.vector(f"v({node(string.end)})")
        result[switch.name] = abs(share(table.scale, across, signal))
    if not result:
        raise MeasureError(f"no switch is closed on the strings of mode ddf3 {int(ddf3)}, tlong {int(tlong)}")
    return result


def shift(long, short):
    """Ratio change in % from the switch shares of the 1 us and the 500 ns mode."""
    return 100 * (sum(long.values()) - sum(short.values()))


def device_leakage(values, switch, conducting):
    """Leakage of one switch: junction and GIDL currents, and the channel current when it is open."""
    quantities = JUNCTION if conducting else LEAKAGE
    return sum(abs(values[index][quantity]) for index, _ in switch.devices for quantity in quantities)


def leakage(values, switches, ddf3, tlong):
    """Current that leaves the R1 nets through the switches that touch them.

    A closed switch carries the string's own DC current in its channel, so
    only its junctions count.
    """
    return sum(device_leakage(values, switch, closed(switch.gate, ddf3, tlong)) for switch in switches
               if any(R1_NETS.fullmatch(net) for net in switch.nets))


def on_resistance(values, switch):
    conductance = sum(values[index]["gds"] for index, _ in switch.devices)
    return 1 / conductance if conductance > 0 else math.inf


def table_text(switches, runs):
    lines = [f"{'switch':<16} {'a':<8} {'b':<8} {'gate':<8} {'string':<7} "
             + " ".join(f"{'ron_ohm_' + str(level):>11} {'small_' + str(level):>9} {'full_' + str(level):>9} "
                        f"{'leak_na_' + str(level):>10}" for level in TLONG_LEVELS)]
    for switch in switches:
        row = f"{switch.name:<16} {switch.nets[0]:<8} {switch.nets[1]:<8} {switch.gate:<8} {switch.string or '-':<7}"
        for level in TLONG_LEVELS:
            run = runs[level]
            leak = device_leakage(run["values"], switch, closed(switch.gate, *run["mode"]))
            small = run["shares"]["small"].get(switch.name)
            full = run["shares"]["full"].get(switch.name)
            row += (f" {on_resistance(run['values'], switch):>11.4g}"
                    f" {'-' if small is None else f'{small * 100:.4f}':>9}"
                    f" {'-' if full is None else f'{full * 100:.4f}':>9} {leak * 1e9:>10.4g}")
        lines.append(row)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def figures(switches, runs):
    """The printed figures from both runs of one order."""
    orders = {run["mode"][0] for run in runs.values()}
    if len(orders) != 1:
        raise MeasureError("the two runs have different orders")
    ddf3 = orders.pop()
    for level in TLONG_LEVELS:
        if not runs[level]["transimpedance"] > 0:
            raise MeasureError(f"the transimpedance at tlong {level} reads {runs[level]['transimpedance']:.4g} Ohm")
    resistances = [on_resistance(runs[level]["values"], switch) for level in TLONG_LEVELS
                   for switch in switches if switch.string in ACTIVE[ddf3] and closed(switch.gate, ddf3, level)]
    leaks = [leakage(runs[level]["values"], switches, *runs[level]["mode"]) for level in TLONG_LEVELS]
    baselines = [leaks[level] * runs[level]["transimpedance"] for level in TLONG_LEVELS]

    # the switches' own part of the ratio: each mode against itself with its switches bypassed
    result = []
    for charge in CHARGES:
        times = {level: runs[level]["peaking"][charge] for level in TLONG_LEVELS}
        ratio = times[1]["drawn"] / times[0]["drawn"]
        share = (times[1]["drawn"] / times[1]["bypassed"]) / (times[0]["drawn"] / times[0]["bypassed"])
        result += [(f"peaking_ratio_{charge}", ratio), (f"switch_shift_{charge}_pct", 100 * (share - 1))]
    shifts = dict(result)
    return result + [
        ("switch_shift_swing_pct", shifts["switch_shift_full_pct"] - shifts["switch_shift_small_pct"]),
        ("share_shift_full_pct", shift(runs[1]["shares"]["full"], runs[0]["shares"]["full"])),
        ("ron_max_ohm", max(resistances)),
        ("leak_na", max(leaks) * 1e9),
        ("leak_baseline_mv", max(baselines) * 1e3),
        ("r1_kohm_500ns", runs[0]["transimpedance"] / 1e3),
        ("r1_kohm_1us", runs[1]["transimpedance"] / 1e3),
        ("switches_found", len(switches)),
    ]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: the switches bench runs under signoff")
    return value


def run():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    switches = find_switches(margins.core_devices(pathlib.Path(netlist).read_text()))
    indices = {index for switch in switches for index, _ in switch.devices}
    (folder / ".spiceinit").write_text("\n".join(margins.SPICEINIT) + "\n")

    runs = {}
    for level in TLONG_LEVELS:
        text = deck_text(DECK.read_text(), header, netlist, pathlib.Path(header).read_text(), switches, level)
        (folder / f"switches_{level}.sp").write_text(text)
        values, levels, transimpedance = read_values(simulate(folder, level), indices)
        ddf3, tlong = mode_of(levels, level)
        if ddf3 != header_order(pathlib.Path(header).read_text()):
            raise MeasureError(f"the run has ddf3 {'high' if ddf3 else 'low'}, which is not the order of its deck")
        runs[level] = {"values": values, "mode": (ddf3, tlong), "transimpedance": transimpedance,
                       "shares": {}, "peaking": {}}
        for charge in CHARGES:
            table = wrdata.read(folder / f"switches_{level}_{charge}.dat")
            plain = wrdata.read(folder / f"switches_{level}_{charge}_bypassed.dat")
            runs[level]["shares"][charge] = shares(table, switches, ddf3, tlong)
            runs[level]["peaking"][charge] = {
                "drawn": peaking_time(table.scale, table.vector("v(out)")),
                "bypassed": peaking_time(plain.scale, plain.vector("v(out)")),
            }

    (folder / TABLE_NAME).write_text(table_text(switches, runs))
    return figures(switches, runs)


def main():
    try:
        text = format_figures(run())
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"measure.switches: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
