"""Third-order intercept from a two-tone transient, by a coherent FFT of the output."""

import argparse
import math
import sys

import numpy as np

from binbal import waveform

FLOOR_MARGIN_DB = 10.0


def dbm_available(emf, resistance):
    """Available power of a tone of EMF amplitude emf behind resistance, in dBm."""
    return 10 * math.log10(emf ** 2 / (8 * resistance) / 1e-3)


def spectrum(time, values, start, window, samples):
    """Single-sided amplitude spectrum of values over [start, start + window)."""
    _, uniform = waveform.uniform(time, values, start, start + window, samples)
    uniform = uniform - np.mean(uniform)
    return 2 * np.abs(np.fft.rfft(uniform)) / samples


def tone_bin(frequency, window):
    cycles = frequency * window
    if abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1):
        raise waveform.WaveformError(f"{frequency:g} Hz is not coherent with a {window:g} s window")
    return int(round(cycles))


def intercept(amplitudes, window, low, high, input_dbm):
    """Input intercept in dBm for each side, lower then upper, from tone and IM3 bins."""
    bins = {name: tone_bin(frequency, window) for name, frequency in
            (("low", low), ("high", high), ("im_low", 2 * low - high), ("im_high", 2 * high - low))}
    if bins["im_high"] >= amplitudes.size:
        raise waveform.WaveformError("upper IM3 lies above the sampled band")

    used = set(bins.values())
    span = range(bins["im_low"] - 8, bins["im_high"] + 9)
    floor = np.median([amplitudes[index] for index in span
                       if index not in used and 0 < index < amplitudes.size])
    for name in ("im_low", "im_high"):
        level = amplitudes[bins[name]]
        if level < floor * 10 ** (FLOOR_MARGIN_DB / 20):
            raise waveform.WaveformError(f"{name} product lies within {FLOOR_MARGIN_DB:g} dB "
                                         "of the numerical floor")

    def side(tone, product):
        return input_dbm + 10 * math.log10(amplitudes[bins[tone]] / amplitudes[bins[product]])

    return side("low", "im_low"), side("high", "im_high")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file with time and the output column")
    parser.add_argument("--output", default="vdiff")
    parser.add_argument("--low", type=float, required=True, help="lower tone, Hz")
    parser.add_argument("--high", type=float, required=True, help="upper tone, Hz")
    parser.add_argument("--emf", type=float, required=True, help="EMF amplitude of each tone, V")
    parser.add_argument("--resistance", type=float, default=50.0, help="source resistance, ohm")
    parser.add_argument("--start", type=float, required=True, help="start of the window, s")
    parser.add_argument("--window", type=float, required=True, help="window length, s")
    parser.add_argument("--samples", type=int, default=16384)
    args = parser.parse_args(argv)

    try:
        data = waveform.read(args.file, [args.output])
        amplitudes = spectrum(data["time"], data[args.output.lower()], args.start, args.window,
                              args.samples)
        input_dbm = dbm_available(args.emf, args.resistance)
        lower, upper = intercept(amplitudes, args.window, args.low, args.high, input_dbm)
        print(f"tone_dbm = {input_dbm:.3f}")
        print(f"iip3_low_dbm = {lower:.3f}")
        print(f"iip3_high_dbm = {upper:.3f}")
        print(f"iip3_dbm = {min(lower, upper):.3f}")
    except waveform.WaveformError as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
