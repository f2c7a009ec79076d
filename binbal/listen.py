"""Margin of the controller's ready against the settled output envelope of a tone.

The bench releases PD twice, with a PD pulse between, and then moves LOWGAIN once.
ready is judged on the second wake-up, and again after the change of setting."""

import argparse
import math
import sys

import numpy as np

from binbal import envelope, waveform

# ready and LOWGAIN leave the controller on the same clock edge with 200 ps edges, so ready
# is taken as having fallen with LOWGAIN when it is low this long after LOWGAIN's crossing.
FALL_GRACE = 0.5e-9


def crossings(time, level, threshold, rising):
    """Every time the level crosses threshold in the given direction, interpolated."""
    above = level > threshold
    edges = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (threshold - level[edges]) / (level[edges + 1] - level[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def releases(time, control):
    """The two falls of PD, with the one rise between them that ends the first request."""
    threshold = 0.5 * np.max(control)
    if threshold <= 0:
        raise waveform.WaveformError("PD never goes high")
    if control[0] <= threshold:
        raise waveform.WaveformError("PD is low from the start")
    falls = crossings(time, control, threshold, rising=False)
    rises = crossings(time, control, threshold, rising=True)
    if falls.size != 2 or rises.size != 1:
        raise waveform.WaveformError(f"PD falls {falls.size} times and rises {rises.size} times, "
                                     "where the bench asks for fall, rise, fall")
    if not falls[0] < rises[0] < falls[1]:
        raise waveform.WaveformError("PD does not fall, rise and fall again in that order")
    return falls[0], falls[1]


def gain_change(time, mode, after, threshold):
    """The one rise of LOWGAIN, which must come after the given time."""
    if mode[0] > threshold:
        raise waveform.WaveformError("LOWGAIN is high from the start")
    rises = crossings(time, mode, threshold, rising=True)
    falls = crossings(time, mode, threshold, rising=False)
    if rises.size != 1 or falls.size != 0:
        raise waveform.WaveformError(f"LOWGAIN rises {rises.size} times and falls {falls.size} "
                                     "times, where the bench asks for one rise")
    if rises[0] <= after:
        raise waveform.WaveformError("LOWGAIN moves before ready rises")
    return rises[0]


def ready_after_release(time, ready, release, threshold):
    """First rise of ready, which must come after the second release of PD."""
    if ready[0] > threshold:
        raise waveform.WaveformError("ready is high from the start")
    rises = crossings(time, ready, threshold, rising=True)
    if rises.size == 0:
        raise waveform.WaveformError("ready never rises")
    if rises[0] < release:
        raise waveform.WaveformError("ready rises before PD falls the second time")
    return rises[0]


def ready_after_change(time, ready, change, threshold):
    """Time from which ready counts as high again after LOWGAIN moved.

    A ready that has not fallen by FALL_GRACE after the change counts as high from the
    change itself, so the margin comes out negative."""
    if np.interp(change + FALL_GRACE, time, ready) > threshold:
        return change
    rises = crossings(time, ready, threshold, rising=True)
    rises = rises[rises > change + FALL_GRACE]
    if rises.size == 0:
        raise waveform.WaveformError("ready never rises after LOWGAIN moves")
    return rises[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file with time and the named columns")
    parser.add_argument("--output", default="vdiff", help="column of the differential output")
    parser.add_argument("--control", default="pdv", help="column of PD at the pin")
    parser.add_argument("--mode", default="lowgainv", help="column of LOWGAIN at the pin")
    parser.add_argument("--ready", default="readyv", help="column of ready")
    parser.add_argument("--frequency", type=float, required=True, help="tone, Hz")
    parser.add_argument("--emf", type=float, required=True, help="source EMF amplitude, V")
    parser.add_argument("--settled", type=float, default=30e-9,
                        help="span before the gain change and at the end taken as settled, s")
    parser.add_argument("--tolerance-db", type=float, default=1.0,
                        help="band around a settled value that ends the settling")
    parser.add_argument("--settled-db", type=float, default=0.2,
                        help="largest spread allowed over a settled span")
    args = parser.parse_args(argv)

    try:
        data = waveform.read(args.file, [args.output, args.control, args.mode, args.ready])
        time = data["time"]
        control = data[args.control.lower()]
        ready = data[args.ready.lower()]

        first_release, release = releases(time, control)
        # ready and LOWGAIN are judged against the same swing as PD, all driven from the supply
        threshold = 0.5 * np.max(control)
        ready_time = ready_after_release(time, ready, release, threshold)
        change = gain_change(time, data[args.mode.lower()], ready_time, threshold)
        gain_ready_time = ready_after_change(time, ready, change, threshold)

        ends, amplitudes = envelope.envelope(time, data[args.output.lower()], args.frequency)
        before = ends <= change
        high = envelope.final_amplitude(ends[before], amplitudes[before], args.settled,
                                        args.settled_db)
        settled = release + envelope.wakeup_time(ends[before], amplitudes[before], high,
                                                 release, args.tolerance_db)
        low = envelope.final_amplitude(ends, amplitudes, args.settled, args.settled_db)
        gain_settled = change + envelope.wakeup_time(ends, amplitudes, low, change,
                                                     args.tolerance_db)
    except waveform.WaveformError as error:
        print(f"listen: {error}", file=sys.stderr)
        return 1

    print(f"first_release_ns = {first_release * 1e9:.3f}")
    print(f"release_ns = {release * 1e9:.3f}")
    print(f"ready_ns = {ready_time * 1e9:.3f}")
    print(f"settled_ns = {settled * 1e9:.3f}")
    print(f"ready_margin_ns = {(ready_time - settled) * 1e9:.3f}")
    print(f"listen_gain_db = {20 * math.log10(high / (args.emf / 2)):.4f}")
    print(f"gain_change_ns = {change * 1e9:.3f}")
    print(f"gain_ready_ns = {gain_ready_time * 1e9:.3f}")
    print(f"gain_settled_ns = {gain_settled * 1e9:.3f}")
    print(f"gain_ready_margin_ns = {(gain_ready_time - gain_settled) * 1e9:.3f}")
    print(f"listen_low_gain_db = {20 * math.log10(low / (args.emf / 2)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
