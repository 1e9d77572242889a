# ==============================================================================
# noise.py  ENC and dynamic range of the channel
# ==============================================================================
"""ENC equations of De Geronimo and Li, "Shaper Design in CMOS for High
Dynamic Range", Section II and IV.

    charge amplifier    ENCca^2 = aw Ct^2 ew^2 / tp + af Ct^2 Af + ap ip^2 tp
    shaper, eq. (2)     ENCs1^2 = ap ep 4kT C1 / Ac^2,   ep = tp / R1C1
    shaper, eq. (11)    ENCs^2  = ENCs1^2 (1 + chi C1/Cs)
    dynamic range (4)   DR = Qmax / ENC

The coefficients aw, ap and af belong to the shape of the pulse, so they are
integrated from the model's own transfer (for RU-2 and RU-3 they reproduce
Table I). chi is that of the second-order DDF in Table III. The shaper
amplifiers, Rfb, Rg, the vref filter and the output pole are no part of (11),
and enter as their simulated density at the shaper input, carried through the
shaper's own transfer.
"""

import dataclasses
import math

import numpy as np
from scipy import signal

from measure import MeasureError
from measure import waveform
from model import BOLTZMANN, ELECTRON_CHARGE, ModelError
from model import coefficients as tables
from model import transfer

DECADES = (0.0, 10.0)
POINTS_PER_DECADE = 400
IMPULSE_POINTS = 40001


@dataclasses.dataclass(frozen=True)
class ShapeCoefficients:
    aw: float
    ap: float
    af: float
    peaking_time: float     # s, 1% of peak to peak of the impulse response
    peak: float             # V/C, impulse response peak per unit charge


def shape_coefficients(system):
    """aw, ap, af and peaking time of an LTI current-to-voltage system.

    With T(f) the transfer and h its impulse response of peak hp:
        aw = tp * Int (2 pi f)^2 |T|^2 df / hp^2
        ap = Int |T|^2 df / (tp hp^2)
        af = Int (2 pi)^2 f |T|^2 df / hp^2
    """
    poles = system.poles
    if len(poles) == 0 or np.any(poles.real >= 0):
        raise ModelError("the shaper must have poles, all in the left half-plane")
    slowest = float(np.max(1 / np.abs(poles.real)))
    time = np.linspace(0.0, 40 * slowest, IMPULSE_POINTS)
    _, impulse = signal.impulse(system, T=time)
    index = int(np.argmax(impulse))
    peak = float(impulse[index])
    if not peak > 0 or index == 0 or index == len(time) - 1:
        raise ModelError("the impulse response has no positive peak inside its record")
    try:
        start = waveform.leading_crossing(time, -impulse, -waveform.START_FRACTION * peak, index)
    except MeasureError as error:
        raise ModelError(f"impulse response: {error}") from error
    peaking_time = float(time[index] - start)

    frequency = np.logspace(*DECADES, int(POINTS_PER_DECADE * (DECADES[1] - DECADES[0])) + 1)
    _, value = signal.freqresp(system, 2 * np.pi * frequency)
    power = np.abs(value) ** 2
    white = np.trapezoid((2 * np.pi * frequency) ** 2 * power, frequency)
    parallel = np.trapezoid(power, frequency)
    flicker = np.trapezoid((2 * np.pi) ** 2 * frequency * power, frequency)
    return ShapeCoefficients(
        aw=float(white * peaking_time / peak ** 2),
        ap=float(parallel / (peaking_time * peak ** 2)),
        af=float(flicker / peak ** 2),
        peaking_time=peaking_time,
        peak=peak,
    )


def enc_input_noise(noise, shape):
    """ENC^2 (C^2) of an input-referred density S = P + F f + W f^2."""
    return (shape.ap * noise.parallel * shape.peaking_time
            + shape.af * noise.flicker_slope / (2 * math.pi) ** 2
            + shape.aw * noise.white_slope / ((2 * math.pi) ** 2 * shape.peaking_time))


def enc_noise_table(table, parameters, shape):
    """ENC^2 (C^2) of a density at the shaper input, through the shaper alone."""
    frequency = np.asarray(table.frequency, float)
    _, value = signal.freqresp(transfer.shaper(parameters), 2 * np.pi * frequency)
    return float(np.trapezoid(np.asarray(table.density) * np.abs(value) ** 2, frequency)) / shape.peak ** 2


def enc_charge_amplifier(noise, shape, detector_capacitance):
    """{series white, flicker, parallel}: ENCca^2 terms (C^2)."""
    total = detector_capacitance + noise.input_capacitance
    return {
        "series_white": shape.aw * total ** 2 * noise.series_white / shape.peaking_time,
        "flicker": shape.af * total ** 2 * noise.flicker,
        "parallel": shape.ap * noise.parallel * shape.peaking_time,
    }


def enc_first_stage(ap, epsilon_p, kelvin, c1, charge_gain):
    """Equation (2): ENCs1^2 = ap ep 4kT C1 / Ac^2 (C^2)."""
    return ap * epsilon_p * 4 * BOLTZMANN * kelvin * c1 / charge_gain ** 2


def enc_later_stages(first, chi, c1_over_cs):
    """Equation (11): ENCs^2 = ENCs1^2 (1 + chi C1/Cs) (C^2)."""
    return first * (1 + chi * c1_over_cs)


def enc_shaper(parameters, shape, chi=tables.DDF[2].chi):
    """(ENCs1^2, ENCs^2) of equations (2) and (11) for the channel's own shape, in C^2."""
    epsilon_p = shape.peaking_time / parameters.r1c1
    first = enc_first_stage(shape.ap, epsilon_p, parameters.kelvin, parameters.c1, parameters.charge_gain)
    return first, enc_later_stages(first, chi, parameters.c1_over_c2)


@dataclasses.dataclass(frozen=True)
class NoiseFigures:
    enc: float                  # e- rms
    dynamic_range: float
    shaper_share: float         # fraction of the noise power
    terms: dict                 # ENC^2 of each term, e-^2


def figures(parameters):
    """ENC, dynamic range and shaper share at the parameters' detector."""
    shape = shape_coefficients(transfer.channel(parameters))
    terms = enc_charge_amplifier(parameters.charge_amplifier, shape, parameters.detector_capacitance)
    terms["shaper_network"] = enc_shaper(parameters, shape)[1]
    terms["shaper_amplifiers"] = enc_noise_table(parameters.amplifiers, parameters, shape)
    terms = {name: value / ELECTRON_CHARGE ** 2 for name, value in terms.items()}
    total = sum(terms.values())
    if not total > 0:
        raise ModelError("the ENC terms add up to zero")
    enc = math.sqrt(total)
    return NoiseFigures(
        enc=enc,
        dynamic_range=parameters.full_scale / (enc * ELECTRON_CHARGE),
        shaper_share=(terms["shaper_network"] + terms["shaper_amplifiers"]) / total,
        terms=terms,
    )
