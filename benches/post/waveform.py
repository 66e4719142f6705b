"""Waveforms that ngspice writes with wrdata, and the figures the benches print."""

import os
import sys
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def read(path, falling=False):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name.

    A falling DC sweep (falling) comes back in rising order."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two samples")
    names = lines[0]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: unreadable sample ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: {len(names)} names but rows of another width")
    if falling:
        if np.any(np.diff(data[:, 0]) >= 0):
            raise WaveError(f"{path}: the sweep does not fall")
        data = data[::-1]
    elif np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not rise")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def require(data, names, what):
    """Fail unless data holds every vector in names, naming all that are missing."""
    missing = [name for name in names if name not in data]
    if missing:
        raise WaveError(f"the {what} waveforms lack {', '.join(missing)}")


def rising(time, signal, level):
    """Times at which signal crosses level upwards, interpolated."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, signal, moments):
    return np.interp(moments, time, signal)


def sample_before(time, signal, moment):
    """The last sample at or before moment, so that an edge just after it can't leak in through interpolation."""
    index = np.searchsorted(time, moment, side="right") - 1
    if index < 0:
        raise WaveError(f"no sample before {moment:.4g} s")
    return signal[index]


def folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(place)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure, filename):
    """Run measure on the bench's waveform file and print its figures; any failure exits non-zero."""
    try:
        report(measure(read(folder() / filename)))
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def printed(path):
    """The last value printed under each name in an ngspice log ("name = number")."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such log")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        parts = line.split("=")
        if len(parts) != 2 or not parts[0].strip() or " " in parts[0].strip():
            continue
        try:
            values[parts[0].strip().lower()] = float(parts[1].split()[0])
        except (ValueError, IndexError):
            continue
    return values
