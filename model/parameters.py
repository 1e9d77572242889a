# ==============================================================================
# parameters.py  Block parameters that the model takes from simulation
# ==============================================================================
import dataclasses
import json
import math
import pathlib

import numpy as np

from model import FEMTO, KELVIN, ModelError


def check_numbers(record, names, positive=False):
    """Each named field a finite number, above zero or at least zero."""
    for name in names:
        value = getattr(record, name)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and (value > 0 if positive else value >= 0)):
            bound = "a positive number" if positive else "a number of at least zero"
            raise ModelError(f"{type(record).__name__}.{name} must be {bound}, not {value!r}")


@dataclasses.dataclass(frozen=True)
class InputNoise:
    """Current noise density referred to the detector node (A^2/Hz).

    S(f) = parallel + flicker_slope * f + white_slope * f^2, the form that a
    parallel white source and a series white and 1/f source give through the
    input capacitance.
    """
    parallel: float
    flicker_slope: float
    white_slope: float

    def __post_init__(self):
        check_numbers(self, ("parallel", "flicker_slope", "white_slope"))

    def density(self, frequency):
        return self.parallel + self.flicker_slope * frequency + self.white_slope * frequency ** 2


@dataclasses.dataclass(frozen=True)
class NoiseTable:
    """Current noise density (A^2/Hz) at the shaper input, as simulated."""
    frequency: tuple
    density: tuple

    def __post_init__(self):
        frequency = np.asarray(self.frequency, float)
        density = np.asarray(self.density, float)
        if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 10:
            raise ModelError("a noise table needs at least ten frequencies, each with one density")
        if not (np.all(np.isfinite(density)) and np.all(density >= 0) and np.all(np.diff(frequency) > 0)
                and frequency[0] > 0):
            raise ModelError("a noise table needs rising positive frequencies and densities of at least zero")


@dataclasses.dataclass(frozen=True)
class ChargeAmplifierNoise:
    """Noise of the charge amplifier and coupling network at its input.

    Series sources see the total capacitance Ct = Cd + input_capacitance.
    """
    series_white: float         # V^2/Hz
    flicker: float              # V^2, density flicker / f
    parallel: float             # A^2/Hz
    input_capacitance: float    # F

    def __post_init__(self):
        check_numbers(self, ("series_white", "flicker", "parallel", "input_capacitance"))

    def referred(self, detector_capacitance):
        """InputNoise at one detector capacitance."""
        scale = (2 * math.pi * (detector_capacitance + self.input_capacitance)) ** 2
        return InputNoise(self.parallel, scale * self.flicker, scale * self.series_white)


@dataclasses.dataclass(frozen=True)
class Parameters:
    """One corner of the channel, each value from a block simulation."""
    charge_gain: float                  # Ac
    charge_gain_tau: float              # rise of the charge amplifier and coupling network, s
    r1: float                           # ohm
    c1: float                           # F
    r2c2: float                         # s
    av2: float
    output_tau: float                   # R3 * C3, s
    buffer_tau: float                   # Av3 follower taken as one pole, s
    c1_over_c2: float
    temperature: float                  # C
    charge_amplifier: ChargeAmplifierNoise
    amplifiers: NoiseTable              # shaper amplifiers, Rfb, Rg, vref filter, output pole
    detector_capacitance: float = 5e-12
    full_scale: float = 80 * FEMTO

    def __post_init__(self):
        check_numbers(self, ("charge_gain_tau", "buffer_tau"))
        check_numbers(self, ("charge_gain", "r1", "c1", "r2c2", "output_tau", "c1_over_c2", "detector_capacitance",
                             "full_scale"), positive=True)
        if not (isinstance(self.av2, (int, float)) and math.isfinite(self.av2)):
            raise ModelError(f"Parameters.av2 must be a number, not {self.av2!r}")
        # A negative Av2 turns the R1 feedback positive (Section IV)
        if self.av2 <= 0:
            raise ModelError(f"Av2 = {self.av2:.4g}: the DDF feedback through R1 needs a positive Av2")
        if not isinstance(self.charge_amplifier, ChargeAmplifierNoise):
            raise ModelError("parameter charge_amplifier must be a ChargeAmplifierNoise")
        if not isinstance(self.amplifiers, NoiseTable):
            raise ModelError("parameter amplifiers must be a NoiseTable")
        if not (isinstance(self.temperature, (int, float)) and self.temperature > -KELVIN):
            raise ModelError(f"temperature {self.temperature!r} C is below absolute zero")

    @property
    def r1c1(self):
        return self.r1 * self.c1

    @property
    def kelvin(self):
        return self.temperature + KELVIN


def _build(kind, values, where):
    if not isinstance(values, dict):
        raise ModelError(f"{where} must be a mapping of names to values")
    names = [field.name for field in dataclasses.fields(kind) if field.default is dataclasses.MISSING]
    missing = [name for name in names if values.get(name) is None]
    if missing:
        raise ModelError(f"missing parameter(s) in {where}: {', '.join(missing)}")
    unknown = sorted(set(values) - {field.name for field in dataclasses.fields(kind)})
    if unknown:
        raise ModelError(f"unknown parameter(s) in {where}: {', '.join(unknown)}")
    return kind(**values)


def from_mapping(values):
    """Parameters from a mapping as to_mapping writes it; a missing name is an error that names it."""
    if not isinstance(values, dict):
        raise ModelError("the parameters must be a mapping of names to values")
    nested = dict(values)
    if isinstance(nested.get("charge_amplifier"), dict):
        nested["charge_amplifier"] = _build(ChargeAmplifierNoise, nested["charge_amplifier"], "charge_amplifier")
    if isinstance(nested.get("amplifiers"), dict):
        table = dict(nested["amplifiers"])
        for key in ("frequency", "density"):
            if isinstance(table.get(key), list):
                table[key] = tuple(table[key])
        nested["amplifiers"] = _build(NoiseTable, table, "amplifiers")
    return _build(Parameters, nested, "the parameters")


def to_mapping(parameters):
    """Plain mapping of one parameter set, for JSON."""
    values = dataclasses.asdict(parameters)
    values["amplifiers"] = {key: list(value) for key, value in values["amplifiers"].items()}
    return values


def save(parameters, path):
    pathlib.Path(path).write_text(json.dumps(to_mapping(parameters), indent=1) + "\n")


def load(path):
    """Parameters from a JSON file that save wrote."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        values = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not JSON ({error})") from error
    return from_mapping(values)
