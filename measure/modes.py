# ==============================================================================
# modes.py  Mode-change settling and peaking time of each mode
# ==============================================================================
import sys

import numpy as np

from measure import main_guard, parser, run_folder, MeasureError
from measure import waveform, wrdata
from measure.startup import last_outside

BAND = 1e-3
PULSES = (5e-6, 25e-6, 45e-6)
INPUTS = ("ddf3", "tlong")
VECTORS = ("v(out)", "v(ddf3)", "v(tlong)")


def edges(time, pin, high):
    """Rising and falling crossings of half the high level."""
    above = pin > high / 2
    change = np.flatnonzero(above[1:] != above[:-1])
    rising = [float(time[k + 1]) for k in change if above[k + 1]]
    falling = [float(time[k + 1]) for k in change if not above[k + 1]]
    return rising, falling


def stepped_input(time, pins):
    """(name, rising, falling) of the one mode input that steps; the other must hold."""
    high = max(float(np.max(pin)) for pin in pins)
    if high <= 0:
        raise MeasureError("the mode input never rises")
    stepped = [(name, *edges(time, pin, high)) for name, pin in zip(INPUTS, pins)]
    stepped = [item for item in stepped if item[1] or item[2]]
    if not stepped:
        raise MeasureError("the mode input never rises: both inputs hold their level")
    if len(stepped) > 1:
        raise MeasureError("both mode inputs step, so no mode is the base of the other")
    return stepped[0]


def settling(time, value, step, settled_by):
    """Time from a mode step until the output stays within BAND of its level before settled_by."""
    window = (time > settled_by - waveform.BASELINE_WINDOW) & (time < settled_by)
    if not window.any() or step >= settled_by - waveform.BASELINE_WINDOW:
        raise MeasureError(f"no idle stretch between the step at {step * 1e6:.4g} us and {settled_by * 1e6:.4g} us")
    final = float(np.mean(value[window]))
    after = (time >= step) & (time < settled_by)
    return last_outside(time[after], value[after], final, BAND) - step


def measure(argv=None):
    options = waveform.add_pulse_options(parser("Mode-change settling and the peaking time of both modes."))
    arguments = options.parse_args(argv)
    folder = run_folder(arguments)
    drift = waveform.pulse_settings(arguments)[1]

    table = wrdata.read(folder / "modes.dat", vectors=len(VECTORS))
    time, output, *pins = [table.scale] + [table.vector(name) for name in VECTORS]
    name, rising, falling = stepped_input(time, pins)
    if len(rising) != 1 or len(falling) != 1 or not PULSES[0] < rising[0] < PULSES[1] < falling[0] < PULSES[2]:
        raise MeasureError(f"expected {name} to rise once between the first two pulses and fall once between "
                           f"the last two, found rises {rising} and falls {falling}")

    # each pulse's record stops before the next event
    stops = (rising[0], falling[0], time[-1])
    pulses = []
    for t0, stop in zip(PULSES, stops):
        inside = time <= stop
        pulses.append(waveform.analyse(time[inside], output[inside], t0, drift))
    base = 0.5 * (pulses[0].peaking_time + pulses[2].peaking_time)

    return [
        ("peaking_base_ns", base * 1e9),
        ("peaking_stepped_ns", pulses[1].peaking_time * 1e9),
        ("peaking_ratio", pulses[1].peaking_time / base),
        ("settle_rise_us", settling(time, output, rising[0], PULSES[1]) * 1e6),
        ("settle_fall_us", settling(time, output, falling[0], PULSES[2]) * 1e6),
    ]


if __name__ == "__main__":
    sys.exit(main_guard("measure.modes", measure))
