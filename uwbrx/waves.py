# Waveform reading and edges

import numpy as np


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if not header or data.size == 0:
        raise ValueError(f"{path} holds no data")
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    columns = {}
    for name in names:
        matches = [index for index, word in enumerate(header) if word.lower() == name.lower()]
        if not matches:
            raise ValueError(f"{path} has no vector {name}; it has {' '.join(header)}")
        columns[name] = data[:, matches[0]]
    return columns


def crossings(t, v, level, direction):
    """Interpolated times where v crosses level, rising (+1) or falling (-1)."""
    t = np.asarray(t, dtype=float)
    above = np.asarray(v, dtype=float) > level
    if direction > 0:
        where = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError("direction must be +1 or -1")
    v = np.asarray(v, dtype=float)
    fraction = (level - v[where]) / (v[where + 1] - v[where])
    return t[where] + fraction * (t[where + 1] - t[where])


def sample(t, v, times):
    """Values of v at the given times, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError("a sample time lies outside the run")
    return np.interp(times, t, v)
