# ==============================================================================
# startup.py  Bias start-up and channel ready time after power-up
# ==============================================================================
import dataclasses
import sys

import numpy as np

from measure import main_guard, parser, run_folder, MeasureError
from measure import wrdata

SUPPLY_FRACTION = 0.9
BIAS_BAND = 0.05
BIAS_STILL = 0.005            # bias current movement over the last tenth of the run
OUTPUT_BAND = 1e-3
OUTPUT_STILL = 0.2e-3         # output movement over the last tenth of the run
RUNS = ("slow", "fast", "vdd_first", "vddi_first")


@dataclasses.dataclass
class Startup:
    current: float
    settle_time: float
    ready_time: float
    offset: float


def last_outside(time, value, final, band):
    """Last instant at which value lies outside final +/- band, or the first sample."""
    outside = np.flatnonzero(np.abs(value - final) > band)
    return float(time[outside[-1] + 1]) if len(outside) else float(time[0])


def supply_up(time, supply, name):
    """First instant at which a supply reaches 90% of its final value."""
    high = supply[-1]
    reached = np.flatnonzero(supply >= SUPPLY_FRACTION * high)
    if high <= 0 or len(reached) == 0:
        raise MeasureError(f"{name} never reaches 90% of its final value")
    return float(time[reached[0]])


def analyse(time, vdd, vddi, current, output, reference):
    """Figures of one power-up, timed from the later of the two supplies."""
    time = np.asarray(time, float)
    if len(time) < 20:
        raise MeasureError("fewer than 20 samples in the run")
    last = time >= time[0] + 0.9 * (time[-1] - time[0])
    t90 = max(supply_up(time, vdd, "vdd"), supply_up(time, vddi, "vddi"))

    final_current = float(current[-1])
    if final_current <= 0:
        raise MeasureError(f"bias current ends at {final_current:.4g} A: the bias did not start")
    if np.ptp(current[last]) > BIAS_STILL * final_current:
        raise MeasureError("bias current still moves over the last tenth of the run")
    settle = last_outside(time, current, final_current, BIAS_BAND * final_current) - t90

    final_output = float(output[-1])
    if np.ptp(output[last]) > OUTPUT_STILL:
        raise MeasureError("channel output still moves over the last tenth of the run")
    ready = last_outside(time, output, final_output, OUTPUT_BAND) - t90

    # Av3 biases itself, so an output resting away from vref means it stayed off
    offset = abs(final_output - float(reference[-1]))
    return Startup(final_current, max(settle, 0.0), max(ready, 0.0), offset)


def measure(argv=None):
    options = parser("Bias current, start-up time and ready time after four power-ups.")
    arguments = options.parse_args(argv)
    folder = run_folder(arguments)

    results = []
    for run in RUNS:
        table = wrdata.read(folder / f"startup_{run}.dat", vectors=5)
        results.append(analyse(table.scale, *table.vectors))

    return [
        ("iref_ua", min(result.current for result in results) * 1e6),
        ("settle_us", max(result.settle_time for result in results) * 1e6),
        ("ready_us", max(result.ready_time for result in results) * 1e6),
        ("out_offset_mv", max(result.offset for result in results) * 1e3),
    ]


if __name__ == "__main__":
    sys.exit(main_guard("measure.startup", measure))
