"""Waveform tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


class Waveform:
    def __init__(self, path, columns):
        self.path = path
        self.columns = columns
        self.time = columns["time"]

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise WaveformError(f"{self.path}: no column {name} (has {', '.join(self.columns)})")
        return self.columns[key]

    def __contains__(self, name):
        return name.lower() in self.columns

    def window(self, start, stop):
        """The samples in [start, stop], with the two ends interpolated in."""
        if start < self.time[0] or stop > self.time[-1] or stop <= start:
            raise WaveformError(f"{self.path}: window {start:.4g} to {stop:.4g} s is outside the run "
                                f"({self.time[0]:.4g} to {self.time[-1]:.4g} s)")
        inside = (self.time > start) & (self.time < stop)
        time = np.concatenate(([start], self.time[inside], [stop]))
        columns = {"time": time}
        for name, values in self.columns.items():
            if name != "time":
                columns[name] = np.interp(time, self.time, values)
        return Waveform(self.path, columns)


def load(path, needed=()):
    """Read a table and check it: a header of names, then rows of numbers in rising time."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: holds {len(lines)} lines, too few for a waveform")

    header = [name.lower() for name in lines[0]]
    if header[0] != "time" or len(set(header)) != len(header):
        raise WaveformError(f"{path}: the first line must name the columns, time first, each once")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: a row is not all numbers ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise WaveformError(f"{path}: rows do not all have {len(header)} columns")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: holds a value that is not finite")

    # ngspice repeats a time point at a breakpoint; keep the later sample
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time goes backwards")
    keep = np.append(np.diff(time) > 0, True)
    columns = {name: table[keep, index] for index, name in enumerate(header)}

    waveform = Waveform(path, columns)
    for name in needed:
        waveform[name]
    return waveform
