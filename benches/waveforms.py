"""Read wrdata tables and find threshold crossings."""

from pathlib import Path

import numpy as np


class PostError(Exception):
    pass


def read_table(path, required):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"no waveform file {path}")
    with path.open() as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise PostError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise PostError(f"{path}:{number}: {error}") from None
    missing = [name for name in required if name not in header]
    if missing:
        raise PostError(f"{path}: missing columns {' '.join(missing)}")
    if len(rows) < 2:
        raise PostError(f"{path}: fewer than two time points")
    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(header)}
    if np.any(np.diff(table["time"]) < 0):
        raise PostError(f"{path}: time is not monotonic")
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: values that are not finite")
    return table


def crossings(time, values, level, falling):
    """Times where values cross level in the given direction, by linear interpolation."""
    above = values > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window_mean(time, values, start, stop):
    """Time-weighted mean of values over [start, stop], which must lie inside the run."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise PostError(f"window {start * 1e9:.1f} to {stop * 1e9:.1f} ns is outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points) / (stop - start))


def sampling_instants(time, vdd, p1e, p1eb, lead, start=0.1, window=3e-9):
    """For each P1E fall, the instant lead ahead of the start of the P1EB rise that opens it.

    P1EB starts to rise where it passes start times the supply.
    """
    falls = crossings(time, p1e / vdd, 0.5, falling=True)
    if len(falls) == 0:
        raise PostError("P1E never falls")
    starts = crossings(time, p1eb / vdd, start, falling=False)
    instants = []
    for fall in falls:
        edges = starts[(starts <= fall) & (starts > fall - window)]
        if len(edges) == 0:
            raise PostError(f"no rise of P1EB just before the P1E fall at {fall * 1e9:.1f} ns")
        instants.append(float(edges[-1] - lead))
    return instants
