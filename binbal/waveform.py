"""Reading ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import os

import numpy as np


class WaveformError(Exception):
    pass


def locate(path):
    # benches write into the run folder; a bare name is looked up there
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def read(path, columns, scale="time"):
    """Return the scale and the named columns of a wrdata file as float arrays."""
    path = locate(path)
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such waveform file")

    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if len(fields) != len(header):
                raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")

    if not header:
        raise WaveformError(f"{path}: empty file")
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    data = np.array(rows)
    names = [name.lower() for name in header]
    wanted = [scale] + [column.lower() for column in columns]
    result = {}
    for name in wanted:
        if name not in names:
            raise WaveformError(f"{path}: no column {name!r} (has {', '.join(names)})")
        result[name] = data[:, names.index(name)]

    if np.any(np.diff(result[scale]) <= 0):
        raise WaveformError(f"{path}: {scale} does not increase")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")
    return result


def uniform(time, values, start, stop, count):
    """Resample onto count points from start, spaced (stop - start) / count."""
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"span {start:g} to {stop:g} s lies outside the waveform "
                            f"({time[0]:g} to {time[-1]:g} s)")
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, values)


def crossing(time, level, threshold, rising):
    """First time the level crosses threshold in the given direction, interpolated, or None."""
    above = level > threshold
    edges = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if edges.size == 0:
        return None
    index = edges[0]
    fraction = (threshold - level[index]) / (level[index + 1] - level[index])
    return time[index] + fraction * (time[index + 1] - time[index])
