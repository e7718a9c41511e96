#!/usr/bin/env python3
"""Datasheet plots from a sign-off run.

Reads the raw files that `signoff run signoff/majorband.toml` leaves in
build/signoff/majorband/spec, or those of the folder given as the first
argument, and writes small PNGs to doc/img. The PNGs in the repository were
made by this script; each names its bench and netlist in its title.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from majorband import measure, post, raw  # noqa: E402

DEFAULT_RUN = Path("build/signoff/majorband/spec")
OUT = Path("doc/img")
CORNERS = ("tt", "ss_cold", "ff_hot")


def finish(figure, axis, name, title, xlabel, ylabel):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / name)
    print(f"wrote {OUT / name}", flush=True)


def calibration(run):
    plot = raw.last(run / "system" / "tt" / "system.raw")
    time = plot["time"].real * 1e9
    code = np.zeros_like(time)
    for weight, bit in zip((32, 16, 8, 4, 2, 1), post.SYSTEM_CODE_BITS):
        code += weight * (plot[bit].real > 0.9)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.plot(time, 1e3 * plot["vout"].real, linewidth=0.6)
    top.set_ylabel("v(bbp) - v(bbn) (mV)")
    top.set_title("Start-up trim at tt (system bench, extracted core)")
    bottom.step(time, code, where="post")
    bottom.plot(time, 63 * (plot["done"].real > 0.9), linestyle="--", label="done (high = 63)")
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(OUT / "calibration_tt.png")
    print("wrote doc/img/calibration_tt.png", flush=True)


def s11(run):
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for corner in CORNERS:
        plot = raw.last(run / "s11" / corner / "s11.raw")
        frequency = np.real(plot["frequency"])
        axis.plot(frequency / 1e9, 20 * np.log10(np.abs(measure.reflection(plot["vport"]))), label=corner)
    axis.axvspan(3.168, 4.752, alpha=0.1)
    axis.axhline(-6, color="k", linewidth=0.6)
    finish(figure, axis, "s11.png", "RF port match (s11 bench, extracted core)", "frequency (GHz)", "S11 (dB)")


def gain(run):
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for corner in CORNERS:
        values = []
        for band in post.BANDS_MHZ:
            plot = raw.last(run / "gain" / corner / f"gain_{band}.raw")
            values.append(post.tone_gain_db(plot["time"].real, plot["vout"].real, post.GAIN_RF_START))
        axis.plot(np.array(post.BANDS_MHZ) / 1e3, values, marker="o", label=corner)
    axis.axhline(5, color="k", linewidth=0.6)
    finish(figure, axis, "gain.png", "Conversion gain at -30 dBm (gain bench, extracted core)",
           "LO frequency (GHz), RF 132 MHz above", "conversion gain (dB)")


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT_RUN
    OUT.mkdir(parents=True, exist_ok=True)
    calibration(run)
    s11(run)
    gain(run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
