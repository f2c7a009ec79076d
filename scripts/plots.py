#!/usr/bin/env python3
"""Datasheet plots from the bench runs of a signoff run (build/signoff/binbal/spec by default)."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from binbal import envelope, listen, waveform  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
OUTPUT = "doc/img"


def run_file(runs, bench, corner, name):
    return os.path.join(runs, bench, corner, name)


def rf_curves(runs):
    figure, axes = plt.subplots(3, 1, figsize=(5.5, 7), sharex=True)
    for axis, (bench, name, column, label, limit) in zip(axes, (
            ("ac", "ac.txt", "gain_db", "gain (dB)", 10),
            ("noise", "noise.txt", "nf", "NF (dB)", 5.5),
            ("sparam", "s11.txt", "s11db", "S11 (dB)", -7))):
        for corner in CORNERS:
            data = waveform.read(run_file(runs, bench, corner, name), [column], scale="frequency")
            axis.plot(data["frequency"] / 1e9, data[column], color=COLOURS[corner], label=corner)
        axis.axhline(limit, color="black", linestyle="--", linewidth=1)
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[1].legend(fontsize="small", ncol=4, loc="upper center")
    axes[-1].set_xlabel("frequency (GHz)")
    axes[0].set_title("binbal, extracted core, dashed: limit")
    figure.tight_layout()
    figure.savefig(os.path.join(OUTPUT, "rf_corners.png"), dpi=72)


def wakeup(runs, corner):
    data = waveform.read(run_file(runs, "tran", corner, "tran.txt"), ["vdiff", "pdv"])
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


def listening(runs, corner):
    names = {"output": "vdiff", "control": "pdv", "mode": "lowgainv", "ready": "readyv"}
    data = waveform.read(run_file(runs, "listen", corner, "listen.txt"), list(names.values()))
    time = data["time"]
    found = listen.measure(data, names, 2.4e9, 30e-9, 1.0, 0.2)
    ends, amplitudes = found["ends"], found["amplitudes"]

    figure, axes = plt.subplots(2, 1, figsize=(6.5, 4.5), sharex=True)
    axes[0].plot(time * 1e9, data["pdv"], color="tab:gray", label="PD")
    axes[0].plot(time * 1e9, data["lowgainv"], color="tab:purple", label="LOWGAIN")
    axes[0].plot(time * 1e9, data["readyv"], color="tab:green", label="ready")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize="small", loc="center left")
    axes[1].plot(ends * 1e9, amplitudes * 1e3, color="tab:blue")
    for final, start, stop in ((found["high"], found["release"], found["change"]),
                               (found["low"], found["change"], time[-1])):
        for bound in (final / 10 ** (1 / 20), final * 10 ** (1 / 20)):
            axes[1].hlines(bound * 1e3, start * 1e9, stop * 1e9, color="tab:red", linestyle="--",
                           linewidth=1)
    axes[1].set_ylabel("Vdiff envelope (mV)")
    axes[1].set_xlabel("time (ns)")
    for axis in axes:
        for key, colour in (("settled", "tab:blue"), ("ready", "tab:green"),
                            ("gain_settled", "tab:blue"), ("gain_ready", "tab:green")):
            axis.axvline(found[key] * 1e9, color=colour, linestyle=":", linewidth=1)
        axis.grid(True, alpha=0.3)
    axes[0].set_title(f"binbal_ctrl with wake_cycles = 10, at {corner}\n"
                      f"settled {found['settled'] * 1e9:.1f} ns, ready {found['ready'] * 1e9:.1f} ns, "
                      f"gain settled {found['gain_settled'] * 1e9:.1f} ns, "
                      f"ready again {found['gain_ready'] * 1e9:.1f} ns", fontsize="medium")
    figure.tight_layout()
    figure.savefig(os.path.join(OUTPUT, f"listen_{corner}.png"), dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/binbal/spec",
                        help="spec folder of the run, holding BENCH/CORNER/")
    parser.add_argument("--wakeup-corner", default="ss_cold")
    parser.add_argument("--listen-corner", default="ss_cold")
    args = parser.parse_args(argv)

    os.makedirs(OUTPUT, exist_ok=True)
    try:
        rf_curves(args.runs)
        wakeup(args.runs, args.wakeup_corner)
        listening(args.runs, args.listen_corner)
    except waveform.WaveformError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
