"""Margin of the controller's ready against the settled output envelope of a tone."""

import argparse
import math
import sys

import numpy as np

from binbal import envelope, waveform


def rising_edge(time, level, threshold):
    """First time the level rises through threshold, interpolated."""
    if level[0] > threshold:
        raise waveform.WaveformError("ready is high from the start")
    rise = waveform.crossing(time, level, threshold, rising=True)
    if rise is None:
        raise waveform.WaveformError("ready never rises")
    return rise


def settled_time(ends, amplitudes, final, release, tolerance_db):
    """Time at which the envelope stays within tolerance of its final value."""
    return release + envelope.wakeup_time(ends, amplitudes, final, release, tolerance_db)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file with time and the named columns")
    parser.add_argument("--output", default="vdiff", help="column of the differential output")
    parser.add_argument("--control", default="pdv", help="column of PD at the pin")
    parser.add_argument("--ready", default="readyv", help="column of ready")
    parser.add_argument("--frequency", type=float, required=True, help="tone, Hz")
    parser.add_argument("--emf", type=float, required=True, help="source EMF amplitude, V")
    parser.add_argument("--settled", type=float, default=40e-9,
                        help="span at the end taken as the final value, s")
    parser.add_argument("--tolerance-db", type=float, default=1.0,
                        help="band around the final value that ends the wake-up")
    parser.add_argument("--settled-db", type=float, default=0.2,
                        help="largest spread allowed over the settling span")
    args = parser.parse_args(argv)

    try:
        data = waveform.read(args.file, [args.output, args.control, args.ready])
        time = data["time"]
        control = data[args.control.lower()]
        ready = data[args.ready.lower()]

        release = envelope.falling_edge(time, control)
        # ready is judged against the same swing as PD, both being driven from the supply
        ready_time = rising_edge(time, ready, 0.5 * np.max(control))
        if ready_time < release:
            raise waveform.WaveformError("ready rises before PD falls")

        ends, amplitudes = envelope.envelope(time, data[args.output.lower()], args.frequency)
        final = envelope.final_amplitude(ends, amplitudes, args.settled, args.settled_db)
        settled = settled_time(ends, amplitudes, final, release, args.tolerance_db)
    except waveform.WaveformError as error:
        print(f"listen: {error}", file=sys.stderr)
        return 1

    print(f"release_ns = {release * 1e9:.3f}")
    print(f"ready_ns = {ready_time * 1e9:.3f}")
    print(f"settled_ns = {settled * 1e9:.3f}")
    print(f"ready_margin_ns = {(ready_time - settled) * 1e9:.3f}")
    print(f"listen_gain_db = {20 * math.log10(final / (args.emf / 2)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
