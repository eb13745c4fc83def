"""Waveforms written by ngspice's wrdata, and edge and level measurements on them."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def load(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set.

    Returns a dict of numpy arrays keyed by vector name, with the scale under
    'time' (or 'frequency'). A missing file, an empty file, a ragged row or a
    non-numeric value raises WaveformError.
    """
    path = Path(path)
    if not path.exists():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two data rows")
    names = lines[0]
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise WaveformError(f"{path}: scale is not monotonic")
    result = {names[index]: data[:, index] for index in range(1, len(names))}
    result["time" if names[0].lower() == "time" else names[0].lower()] = scale
    return result


def crossings(time, value, level, direction=0):
    """Times at which value crosses level, linearly interpolated.

    direction +1 keeps rising crossings, -1 falling ones, 0 both. A value that reaches the level
    and turns back does not cross it. Where the value sits on the level for some samples before
    going on, the crossing is the middle of that stretch, whichever way it goes. A repeated
    time point is a vertical edge and crosses at that time.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("time, value or level is not finite")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time runs backwards")

    # each pair of neighbouring samples off the level that lie on opposite sides of it
    side = np.sign(value)
    off = np.nonzero(side)[0]
    before, after = off[:-1], off[1:]
    change = side[before] != side[after]
    before, after = before[change], after[change]
    if direction > 0:
        keep = side[after] > 0
    elif direction < 0:
        keep = side[after] < 0
    else:
        keep = np.ones(before.size, dtype=bool)
    before, after = before[keep], after[keep]

    v0, v1 = value[before], value[after]
    t0, t1 = time[before], time[after]
    through = t0 + (t1 - t0) * (-v0) / (v1 - v0)
    resting = 0.5 * (time[before + 1] + time[after - 1])
    return np.where(after == before + 1, through, resting)


def sample(time, value, at):
    """Value at the given times, linearly interpolated; times outside the record fail."""
    time = np.asarray(time, dtype=float)
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveformError("sample time outside the record")
    return np.interp(at, time, value)


def edge_time(time, value, low, high, start, fraction_from=0.2, fraction_to=0.8):
    """20-80% transition time of the first edge after start, rising or falling.

    low and high are the settled levels; the edge direction is taken from the
    first crossing of the midpoint after start.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = time >= start
    t = time[keep]
    v = value[keep]
    mid = crossings(t, v, 0.5 * (low + high))
    if mid.size == 0:
        raise WaveformError("no edge after start")
    rising = np.interp(mid[0] + 1e-15, t, v) > 0.5 * (low + high)
    swing = high - low
    a = low + fraction_from * swing
    b = low + fraction_to * swing
    direction = 1 if rising else -1
    first, second = (a, b) if rising else (b, a)
    t_first = crossings(t, v, first, direction)
    t_second = crossings(t, v, second, direction)
    t_first = t_first[t_first <= mid[0]]
    t_second = t_second[t_second >= mid[0]]
    if t_first.size == 0 or t_second.size == 0:
        raise WaveformError("edge does not span both thresholds")
    return t_second[0] - t_first[-1]
