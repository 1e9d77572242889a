# ==============================================================================
# loopgain.py  Phase margin from a double-injection loop run
# ==============================================================================
# The deck opens one loop between its driving node and its load with a series
# voltage source Vinj (+ at the load) and a shunt current source Iinj into
# the driving node. The voltage run gives Tv = -v(drive)/v(load); the current
# run gives Ti = (1 + i(Vinj))/(-i(Vinj)). Middlebrook's combination is
# T = (Tv*Ti - 1)/(Tv + Ti + 2).
import sys

import numpy as np

from measure import main_guard, parser, run_folder, MeasureError
from measure import wrdata

LOOPS = ("csa", "s1", "av", "ref", "a3")


def loop_gain(voltage_drive, voltage_load, current):
    """Middlebrook's loop gain from the two injection runs."""
    if np.any(voltage_load == 0) or np.any(current == 0):
        raise MeasureError("a probe reads exactly zero, so the loop was not opened there")
    tv = -voltage_drive / voltage_load
    ti = (1 + current) / (-current)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Least margin over every downward unity crossing of |T|.

    The loop must be negative feedback with a gain above one at the first
    point, so that a loop of the wrong sign never reads as 180 degrees more.
    """
    if len(frequency) != len(gain) or len(gain) < 2:
        raise MeasureError("frequency and loop gain differ in length or hold one point")
    if not np.real(gain[0]) > 1:
        raise MeasureError(f"loop gain at {frequency[0]:.3g} Hz is {gain[0]:.3g}, "
                           "not negative feedback above unity")
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margins = []
    for k in np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0)):
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        margins.append(180 + phase[k] + share * (phase[k + 1] - phase[k]))
    if not margins:
        raise MeasureError("the loop gain never falls through unity inside the sweep")

    # A margin past 180 degrees means the phase climbed a whole turn from its
    # first point, which a second path around the opened node can cause.
    if not all(-180 < margin <= 180 for margin in margins):
        raise MeasureError(f"a margin of {max(margins, key=abs):.1f} degrees lies outside -180 to 180, "
                           "so the phase did not start from a plain negative-feedback loop")
    return min(margins)


def measure(argv=None):
    options = parser("Phase margin of one loop of the channel.")
    options.add_argument("--loop", required=True, choices=LOOPS, help="which loop")
    arguments = options.parse_args(argv)
    folder = run_folder(arguments)

    voltages = wrdata.read(folder / f"{arguments.loop}_v.dat", vectors=2, complex_values=True)
    currents = wrdata.read(folder / f"{arguments.loop}_i.dat", vectors=1, complex_values=True)
    if not np.array_equal(voltages.scale, currents.scale):
        raise MeasureError("the voltage and current runs have different frequencies")
    drive, load = voltages.vectors
    gain = loop_gain(drive, load, currents.vectors[0])
    return [("pm_deg", phase_margin(voltages.scale, gain))]


if __name__ == "__main__":
    sys.exit(main_guard("measure.loopgain", measure))
