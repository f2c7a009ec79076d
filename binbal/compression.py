"""Input 1 dB compression point from a transient whose tone steps up in amplitude.

Each step holds one EMF amplitude, given by the envelope column. The fundamental is read
by a coherent single-bin DFT over the last window of the step, and the gain of the first
step is taken as the small-signal gain."""

import argparse
import math
import sys

import numpy as np

from binbal import waveform

COMPRESSION_DB = 1.0
FLAT_ENVELOPE = 1e-3


def dbm_available(emf, resistance):
    """Available power of a tone of EMF amplitude emf behind resistance, in dBm."""
    return 10 * math.log10(emf ** 2 / (8 * resistance) / 1e-3)


def fundamental(time, values, frequency, start, window, samples):
    """Amplitude of the tone at frequency over [start, start + window)."""
    cycles = frequency * window
    if abs(cycles - round(cycles)) > 1e-6 * cycles:
        raise waveform.WaveformError(f"{frequency:g} Hz is not coherent with a {window:g} s window")
    grid, uniform = waveform.uniform(time, values, start, start + window, samples)
    return 2 * abs(np.sum(uniform * np.exp(-2j * math.pi * frequency * grid))) / samples


def steps(time, output, envelope, frequency, step, window, samples):
    """(EMF, output amplitude) of every whole step in the waveform."""
    count = int(round(time[-1] / step, 6))
    if count < 2:
        raise waveform.WaveformError(f"fewer than two steps of {step:g} s")
    found = []
    for index in range(count):
        start = (index + 1) * step - window
        inside = (time >= start) & (time < start + window)
        emf = np.median(envelope[inside])
        if emf <= 0:
            raise waveform.WaveformError(f"step {index + 1} has no tone")
        if np.ptp(envelope[inside]) > FLAT_ENVELOPE * emf:
            raise waveform.WaveformError(f"envelope of step {index + 1} is not flat in its window")
        amplitude = fundamental(time, output, frequency, start, window, samples)
        if amplitude <= 0:
            raise waveform.WaveformError(f"step {index + 1} has no output")
        found.append((emf, amplitude))
    return found


def compression_point(inputs_dbm, gains_db):
    """Input level where the gain first falls 1 dB under that of the first step, interpolated."""
    if np.any(np.diff(inputs_dbm) <= 0):
        raise waveform.WaveformError("the input levels do not increase step by step")
    target = gains_db[0] - COMPRESSION_DB
    for index in range(1, len(gains_db)):
        if gains_db[index] <= target:
            fraction = (gains_db[index - 1] - target) / (gains_db[index - 1] - gains_db[index])
            return inputs_dbm[index - 1] + fraction * (inputs_dbm[index] - inputs_dbm[index - 1])
    raise waveform.WaveformError(f"the gain never falls {COMPRESSION_DB:g} dB within the sweep")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file with time, the output and the envelope")
    parser.add_argument("--output", default="vdiff")
    parser.add_argument("--envelope", default="emf", help="column of the EMF amplitude, V")
    parser.add_argument("--frequency", type=float, required=True, help="tone, Hz")
    parser.add_argument("--step", type=float, required=True, help="length of each step, s")
    parser.add_argument("--window", type=float, required=True, help="window at the end of each step, s")
    parser.add_argument("--resistance", type=float, default=50.0, help="source resistance, ohm")
    parser.add_argument("--samples", type=int, default=4096)
    args = parser.parse_args(argv)

    try:
        data = waveform.read(args.file, [args.output, args.envelope])
        found = steps(data["time"], data[args.output.lower()], data[args.envelope.lower()],
                      args.frequency, args.step, args.window, args.samples)
        inputs = np.array([dbm_available(emf, args.resistance) for emf, _ in found])
        gains = np.array([20 * math.log10(amplitude / (emf / 2)) for emf, amplitude in found])
        point = compression_point(inputs, gains)
    except waveform.WaveformError as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1

    for number, (level, gain) in enumerate(zip(inputs, gains), start=1):
        print(f"input_{number}_dbm = {level:.3f}")
        print(f"gain_{number}_db = {gain:.3f}")
    print(f"gain_small_db = {gains[0]:.3f}")
    print(f"p1db_in_dbm = {point:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
