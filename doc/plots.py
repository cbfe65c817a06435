#!/usr/bin/env python3
"""Datasheet curves from one sign-off run: python3 doc/plots.py build/signoff/ishwake"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.benches import PERIOD, decided_bits  # noqa: E402
from measure.modelrun import (band_bins, read_parameters, run_model, sndr_db,  # noqa: E402
                              spectrum)
from measure.stream import read_columns  # noqa: E402

CORNERS = {"tt": 1.2, "ss_m40": 1.08, "ss_125": 1.08, "ff_m40": 1.32, "ff_125": 1.32}
RELEASE = 0.5e-6
OUT = os.path.dirname(os.path.abspath(__file__))


def figure():
    fig, axes = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, name))
    plt.close(fig)


def wake_density(run):
    """Ones density in 64-clock windows against time after power-down is released."""
    fig, axes = figure()
    window, step = 64, 8
    for corner, vdd in CORNERS.items():
        stream = os.path.join(run, "spec", "wake", corner, "stream.txt")
        first = int(np.ceil(RELEASE / PERIOD))
        bits = decided_bits(stream, 0.0, first, 576, vdd / 2)
        starts = np.arange(0, bits.size - window, step)
        density = [bits[s:s + window].mean() for s in starts]
        axes.plot((starts + window / 2) * PERIOD * 1e6, density, label=corner, lw=1)
    axes.axhline(0.625, color="k", lw=0.8, ls="--", label="ideal 0.625")
    axes.axvline(2.0, color="grey", lw=0.8, ls=":")
    axes.set_xlabel("time after PD falls (us), window centre")
    axes.set_ylabel("ones density, 64 clocks")
    axes.set_ylim(0.45, 0.8)
    axes.legend(fontsize=8, ncol=3)
    save(fig, "wake_density.png")


def ota1_loop(run):
    """Extracted OTA1's differential loop gain in its integrator at every corner."""
    fig, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=80, sharex=True)
    for corner in CORNERS:
        data = read_columns(os.path.join(run, "spec", "ota1_loop", corner, "loop_dm.txt"), 3)
        loop = data[:, 1] + 1j * data[:, 2]
        gain_axes.semilogx(data[:, 0], 20 * np.log10(np.abs(loop)), label=corner, lw=1)
        phase_axes.semilogx(data[:, 0], np.degrees(np.unwrap(np.angle(loop))), lw=1)
    gain_axes.axhline(0, color="k", lw=0.8)
    phase_axes.axhline(-180, color="k", lw=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_xlim(1e3, 1e9)
    gain_axes.set_ylim(-40, 100)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, alpha=0.3)
    gain_axes.legend(fontsize=8, ncol=5)
    save(fig, "ota1_loop_gain.png")


def corner_parameters(run, corner):
    return read_parameters(os.path.join(run, "spec", "model", corner, "params.txt"))


def model_spectrum(run, work):
    """The model's output spectrum at ss_125, -6 dBFS, with that run's parameters."""
    tone_bin = 101
    bits, _ = run_model(corner_parameters(run, "ss_125"), os.path.join(work, "ss_125"),
                        sine_dbfs=-6.0, tone_bin=tone_bin, tag="plot")
    power = spectrum(2.0 * bits - 1.0)
    # a full-scale sine under the Hann window reads 0 dBFS at its peak bin
    reference = (bits.size / 4) ** 2
    frequency = np.arange(power.size) / (bits.size * PERIOD)
    fig, axes = figure()
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / reference + 1e-30), lw=0.6)
    axes.axvline(250e3, color="k", lw=0.8, ls="--")
    band = band_bins(bits.size)
    axes.set_title(f"ss_125, -6 dBFS at {tone_bin / (bits.size * PERIOD) / 1e3:.1f} kHz, "
                   f"SNDR {sndr_db(bits, tone_bin, band):.1f} dB in 250 kHz", fontsize=9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS per bin, Hann")
    axes.set_xlim(1e3, 16e6)
    axes.set_ylim(-160, 0)
    save(fig, "model_spectrum_ss125.png")


def sndr_against_level(run, work):
    """The model's SNDR against input level at the two slow corners."""
    tone_bin = 101
    levels = [-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1.5, -1]
    fig, axes = figure()
    for corner in ("ss_m40", "ss_125"):
        parameters = corner_parameters(run, corner)
        values = []
        for level in levels:
            bits, _ = run_model(parameters, os.path.join(work, corner), sine_dbfs=level,
                                tone_bin=tone_bin, tag=f"level{level}")
            values.append(sndr_db(bits, tone_bin, band_bins(bits.size)))
        axes.plot(levels, values, marker="o", ms=3, lw=1, label=corner)
    axes.axhline(68, color="k", lw=0.8, ls="--", label="68 dB at -6 dBFS")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 250 kHz (dB)")
    axes.legend(fontsize=8)
    save(fig, "sndr_against_level.png")


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run = argv[1]
    work = os.path.join("build", "plots")
    wake_density(run)
    ota1_loop(run)
    model_spectrum(run, work)
    sndr_against_level(run, work)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
