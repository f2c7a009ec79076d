"""Envelope of a tone at a differential output: gain after settling and wake-up time."""

import argparse
import math
import sys

import numpy as np

from binbal import waveform

SAMPLES_PER_PERIOD = 32


def envelope(time, values, frequency, start=None):
    """Amplitude of the tone in consecutive carrier periods, fitted with a DC ramp.

    Returns the end time of each period and the amplitude found in it. The ramp
    term keeps a settling DC level from leaking into the tone."""
    period = 1.0 / frequency
    start = time[0] if start is None else start
    count = int((time[-1] - start) / period)
    if count < 4:
        raise waveform.WaveformError("fewer than four carrier periods in the waveform")

    grid, samples = waveform.uniform(time, values, start, start + count * period,
                                     count * SAMPLES_PER_PERIOD)
    phase = 2 * math.pi * frequency * grid
    # Time within each period from the sample index, because (grid - start) % period can wrap
    # a period's first sample to the far end and spoil that period's DC ramp.
    local = np.tile(np.arange(SAMPLES_PER_PERIOD) * (period / SAMPLES_PER_PERIOD), count)
    design = np.stack([np.ones_like(grid), local, np.cos(phase), np.sin(phase)], axis=1)

    amplitudes = np.empty(count)
    for index in range(count):
        rows = slice(index * SAMPLES_PER_PERIOD, (index + 1) * SAMPLES_PER_PERIOD)
        coefficients, *_ = np.linalg.lstsq(design[rows], samples[rows], rcond=None)
        amplitudes[index] = math.hypot(coefficients[2], coefficients[3])
    ends = start + period * np.arange(1, count + 1)
    return ends, amplitudes


def falling_edge(time, level):
    """First time the control falls through half its high level."""
    threshold = 0.5 * np.max(level)
    if threshold <= 0:
        raise waveform.WaveformError("control waveform never goes high")
    fall = waveform.crossing(time, level, threshold, rising=False)
    if fall is None:
        raise waveform.WaveformError("control waveform has no falling edge")
    return fall


def final_amplitude(ends, amplitudes, span, tolerance_db):
    """Median amplitude over the last span seconds, which must move less than tolerance_db."""
    tail = amplitudes[ends >= ends[-1] - span]
    if tail.size < 4:
        raise waveform.WaveformError("settling span holds fewer than four periods")
    final = float(np.median(tail))
    if final <= 0:
        raise waveform.WaveformError("no tone at the output")
    spread = 20 * math.log10(np.max(tail) / max(np.min(tail), 1e-30))
    if spread > tolerance_db:
        raise waveform.WaveformError(f"envelope still moves {spread:.2f} dB over the last "
                                     f"{span * 1e9:g} ns")
    return final


def wakeup_time(ends, amplitudes, final, release, tolerance_db):
    """Time from release until the envelope stays within tolerance of its final value."""
    ratio = 10 ** (tolerance_db / 20)
    outside = (amplitudes > final * ratio) | (amplitudes < final / ratio)
    outside &= ends > release
    if not np.any(outside):
        return 0.0
    return float(ends[np.nonzero(outside)[0][-1]] - release)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file with time and the named columns")
    parser.add_argument("--output", default="vdiff", help="column of the differential output")
    parser.add_argument("--frequency", type=float, required=True, help="tone, Hz")
    parser.add_argument("--emf", type=float, required=True, help="source EMF amplitude, V")
    parser.add_argument("--control", help="column of PD; gives the wake-up time from its fall")
    parser.add_argument("--settled", type=float, default=40e-9,
                        help="span at the end taken as the final value, s")
    parser.add_argument("--tolerance-db", type=float, default=1.0,
                        help="band around the final value that ends the wake-up")
    parser.add_argument("--settled-db", type=float, default=0.2,
                        help="largest spread allowed over the settling span")
    parser.add_argument("--prefix", default="", help="put before each printed name")
    args = parser.parse_args(argv)

    try:
        columns = [args.output] + ([args.control] if args.control else [])
        data = waveform.read(args.file, columns)
        time = data["time"]
        ends, amplitudes = envelope(time, data[args.output.lower()], args.frequency)
        final = final_amplitude(ends, amplitudes, args.settled, args.settled_db)
        print(f"{args.prefix}gain_2g4_db = {20 * math.log10(final / (args.emf / 2)):.4f}")
        print(f"{args.prefix}amplitude_mv = {final * 1e3:.4f}")
        if args.control:
            release = falling_edge(time, data[args.control.lower()])
            wakeup = wakeup_time(ends, amplitudes, final, release, args.tolerance_db)
            print(f"{args.prefix}release_ns = {release * 1e9:.3f}")
            print(f"{args.prefix}wakeup_ns = {wakeup * 1e9:.3f}")
    except waveform.WaveformError as error:
        print(f"envelope: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
