# ==============================================================================
# loads.py  Peaking time against the output load
# ==============================================================================
import sys

from measure import main_guard, parser, run_folder, MeasureError
from measure import waveform

REFERENCE = "2p"
LOADS = ("1p", "5p")


def measure(argv=None):
    options = waveform.add_pulse_options(parser("Peaking-time shift of the 40 fC pulse with the output load."))
    arguments = options.parse_args(argv)
    folder = run_folder(arguments)
    t0, drift = waveform.pulse_settings(arguments)

    peaking = {load: waveform.load(folder / f"pulse_{load}.dat", t0, drift).peaking_time
               for load in (REFERENCE, *LOADS)}
    figures = [("peaking_ns", peaking[REFERENCE] * 1e9)]
    for load in LOADS:
        figures.append((f"shift_{load}_pct", (peaking[load] / peaking[REFERENCE] - 1) * 100))
    return figures


if __name__ == "__main__":
    sys.exit(main_guard("measure.loads", measure))
