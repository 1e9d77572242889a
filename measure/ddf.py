# ==============================================================================
# ddf.py  DDF poles fitted to the AC run of the core
# ==============================================================================
# In the default mode the core's transimpedance from its input current to the
# Av2 output is
#   H(s) = -R1 / ((1 + s*b1 + s^2*b2) * (1 + s*tx))
# where tx lumps the amplifier delays. b1^2/(4*b2) is one for two coincident
# real poles, below one for a complex pair and above one for split poles.
#
# In ddf3 the loop also holds R3C3 and Av3, and the transimpedance to the
# channel output is
#   H(s) = -R1 / ((1 + s*b1 + s^2*b2 + s^3*b3) * (1 + s*tx))
# with tx again the amplifier delays, here chiefly the Av3 follower's.
# b1^2/(3*b2) and b2^2/(3*b1*b3) are both one for three coincident real poles
# and both above one for any split of three real poles. The time constant
# printed for the triple is their geometric mean, the cube root of b3.
import sys

import numpy as np
from scipy.optimize import least_squares

from measure import main_guard, parser, run_folder, MeasureError
from measure import wrdata

BAND = (1e3, 1e6)
POINTS_PER_DECADE = 10
MAX_RESIDUAL = 0.01

# A mode level between these fractions of vdd is neither low nor high
MODE_LOW = 0.2
MODE_HIGH = 0.8
MODE_VECTORS = ("v(ddf3)", "v(vdd)")

# Low-frequency gain from the Av2 output to the channel output in the default mode
FOLLOWER_GAIN = (0.95, 1.01)


def band(frequency):
    """Mask of the fit band, after checking that the sweep covers it."""
    low, high = BAND
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the sweep runs from {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, "
                           f"not over {low:g} Hz to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    if inside.sum() - 1 < POINTS_PER_DECADE * np.log10(high / low):
        raise MeasureError(f"{inside.sum()} points in the fit band, fewer than {POINTS_PER_DECADE} a decade")
    return inside


def checked_response(frequency, response):
    """The transimpedance over the fit band, finite and negative at its low end."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    inside = band(frequency)
    frequency, response = frequency[inside], response[inside]
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasureError("the response holds a zero or a non-finite point")
    if not response[0].real < 0:
        raise MeasureError(f"the low-frequency transimpedance is {response[0]:.4g}, not negative: "
                           "input current and output have the wrong sense")
    return frequency, response


def double_pole(frequency, gain, b1, b2, extra):
    s = 2j * np.pi * np.asarray(frequency)
    return -gain / ((1 + s * b1 + s * s * b2) * (1 + s * extra))


def fit(frequency, response):
    """(R1, b1, b2, tx, worst relative residual) of H over the fit band."""
    frequency, response = checked_response(frequency, response)

    # start from two coincident poles at the half-gain frequency
    dc = abs(response[0])
    below = np.flatnonzero(np.abs(response) < dc / 2)
    if below.size == 0:
        raise MeasureError("the response never falls to half its low-frequency value inside the fit band")
    tau = 1 / (2 * np.pi * frequency[below[0]])
    start = np.array([dc, 2 * tau, tau * tau, tau / 20])
    scale = np.abs(start)

    def residual(unit):
        error = double_pole(frequency, *(unit * scale)) / response - 1
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residual, np.ones(4), bounds=(0, np.inf))
    gain, b1, b2, extra = solution.x * scale
    if not solution.success or not (gain > 0 and b1 > 0 and b2 > 0 and extra >= 0):
        raise MeasureError(f"the fit found no double pole (R1 {gain:.4g}, b1 {b1:.4g}, b2 {b2:.4g}, tx {extra:.4g})")
    worst = float(np.max(np.abs(double_pole(frequency, gain, b1, b2, extra) / response - 1)))
    if worst > MAX_RESIDUAL:
        raise MeasureError(f"the double pole misses the response by {worst * 100:.2f}% in the fit band")
    return gain, b1, b2, extra, worst


def triple_pole(frequency, gain, b1, b2, b3, extra=0.0):
    s = 2j * np.pi * np.asarray(frequency)
    return -gain / ((1 + s * b1 + s * s * b2 + s ** 3 * b3) * (1 + s * extra))


def fit_third_order(frequency, response):
    """(R1, b1, b2, b3, tx, worst relative residual) of H over the fit band."""
    frequency, response = checked_response(frequency, response)

    # start from the linear fit of -1/H = (1 + s*b1 + s^2*b2 + s^3*b3)/R1,
    # each row weighted by |H| so that it counts as a relative error
    s = 2j * np.pi * frequency
    weight = np.abs(response)
    columns = np.stack([np.ones_like(s), s, s * s, s ** 3], axis=1) * weight[:, None]
    target = -weight / response
    matrix = np.concatenate([columns.real, columns.imag])
    scale = (2 * np.pi * frequency[-1]) ** -np.arange(4.0)
    linear, *_ = np.linalg.lstsq(matrix * scale, np.concatenate([target.real, target.imag]), rcond=None)
    linear = linear * scale
    if not linear[0] > 0:
        raise MeasureError("the linear fit finds no positive transimpedance")
    start = np.array([1 / linear[0], *(linear[1:] / linear[0])])
    if not np.all(start[1:] > 0):
        raise MeasureError(f"the linear fit finds no stable triple pole (b1 {start[1]:.4g}, "
                           f"b2 {start[2]:.4g}, b3 {start[3]:.4g})")

    # the delay starts at a twentieth of the mean pole
    start = np.append(start, np.cbrt(start[3]) / 20)

    def residual(unit):
        error = triple_pole(frequency, *(unit * start)) / response - 1
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residual, np.ones(5), bounds=(0, np.inf), xtol=1e-14, ftol=1e-14, gtol=1e-14)
    gain, b1, b2, b3, extra = solution.x * start
    if not solution.success or not (gain > 0 and b1 > 0 and b2 > 0 and b3 > 0 and b1 * b2 > b3):
        raise MeasureError(f"the fit found no stable triple pole (R1 {gain:.4g}, b1 {b1:.4g}, "
                           f"b2 {b2:.4g}, b3 {b3:.4g})")
    worst = float(np.max(np.abs(triple_pole(frequency, gain, b1, b2, b3, extra) / response - 1)))
    if worst > MAX_RESIDUAL:
        raise MeasureError(f"the triple pole misses the response by {worst * 100:.2f}% in the fit band")
    return gain, b1, b2, b3, extra, worst


def third_order_mode(path):
    """True when the operating point has ddf3 high, False when low."""
    level, vdd = wrdata.read_point(path, MODE_VECTORS)
    if not vdd > 0:
        raise MeasureError(f"{path}: vdd reads {vdd:.4g} V")
    if MODE_LOW * vdd < level < MODE_HIGH * vdd:
        raise MeasureError(f"{path}: ddf3 sits at {level:.4g} V on a {vdd:.4g} V supply, neither low nor high")
    return level > vdd / 2


def one_pole(frequency, ratio):
    """(time constant, low-frequency gain) of a single real pole from the ratio of two nodes.

    The output passes Av3, a follower whose gain sits a little under one.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    inside = band(frequency)
    frequency, ratio = frequency[inside], ratio[inside]
    if not (FOLLOWER_GAIN[0] <= ratio[0].real <= FOLLOWER_GAIN[1] and abs(ratio[0].imag) < 0.01 * ratio[0].real):
        raise MeasureError(f"the output stage passes {ratio[0]:.4g} at low frequency, "
                           f"not a gain of {FOLLOWER_GAIN[0]:g} to {FOLLOWER_GAIN[1]:g}")
    # 1/H = (1 + s*tau)/gain for one pole: the gain from the lowest point, tau
    # from the imaginary part, which the follower's own pole only adds to
    inverse = 1 / ratio
    gain = float(1 / inverse[0].real)
    slope = inverse.imag * gain / (2 * np.pi * frequency)
    tau = float(np.median(slope))
    if not tau > 0 or np.max(np.abs(slope / tau - 1)) > 0.05:
        raise MeasureError("the output stage is no single real pole in the fit band")
    return tau, gain


def measure(argv=None):
    options = parser("DDF gain, time constant and pole coincidence or spread of the core.")
    options.add_argument("--data", default="ddf.dat",
                         help="AC run: the Av2 output, v2 and the channel output (wr_vecnames, wr_singlescale)")
    options.add_argument("--mode", default="mode.dat",
                         help="operating point of v(ddf3) and v(vdd) (wr_vecnames, wr_singlescale)")
    arguments = options.parse_args(argv)
    folder = run_folder(arguments)

    third_order = third_order_mode(folder / arguments.mode)
    table = wrdata.read(folder / arguments.data, vectors=3, complex_values=True)
    output, delay, channel = table.vectors

    av2 = output[0] / delay[0]
    if not (av2.real > 1 and abs(av2.imag) < 0.01 * av2.real):
        raise MeasureError(f"the Av2 stage gives {av2:.4g} at {table.scale[0]:g} Hz, not a gain above one")

    # third order: the loop ends at the channel output
    if third_order:
        gain, b1, b2, b3, extra, worst = fit_third_order(table.scale, channel)
        return [
            ("av2", av2.real),
            ("r1_kohm", gain / 1e3),
            ("tau_ns", np.cbrt(b3) * 1e9),
            ("spread_low", b1 * b1 / (3 * b2)),
            ("spread_high", b2 * b2 / (3 * b1 * b3)),
            ("extra_pole_ns", extra * 1e9),
            ("fit_residual_pct", worst * 100),
        ]

    # second order
    gain, b1, b2, extra, worst = fit(table.scale, output)
    output_tau, output_gain = one_pole(table.scale, channel / output)
    return [
        ("av2", av2.real),
        ("r1_kohm", gain / 1e3),
        ("tau_ns", np.sqrt(b2) * 1e9),
        ("coincidence", b1 * b1 / (4 * b2)),
        ("extra_pole_ns", extra * 1e9),
        ("fit_residual_pct", worst * 100),
        ("output_tau_ns", output_tau * 1e9),
        ("output_gain", output_gain),
    ]


if __name__ == "__main__":
    sys.exit(main_guard("measure.ddf", measure))
