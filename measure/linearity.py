# ==============================================================================
# linearity.py  Peak nonlinearity over eight charges
# ==============================================================================
import re
import sys

import numpy as np

from measure import main_guard, parser, run_folder, MeasureError
from measure import waveform

CHARGES_FC = (2, 5, 10, 20, 30, 40, 60, 80)


def inl(charges, peaks):
    """Largest residual from the least-squares line, as a fraction of the fitted full-scale peak."""
    charges, peaks = np.asarray(charges, float), np.asarray(peaks, float)
    if len(charges) != len(peaks) or len(charges) < 3:
        raise MeasureError(f"{len(charges)} charges and {len(peaks)} peaks: at least three pairs are needed")
    slope, offset = np.polyfit(charges, peaks, 1)
    full_scale = offset + slope * charges.max()
    if slope <= 0 or full_scale <= 0:
        raise MeasureError(f"the peak does not grow with the charge (slope {slope:.4g} V/fC)")
    residuals = peaks - (offset + slope * charges)
    worst = int(np.argmax(np.abs(residuals)))
    return float(abs(residuals[worst]) / full_scale), float(charges[worst])


def find_files(folder):
    """{charge in fC: path} of the lin_NN.dat files; exactly the eight charges."""
    found = {}
    for path in sorted(folder.glob("lin_*.dat")):
        match = re.fullmatch(r"lin_(\d+)\.dat", path.name)
        if not match:
            raise MeasureError(f"{path.name} is not named lin_NN.dat")
        charge = int(match[1])
        if charge in found:
            raise MeasureError(f"two files for {charge} fC: {found[charge].name} and {path.name}")
        found[charge] = path
    if sorted(found) != sorted(CHARGES_FC):
        raise MeasureError(f"charges found {sorted(found)}, expected {list(CHARGES_FC)}")
    return found


def measure(argv=None):
    options = waveform.add_pulse_options(parser("Peak nonlinearity of the channel from 2 fC to 80 fC."))
    arguments = options.parse_args(argv)
    folder = run_folder(arguments)
    t0, drift = waveform.pulse_settings(arguments)

    charges, peaks = [], []
    for charge, path in sorted(find_files(folder).items()):
        charges.append(charge)
        peaks.append(waveform.load(path, t0, drift).amplitude)

    fraction, _ = inl(charges, peaks)
    return [("inl_pct", fraction * 100)]


if __name__ == "__main__":
    sys.exit(main_guard("measure.linearity", measure))
