#!/usr/bin/env python3
"""Datasheet plots from the bench runs that `make plots` leaves in build/signoff."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from binbal import envelope, waveform  # noqa: E402

RUNS = "build/signoff/binbal.sim.{bench}/spec/{bench}/{corner}/{file}"
OUTPUT = "doc/img"


def run_file(bench, corner, name):
    return RUNS.format(bench=bench, corner=corner, file=name)


def rf_curves(corner):
    figure, axes = plt.subplots(3, 1, figsize=(5.5, 6.5), sharex=True)
    for axis, (bench, name, column, label, limit) in zip(axes, (
            ("ac", "ac.txt", "gain_db", "gain (dB)", 10),
            ("noise", "noise.txt", "nf", "NF (dB)", 5.5),
            ("sparam", "s11.txt", "s11db", "S11 (dB)", -7))):
        data = waveform.read(run_file(bench, corner, name), [column], scale="frequency")
        axis.plot(data["frequency"] / 1e9, data[column], color="tab:blue")
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[-1].set_xlabel("frequency (GHz)")
    axes[0].set_title(f"binbal, extracted core at {corner}, dashed: limit")
    figure.tight_layout()
    figure.savefig(os.path.join(OUTPUT, f"rf_{corner}.png"), dpi=80)


def wakeup(corner):
    data = waveform.read(run_file("tran", corner, "tran.txt"), ["vdiff", "pdv"])
    time = data["time"]
    ends, amplitudes = envelope.envelope(time, data["vdiff"], 2.4e9)
    figure, axes = plt.subplots(2, 1, figsize=(5.5, 4.5), sharex=True)
    axes[0].plot(time * 1e9, data["pdv"], color="tab:gray")
    axes[0].set_ylabel("PD (V)")
    final = envelope.final_amplitude(ends, amplitudes, 40e-9, 0.2)
    axes[1].plot(ends * 1e9, amplitudes * 1e3, color="tab:blue")
    for bound in (final / 10 ** (1 / 20), final * 10 ** (1 / 20)):
        axes[1].axhline(bound * 1e3, color="tab:red", linestyle="--", linewidth=1)
    axes[1].set_ylabel("Vdiff envelope (mV)")
    axes[1].set_xlabel("time (ns)")
    axes[0].set_title(f"binbal wake-up, 2.4 GHz at -40 dBm, extracted core at {corner}")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUTPUT, f"wakeup_{corner}.png"), dpi=80)


if __name__ == "__main__":
    os.makedirs(OUTPUT, exist_ok=True)
    rf_curves("tt")
    wakeup("ss_cold")
