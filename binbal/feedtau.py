"""Time constant of a gate feed, 1/(2 pi f) at the -3 dB point of the gate's impedance."""

import argparse
import math
import sys

import numpy as np

from binbal import waveform

# The reference is the impedance at the lowest frequency, so the sweep must start on the
# DC plateau. A decade below the corner a single pole is 0.04 dB down.
PLATEAU_DECADES = 1.0


def corner(frequency, impedance):
    """Frequency where |Z| first falls to 1/sqrt(2) of its value at the lowest frequency.

    Interpolated in log frequency and log magnitude between the two samples around it."""
    if np.any(impedance <= 0):
        raise waveform.WaveformError("impedance magnitude is not positive")
    threshold = impedance[0] / math.sqrt(2)
    below = np.nonzero(impedance <= threshold)[0]
    if below.size == 0:
        raise waveform.WaveformError(f"|Z| never falls 3 dB below {impedance[0]:g} ohm "
                                     f"up to {frequency[-1]:g} Hz")
    index = below[0]
    low, high = np.log(frequency[index - 1:index + 1])
    first, second = np.log(impedance[index - 1:index + 1])
    fraction = (math.log(threshold) - first) / (second - first)
    found = math.exp(low + fraction * (high - low))
    if found < frequency[0] * 10 ** PLATEAU_DECADES:
        raise waveform.WaveformError(f"the -3 dB point ({found:g} Hz) lies within a decade of "
                                     f"the lowest frequency ({frequency[0]:g} Hz), so the "
                                     "reference is not the DC level")
    return found


def time_constant(frequency, impedance):
    return 1 / (2 * math.pi * corner(frequency, impedance))


def feed(text):
    name, equals, path = text.partition("=")
    if not equals or not name or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not GATE=FILE")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("feeds", nargs="+", type=feed,
                        help="GATE=FILE, a wrdata file of frequency and z (ohm)")
    args = parser.parse_args(argv)

    values = {}
    try:
        for name, path in args.feeds:
            data = waveform.read(path, ["z"], scale="frequency")
            try:
                values[name] = time_constant(data["frequency"], data["z"])
            except waveform.WaveformError as error:
                raise waveform.WaveformError(f"{path}: {error}") from None
    except waveform.WaveformError as error:
        print(f"feedtau: {error}", file=sys.stderr)
        return 1

    for name, tau in values.items():
        print(f"tau_{name}_ns = {tau * 1e9:.3f}")
    print(f"feed_tau_max_ns = {max(values.values()) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
