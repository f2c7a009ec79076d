"""Stability of RFIN against the differential output with the output common mode ended reactively."""

import argparse
import sys

import numpy as np

from binbal import waveform

PORTS = 3
COLUMNS = [f"s{row}{column}_{part}" for row in range(1, PORTS + 1)
           for column in range(1, PORTS + 1) for part in ("re", "im")]

# port 1 as it is, ports 2 and 3 into their differential and common modes
HALF = 1 / np.sqrt(2)
MIXED = np.array([[1, 0, 0], [0, HALF, -HALF], [0, HALF, HALF]])


def read(path):
    """Frequencies and the single-ended three-port S matrices (one 3 x 3 per frequency)."""
    data = waveform.read(path, COLUMNS, scale="frequency")
    parts = np.array([data[name] for name in COLUMNS])
    matrices = (parts[0::2] + 1j * parts[1::2]).T.reshape(-1, PORTS, PORTS)
    return data["frequency"], matrices


def mixed_mode(matrices):
    """Port order 1, d, c: S_mixed = M S M^T for the orthogonal M above."""
    return MIXED @ matrices @ MIXED.T


def terminate(mixed, gamma):
    """Two-port of ports 1 and d with the common mode ended in reflection gamma."""
    through = mixed[:, :2, 2:3] * gamma * mixed[:, 2:3, :2]
    return mixed[:, :2, :2] + through / (1 - mixed[:, 2, 2] * gamma)[:, None, None]


def mu(two_port):
    """Edwards-Sinsky mu, the distance from the centre of the load plane to its nearest unstable load."""
    s11, s12 = two_port[:, 0, 0], two_port[:, 0, 1]
    s21, s22 = two_port[:, 1, 0], two_port[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def worst(frequency, matrices, phases_deg):
    """Least mu over frequency and the common-mode phases, with its frequency and phase."""
    if len(phases_deg) == 0:
        raise waveform.WaveformError("no common-mode phase to sweep")
    mixed = mixed_mode(matrices)
    least = None
    for phase in phases_deg:
        values = mu(terminate(mixed, np.exp(1j * np.radians(phase))))
        if not np.all(np.isfinite(values)):
            raise waveform.WaveformError(f"mu is not finite at phase {phase:g} degrees")
        index = int(np.argmin(values))
        if least is None or values[index] < least[0]:
            least = (float(values[index]), float(frequency[index]), float(phase))
    return least


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file of frequency and s11_re ... s33_im")
    parser.add_argument("--phases", type=int, default=16,
                        help="common-mode reflections e^(j phase), evenly round the unit circle")
    parser.add_argument("--start", type=float, help="lowest frequency taken, Hz")
    parser.add_argument("--stop", type=float, help="highest frequency taken, Hz")
    args = parser.parse_args(argv)

    try:
        # open and short must both be on the circle
        if args.phases < 2 or args.phases % 2:
            raise waveform.WaveformError(f"{args.phases} phases leave out the open or the short")
        frequency, matrices = read(args.file)
        inside = np.ones(frequency.size, dtype=bool)
        if args.start is not None:
            inside &= frequency >= args.start
        if args.stop is not None:
            inside &= frequency <= args.stop
        if not np.any(inside):
            raise waveform.WaveformError("no frequency in the band asked for")
        phases = 360.0 * np.arange(args.phases) / args.phases
        least, where, phase = worst(frequency[inside], matrices[inside], phases)
    except waveform.WaveformError as error:
        print(f"mixedmode: {error}", file=sys.stderr)
        return 1
    print(f"mu_cm_min = {least:.5f}")
    print(f"mu_cm_worst_ghz = {where / 1e9:.4f}")
    print(f"mu_cm_phase_deg = {phase:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
