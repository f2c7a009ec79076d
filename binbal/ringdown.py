"""Ring-down of a node after a current kick: how long until it stays within 1% of its peak."""

import argparse
import sys

import numpy as np

from binbal import waveform


def ringdown(time, values, kick, fraction=0.01, baseline_span=1e-9):
    """Settling time after the kick and the peak deviation from the level before it.

    The level is the mean over baseline_span before the kick. The settling time runs
    from the kick to the first sample after the last one that lies fraction of the
    peak or more away from that level."""
    if kick - baseline_span < time[0] or kick >= time[-1]:
        raise waveform.WaveformError(f"kick at {kick:g} s leaves no baseline or no record "
                                     f"({time[0]:g} to {time[-1]:g} s)")
    before = (time >= kick - baseline_span) & (time < kick)
    if np.count_nonzero(before) < 2:
        raise waveform.WaveformError("fewer than two samples before the kick")
    level = float(np.mean(values[before]))

    after = time >= kick
    moments = time[after]
    deviation = values[after] - level
    peak_index = int(np.argmax(np.abs(deviation)))
    peak = float(deviation[peak_index])
    if abs(peak) <= 0:
        raise waveform.WaveformError("no response to the kick")

    outside = np.nonzero(np.abs(deviation) >= fraction * abs(peak))[0]
    last = outside[-1]
    if last >= moments.size - 1:
        raise waveform.WaveformError(f"still outside {fraction:.0%} of the peak at the end of "
                                     f"the record ({moments[-1]:g} s)")
    return float(moments[last + 1] - kick), peak


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file with time and the named column")
    parser.add_argument("--node", default="vx", help="column of the kicked node")
    parser.add_argument("--kick", type=float, required=True, help="start of the kick, s")
    parser.add_argument("--fraction", type=float, default=0.01,
                        help="share of the peak that ends the ringing")
    args = parser.parse_args(argv)

    try:
        data = waveform.read(args.file, [args.node])
        settle, peak = ringdown(data["time"], data[args.node.lower()], args.kick, args.fraction)
    except waveform.WaveformError as error:
        print(f"ringdown: {error}", file=sys.stderr)
        return 1
    print(f"ring_settle_ns = {settle * 1e9:.4f}")
    print(f"ring_peak_mv = {peak * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
