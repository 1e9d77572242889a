# ==============================================================================
# pulse.py  Gain, peaking time, tail and undershoot
# ==============================================================================
import sys

from measure import main_guard, parser, run_folder, MeasureError
from measure import waveform

TAIL_DELAY = 5e-6
# ten peaking times of the 1 us modes, as 5 us is of the 500 ns ones
LONG_TAIL_DELAY = 10e-6


def measure(argv=None):
    options = waveform.add_pulse_options(parser("Pulse figures of the channel at 40 fC and 80 fC."))
    arguments = options.parse_args(argv)
    folder = run_folder(arguments)
    t0, drift = waveform.pulse_settings(arguments)

    pulses = {}
    for charge in (40, 80):
        pulse = waveform.load(folder / f"pulse{charge}.dat", t0, drift)
        if pulse.time[-1] < t0 + LONG_TAIL_DELAY:
            raise MeasureError(f"pulse{charge}.dat ends at {pulse.time[-1] * 1e6:.4g} us, "
                               f"before t0 + {LONG_TAIL_DELAY * 1e6:g} us")
        pulses[charge] = pulse

    return [
        ("gain_mv_fc", pulses[40].amplitude * 1e3 / 40),
        ("peaking_ns", pulses[40].peaking_time * 1e9),
        ("tail_pct", waveform.tail(pulses[80], TAIL_DELAY) * 100),
        ("tail_10us_pct", waveform.tail(pulses[80], LONG_TAIL_DELAY) * 100),
        ("undershoot_pct", waveform.undershoot(pulses[80]) * 100),
    ]


if __name__ == "__main__":
    sys.exit(main_guard("measure.pulse", measure))
