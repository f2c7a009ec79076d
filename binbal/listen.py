"""Margin of the controller's ready against the settled output envelope of a tone.

The bench releases PD, asserts it again during the wake-up and releases it once more,
then moves LOWGAIN once. ready is judged on the second wake-up, and again after the
change of setting."""

import argparse
import math
import sys

import numpy as np

from binbal import envelope, waveform

# A level must stay in its new zone this long to count, so that a glitch of a picosecond at
# a bridge event, as an inverted dac_bridge gave on PD, is not taken for two edges.
MIN_DWELL = 20e-12

# ready and LOWGAIN leave the controller on the same clock edge with 200 ps edges, so ready
# is taken as having fallen with LOWGAIN when it is low this long after LOWGAIN's crossing.
FALL_GRACE = 0.5e-9


def crossings(time, level, swing, rising):
    """Times of every rising or falling edge of a logic level, interpolated at half swing.

    An edge counts once the level has passed from below 30% of the swing to above 70%, or
    back, and stayed there for MIN_DWELL. Its time is the last crossing of half swing in
    that passage, after which the level stays on the new side."""
    low, middle, high = 0.3 * swing, 0.5 * swing, 0.7 * swing
    zone = np.where(level > high, 1, np.where(level < low, -1, 0))
    settled = np.nonzero(zone)[0]
    if settled.size == 0:
        return np.empty(0)

    # runs of samples in one zone, as [first index, last index, zone]
    breaks = np.nonzero(np.diff(zone[settled]))[0]
    firsts = settled[np.concatenate(([0], breaks + 1))]
    lasts = settled[np.concatenate((breaks, [settled.size - 1]))]
    runs = []
    for first, last in zip(firsts, lasts):
        brief = time[last] - time[first] < MIN_DWELL and last != settled[-1]
        if brief:
            continue
        if runs and runs[-1][2] == zone[first]:
            runs[-1][1] = last
        else:
            runs.append([first, last, zone[first]])

    times = []
    for before, after in zip(runs[:-1], runs[1:]):
        if (after[2] > 0) != rising:
            continue
        start, stop = before[1], after[0]
        above = level[start:stop + 1] > middle
        index = start + np.nonzero((~above[:-1] & above[1:]) if rising
                                   else (above[:-1] & ~above[1:]))[0][-1]
        fraction = (middle - level[index]) / (level[index + 1] - level[index])
        times.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(times)


def releases(time, control):
    """The two falls of PD, with the one rise between them that ends the first request."""
    swing = np.max(control)
    if swing <= 0:
        raise waveform.WaveformError("PD never goes high")
    if control[0] <= 0.5 * swing:
        raise waveform.WaveformError("PD is low from the start")
    falls = crossings(time, control, swing, rising=False)
    rises = crossings(time, control, swing, rising=True)
    if falls.size != 2 or rises.size != 1:
        raise waveform.WaveformError(f"PD falls {falls.size} times and rises {rises.size} times, "
                                     "where the bench asks for fall, rise, fall")
    if not falls[0] < rises[0] < falls[1]:
        raise waveform.WaveformError("PD does not fall, rise and fall again in that order")
    return falls[0], falls[1]


def gain_change(time, mode, after, swing):
    """The one rise of LOWGAIN, which must come after the given time."""
    if mode[0] > 0.5 * swing:
        raise waveform.WaveformError("LOWGAIN is high from the start")
    rises = crossings(time, mode, swing, rising=True)
    falls = crossings(time, mode, swing, rising=False)
    if rises.size != 1 or falls.size != 0:
        raise waveform.WaveformError(f"LOWGAIN rises {rises.size} times and falls {falls.size} "
                                     "times, where the bench asks for one rise")
    if rises[0] <= after:
        raise waveform.WaveformError("LOWGAIN moves before ready rises")
    return rises[0]


def ready_after_release(time, ready, release, swing):
    """First rise of ready, which must come after the second release of PD."""
    if ready[0] > 0.5 * swing:
        raise waveform.WaveformError("ready is high from the start")
    rises = crossings(time, ready, swing, rising=True)
    if rises.size == 0:
        raise waveform.WaveformError("ready never rises")
    if rises[0] < release:
        raise waveform.WaveformError("ready rises before PD falls the second time")
    return rises[0]


def ready_after_change(time, ready, change, swing):
    """Time from which ready counts as high again after LOWGAIN moved.

    A ready that has not fallen by FALL_GRACE after the change counts as high from the
    change itself, so the margin comes out negative."""
    if np.interp(change + FALL_GRACE, time, ready) > 0.5 * swing:
        return change
    rises = crossings(time, ready, swing, rising=True)
    rises = rises[rises > change + FALL_GRACE]
    if rises.size == 0:
        raise waveform.WaveformError("ready never rises after LOWGAIN moves")
    return rises[0]


def measure(data, names, frequency, settled_span, tolerance_db, settled_db):
    """Edge times, settling times and settled amplitudes of one listen run.

    data holds time and the columns named in names (output, control, mode, ready)."""
    time = data["time"]
    control = data[names["control"]]
    ready = data[names["ready"]]

    first_release, release = releases(time, control)
    # ready and LOWGAIN are judged against the same swing as PD, all driven from the supply
    swing = np.max(control)
    ready_time = ready_after_release(time, ready, release, swing)
    change = gain_change(time, data[names["mode"]], ready_time, swing)
    gain_ready_time = ready_after_change(time, ready, change, swing)

    ends, amplitudes = envelope.envelope(time, data[names["output"]], frequency)
    before = ends <= change
    high = envelope.final_amplitude(ends[before], amplitudes[before], settled_span, settled_db)
    settled = release + envelope.wakeup_time(ends[before], amplitudes[before], high, release,
                                             tolerance_db)
    low = envelope.final_amplitude(ends, amplitudes, settled_span, settled_db)
    gain_settled = change + envelope.wakeup_time(ends, amplitudes, low, change, tolerance_db)
    return {"first_release": first_release, "release": release, "ready": ready_time,
            "settled": settled, "high": high, "change": change, "gain_ready": gain_ready_time,
            "gain_settled": gain_settled, "low": low, "ends": ends, "amplitudes": amplitudes}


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

    names = {key: getattr(args, key).lower() for key in ("output", "control", "mode", "ready")}
    try:
        data = waveform.read(args.file, list(names.values()))
        found = measure(data, names, args.frequency, args.settled, args.tolerance_db,
                        args.settled_db)
    except waveform.WaveformError as error:
        print(f"listen: {error}", file=sys.stderr)
        return 1

    print(f"first_release_ns = {found['first_release'] * 1e9:.3f}")
    print(f"release_ns = {found['release'] * 1e9:.3f}")
    print(f"ready_ns = {found['ready'] * 1e9:.3f}")
    print(f"settled_ns = {found['settled'] * 1e9:.3f}")
    print(f"ready_margin_ns = {(found['ready'] - found['settled']) * 1e9:.3f}")
    print(f"listen_gain_db = {20 * math.log10(found['high'] / (args.emf / 2)):.4f}")
    print(f"gain_change_ns = {found['change'] * 1e9:.3f}")
    print(f"gain_ready_ns = {found['gain_ready'] * 1e9:.3f}")
    print(f"gain_settled_ns = {found['gain_settled'] * 1e9:.3f}")
    print(f"gain_ready_margin_ns = {(found['gain_ready'] - found['gain_settled']) * 1e9:.3f}")
    print(f"listen_low_gain_db = {20 * math.log10(found['low'] / (args.emf / 2)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
