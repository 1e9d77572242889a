# ==============================================================================
# sweep.py  Dynamic range against shaper capacitance and peaking time
# ==============================================================================
"""Dynamic range of the second-order DDF shaper and of a classical
second-order shaper of the same capacitance, from De Geronimo and Li, "Shaper
Design in CMOS for High Dynamic Range", Sections II and IV.

    stage-1 swing (3)       V1max = Qmax Ac / C1
    first stage (2)         ENCs1^2 = ap ep 4kT C1 / Ac^2
    shaper (11)             ENCs^2 = ENCs1^2 (1 + chi C1/Cs)
    design nu (6)           nu = ENC^2 / ENCs1^2
    dynamic range (16)      DR = V1max / sqrt(nu ap ep 4kT (1/C1 + chi/Cs))
    fixed charge amplifier  DR = Qmax / sqrt(ENCca^2 + ENCs^2),  Ac = C1 V1max / Qmax
    peaking time            ENCca^2 = W tp0/tp + F + P tp/tp0

Here Cs = C2, and a budget C_T is split C1 = C2 = C_T/2. ap, ep and chi are
those of Table I (RU-2) and Table III (RU-2 DDF). W, F and P are the series
white, flicker and parallel terms of the model at its own peaking time tp0.
"""

import argparse
import dataclasses
import math
import pathlib
import sys

import numpy as np

from model import BOLTZMANN, ELECTRON_CHARGE, FEMTO, ModelError
from model import coefficients, noise, record, transfer

GENERATOR = "model/sweep.py"
CORNER = "tt"
CHARGE = 40 * FEMTO

SHAPERS = {"DDF": coefficients.DDF[2], "classical": coefficients.CLASSICAL[2]}
COLOURS = {"DDF": "tab:blue", "classical": "tab:orange"}

BUDGETS = np.geomspace(1e-12, 30e-12, 121)         # F
PEAKING_TIMES = np.geomspace(100e-9, 2e-6, 121)    # s


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------
def stage1_swing(full_scale, charge_gain, c1):
    """Equation (3): V1max = Qmax Ac / C1."""
    return full_scale * charge_gain / c1


def charge_gain(c1, swing, full_scale):
    """Equation (3): Ac = C1 V1max / Qmax."""
    return c1 * swing / full_scale


def enc_first_stage(shaper, c1, gain, kelvin):
    """Equation (2) with the coefficients of one table shaper (C^2)."""
    return noise.enc_first_stage(shaper.ap, shaper.epsilon_p, kelvin, c1, gain)


def enc_shaper(shaper, c1, cs, gain, kelvin):
    """Equation (11) with the coefficients of one table shaper (C^2)."""
    return noise.enc_later_stages(enc_first_stage(shaper, c1, gain, kelvin), shaper.chi, c1 / cs)


def dynamic_range_at_nu(shaper, swing, nu, c1, cs, kelvin):
    """Equation (16): DR = V1max / sqrt(nu ap ep 4kT (1/C1 + chi/Cs))."""
    return swing / np.sqrt(nu * shaper.ap * shaper.epsilon_p * 4 * BOLTZMANN * kelvin * (1 / c1 + shaper.chi / cs))


def dynamic_range_at_charge_amplifier(shaper, full_scale, charge_amplifier, swing, c1, cs, kelvin):
    """DR = Qmax / sqrt(ENCca^2 + ENCs^2), with Ac from equation (3)."""
    gain = charge_gain(c1, swing, full_scale)
    return full_scale / np.sqrt(charge_amplifier + enc_shaper(shaper, c1, cs, gain, kelvin))


# ------------------------------------------------------------------------------
# Design point
# ------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Design:
    full_scale: float           # Qmax, C
    charge_gain: float          # Ac
    c1: float                   # F
    c2: float                   # F
    kelvin: float
    swing: float                # V1max, V
    nu: float
    peaking_time: float         # s, model pulse
    series_white: float         # C^2 at the model's peaking time
    flicker: float              # C^2
    parallel: float             # C^2
    amplifiers: float           # C^2, shaper amplifiers of the model
    enc: float                  # e- rms, model
    dynamic_range: float        # model
    shape_ap: float             # of the channel's own shape
    shape_epsilon_p: float      # channel peaking time over R1C1

    @property
    def budget(self):
        return self.c1 + self.c2

    @property
    def charge_amplifier(self):
        return self.series_white + self.flicker + self.parallel

    @property
    def best_peaking_time(self):
        """Peaking time of the least ENCca, where series white and parallel terms are equal."""
        return self.peaking_time * math.sqrt(self.series_white / self.parallel)

    def charge_amplifier_at(self, peaking_time):
        """ENCca^2 (C^2) at another peaking time, each term by its own law."""
        ratio = np.asarray(peaking_time, float) / self.peaking_time
        return self.series_white / ratio + self.flicker + self.parallel * ratio


def design(parameters):
    """The design point of one corner, from the model."""
    shape = noise.shape_coefficients(transfer.channel(parameters))
    terms = noise.enc_charge_amplifier(parameters.charge_amplifier, shape, parameters.detector_capacitance)
    first, _ = noise.enc_shaper(parameters, shape)
    figures = noise.figures(parameters)
    pulse = transfer.figures(parameters, CHARGE)
    total = (figures.enc * ELECTRON_CHARGE) ** 2
    return Design(
        full_scale=parameters.full_scale,
        charge_gain=parameters.charge_gain,
        c1=parameters.c1,
        c2=parameters.c1 / parameters.c1_over_c2,
        kelvin=parameters.kelvin,
        swing=stage1_swing(parameters.full_scale, parameters.charge_gain, parameters.c1),
        nu=total / first,
        peaking_time=pulse.peaking_time,
        series_white=terms["series_white"],
        flicker=terms["flicker"],
        parallel=terms["parallel"],
        amplifiers=figures.terms["shaper_amplifiers"] * ELECTRON_CHARGE ** 2,
        enc=figures.enc,
        dynamic_range=figures.dynamic_range,
        shape_ap=shape.ap,
        shape_epsilon_p=shape.peaking_time / parameters.r1c1,
    )


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------
def capacitance_sweep(point, budgets):
    """{shaper: (DR at the design nu, DR at the design ENCca)} over C_T, C1 = C2 = C_T/2."""
    half = np.asarray(budgets, float) / 2
    return {name: (dynamic_range_at_nu(shaper, point.swing, point.nu, half, half, point.kelvin),
                   dynamic_range_at_charge_amplifier(shaper, point.full_scale, point.charge_amplifier,
                                                     point.swing, half, half, point.kelvin))
            for name, shaper in SHAPERS.items()}


def peaking_sweep(point, times):
    """{shaper: DR} over peaking time at the design capacitances and charge gain."""
    return {name: point.full_scale / np.sqrt(point.charge_amplifier_at(times)
                                             + enc_shaper(shaper, point.c1, point.c2, point.charge_gain, point.kelvin))
            for name, shaper in SHAPERS.items()}


def ratios(point):
    """DDF over classical at the design point, at equal nu and at equal ENCca."""
    at_design = capacitance_sweep(point, [point.budget])
    return tuple(float(at_design["DDF"][view][0] / at_design["classical"][view][0]) for view in (0, 1))


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------
def draw_picture(point, path, source):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib import ticker

    budgets = capacitance_sweep(point, BUDGETS)
    times = peaking_sweep(point, PEAKING_TIMES)
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.6), dpi=record.DPI, layout="constrained")
    figure.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))

    for name, (at_nu, at_amplifier) in budgets.items():
        left.plot(BUDGETS * 1e12, at_amplifier, color=COLOURS[name], linewidth=1.3, label=f"{name}, ENCca fixed")
        left.plot(BUDGETS * 1e12, at_nu, color=COLOURS[name], linewidth=1.1, linestyle="--",
                  label=f"{name}, nu = {point.nu:.0f}")
    left.axvline(point.budget * 1e12, color="0.5", linewidth=0.8, linestyle=":")
    left.plot(point.budget * 1e12, point.dynamic_range, "ko", markersize=4, label="model at tt")
    left.set_xscale("log")
    left.set_yscale("log")
    left.set_xlim(BUDGETS[0] * 1e12, BUDGETS[-1] * 1e12)
    left.set_xlabel("shaper capacitance C1 + C2 (pF)")
    left.set_ylabel("dynamic range Qmax / ENC")
    left.set_title("Against capacitance", fontsize=10)
    left.legend(loc="lower right", fontsize=7)

    for name, values in times.items():
        right.plot(PEAKING_TIMES * 1e9, values, color=COLOURS[name], linewidth=1.3, label=name)
    right.axvline(point.peaking_time * 1e9, color="0.5", linewidth=0.8, linestyle=":")
    right.plot(point.peaking_time * 1e9, point.dynamic_range, "ko", markersize=4, label="model at tt")
    right.set_xscale("log")
    right.set_xlim(PEAKING_TIMES[0] * 1e9, PEAKING_TIMES[-1] * 1e9)
    right.set_xlabel("peaking time (ns)")
    right.set_title(f"Against peaking time, C1 = C2 = {point.c1 * 1e12:.2f} pF", fontsize=10)
    right.legend(loc="lower center", fontsize=7)

    left.set_xticks([1, 2, 5, 10, 20, 30])
    left.set_yticks([300, 500, 1000, 2000, 3000])
    right.set_xticks([100, 200, 500, 1000, 2000])
    for axes in (left, right):
        axes.xaxis.set_major_formatter(ticker.ScalarFormatter())
        axes.yaxis.set_major_formatter(ticker.ScalarFormatter())
        axes.xaxis.set_minor_formatter(ticker.NullFormatter())
        axes.yaxis.set_minor_formatter(ticker.NullFormatter())
        axes.grid(True, which="major", color="0.85")
        axes.grid(True, which="minor", color="0.94")
    return record.save_picture(figure, path, GENERATOR, source)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def write_record(point, path, command, folder, netlist_note, picture):
    at_nu, at_amplifier = ratios(point)
    budgets = capacitance_sweep(point, [point.budget])
    best = peaking_sweep(point, [point.best_peaking_time])
    at_design = peaking_sweep(point, [point.peaking_time])
    electron = ELECTRON_CHARGE ** 2
    ddf, classical = SHAPERS["DDF"], SHAPERS["classical"]
    paragraph = record.paragraph

    design_rows = [
        ("C1, C2", f"{point.c1 * 1e12:.3f}, {point.c2 * 1e12:.3f}", "pF"),
        ("Charge gain Ac", f"{point.charge_gain:.3f}", ""),
        ("Stage-1 swing V1max = Qmax Ac / C1", f"{point.swing:.4f}", "V"),
        ("Peaking time", f"{point.peaking_time * 1e9:.1f}", "ns"),
        ("ENCca^2 series white, flicker, parallel",
         f"{point.series_white / electron:.0f}, {point.flicker / electron:.0f}, {point.parallel / electron:.0f}",
         "e-^2"),
        ("ENC of the model", f"{point.enc:.1f}", "e- rms"),
        ("nu = ENC^2 / ENCs1^2 (6)", f"{point.nu:.2f}", ""),
        ("Dynamic range of the model", f"{point.dynamic_range:.0f}", ""),
        ("ap, ep of the channel's own shape", f"{point.shape_ap:.3f}, {point.shape_epsilon_p:.3f}", ""),
    ]
    ratio_rows = [
        ("Equal nu, equation (16)", f"{budgets['DDF'][0][0]:.0f}", f"{budgets['classical'][0][0]:.0f}",
         f"{at_nu:.3f}", f"{coefficients.DDF_GAIN_SECOND_ORDER:.2f}"),
        ("Equal ENCca, equation (3)", f"{budgets['DDF'][1][0]:.0f}", f"{budgets['classical'][1][0]:.0f}",
         f"{at_amplifier:.3f}", f"{coefficients.DDF_GAIN_SECOND_ORDER:.2f}"),
    ]
    peak_rows = [(name, f"{point.best_peaking_time * 1e9:.0f}", f"{best[name][0]:.0f}", f"{at_design[name][0]:.0f}")
                 for name in SHAPERS]

    blocks = [
        f"..  Generated by {GENERATOR} (make dr-sweep); edit the generator, not this file.",
        record.title("Dynamic range against shaper capacitance and peaking time"),

        record.heading("1. Run"),
        paragraph(f"""The sweeps were made by ``make dr-sweep``, which first runs ``signoff sim
            signoff/ibas.toml model`` and then ``{command}``. The design point was read from
            {folder}/{CORNER}/parameters.json, which the model bench took from block simulations
            with {netlist_note}. The design figures come from the behavioural model at tt, and
            the curves from the equations of De Geronimo and Li, "Shaper Design in CMOS for High
            Dynamic Range" (Sections II and IV), with the coefficients of their Tables I and III.
            The curves are drawn in {picture.name}."""),

        record.heading("2. Design point"),
        paragraph("""The figures of the design point that the sweeps start from are listed
            below. ENCs1 is the first-stage term of equation (2) with the channel's own shape
            coefficients, as the model computes it."""),
        record.table(("Figure", "Value", "Unit"), design_rows),
        paragraph(f"""The channel's own ap times ep is {point.shape_ap * point.shape_epsilon_p:.3f},
            against {ddf.ap * ddf.epsilon_p:.3f} for the ideal RU-2 DDF of Table III, because the
            charge amplifier rise and the output pole add to the two DDF poles. The sweeps use the
            coefficients of the tables (DDF: ep {ddf.epsilon_p}, chi {ddf.chi}, ap {ddf.ap}, classical
            RU-2: ep {classical.epsilon_p:g}, chi {classical.chi:g}, ap {classical.ap}), so they compare
            the two ideal shapes at the capacitance and swing of this design."""),

        record.heading("3. Capacitance budget"),
        paragraph(f"""The budget C_T = C1 + C2 was swept from 1 pF to 30 pF with C1 = C2 = C_T/2,
            in two views. At equal nu the dynamic range follows equation (16) with the design's nu
            of equation (6), which grows as the square root of C_T. With the charge amplifier fixed,
            the ENCca of the model is held, the charge gain follows equation (3) for the design's
            stage-1 swing, and DR = Qmax / sqrt(ENCca^2 + ENCs^2), which tends to Qmax / ENCca
            ({point.full_scale / math.sqrt(point.charge_amplifier):.0f}) for a large budget. The
            ratio of the DDF to the classical shaper at the design budget of
            {point.budget * 1e12:.2f} pF is given below next to that of Section IV."""),
        record.table(("View", "DR, DDF", "DR, classical", "DDF / classical", "Section IV"), ratio_rows),
        paragraph(f"""At equal nu the ratio is that of the paper and does not depend on the budget.
            With the design's charge amplifier the DDF gains only {(at_amplifier - 1) * 100:.1f}%,
            because the shaper network is a small part of the noise at this budget. The nu of
            equation (6) counts the first stage alone, and equation (16) multiplies it by the whole
            shaper term, so the equal-nu curves lie below the model's own dynamic range
            ({budgets['DDF'][0][0]:.0f} for the DDF at the design budget against
            {point.dynamic_range:.0f})."""),

        record.heading("4. Peaking time"),
        paragraph(f"""The peaking time was swept from 100 ns to 2 us at the design capacitances and
            charge gain. The series white term scales as 1/tp, the flicker term is held and the
            parallel term scales as tp, each from its value at the model's peaking time of
            {point.peaking_time * 1e9:.1f} ns. The shaper network term of equation (11) does not
            change with the peaking time, so the best peaking time is that of the least ENCca,
            where the series white and parallel terms are equal. It is listed below with the
            dynamic range there and at the design point."""),
        record.table(("Shaper", "Best tp (ns)", "Best DR", "DR at design tp"), peak_rows),

        record.heading("5. Limits"),
        paragraph(f"""The sweeps hold the shape of the channel, so a change of peaking time stands
            for resistors scaled together. The shaper amplifier term of the model
            ({point.amplifiers / electron:.0f} e-^2 at tt) is left out of both views, and the
            shaper network term is that of the tables rather than of the channel's own shape, so
            the curves at the design's ENCca lie above the model's own dynamic range of
            {point.dynamic_range:.0f} at the design point."""),
    ]
    pathlib.Path(path).write_text("\n\n".join(blocks) + "\n")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    options = argparse.ArgumentParser(description="Dynamic range against shaper capacitance and peaking time.")
    options.add_argument("--parameters", type=pathlib.Path, default=record.PARAMETERS,
                         help=f"model bench folder holding {CORNER}/parameters.json (default {record.PARAMETERS})")
    options.add_argument("--out", type=pathlib.Path, default=record.DOC, help=f"folder of the record (default {record.DOC})")
    arguments = options.parse_args(argv)
    command = f"python3 -m model.sweep --parameters {arguments.parameters}"

    try:
        point = design(record.load_corner(arguments.parameters, CORNER))
        netlist_note = record.netlist(arguments.parameters, CORNER)
        picture = arguments.out / "dr_sweep.png"
        size = draw_picture(point, picture, f"make dr-sweep, model at {CORNER}, {netlist_note}")
        write_record(point, arguments.out / "dr_sweep.rst", command, arguments.parameters, netlist_note, picture)
        at_nu, at_amplifier = ratios(point)
    except ModelError as error:
        print(f"model.sweep: {error}", file=sys.stderr)
        return 1

    print(f"design nu {point.nu:.2f}, C_T {point.budget * 1e12:.2f} pF, V1max {point.swing:.4f} V")
    print(f"DDF / classical at the design point: {at_nu:.3f} at equal nu, {at_amplifier:.3f} at equal ENCca "
          f"(Section IV {coefficients.DDF_GAIN_SECOND_ORDER})")
    print(f"wrote {picture} ({size // 1024} kB) and {arguments.out / 'dr_sweep.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
