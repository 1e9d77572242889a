# ==============================================================================
# waveform.py  Baseline, peak and edges of a negative-going pulse
# ==============================================================================
import dataclasses

import numpy as np

from measure import MeasureError
from measure import wrdata

BASELINE_WINDOW = 0.5e-6
DRIFT_LIMIT = 0.5e-3          # 0.1% of the 480 mV full-scale peak
START_FRACTION = 0.01
RESOLVED = 2e-3               # largest misfit of a resolved peak to its parabola


@dataclasses.dataclass
class Pulse:
    time: np.ndarray
    value: np.ndarray
    t0: float
    baseline: float
    drift: float
    amplitude: float
    peak_time: float
    start_time: float

    @property
    def peaking_time(self):
        return self.peak_time - self.start_time


def add_pulse_options(options):
    """Charge arrival and settling options shared by every pulse measurement."""
    options.add_argument("--t0-us", type=float, default=2.0, help="charge arrival (us)")
    options.add_argument("--drift-mv", type=float, default=DRIFT_LIMIT * 1e3,
                         help="largest baseline movement before t0 (mV)")
    return options


def pulse_settings(arguments):
    """(t0, drift limit) in seconds and volts from the options of add_pulse_options."""
    return arguments.t0_us * 1e-6, arguments.drift_mv * 1e-3


def load(path, t0, drift_limit=DRIFT_LIMIT):
    """Read a one-vector wrdata file of v(out) and analyse its pulse."""
    table = wrdata.read(path, vectors=1)
    return analyse(table.scale, table.vectors[0], t0, drift_limit)


def interpolate(time, value, at):
    """Value at one instant, linear between samples; the instant must lie inside the record."""
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"the waveform runs from {time[0]:.4g} s to {time[-1]:.4g} s and does not reach {at:.4g} s")
    return float(np.interp(at, time, value))


def _window(time, value, start, stop):
    """Samples strictly inside (start, stop) with interpolated end points."""
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.concatenate(([interpolate(time, value, start)], value[inside], [interpolate(time, value, stop)]))
    return window_time, window_value


def leading_crossing(time, value, level, peak_index):
    """Time of the last downward crossing of level before the peak sample."""
    above = np.nonzero(value[:peak_index + 1] >= level)[0]
    if len(above) == 0 or above[-1] >= peak_index:
        raise MeasureError(f"no crossing of {level:.6g} V on the leading edge of the pulse")
    index = above[-1]
    t1, t2, v1, v2 = time[index], time[index + 1], value[index], value[index + 1]
    return float(t1 + (level - v1) * (t2 - t1) / (v2 - v1))


def parabola_vertex(time, value, index, depth):
    """(time, value) of the peak, refined by the parabola through the lowest sample and its neighbours.

    The benches step by at most 10 ns, 2% of a 500 ns peaking time, so the
    lowest sample alone may place the peak up to 5 ns off. The parabola is
    taken only where the peak is resolved: the samples two steps either side
    lie on it within RESOLVED of the pulse depth. A shaper's peak does (a
    part in 10^4 at 10 ns steps); a sharp corner does not, and is its own
    lowest sample.
    """
    lowest = float(time[index]), float(value[index])
    if index < 2 or index + 2 >= len(time):
        return lowest
    offsets = time[index - 2:index + 3] - time[index]
    curve = np.polyfit(offsets[1:4], value[index - 1:index + 2], 2)
    misfit = np.max(np.abs(np.polyval(curve, offsets[[0, 4]]) - value[[index - 2, index + 2]]))
    if not curve[0] > 0 or misfit > RESOLVED * depth:
        return lowest
    vertex = -curve[1] / (2 * curve[0])
    return float(time[index] + vertex), float(np.polyval(curve, vertex))


def analyse(time, value, t0, drift_limit=DRIFT_LIMIT):
    """Measure a negative-going pulse whose charge arrives at t0."""
    time, value = np.asarray(time, float), np.asarray(value, float)

    # baseline
    if time[0] > t0 - BASELINE_WINDOW:
        raise MeasureError(f"the waveform starts at {time[0]:.4g} s, after the baseline window before t0 = {t0:.4g} s")
    window_time, window_value = _window(time, value, t0 - BASELINE_WINDOW, t0)
    # mean about the first sample, so that a flat record gives exactly its own level
    level = window_value[0]
    baseline = float(level + np.trapezoid(window_value - level, window_time) / BASELINE_WINDOW)
    drift = float(np.ptp(window_value))
    if drift > drift_limit:
        raise MeasureError(f"the baseline moves by {drift * 1e3:.3f} mV in the {BASELINE_WINDOW * 1e6:g} us before t0, "
                           f"more than {drift_limit * 1e3:g} mV: the operating point has not settled")

    # pulse after t0
    after = time > t0
    pulse_time = np.concatenate(([t0], time[after]))
    pulse_value = np.concatenate(([interpolate(time, value, t0)], value[after]))
    if len(pulse_time) < 3:
        raise MeasureError("the waveform ends at t0")
    peak_index = int(np.argmin(pulse_value))
    peak_time, peak_value = parabola_vertex(pulse_time, pulse_value, peak_index,
                                            baseline - float(pulse_value[peak_index]))
    amplitude = baseline - peak_value
    rise = float(np.max(pulse_value)) - baseline
    if amplitude <= 0 or rise >= amplitude:
        raise MeasureError(f"the pulse goes up by {rise * 1e3:.4g} mV and down by {amplitude * 1e3:.4g} mV: "
                           "it is not negative-going (swapped sign?)")

    # the record must show the pulse returning
    trailing = pulse_value[peak_index:]
    if peak_index == len(pulse_value) - 1 or np.max(trailing) < baseline - 0.5 * amplitude:
        raise MeasureError("the waveform ends before the pulse falls back to half its peak")

    start_time = leading_crossing(pulse_time, pulse_value, baseline - START_FRACTION * amplitude, peak_index)
    return Pulse(time, value, t0, baseline, drift, amplitude, peak_time, start_time)


def tail(pulse, delay):
    """|v(t0 + delay) - baseline| as a fraction of the peak."""
    return abs(interpolate(pulse.time, pulse.value, pulse.t0 + delay) - pulse.baseline) / pulse.amplitude


def undershoot(pulse):
    """Largest excursion above the baseline after the peak, as a fraction of the peak; 0 if none."""
    later = pulse.value[pulse.time > pulse.peak_time]
    if len(later) == 0:
        raise MeasureError("no samples after the peak")
    return max(0.0, float(np.max(later)) - pulse.baseline) / pulse.amplitude
