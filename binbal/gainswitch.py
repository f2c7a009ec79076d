"""Settling of the output envelope after each change of the gain setting."""

import argparse
import math
import sys

import numpy as np

from binbal import envelope, waveform

# a step smaller than the settling band cannot be timed against it
LEAST_STEP_DB = 2.0


def edges(time, level):
    """The rising and the falling edge of the control, each through half its high level."""
    high = float(np.max(level))
    if high <= 0:
        raise waveform.WaveformError("control waveform never goes high")
    threshold = 0.5 * high
    rise = waveform.crossing(time, level, threshold, rising=True)
    fall = waveform.crossing(time, level, threshold, rising=False)
    if rise is None or fall is None:
        raise waveform.WaveformError("control waveform needs one rising and one falling edge")
    return rise, fall


def settled_level(ends, amplitudes, stop, span, tolerance_db):
    """Median envelope over the span that ends at stop, which must move less than tolerance_db."""
    window = (ends <= stop) & (ends > stop - span)
    return envelope.final_amplitude(ends[window], amplitudes[window], span * (1 - 1e-9),
                                    tolerance_db)


def settle_time(ends, amplitudes, final, edge, stop, tolerance_db):
    """Time from the edge until the envelope stays within tolerance of final, up to stop."""
    window = ends <= stop
    return envelope.wakeup_time(ends[window], amplitudes[window], final, edge, tolerance_db)


def measure(time, output, control, frequency, span, tolerance_db, settled_db):
    ends, amplitudes = envelope.envelope(time, output, frequency)
    rise, fall = edges(time, control)
    first, second = sorted((rise, fall))
    if first - time[0] < span:
        raise waveform.WaveformError(f"less than {span * 1e9:g} ns before the first edge")

    before = settled_level(ends, amplitudes, first, span, settled_db)
    between = settled_level(ends, amplitudes, second, span, settled_db)
    after = settled_level(ends, amplitudes, ends[-1], span, settled_db)
    for level in (before, after):
        step = abs(20 * math.log10(level / between))
        if step < LEAST_STEP_DB:
            raise waveform.WaveformError(f"the envelope moves only {step:.2f} dB at an edge")

    settle_first = settle_time(ends, amplitudes, between, first, second, tolerance_db)
    settle_second = settle_time(ends, amplitudes, after, second, ends[-1], tolerance_db)

    # LOWGAIN high is the low setting
    if rise < fall:
        high, low = before, between
        down, up = settle_first, settle_second
    else:
        high, low = between, after
        up, down = settle_first, settle_second
    return {"high": high, "low": low, "down": down, "up": up}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file with time and the named columns")
    parser.add_argument("--output", default="vdiff", help="column of the differential output")
    parser.add_argument("--control", required=True, help="column of LOWGAIN at its pin")
    parser.add_argument("--frequency", type=float, required=True, help="tone, Hz")
    parser.add_argument("--emf", type=float, required=True, help="source EMF amplitude, V")
    parser.add_argument("--settled", type=float, default=20e-9,
                        help="span before each edge and at the end taken as the settled value, s")
    parser.add_argument("--tolerance-db", type=float, default=1.0,
                        help="band around the new value that ends the settling")
    parser.add_argument("--settled-db", type=float, default=0.2,
                        help="largest spread allowed over a settled span")
    args = parser.parse_args(argv)

    try:
        data = waveform.read(args.file, [args.output, args.control])
        result = measure(data["time"], data[args.output.lower()], data[args.control.lower()],
                         args.frequency, args.settled, args.tolerance_db, args.settled_db)
    except waveform.WaveformError as error:
        print(f"gainswitch: {error}", file=sys.stderr)
        return 1

    half_emf = args.emf / 2
    print(f"gain_high_db = {20 * math.log10(result['high'] / half_emf):.4f}")
    print(f"gain_low_db = {20 * math.log10(result['low'] / half_emf):.4f}")
    print(f"settle_down_ns = {result['down'] * 1e9:.3f}")
    print(f"settle_up_ns = {result['up'] * 1e9:.3f}")
    print(f"settle_ns = {max(result['down'], result['up']) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
