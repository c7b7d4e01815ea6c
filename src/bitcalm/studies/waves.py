"""Waveforms that ngspice writes with `wrdata` under one time scale and vector names."""

from pathlib import Path


class WaveError(Exception):
    pass


def read(path):
    """The columns of a wrdata file by name, time first."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    lines = text.splitlines()
    if not lines:
        raise WaveError(f"{path}: empty")
    header = lines[0].split()
    if len(header) < 2 or header[0] != "time":
        raise WaveError(f"{path}: the first line names no time column")
    columns = {column: [] for column in header}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveError(f"{path}, line {number}: {len(fields)} fields, {len(header)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}, line {number}: not a number: {line.strip()}") from None
        for column, value in zip(header, values):
            columns[column].append(value)
    times = columns["time"]
    if len(times) < 2 or any(b < a for a, b in zip(times, times[1:])):
        raise WaveError(f"{path}: time does not rise")
    return columns


def index_after(times, t):
    """The first index whose time is above t."""
    low, high = 0, len(times)
    while low < high:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle + 1
        else:
            high = middle
    return low


def value_at(times, values, t):
    if t < times[0] or t > times[-1]:
        raise WaveError(f"no waveform at {t:.4g} s (it covers {times[0]:.4g} to {times[-1]:.4g} s)")
    high = min(max(index_after(times, t), 1), len(times) - 1)
    low = high - 1
    t0, t1 = times[low], times[high]
    if t1 == t0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (t - t0) / (t1 - t0)


def crossings(times, values, level, start, stop):
    """(time, rising) of each crossing of level between start and stop, by linear
    interpolation between points."""
    found = []
    first = max(index_after(times, start) - 1, 0)
    last = min(index_after(times, stop), len(times) - 1)
    for k in range(first, last):
        v0, v1 = values[k], values[k + 1]
        if (v0 > level) == (v1 > level):
            continue
        t = times[k] + (times[k + 1] - times[k]) * (level - v0) / (v1 - v0)
        if start < t <= stop:
            found.append((t, v1 > level))
    return found
