# ==============================================================================
# transfer.py  DDF transfer and pulse response of the channel
# ==============================================================================
"""Equation (20) of De Geronimo and Li, "Shaper Design in CMOS for High
Dynamic Range" (Section IV), with the charge gain in front and the output
pole and the Av3 follower behind.

    Vo/Is = R1 / (1 + s R1C1/Av2 + s^2 R1C1 R2C2/Av2)
    Vout/Ii = Ac / (1 + s tau_ca) * Vo/Is / ((1 + s tau_out) (1 + s tau_buf))

tau_ca is the rise of the charge amplifier and coupling network. Section II
of the paper neglects it; here it is near 15% of the peaking time, and
leaving it out puts the peak 7% high.
"""

import dataclasses

import numpy as np
from scipy import signal

from measure import MeasureError
from measure import waveform
from model import ModelError

# Detector pulse of the benches: 20 ns of current with 1 ns edges
PULSE_WIDTH = 20e-9
PULSE_EDGE = 1e-9
STEP = 0.5e-9
SETTLE = 1e-6
RECORD = 12e-6
TAIL_DELAY = 5e-6


def ddf_denominator(parameters):
    """1 + s b1 + s^2 b2 of equation (20), highest power first."""
    b1 = parameters.r1c1 / parameters.av2
    b2 = parameters.r1c1 * parameters.r2c2 / parameters.av2
    return np.array([b2, b1, 1.0])


def ddf_poles(parameters):
    """Time constants of the two DDF poles (s); complex for a pair."""
    return -1 / np.roots(ddf_denominator(parameters))


def coincidence(parameters):
    """b1^2 / (4 b2), one for two coincident real poles."""
    b2, b1, _ = ddf_denominator(parameters)
    return b1 ** 2 / (4 * b2)


def shaper_denominator(parameters):
    """The DDF poles, the output pole and the follower, highest power first."""
    denominator = np.polymul(ddf_denominator(parameters), [parameters.output_tau, 1.0])
    if parameters.buffer_tau > 0:
        denominator = np.polymul(denominator, [parameters.buffer_tau, 1.0])
    return denominator


def shaper(parameters):
    """Shaper input current to output voltage (V/A), as an LTI system."""
    return signal.lti([parameters.r1], shaper_denominator(parameters))


def channel(parameters):
    """Detector current to output voltage (V/A), as an LTI system."""
    denominator = shaper_denominator(parameters)
    if parameters.charge_gain_tau > 0:
        denominator = np.polymul(denominator, [parameters.charge_gain_tau, 1.0])
    return signal.lti([parameters.charge_gain * parameters.r1], denominator)


def response(parameters, frequency):
    """Complex Vout/Ii at the given frequencies (Hz)."""
    _, value = signal.freqresp(channel(parameters), 2 * np.pi * np.asarray(frequency, float))
    return value


def detector_current(time, charge, t0):
    """Trapezoid of 20 ns whose area is the charge."""
    amplitude = charge / PULSE_WIDTH
    corners = np.array([t0, t0 + PULSE_EDGE, t0 + PULSE_WIDTH, t0 + PULSE_WIDTH + PULSE_EDGE])
    return np.interp(time, corners, [0.0, amplitude, amplitude, 0.0], left=0.0, right=0.0)


def pulse(parameters, charge, record=RECORD):
    """(time, output change) for one charge; negative-going, as the channel's."""
    time = np.arange(0.0, record, STEP)
    current = detector_current(time, charge, SETTLE)
    _, output, _ = signal.lsim(channel(parameters), current, time)
    return time, -output


@dataclasses.dataclass(frozen=True)
class PulseFigures:
    amplitude: float        # V
    peaking_time: float     # s, from 1% of peak
    tail: float             # fraction of peak, 5 us after the charge
    undershoot: float       # fraction of peak


def figures(parameters, charge):
    """Peak, peaking time, tail and undershoot, measured as on the transistors."""
    time, output = pulse(parameters, charge)
    try:
        shape = waveform.analyse(time, output, SETTLE)
        tail = waveform.tail(shape, TAIL_DELAY)
        undershoot = waveform.undershoot(shape)
    except MeasureError as error:
        raise ModelError(f"model pulse: {error}") from error
    return PulseFigures(shape.amplitude, shape.peaking_time, tail, undershoot)
