# ==============================================================================
# blocks.py  Model parameters from the block runs of one corner
# ==============================================================================
"""Each parameter is read from the AC and noise runs of benches/model.sp.

The charge gain is the ratio of two responses at the same output, one to the
detector current and one to a test current into the shaper's virtual ground,
so it holds the charge amplifier and coupling network under their real load.
The core's elements are read from its own nodes under the test current.
"""

import collections
import math
import re

import numpy as np
from scipy import optimize

from measure import MeasureError
from measure import noise as channel_noise
from model import ModelError
from model.parameters import ChargeAmplifierNoise, InputNoise

CHARGE_GAIN_BAND = (2e4, 3e6)
ELEMENT_BAND = (1e5, 3e5)
AV2_FREQUENCY = 1e4
NOISE_BAND = (1e4, 2e6)
FIT_TOLERANCE = 0.2
SPREAD_TOLERANCE = 0.05

CORE_PORTS = ("in", "s1out", "s1load", "avout", "avload", "a3out", "out", "ddf3", "tlong",
              "vreff", "vref", "vbn", "vbp", "vdd", "vss")
SWITCH_CELLS = ("ibas_switch", "ibas_short", "ibas_bypass")
FRONT_END = ("csa", "pz", "bias", "supply", "mode_inputs")


def _band(frequency, band):
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 3:
        raise ModelError(f"fewer than three points between {band[0]:g} Hz and {band[1]:g} Hz")
    return inside


def _steady(name, values, unit_scale, unit):
    """Mean of a quantity that must be constant over its band."""
    mean = float(np.mean(values))
    spread = float(np.ptp(values)) / abs(mean) if mean else math.inf
    if not math.isfinite(mean) or spread > SPREAD_TOLERANCE:
        raise ModelError(f"{name} moves by {spread * 100:.3g}% over its band (mean {mean * unit_scale:.4g} {unit})")
    return mean


# ------------------------------------------------------------------------------
# Charge gain
# ------------------------------------------------------------------------------
def charge_gain(frequency, detector, test):
    """(Ac, tau) of Ac / (1 + s tau) fitted to the ratio of the two responses."""
    inside = _band(frequency, CHARGE_GAIN_BAND)
    ratio = np.asarray(detector)[inside] / np.asarray(test)[inside]
    omega = 2 * np.pi * np.asarray(frequency)[inside]

    def residual(values):
        gain, tau = values
        error = (gain / (1 + 1j * omega * tau * 1e-9) - ratio) / np.abs(ratio)
        return np.concatenate([error.real, error.imag])

    start = [float(np.abs(ratio[0])), 10.0]
    solution = optimize.least_squares(residual, start)
    gain, tau = solution.x
    rms = float(np.sqrt(np.mean(solution.fun ** 2)))
    if not solution.success or rms > FIT_TOLERANCE:
        raise ModelError(f"the charge gain fits no single pole (rms error {rms * 100:.3g}%)")
    if gain <= 0 or tau < 0:
        raise ModelError(f"the charge gain fit gives Ac = {gain:.4g}, tau = {tau:.4g} ns: "
                         "the detector and test responses differ in sign")
    return float(gain), float(tau * 1e-9)


# ------------------------------------------------------------------------------
# Core elements
# ------------------------------------------------------------------------------
def core_elements(frequency, out, av, s1, v2, shin, v3):
    """R1, C1, R2C2, Av2, the output pole and the follower from the test-current run.

    The test current is 1 A, so node voltages are transimpedances.
    """
    frequency = np.asarray(frequency, float)
    out, av, s1, v2, shin, v3 = (np.asarray(vector, complex) for vector in (out, av, s1, v2, shin, v3))
    omega = 2 * np.pi * frequency
    inside = _band(frequency, ELEMENT_BAND)

    # R1: the whole DC test current returns through R1
    r1 = -float((av[0] - shin[0]).real)
    if not r1 > 0:
        raise ModelError(f"the core returns the test current with the wrong sign (R1 = {r1:.4g} Ohm)")

    # Av2 in its flat band; a negative one is refused by the parameters
    at = int(np.argmin(np.abs(np.log(frequency / AV2_FREQUENCY))))
    av2 = float((av[at] / v2[at]).real)

    # C1 from the current balance at the virtual ground
    c1 = -(1 + (av - shin) / r1) / (1j * omega * (s1 - shin))
    c1 = _steady("C1", c1[inside].real, 1e12, "pF")

    # R2C2 from the delay section, s1 = v2 (1 + s R2C2)
    r2c2 = _steady("R2C2", ((s1 / v2).imag / omega)[inside], 1e9, "ns")

    # output pole, av = v3 (1 + s tau), then the follower, v3 = out (1 + s tau_buf)
    output_tau = _steady("output pole", ((av / v3).imag / omega)[inside], 1e9, "ns")
    buffer_tau = _steady("Av3 follower", ((v3 / out).imag / omega)[inside], 1e9, "ns")
    return {"r1": r1, "c1": c1, "r2c2": r2c2, "av2": av2, "output_tau": output_tau, "buffer_tau": buffer_tau}


# ------------------------------------------------------------------------------
# Core netlist
# ------------------------------------------------------------------------------
def _core_lines(netlist):
    lines, inside = [], False
    for raw in re.sub(r"\n\+", " ", netlist).splitlines():
        words = raw.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == "ibas_core":
            inside = True
        elif keyword == ".ends" and inside:
            return lines
        elif inside and keyword.startswith("x"):
            lines.append(words)
    raise ModelError("the netlist holds no complete subcircuit ibas_core")


def network_devices(netlist):
    """Instances of R1a (the resistor path from avload to in) and R2 (the path from s1load to v2).

    These are the resistors that equations (2) and (11) describe, in the
    default mode. The paths follow the mode switches that are closed there
    (nfet gates on ddf3_b or tlong_b, pfet gates on ddf3_d or tlong_d) and
    take no resistor of a section that such a switch shorts. Any other
    resistor of the core (Rfb, Rg, R3, the amplifiers' own) is left out.
    """
    edges = []
    for words in _core_lines(netlist):
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        name = words[0].lower()
        if model.startswith("sky130_fd_pr__res_"):
            edges.append((name, words[1], words[2]))
        elif model.startswith("sky130_fd_pr__") and "fet" in model and words[2] in channel_noise.DRIVER_NETS:
            if words[2].endswith("_b" if "nfet" in model else "_d"):
                edges.append((None, words[1], words[3]))
        elif words[-1] in SWITCH_CELLS and words[3].endswith("_b"):
            edges.append((None, words[1], words[2]))

    neighbours = collections.defaultdict(list)
    for name, a, b in edges:
        neighbours[a].append((name, b))
        neighbours[b].append((name, a))

    found = []
    for start, end, label in (("avload", "in", "R1a"), ("s1load", "v2", "R2")):
        # a section shorted by a closed switch gives a second path that holds
        # every resistor of the first and more
        paths = set(_resistor_paths(neighbours, start, end))
        minimal = [path for path in paths if not any(other < path for other in paths)]
        if len(minimal) != 1:
            raise ModelError(f"{len(minimal)} resistor paths from {start} to {end} in ibas_core, not the one of {label}")
        found.append(minimal[0])
    return set().union(*found)


def _resistor_paths(neighbours, start, end):
    """The resistors of every path from start to end that passes no other port."""
    paths, stack = [], [(start, (), {start})]
    while stack:
        net, path, seen = stack.pop()
        for name, other in neighbours[net]:
            if other in seen:
                continue
            step = path + ((name,) if name else ())
            if other == end:
                paths.append(frozenset(step))
            elif other not in CORE_PORTS:
                stack.append((other, step, seen | {other}))
    return paths


def capacitance_ratio(netlist):
    """C1/C2 from the drawn MIM areas (C1 from in to s1load, C2 from v2 to vss or to cxb).

    In the default mode Cx, from v2 to cxb, is switched to vss and belongs to C2.
    """
    areas = {"c1": 0.0, "c2": 0.0}
    for words in _core_lines(netlist):
        if not any(word.startswith("sky130_fd_pr__cap_mim") for word in words):
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        nets = set(words[1:3])
        key = "c1" if nets == {"in", "s1load"} else "c2" if nets in ({"v2", "vss"}, {"v2", "cxb"}) else None
        if key:
            areas[key] += float(values["w"]) * float(values["l"])
    if not (areas["c1"] > 0 and areas["c2"] > 0):
        raise ModelError(f"no MIM capacitor for {'C1' if not areas['c1'] > 0 else 'C2'} in ibas_core")
    return areas["c1"] / areas["c2"]


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def noise_groups(table, network):
    """Output noise power density (V^2/Hz) of the front end, the DDF network and
    the rest of the shaper, and the detector-to-output gain |H|."""
    try:
        totals = channel_noise.device_totals(table.names)
        spectrum = table.vector("onoise_spectrum")
        gain = spectrum / table.vector("inoise_spectrum")
    except MeasureError as error:
        raise ModelError(str(error)) from error
    groups = {"front_end": 0.0, "network": 0.0, "amplifiers": 0.0}
    for device, name in totals.items():
        try:
            block, element, _ = channel_noise.group(device)
        except MeasureError as error:
            raise ModelError(str(error)) from error
        if block in FRONT_END:
            key = "front_end"
        elif block == "shaper":
            path = device.split(".")
            inside = path[path.index("xcore") + 1] if "xcore" in path else None
            key = "network" if inside in network else "amplifiers"
        else:
            raise ModelError(f"device {device} belongs to no group of the model")
        groups[key] = groups[key] + table.vector(name) ** 2
    for key, power in groups.items():
        if not np.any(np.asarray(power) > 0):
            raise ModelError(f"no noise from the {key.replace('_', ' ')} group")
    total = sum(groups.values())
    if np.max(np.abs(total / spectrum ** 2 - 1)) > 0.01:
        raise ModelError("the device contributions do not add up to the output noise")
    return groups, gain


def fit_input_noise(frequency, density):
    """InputNoise fitted to a referred density (A^2/Hz), relative least squares."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    inside = _band(frequency, NOISE_BAND)
    if np.any(~(density[inside] > 0)):
        raise ModelError("a noise density in the fit band is not positive")
    basis = np.stack([np.ones(inside.sum()), frequency[inside], frequency[inside] ** 2], axis=1) / density[inside, None]
    scale = basis.max(axis=0)
    solution, _ = optimize.nnls(basis / scale, np.ones(inside.sum()))
    parallel, flicker, white = solution / scale
    fitted = parallel + flicker * frequency[inside] + white * frequency[inside] ** 2
    rms = float(np.sqrt(np.mean((fitted / density[inside] - 1) ** 2)))
    if rms > FIT_TOLERANCE:
        raise ModelError(f"the input noise fits P + F f + W f^2 only to {rms * 100:.3g}% rms")
    return InputNoise(float(parallel), float(flicker), float(white))


def charge_amplifier_noise(small, large, small_capacitance, large_capacitance):
    """ChargeAmplifierNoise from the front-end fits at two detector capacitances."""
    if not large_capacitance > small_capacitance > 0:
        raise ModelError("the second detector capacitance must be the larger")
    if not (small.white_slope > 0 and large.white_slope > small.white_slope):
        raise ModelError("the series noise does not grow with the detector capacitance")
    ratio = math.sqrt(large.white_slope / small.white_slope)
    input_capacitance = (large_capacitance - ratio * small_capacitance) / (ratio - 1)
    if input_capacitance < 0:
        raise ModelError(f"the series noise grows faster than the detector capacitance (ratio {ratio:.4g})")
    scale = (2 * math.pi * (small_capacitance + input_capacitance)) ** 2
    return ChargeAmplifierNoise(
        series_white=small.white_slope / scale,
        flicker=small.flicker_slope / scale,
        parallel=small.parallel,
        input_capacitance=input_capacitance,
    )
