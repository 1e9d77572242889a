# ==============================================================================
# noise.py  ENC, dynamic range and noise shares by block
# ==============================================================================
import math
import re
import sys

import numpy as np

from measure import ELECTRON_CHARGE, FEMTO, main_guard, parser, run_folder, MeasureError
from measure import waveform, wrdata

BAND = (1.0, 100e6)
POINTS_PER_DECADE = 10
FULL_SCALE = 80 * FEMTO
SUM_TOLERANCE = 0.1

# ------------------------------------------------------------------------------
# Instance names of the channel and the bench
# ------------------------------------------------------------------------------
BLOCKS = {"xcsa": "csa", "xpz": "pz", "xshaper": "shaper", "xbias": "bias"}
SUPPLY = "supply"
SUPPLY_PREFIXES = ("rsup", "xsupply")
MODE = "mode_inputs"
MODE_PREFIXES = ("rddf3", "rtlong")

# Element groups by instance-name prefix
ELEMENTS = {
    "csa": [
        ("xm1", "m1"),
        ("xmsink", "sink"),
        ("xmcn", "load_cascodes"),
        ("xmcp", "load_cascodes"),
        ("xmload", "load_cascodes"),
        ("xrf", "rf"),
        ("xmsf", "follower"),
        ("xrb", "csa_filters"),
        ("xrc", "csa_filters"),
    ],
    "shaper": [
        ("xrref", "vref_filter"),
        ("xcref", "vref_filter"),
    ],
}

# The drawn core is one group of the shaper. Its parts are known by their
# schematic instance names only, because extraction renumbers the devices.
CORE = ("xcore", "core")
CORE_PARTS = [
    ("xstage1", "stage1"),
    ("xav2", "av2"),
    ("xr1[ab][0-9]+", "r1"),
    ("xr2([a-d][0-9]?)?", "r2"),
    ("xrfb", "rfb_rg"),
    ("xrg", "rfb_rg"),
    ("xr3[a-d]", "output_pole"),
    ("xav3", "av3"),
    ("xsw(1a|1b|2|3)([a-z][0-9]?)?", "switches"),
    ("xsw(xg|xo)", "cx_path"),
    ("xdrv[3l]", "drivers"),
]

# Parts added with the output buffer and the modes, whose sum is held by a row
ADDED = ("av3", "switches", "cx_path")

# An extracted core keeps the schematic's net names, so these parts are found
# from the nets that each device touches
DRIVER_NETS = ("ddf3_b", "ddf3_d", "tlong_b", "tlong_d")
MODE_NETS = ("ddf3", "tlong") + DRIVER_NETS
VDDI_SOURCE = "rsupinoise"
SCHEMATIC_CORE = re.compile(r"\.xcore\.x(stage1|av[23])\.")


def integrate(frequency, density):
    """Noise power over the sweep, trapezoid rule on the squared density."""
    return float(np.trapezoid(np.asarray(density) ** 2, frequency))


def device_totals(names):
    """The per-device vector names, without each device's own generators.

    ngspice writes onoise_<device> (onoise.<device> for BSIM4) and then one
    vector per generator, <device>_thermal or <device>.id, so a name that is
    another device's name followed by '_' or '.' and more is a generator.
    """
    devices = {}
    for name in names:
        if name in ("onoise_spectrum", "inoise_spectrum") or not name.startswith(("onoise_", "onoise.")):
            continue
        devices[name[len("onoise_"):]] = name
    totals = {}
    for device, name in devices.items():
        stems = [device[:cut] for cut, letter in enumerate(device) if letter in "._" and cut > 0]
        if not any(stem in devices for stem in stems):
            totals[device] = name
    if not totals:
        raise MeasureError("the noise file holds no per-device contributions (was .noise run with pts_per_summary?)")
    return totals


def group(device):
    """(block, element group, core part) of one device from its instance path.

    The element group is None in a block that has none, and the core part is
    None outside the core and for a core device with no schematic name.
    """
    path = device.split(".")
    if len(path) > 1 and len(path[0]) == 1:
        path = path[1:]
    if path[0].startswith(SUPPLY_PREFIXES):
        return SUPPLY, None, None
    if path[0].startswith(MODE_PREFIXES):
        return MODE, None, None

    for index, part in enumerate(path[:-1]):
        if part not in BLOCKS:
            continue
        block = BLOCKS[part]
        if block not in ELEMENTS:
            return block, None, None
        element = path[index + 1]
        if block == "shaper" and element == CORE[0]:
            labels = [label for pattern, label in CORE_PARTS if re.fullmatch(pattern, path[index + 2])]
            return block, CORE[1], labels[0] if labels else None
        for prefix, label in ELEMENTS[block]:
            if element.startswith(prefix):
                return block, label, None
        raise MeasureError(f"{block} device {device} matches no element group")
    raise MeasureError(f"device {device} lies in no block of the channel and is no supply of the bench")


def extracted_parts(netlist):
    """{instance: part} of the added parts of an extracted ibas_core, from its nets."""
    found = re.search(r"^\.subckt ibas_core .*?^\.ends", netlist, flags=re.S | re.M | re.I)
    if not found:
        raise MeasureError("the netlist holds no subcircuit ibas_core")
    parts = {}
    for line in found.group(0).splitlines()[1:]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        nets = words[1:words.index(model)]
        if any(net.startswith("xav3_") for net in nets):
            parts[words[0].lower()] = "av3"
        elif "cxb" in nets:
            parts[words[0].lower()] = "cx_path"
        elif "fet" in model and nets[1] in DRIVER_NETS and not {nets[0], nets[2]} & set(MODE_NETS):
            parts[words[0].lower()] = "switches"
    if not any(part == "av3" for part in parts.values()):
        raise MeasureError("no device of the core touches a net of Av3 (xav3_*)")
    return parts


def shares(frequency, spectrum, contributions, extracted=None):
    """Shares in % of the output noise power: ({block: %}, {element group: %}).

    The parts of the core are element groups only while its devices carry
    their schematic names. For an extracted core only the added parts are
    given, from extracted ({instance: part}, see extracted_parts).
    """
    total = integrate(frequency, spectrum)
    if not total > 0:
        raise MeasureError("the output noise integrates to zero")
    blocks = {label: 0.0 for label in [*BLOCKS.values(), SUPPLY, MODE]}
    elements = {label: 0.0 for groups in ELEMENTS.values() for _, label in groups}
    elements[CORE[1]] = 0.0
    parts = {label: 0.0 for _, label in CORE_PARTS}
    named, renumbered, supplies = [], [], []
    for device, density in contributions.items():
        block, element, part = group(device)
        power = integrate(frequency, density) / total * 100
        blocks[block] += power
        if element:
            elements[element] += power
        if part:
            parts[part] += power
            named.append(device)
        elif element == CORE[1]:
            renumbered.append(device)
            if extracted is not None:
                path = device.split(".")
                instance = path[path.index(CORE[0]) + 1]
                if instance in extracted:
                    parts[extracted[instance]] += power
        if block == SUPPLY:
            supplies.append(device)

    # Schematic and renumbered names in one core make a netlist of neither
    # kind, whose split would be wrong.
    if named and renumbered:
        raise MeasureError(f"the core holds schematic devices ({named[0]}) and renumbered ones ({renumbered[0]})")

    # The coupling network holds only poly resistors, so a silent block also
    # shows a model that makes no resistor noise.
    # The mode inputs are static, so their source resistors may well be silent
    silent = [label for label, share in blocks.items()
              if not share > 0 and label != MODE and (label != SUPPLY or supplies)]
    if not elements[CORE[1]] > 0:
        silent.append(CORE[1])
    if silent:
        raise MeasureError(f"no noise from block(s) {', '.join(silent)}")
    if abs(sum(blocks.values()) - 100) > SUM_TOLERANCE:
        raise MeasureError(f"the block shares add up to {sum(blocks.values()):.3f}%, not 100%")
    if named:
        elements.update(parts)
    elif renumbered:
        if extracted is None:
            raise MeasureError("the core is extracted and no netlist gives its parts")
        elements.update({label: parts[label] for label in ADDED})
    return blocks, elements


def vddi_density(log):
    """The vddi noise density in nV/sqrt(Hz) that the deck echoes into its log."""
    values = re.findall(r"^vddi_noise_nv = (\S+)$", log, flags=re.M)
    if len(values) != 1:
        raise MeasureError(f"the run log gives {len(values)} vddi_noise_nv lines, not one")
    density = float(values[0])
    if not density > 0:
        raise MeasureError(f"the vddi noise density reads {density:g} nV/sqrt(Hz)")
    return density


def check_band(frequency):
    low, high = BAND
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the spectrum runs from {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, "
                           f"not over {low:g} Hz to {high:g} Hz")
    decades = math.log10(frequency[-1] / frequency[0])
    if len(frequency) - 1 < POINTS_PER_DECADE * decades:
        raise MeasureError(f"{len(frequency)} points over {decades:.2g} decades, "
                           f"fewer than {POINTS_PER_DECADE} a decade")


def measure(argv=None):
    options = parser("ENC, dynamic range and noise shares of the channel.")
    options.add_argument("--noise", default="noise.dat", help="noise1 plot written with wr_vecnames and wr_singlescale")
    options.add_argument("--pulse", default="pulse40.dat", help="transient of the charge pulse, time and v(out)")
    options.add_argument("--charge-fc", type=float, default=40.0, help="charge of that pulse (fC)")
    waveform.add_pulse_options(options)
    arguments = options.parse_args(argv)
    folder = run_folder(arguments)

    # output noise
    table = wrdata.read(folder / arguments.noise)
    frequency = table.scale
    check_band(frequency)
    spectrum = table.vector("onoise_spectrum")
    contributions = {device: table.vector(name) for device, name in device_totals(table.names).items()}
    noise = math.sqrt(integrate(frequency, spectrum))

    # response per electron
    pulse = waveform.load(folder / arguments.pulse, *waveform.pulse_settings(arguments))
    if arguments.charge_fc <= 0:
        raise MeasureError("the charge must be positive")
    electrons = arguments.charge_fc * FEMTO / ELECTRON_CHARGE
    per_electron = pulse.amplitude / electrons
    enc = noise / per_electron

    extracted = None
    if not any(SCHEMATIC_CORE.search(device) for device in contributions):
        netlist = folder / "cells.spice"
        if not netlist.is_file():
            raise MeasureError(f"{netlist} is missing, and the extracted core's parts come from it")
        extracted = extracted_parts(netlist.read_text())
    blocks, elements = shares(frequency, spectrum, contributions, extracted)
    missing = [label for label in ADDED if label not in elements]
    if missing:
        raise MeasureError(f"no share for {', '.join(missing)}")

    # quiet-supply term: the vddi source alone
    if VDDI_SOURCE not in contributions:
        raise MeasureError(f"the noise file holds no {VDDI_SOURCE}, the vddi noise source")
    enc_vddi = math.sqrt(integrate(frequency, contributions[VDDI_SOURCE])) / per_electron
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing, and the vddi noise density comes from it")
    density = vddi_density(log.read_text(errors="replace"))

    figures = [
        ("enc_e", enc),
        ("dr", FULL_SCALE / (enc * ELECTRON_CHARGE)),
        ("noise_uv", noise * 1e6),
        ("shaper_share_pct", blocks["shaper"]),
    ]
    figures += [(f"{label}_share_pct", elements[label]) for label in ADDED]
    figures += [("added_share_pct", sum(elements[label] for label in ADDED)),
                ("enc_vddi_e", enc_vddi),
                ("enc_per_nv_vddi", enc_vddi / density)]
    figures += [(f"share_{label}_pct", value) for label, value in blocks.items()]
    figures += [(f"share_{label}_pct", value) for label, value in elements.items()]
    return figures


if __name__ == "__main__":
    sys.exit(main_guard("measure.noise", measure))
