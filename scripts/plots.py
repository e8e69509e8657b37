#!/usr/bin/env python3
"""lusca-power datasheet plots"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pattern  # noqa: E402
import post  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
OUT = os.path.join(ROOT, "doc", "plots")


def run_folder(bench, corner):
    folder = os.path.join(ROOT, "build", "signoff", f"lusca_power.sim.{bench}", "spec", bench, corner)
    if not os.path.isdir(folder):
        raise SystemExit(f"plots.py: no run in {folder}; run make plots")
    return folder


def transfer():
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        iin, vdet = post.read_table(os.path.join(run_folder("core_dc", corner), "core_dc.txt"), ["i-sweep", "vdet"])
        axis.plot(iin * 1e6, vdet * 1e3, label=corner)
    ideal = np.linspace(-8, 8, 81)
    axis.plot(ideal, 5 * ideal ** 2, "k:", label="5 mV/µA²")
    axis.set_xlabel("IIN (µA)")
    axis.set_ylabel("Vdet (mV)")
    axis.set_title("DC transfer, extracted core, TRIM = 0")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "transfer.png"))


def second_harmonic():
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        freqs, amplitudes = post.hd2_records(run_folder("hd2", corner))
        amplitudes = np.array(amplitudes)
        axis.semilogx(np.array(freqs) / 1e6, 20 * np.log10(amplitudes / amplitudes[0]), "o-", label=corner)
    axis.axhline(-3, color="k", linestyle=":")
    axis.set_xlabel("input frequency (MHz)")
    axis.set_ylabel("2f output (dB)")
    axis.set_title("2nd harmonic, 5 µA peak, extracted core")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "hd2.png"))


def function():
    t, vdet = post.read_table(os.path.join(run_folder("func", "tt"), "func.txt"), ["time", "vdet"])
    pts = pattern.read_pwl(pattern.PATTERN_FILE)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    top.plot([p[0] * 1e6 for p in pts], [p[1] * 1e6 for p in pts], linewidth=0.5)
    top.set_ylabel("IIN (µA)")
    top.set_title("Function pattern at tt, extracted core")
    bottom.plot(t * 1e6, vdet * 1e3, linewidth=0.8)

    # mark each window's mean
    for name, t0, t1 in pattern.WINDOWS:
        mean = post.window_mean(t, vdet, t0, t1)
        bottom.hlines(mean * 1e3, t0 * 1e6, t1 * 1e6, colors="r")
    bottom.set_xlabel("time (µs)")
    bottom.set_ylabel("Vdet (mV)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "function.png"))


def main():
    os.makedirs(OUT, exist_ok=True)
    for step in (transfer, second_harmonic, function):
        print(f"plots.py: {step.__name__}")
        step()
    print(f"plots.py: written to {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
