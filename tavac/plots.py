import re
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

from tavac import deck, measure, model
from tavac.measure import CODES, LSB, STEPS_PER_LSB

NOISE_SWEEP_LSB = [0.02, 0.05, 0.08, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5]
SWEEP_DRAWS = 5


class PlotError(Exception):
    pass


def figures(log_path):
    """Every 'name = number' line of a log."""
    if not log_path.is_file():
        raise PlotError(f"{log_path} is missing")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log_path.read_text())}


class ModelCorner:
    """The model's inputs at one corner, read back from the folder of its command bench."""

    def __init__(self, folder):
        self.folder = folder
        self.name = folder.name
        self.printed = figures(folder / "command.log")
        header = (folder / "header.spice").read_text()
        netlist = (folder / "cells.spice").read_text()
        self.farads_per_um2, shrink_um, self.coefficient = model.kit_capacitor(header, self.name)
        array = model.read_array(netlist, self.farads_per_um2, shrink_um)
        weights_log = folder / "cdac_weights.log"
        if not weights_log.is_file():
            raise PlotError(f"{weights_log} is missing")
        log = weights_log.read_text()
        _, weights, _ = model.read_weights(log)
        termination, _ = model.read_termination(log)
        self.side = model.simulated_side(weights, model.weighed_gain(weights), array, termination)
        self.temperature = float(re.search(r"(?m)^\.temp\s+(\S+)", header)[1]) + 273.15
        offsets_mv = [model.offset_figure(path.read_text())
                      for path in sorted(folder.glob("comparator_offset_seed*.log"))]
        if len(offsets_mv) < 2:
            raise PlotError(f"{folder} holds {len(offsets_mv)} offset runs")
        offsets_mv = np.array(offsets_mv)
        self.offsets = model.offset_draws(offsets_mv.mean() * 1e-3, offsets_mv.std(ddof=1) * 1e-3, model.COLUMNS)

    def column(self, seed):
        return model.column(self.side, seed, self.coefficient, self.farads_per_um2)

    def sine_codes(self, seed, noise_lsb=None, repeats=True, refine=False):
        positive, negative, generator = self.column(seed)
        noise = self.printed["noise_lsb"] if noise_lsb is None else noise_lsb
        return model.convert(positive, negative, model.sine_input(), generator, noise, self.temperature, repeats,
                             self.offsets[seed - 1], refine) / STEPS_PER_LSB


def model_corners(run):
    folders = sorted(path for path in (run / "spec" / "model").glob("*") if (path / "command.log").is_file())
    if not folders:
        raise PlotError(f"{run} holds no model run")
    return [ModelCorner(folder) for folder in folders]


def spectrum(corner, path):
    """Output spectrum of the lowest of the model's draws at the corner."""
    found = [(model.sndr_db(corner.sine_codes(seed)), seed) for seed in range(1, model.DRAWS + 1)]
    sndr, seed = min(found)
    codes = corner.sine_codes(seed)
    window = np.ones(codes.size)
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    full_scale = (CODES / 2) ** 2 * (codes.size / 2) ** 2
    frequency = np.arange(power.size) / codes.size
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(frequency[1:], 10 * np.log10(power[1:] / full_scale), lw=0.6)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"model at {corner.name}, draw {seed} of {model.DRAWS}: SNDR {sndr:.2f} dB, "
                   f"-1 dBFS, {model.RECORD} samples", fontsize=9)
    axes.set_xlim(0, 0.5)
    axes.set_ylim(-140, 5)
    axes.grid(alpha=0.3)
    save(figure, path)
    return sndr, seed


def static_codes(positive, negative, points_per_lsb=64):
    """Noiseless 10-bit codes of a fine ramp over the full scale, and the ramp in LSB."""
    inputs = -CODES / 2 + (np.arange(CODES * points_per_lsb) + 0.5) / points_per_lsb
    data = model.convert(positive, negative, inputs * LSB)
    return inputs, data // STEPS_PER_LSB


def linearity(inputs, codes):
    """DNL and INL (LSB) of codes 1 to 1022 from the transition levels of a ramp, end points joined."""
    levels = np.array([inputs[np.argmax(codes >= code)] for code in range(1, CODES)])
    if np.any(np.diff(codes) < 0):
        raise PlotError("the ramp's codes do not rise")
    widths = np.diff(levels)
    step = (levels[-1] - levels[0]) / (levels.size - 1)
    dnl = widths / step - 1
    inl = (levels - levels[0]) / step - np.arange(levels.size)
    return dnl, inl


def inl_dnl(corner, path):
    """DNL and INL of the model's draw with the largest INL at the corner."""
    worst = None
    for seed in range(1, model.DRAWS + 1):
        positive, negative, _ = corner.column(seed)
        dnl, inl = linearity(*static_codes(positive, negative))
        if worst is None or np.max(np.abs(inl)) > np.max(np.abs(worst[2])):
            worst = (seed, dnl, inl)
    seed, dnl, inl = worst
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    top.plot(np.arange(1, dnl.size + 1), dnl, lw=0.6)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"model at {corner.name}, capacitor draw {seed} of {model.DRAWS} (largest INL), no noise", fontsize=9)
    bottom.plot(np.arange(1, inl.size + 1), inl, lw=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    save(figure, path)
    return seed, float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def sweep_rows(corner, noises=NOISE_SWEEP_LSB, draws=SWEEP_DRAWS):
    """Lowest SNDR of the first draws at each comparator noise: four repeats, a single decision, and the
    refinement mode."""
    rows = []
    for noise in noises:
        found = [min(model.sndr_db(corner.sine_codes(seed, noise, repeats, refine)) for seed in range(1, draws + 1))
                 for repeats, refine in ((True, False), (False, False), (True, True))]
        rows.append((noise, *found))
    return rows


def noise_sweep(corner, design, path):
    """Lowest SNDR of the first draws against comparator noise, in both modes and with a single decision."""
    rows = sweep_rows(corner)
    noise, averaged, single, refined = (np.array(column) for column in zip(*rows))
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(noise, averaged, "o-", label="four repeats (DATA)")
    axes.plot(noise, single, "s--", label="single LSB decision")
    axes.plot(noise, refined, "^-", label="refinement mode (REFINE high)")
    design_noise = design.printed["noise_lsb"]
    axes.axvline(design_noise, color="grey", lw=0.8)
    axes.text(design_noise, axes.get_ylim()[0] + 0.3, f" design, {design.name} {design_noise:.3f} LSB", fontsize=8)
    axes.axhline(58, color="red", lw=0.8)
    axes.set_xlabel("comparator input-referred noise (LSB rms, estimate from .noise)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"model at {corner.name}, lowest of {SWEEP_DRAWS} draws", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, path)
    return rows


def offset_histogram(run, path):
    """Offsets of the extracted comparator in signoff's mismatch samples at ss_cold."""
    logs = sorted((run / "spec" / "comparator_offset").glob("ss_cold_sample_*/run.log"))
    if len(logs) < 2:
        raise PlotError(f"{run} holds {len(logs)} comparator_offset samples at ss_cold")
    offsets = np.array([model.offset_figure(log.read_text()) for log in logs])
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.hist(offsets, bins=np.arange(-8, 8.5, 1.0), edgecolor="black")
    axes.set_xlabel("offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"extracted comparator at ss_cold, {offsets.size} fixed-seed mismatch samples\n"
                   f"mean {offsets.mean():.2f} mV, sigma {offsets.std(ddof=1):.2f} mV", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, path)
    return offsets


def wakeup(run, corner, path):
    """PD, bias, sampling and DONE after power-down, with the code of each conversion."""
    trace = measure.read_trace(run / "spec" / "wakeup" / corner / measure.TRACE)
    vdd = float(np.max(trace["pd"]))
    found = measure.conversions(trace, vdd)
    time = trace["time"] * 1e6
    figure, axes = plt.subplots(4, 1, figsize=(6.4, 5.2), sharex=True)
    for axis, name, label in zip(axes, ["pd", "xdut.nbias", "xdut.sample_top", "done"],
                                 ["PD (V)", "NBIAS (V)", "SAMPLE_TOP (V)", "DONE (V)"]):
        axis.plot(time, trace[name], lw=0.7)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(alpha=0.3)
    for moment, code, _ in found:
        axes[3].annotate(f"{code / STEPS_PER_LSB:.2f}", (moment * 1e6, vdd), fontsize=7, ha="left", va="top")
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(f"transistors (extracted comparator and cdac) at {corner}: PD release at 1.2 us, code in LSB at each DONE",
                      fontsize=9)
    save(figure, path)
    return found


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m tavac.plots RUN_FOLDER PLOT_FOLDER", file=sys.stderr)
        return 2
    run, out = Path(argv[1]), Path(argv[2])
    plt.switch_backend("Agg")
    try:
        corners = model_corners(run)
        worst = min(corners, key=lambda corner: corner.printed["sndr_db"])
        noisiest = max(corners, key=lambda corner: corner.printed["noise_lsb"])
        sndr, seed = spectrum(worst, out / "spectrum.png")
        print(f"spectrum: model at {worst.name}, draw {seed}, SNDR {sndr:.2f} dB")
        seed, dnl, inl = inl_dnl(worst, out / "inl_dnl.png")
        print(f"inl_dnl: model at {worst.name}, draw {seed}, DNL {dnl:.3f} LSB, INL {inl:.3f} LSB")
        for noise, averaged, single, refined in noise_sweep(worst, noisiest, out / "sndr_noise.png"):
            print(f"sndr_noise: {noise:.3f} LSB, four repeats {averaged:.2f} dB, single {single:.2f} dB, "
                  f"refinement {refined:.2f} dB")
        offsets = offset_histogram(run, out / "offset_histogram.png")
        print(f"offset_histogram: {offsets.size} samples, sigma {offsets.std(ddof=1):.3f} mV")
        found = wakeup(run, "tt", out / "wakeup.png")
        print(f"wakeup: {len(found)} conversions at tt")
    except (KeyError, ValueError, PlotError, model.ModelError, measure.MeasureError, deck.SimulationError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
