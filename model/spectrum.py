# ==============================================================================
# spectrum.py  Cs-137 and Am-241 spectrum through the model channel
# ==============================================================================
"""Pulse-height spectrum of a Cs-137 and Am-241 source in CdZnTe, read out by
the model channel at each corner.

    deposit E (keV)      photopeak, Klein-Nishina continuum, backscatter
    electrons            N = E / w,  w = 4.64 eV
    output peak          V = G N q + G ENC q n,  n ~ N(0, 1)
    energy scale         E' = V w / (G q)
    resolution           FWHM = 2.355 sigma,  expected 2.355 ENC w

G is the model's peak over 40 fC (V/C) and ENC its equivalent noise charge at
the corner. Only the channel's electronic noise is drawn.
"""

import argparse
import dataclasses
import math
import pathlib
import sys
import warnings

import numpy as np
from scipy import optimize, special

from model import ELECTRON_CHARGE, FEMTO, ModelError
from model import noise, record, transfer

GENERATOR = "model/spectrum.py"

# ------------------------------------------------------------------------------
# Physics
# ------------------------------------------------------------------------------
PAIR_ENERGY = 4.64e-3           # keV per electron-hole pair in CdZnTe
ELECTRON_REST = 510.99895       # keV
FWHM_PER_SIGMA = 2 * math.sqrt(2 * math.log(2))

CS137_GAMMA = 661.657           # keV
AM241_GAMMA = 59.5409           # keV
AM241_LOW = 26.3446             # keV

# ------------------------------------------------------------------------------
# Source shares (assumed, not measured)
# ------------------------------------------------------------------------------
CS137_EVENTS = 0.60             # of all events, the rest from Am-241
CS137_PHOTOPEAK = 0.30          # of Cs-137 events
CS137_BACKSCATTER = 0.10        # of Cs-137 events, the rest single Compton
AM241_LOW_SHARE = 0.063         # of Am-241 events, 2.4 against 35.9 per 100 decays
BACKSCATTER_COSINE = -0.5       # photons scattered through 120 deg or more

# ------------------------------------------------------------------------------
# Histogram and fit
# ------------------------------------------------------------------------------
CHARGE = 40 * FEMTO
BIN = 0.05e-3                   # V
SEARCH = 0.10                   # of the line energy, either side
WINDOW = 3.0                    # fit half-window in estimated FWHM
SAMPLER_POINTS = 20001
EVENTS = 1_000_000
SEED = 1
PLOT_BIN = 0.2                  # keV
PLOT_TOP = 720.0                # keV


@dataclasses.dataclass(frozen=True)
class Component:
    name: str
    kind: str                   # line, compton or backscatter
    gamma: float                # keV
    share: float                # of all events


SOURCE = (
    Component("Am-241 26.3 keV line", "line", AM241_LOW, (1 - CS137_EVENTS) * AM241_LOW_SHARE),
    Component("Am-241 59.5 keV line", "line", AM241_GAMMA, (1 - CS137_EVENTS) * (1 - AM241_LOW_SHARE)),
    Component("Cs-137 backscatter", "backscatter", CS137_GAMMA, CS137_EVENTS * CS137_BACKSCATTER),
    Component("Cs-137 Compton continuum", "compton", CS137_GAMMA,
              CS137_EVENTS * (1 - CS137_PHOTOPEAK - CS137_BACKSCATTER)),
    Component("Cs-137 661.7 keV photopeak", "line", CS137_GAMMA, CS137_EVENTS * CS137_PHOTOPEAK),
)

LINES = (AM241_GAMMA, CS137_GAMMA)


# ------------------------------------------------------------------------------
# Deposited energy
# ------------------------------------------------------------------------------
def compton_edge(gamma):
    """Largest energy that one Compton scatter leaves, 2k E / (1 + 2k)."""
    k = gamma / ELECTRON_REST
    return gamma * 2 * k / (1 + 2 * k)


def klein_nishina_recoil(recoil, gamma):
    """Klein-Nishina dsigma/dT of the recoil electron, up to a constant.

    dsigma/dT ~ 2 + s^2 / (k^2 (1 - s)^2) + s / (1 - s) (s - 2/k),  s = T/E
    """
    k = gamma / ELECTRON_REST
    s = np.asarray(recoil, float) / gamma
    return 2 + s ** 2 / (k ** 2 * (1 - s) ** 2) + s / (1 - s) * (s - 2 / k)


def scattered_photon(gamma, cosine):
    """Photon energy after scattering, E / (1 + k (1 - cos theta))."""
    return gamma / (1 + gamma / ELECTRON_REST * (1 - np.asarray(cosine, float)))


def klein_nishina_angle(gamma, cosine):
    """Klein-Nishina dsigma/dOmega, up to a constant: P^2 (P + 1/P - sin^2 theta)."""
    ratio = scattered_photon(gamma, cosine) / gamma
    return ratio ** 2 * (ratio + 1 / ratio - (1 - np.asarray(cosine, float) ** 2))


def inverse_sample(grid, density, count, generator):
    """Draw count values of a density tabulated on a rising grid."""
    steps = 0.5 * (density[1:] + density[:-1]) * np.diff(grid)
    cumulative = np.concatenate(([0.0], np.cumsum(steps)))
    return np.interp(generator.random(count) * cumulative[-1], cumulative, grid)


def draw(component, count, generator):
    """Deposited energies (keV) of one source component."""
    if component.kind == "line":
        return np.full(count, component.gamma)
    if component.kind == "compton":
        recoil = np.linspace(0.0, compton_edge(component.gamma), SAMPLER_POINTS)
        return inverse_sample(recoil, klein_nishina_recoil(recoil, component.gamma), count, generator)
    if component.kind == "backscatter":
        cosine = np.linspace(-1.0, BACKSCATTER_COSINE, SAMPLER_POINTS)
        angles = inverse_sample(cosine, klein_nishina_angle(component.gamma, cosine), count, generator)
        return scattered_photon(component.gamma, angles)
    raise ModelError(f"source component {component.name!r} has an unknown kind {component.kind!r}")


def deposits(events, generator, source=SOURCE):
    """Deposited energy (keV) of each event, shares drawn multinomially."""
    if isinstance(events, bool) or not isinstance(events, (int, np.integer)) or events <= 0:
        raise ModelError(f"the event count must be a positive whole number, not {events!r}")
    shares = np.array([component.share for component in source])
    if not (np.all(shares >= 0) and math.isclose(shares.sum(), 1.0, rel_tol=1e-9)):
        raise ModelError("the source shares must be at least zero and add up to one")
    counts = generator.multinomial(events, shares)
    return np.concatenate([draw(component, count, generator) for component, count in zip(source, counts)])


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Channel:
    corner: str
    gain: float                 # V/C, model peak over 40 fC
    enc: float                  # e- rms
    full_scale: float           # C
    peaking_time: float         # s

    @property
    def volts_per_kev(self):
        return self.gain * ELECTRON_CHARGE / PAIR_ENERGY

    @property
    def noise(self):
        return self.gain * self.enc * ELECTRON_CHARGE

    @property
    def full_scale_output(self):
        return self.gain * self.full_scale

    @property
    def expected_fwhm(self):
        return FWHM_PER_SIGMA * self.enc * PAIR_ENERGY


def channel(parameters, corner):
    """Gain, ENC and full scale of the model at one corner."""
    pulse = transfer.figures(parameters, CHARGE)
    return Channel(corner, pulse.amplitude / CHARGE, noise.figures(parameters).enc,
                   parameters.full_scale, pulse.peaking_time)


def output_peaks(energies, readout, generator):
    """Output peak (V) of each deposit, with Gaussian noise of the corner's ENC."""
    charge = np.asarray(energies, float) / PAIR_ENERGY * ELECTRON_CHARGE
    return readout.gain * charge + readout.noise * generator.standard_normal(charge.size)


# ------------------------------------------------------------------------------
# Line fit
# ------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class LineFit:
    centre: float
    sigma: float
    area: float
    centre_error: float
    sigma_error: float

    @property
    def fwhm(self):
        return FWHM_PER_SIGMA * self.sigma


def binned_line(edges, area, centre, sigma, offset, slope):
    """Counts per bin of a Gaussian of this area on a linear background per unit width."""
    low, high = edges
    scale = math.sqrt(2) * sigma
    gaussian = 0.5 * area * (special.erf((high - centre) / scale) - special.erf((low - centre) / scale))
    return gaussian + (high - low) * (offset + slope * (0.5 * (low + high) - centre))


def fit_line(edges, counts, guess, search):
    """Gaussian plus a local linear background about the highest bin near guess."""
    edges = np.asarray(edges, float)
    counts = np.asarray(counts, float)
    middle = 0.5 * (edges[1:] + edges[:-1])
    near = np.nonzero(np.abs(middle - guess) <= search)[0]
    if len(near) < 5:
        raise ModelError(f"the line near {guess:.6g} has fewer than five bins within {search:.6g}")
    top = near[np.argmax(counts[near])]
    base = float(np.min(counts[near]))
    half = base + 0.5 * (counts[top] - base)
    if not counts[top] > base:
        raise ModelError(f"no line stands above its background near {guess:.6g}")

    # Half-height width of the raw histogram, to size the fit window
    left, right = top, top
    while left > near[0] and counts[left] > half:
        left -= 1
    while right < near[-1] and counts[right] > half:
        right += 1
    if counts[left] > half or counts[right] > half:
        raise ModelError(f"the line near {guess:.6g} is wider than its search window of {search:.6g}")
    width = float(edges[1] - edges[0])
    estimate = max(middle[right] - middle[left], width)

    inside = np.abs(middle - middle[top]) <= WINDOW * estimate
    if np.count_nonzero(inside) < 8:
        raise ModelError(f"the line near {guess:.6g} spans fewer than eight bins, so the histogram is too coarse")

    # Fit in bin units about the highest bin, so that every parameter is near one in scale
    origin = middle[top]
    bins = np.vstack(((edges[:-1][inside] - origin) / width, (edges[1:][inside] - origin) / width))
    start = [float(np.sum(counts[inside]) - base * np.count_nonzero(inside)), 0.0,
             estimate / width / FWHM_PER_SIGMA, base, 0.0]
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", optimize.OptimizeWarning)
            values, covariance = optimize.curve_fit(binned_line, bins, counts[inside], p0=start,
                                                    sigma=np.sqrt(np.maximum(counts[inside], 1.0)),
                                                    absolute_sigma=True, maxfev=20000)
    except (RuntimeError, ValueError, optimize.OptimizeWarning) as error:
        raise ModelError(f"the fit of the line near {guess:.6g} did not converge ({error})") from None
    errors = np.sqrt(np.diag(covariance))
    area, centre, sigma = values[0], origin + values[1] * width, abs(values[2]) * width
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(errors)) and area > 0 and sigma > 0):
        raise ModelError(f"the fit of the line near {guess:.6g} gave no finite positive line")
    if not edges[:-1][inside][0] < centre < edges[1:][inside][-1]:
        raise ModelError(f"the fitted centre {centre:.6g} lies outside its window about {guess:.6g}")
    return LineFit(float(centre), float(sigma), float(area), float(errors[1] * width), float(errors[2] * width))


def fit_lines(edges, counts, guesses, search=SEARCH):
    """One fit per guess, in the order given; search is a fraction of each guess."""
    return [fit_line(edges, counts, guess, search * abs(guess)) for guess in guesses]


# ------------------------------------------------------------------------------
# Spectrum of one corner
# ------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Spectrum:
    readout: Channel
    edges: np.ndarray           # V
    counts: np.ndarray
    overflow: int               # above full scale
    underflow: int              # below zero output
    plot_counts: np.ndarray     # on PLOT_BIN keV bins from zero
    fits: dict                  # line energy (keV) to LineFit in V

    @property
    def events(self):
        return int(self.counts.sum()) + self.overflow + self.underflow

    def resolution(self, line):
        """FWHM (keV) of a line, through the corner's model gain."""
        return self.fits[line].fwhm / self.readout.volts_per_kev

    def position(self, line):
        return self.fits[line].centre / self.readout.volts_per_kev


def spectrum(energies, readout, generator):
    peaks = output_peaks(energies, readout, generator)
    top = readout.full_scale_output
    edges = np.linspace(0.0, top, int(round(top / BIN)) + 1)
    counts, _ = np.histogram(peaks, edges)
    plot_edges = np.arange(0.0, PLOT_TOP + PLOT_BIN / 2, PLOT_BIN)
    plot_counts, _ = np.histogram(peaks / readout.volts_per_kev, plot_edges)
    fits = fit_lines(edges, counts, [line * readout.volts_per_kev for line in LINES])
    return Spectrum(readout, edges, counts, int(np.count_nonzero(peaks > top)), int(np.count_nonzero(peaks < 0)),
                    plot_counts, dict(zip(LINES, fits)))


def simulate(readouts, events, seed):
    """Spectra of every corner from one draw of deposits, noise drawn per corner."""
    energies = deposits(events, np.random.default_rng(seed))
    return [spectrum(energies, readout, np.random.default_rng([seed, index]))
            for index, readout in enumerate(readouts)]


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------
def draw_picture(spectra, path, source):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    merge = 5
    energy = np.arange(0.0, PLOT_TOP + PLOT_BIN / 2, PLOT_BIN)
    coarse = energy[::merge]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=record.DPI, layout="constrained")
    figure.get_layout_engine().set(rect=(0, 0.035, 1, 0.965))
    for item in spectra:
        counts = item.plot_counts[:len(coarse[:-1]) * merge].reshape(-1, merge).sum(axis=1)
        axes.stairs(np.maximum(counts, 0.5), coarse[:len(counts) + 1], color=record.CORNER_COLOURS[item.readout.corner],
                    linewidth=0.9, label=f"{item.readout.corner}, ENC {item.readout.enc:.0f} e-")
    axes.set_yscale("log")
    axes.set_ylim(0.7, None)
    axes.set_xlim(0, PLOT_TOP)
    axes.set_xlabel("energy through the corner's model gain (keV)")
    axes.set_ylabel(f"counts per {PLOT_BIN * merge:g} keV")
    axes.set_title(f"Cs-137 and Am-241 in CdZnTe, {spectra[0].events:,} events", fontsize=11)
    axes.grid(True, which="major", color="0.88")
    axes.legend(loc="lower left", fontsize=7.5)
    edge = compton_edge(CS137_GAMMA)
    axes.annotate(f"Compton edge\n{edge:.0f} keV", (edge, 20), (edge - 10, 20), fontsize=7, ha="right", va="center",
                  arrowprops={"arrowstyle": "-", "color": "0.4"})
    axes.text(scattered_photon(CS137_GAMMA, -1.0), 4e3, "backscatter", fontsize=7, ha="left")

    for line, place in zip(LINES, ([0.29, 0.09, 0.22, 0.40], [0.685, 0.30, 0.20, 0.42])):
        inset = axes.inset_axes(place)
        span = 3.5 * max(item.resolution(line) for item in spectra)
        window = np.nonzero(np.abs(0.5 * (energy[1:] + energy[:-1]) - line) <= span)[0]
        for item in spectra:
            inset.stairs(item.plot_counts[window], energy[window[0]:window[-1] + 2],
                         color=record.CORNER_COLOURS[item.readout.corner], linewidth=0.9)
        inset.set_title(f"{line:.1f} keV", fontsize=7, pad=2)
        inset.tick_params(labelsize=6, pad=1)
        inset.set_yticks([])
    return record.save_picture(figure, path, GENERATOR, source)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def source_table():
    rows = []
    for component in SOURCE:
        energy = {"line": f"{component.gamma:.2f}",
                  "compton": f"0 to {compton_edge(component.gamma):.1f}",
                  "backscatter": f"{scattered_photon(component.gamma, -1.0):.1f} to "
                                 f"{scattered_photon(component.gamma, BACKSCATTER_COSINE):.1f}"}[component.kind]
        rows.append((component.name, energy, f"{component.share * 100:.2f}"))
    return record.table(("Component", "Deposit (keV)", "Events (%)"), rows)


def write_record(spectra, path, run, picture):
    readouts = [item.readout for item in spectra]
    channel_rows = [(r.corner, f"{r.gain * FEMTO * 1e3:.4f}", f"{r.enc:.1f}", f"{r.peaking_time * 1e9:.1f}",
                     f"{r.full_scale_output * 1e3:.1f}", f"{r.volts_per_kev * 1e3:.5f}", f"{r.expected_fwhm:.3f}")
                    for r in readouts]
    fit_rows, worst = [], 0.0
    for line in LINES:
        for item in spectra:
            measured = item.resolution(line)
            error = item.fits[line].sigma_error / item.readout.volts_per_kev * FWHM_PER_SIGMA
            difference = (measured / item.readout.expected_fwhm - 1) * 100
            worst = max(worst, abs(difference))
            fit_rows.append((f"{line:.1f}", item.readout.corner, f"{item.position(line):.2f}",
                             f"{measured:.3f} +/- {error:.3f}", f"{item.readout.expected_fwhm:.3f}",
                             f"{difference:+.2f}"))
    overflow = ", ".join(f"{item.overflow} at {item.readout.corner}" for item in spectra)
    underflow = ", ".join(f"{item.underflow} at {item.readout.corner}" for item in spectra)
    full_scale_kev = readouts[0].full_scale / ELECTRON_CHARGE * PAIR_ENERGY
    paragraph = record.paragraph

    blocks = [
        f"..  Generated by {GENERATOR} (make spectrum); edit the generator, not this file.",
        record.title("Cs-137 and Am-241 spectrum through the model channel"),

        record.heading("1. Run"),
        paragraph(f"""The spectrum was made by ``make spectrum``, which first runs ``signoff sim
            signoff/ibas.toml model`` and then ``{run.command}``. The model parameters of each corner
            were read from {run.folder}/CORNER/parameters.json, which the model bench took from block
            simulations with {run.netlist}. Every figure below comes from the behavioural model at tt,
            ss_cold and ff_hot, not from a transient run of the transistors. One draw of
            {run.events:,} deposits (numpy Generator, seed {run.seed}) is shared by the three corners,
            and the electronic noise is drawn for each corner with a seed of its own. The spectrum
            is drawn in {picture.name}."""),

        record.heading("2. Source and detector"),
        paragraph(f"""The source is a Cs-137 and Am-241 pair in front of a CdZnTe pixel at
            {PAIR_ENERGY * 1e3:.2f} eV per electron-hole pair. The shares of the events listed below
            are assumptions chosen for the record, not measurements. The Cs-137 events are split
            {CS137_PHOTOPEAK * 100:.0f}% photopeak, {CS137_BACKSCATTER * 100:.0f}% backscatter and
            the rest single Compton scatters, and the two Am-241 lines are split by their emission
            intensities."""),
        source_table(),
        paragraph(f"""The single-scatter continuum follows the Klein-Nishina recoil spectrum up to
            the Compton edge at {compton_edge(CS137_GAMMA):.1f} keV. A backscatter event deposits
            the whole energy of a photon scattered through
            {math.degrees(math.acos(BACKSCATTER_COSINE)):.0f} deg or more outside the detector,
            its angle drawn from the Klein-Nishina cross section. Multiple scatters, escape peaks,
            Fano statistics, charge trapping, leakage current and pile-up are left out, so the
            widths below are those of the channel's electronic noise alone."""),

        record.heading("3. Channel"),
        paragraph("""Each deposit becomes electrons and then charge, and its output peak is that
            charge times the model gain of the corner plus a Gaussian noise of the corner's model
            ENC. The gain is the model's peak at 40 fC over 40 fC. The channel is taken as linear,
            because the transistor INL stays below 0.03% of full scale (linearity bench of the
            sign-off run in README.md, Section 3, at three corners). The model figures of each
            corner are listed below."""),
        record.table(("Corner", "Gain (mV/fC)", "ENC (e- rms)", "Peaking (ns)", "Full scale (mV)",
                      "mV per keV", "2.355 ENC w (keV)"), channel_rows),
        paragraph(f"""The histogram has {BIN * 1e3:.2f} mV bins from 0 mV to the 80 fC full scale
            ({full_scale_kev:.0f} keV). Events above it are counted as overflow ({overflow}), and
            events whose noisy peak falls below 0 mV are counted apart ({underflow}). The peaking
            times at ss_cold and ff_hot miss their row of the specification (signoff/pending), and
            the ENC above is the one at those peaking times."""),

        record.heading("4. Resolution"),
        paragraph(f"""Each line was fitted with a Gaussian on a local linear background, both
            integrated over the bins, within {WINDOW:g} estimated FWHM of its highest bin. The fitted
            centre and FWHM were converted to keV with the corner's model gain. The table below gives
            them next to the expected 2.355 ENC w, with the standard error of the fit."""),
        record.table(("Line (keV)", "Corner", "Centre (keV)", "FWHM (keV)", "Expected (keV)",
                      "Difference (%)"), fit_rows),
        paragraph(f"Every fitted FWHM lies within {worst:.2f}% of the expected one."),

        record.heading("5. Limits and failures"),
        paragraph("""The record holds the electronic resolution of the model alone. The detector's
            own broadening must be added to it in quadrature before it is compared with a measured
            spectrum."""),
        paragraph("""The first run of this record failed at the 59.5 keV line, where a fit in volts
            left its covariance undetermined because the parameters differed in scale by some
            fifteen decades. The fit is now made in bin units about the highest bin, and an
            undetermined covariance stops the run with the line named."""),
    ]
    pathlib.Path(path).write_text("\n\n".join(blocks) + "\n")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Run:
    command: str
    folder: pathlib.Path
    netlist: str
    events: int
    seed: int


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value <= 0:
        raise argparse.ArgumentTypeError(f"the event count must be positive, not {value}")
    return value


def main(argv=None):
    options = argparse.ArgumentParser(description="Cs-137 and Am-241 spectrum through the model channel.")
    options.add_argument("--parameters", type=pathlib.Path, default=record.PARAMETERS,
                         help=f"model bench folder holding CORNER/parameters.json (default {record.PARAMETERS})")
    options.add_argument("--events", type=count, default=EVENTS, help=f"number of events (default {EVENTS})")
    options.add_argument("--seed", type=int, default=SEED, help=f"seed of the numpy Generator (default {SEED})")
    options.add_argument("--out", type=pathlib.Path, default=record.DOC, help=f"folder of the record (default {record.DOC})")
    arguments = options.parse_args(argv)
    command = (f"python3 -m model.spectrum --parameters {arguments.parameters} "
               f"--events {arguments.events} --seed {arguments.seed}")

    try:
        corners = [record.load_corner(arguments.parameters, corner) for corner in record.CORNERS]
        run = Run(command, arguments.parameters, record.shared_netlist(arguments.parameters, record.CORNERS),
                  arguments.events, arguments.seed)
        readouts = [channel(parameters, corner) for parameters, corner in zip(corners, record.CORNERS)]
        spectra = simulate(readouts, run.events, run.seed)
        picture = arguments.out / "spectrum.png"
        size = draw_picture(spectra, picture, f"make spectrum, seed {run.seed}, model at three corners, {run.netlist}")
        write_record(spectra, arguments.out / "spectrum.rst", run, picture)
    except ModelError as error:
        print(f"model.spectrum: {error}", file=sys.stderr)
        return 1

    for item in spectra:
        widths = ", ".join(f"{line:.1f} keV {item.resolution(line):.3f} keV FWHM" for line in LINES)
        print(f"{item.readout.corner}: {widths} (expected {item.readout.expected_fwhm:.3f} keV)")
    print(f"wrote {picture} ({size // 1024} kB) and {arguments.out / 'spectrum.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
