"""Reading ngspice wrdata records and picking the channel's samples out of them."""
import numpy as np


class RecordError(ValueError):
    """A record that is missing, cut short or garbled."""


def load(path, names):
    """Columns of an ngspice `wrdata` file as {name: array}, with the time as 'time'.

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RecordError(f"no record at {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError as error:
            raise RecordError(f"{path}:{number}: not a number row: {line[:60]!r}") from error
        if len(row) != 2 * len(names):
            raise RecordError(f"{path}:{number}: {len(row)} columns, expected {2 * len(names)}")
        rows.append(row)
    if len(rows) < 2:
        raise RecordError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def crossings(time, signal, level, rising):
    """Interpolated times at which the signal crosses the level in one direction."""
    above = signal > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = signal[found], signal[found + 1]
    fraction = (level - start) / (stop - start)
    return time[found] + fraction * (time[found + 1] - time[found])


def at(time, signal, instants):
    """Signal values at the given instants, which must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise RecordError("an instant lies outside the record")
    return np.interp(instants, time, signal)
