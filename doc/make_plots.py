#!/usr/bin/env python3
# ============================================================================
# make_plots.py  Datasheet curves from a sign-off run
# ============================================================================
"""Draw doc/vref_temperature.png, doc/startup.png and doc/psrr.png from the
run folders that `signoff run signoff/pufref.toml` leaves in
build/signoff/pufref/spec, or in the spec folder given as the argument.
Run from the project root after such a run."""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "pufref" / "spec"
CORNERS = ("tt", "ss_cold", "ff_hot")
TITLE_SIZE = 10
WINDOW_US  = 120


def columns(path):
    if not path.is_file():
        sys.exit(f"make_plots: {path} is missing; run signoff first")
    return np.loadtxt(path, ndmin=2).T


def vref_temperature():
    data = columns(RUNS / "tc" / "tt" / "tc.csv")
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(data[0], data[1] * 1e3, marker=".")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.set_title("VREF over temperature, tt, 3.3 V, leaves extracted", fontsize=TITLE_SIZE)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "vref_temperature.png", dpi=100)


def start_panel(axis, bench, title):
    """VREF of each corner against time, its peak marked and labelled."""
    for index, corner in enumerate(CORNERS):
        data = columns(RUNS / bench / corner / f"{bench}.csv")
        time_us, vref = data[0] * 1e6, data[1]
        shown = time_us <= WINDOW_US
        peak = int(np.argmax(np.where(shown, vref, -np.inf)))
        line, = axis.plot(time_us[shown], vref[shown], label=corner)
        axis.plot(time_us[peak], vref[peak], marker="v", color=line.get_color())
        axis.annotate(f"{corner} peak {vref[peak] * 1e3:.0f} mV", (WINDOW_US, 0.45 - 0.12 * index),
                      ha="right", fontsize=7, color=line.get_color())
    axis.set_xlim(0, WINDOW_US)
    axis.set_xlabel("Time (us)")
    axis.set_title(title, fontsize=TITLE_SIZE)
    axis.grid(True, alpha=0.3)


def startup():
    figure, (ramp, dead) = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    start_panel(ramp, "startup", "From a 10 us supply ramp")
    start_panel(dead, "dead", "From the zero-current state")
    ramp.set_ylabel("VREF (V)")
    ramp.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "startup.png", dpi=100)


def psrr():
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        data = columns(RUNS / "psrr" / corner / "psrr.csv")
        magnitude = np.hypot(data[1], data[2])
        axis.semilogx(data[0], -20 * np.log10(magnitude), label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("Supply rejection at vref, 10 pF, leaves extracted", fontsize=TITLE_SIZE)
    axis.legend()
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "psrr.png", dpi=100)


if __name__ == "__main__":
    vref_temperature()
    startup()
    psrr()
