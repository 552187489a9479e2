"""Waveform file and edge helpers."""

import os
import re
import warnings
from pathlib import Path

import numpy as np

SUPPLY = re.compile(r"i\(vdd_(\w+)\)")


class WaveError(Exception):
    """A waveform file or record that can't be measured."""


def canonical_name(name):
    """Return the v(node) / i(source) spelling of an ngspice vector name."""
    name = name.strip().lower()
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    if name == "time" or "(" in name:
        return name
    return f"v({name})"


def read_wrdata(path, required=()):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into a dict of arrays."""
    path = Path(path)
    try:
        with path.open(errors="replace") as stream:
            header = stream.readline().split()
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                rows = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror})") from None
    except ValueError:
        raise WaveError(f"{path}: {first_bad_line(path, len(header))}") from None

    # check the header
    names = [canonical_name(name) for name in header]
    if not names or names[0] != "time":
        raise WaveError(f"{path}: first line must be a header starting with 'time' "
                        "(set wr_singlescale and wr_vecnames before wrdata)")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise WaveError(f"{path}: repeated column(s) {', '.join(duplicates)}")
    missing = [name for name in required if name not in names]
    if missing:
        raise WaveError(f"{path}: missing column(s) {', '.join(missing)}")

    # check the rows
    if rows.shape[0] < 2:
        raise WaveError(f"{path}: fewer than two data rows")
    if rows.shape[1] != len(names):
        raise WaveError(f"{path}: header names {len(names)} columns, rows have {rows.shape[1]}")
    bad = np.flatnonzero(~np.isfinite(rows).all(axis=1))
    if bad.size:
        raise WaveError(f"{path}: NaN or infinite value on line {bad[0] + 2}")
    backwards = np.flatnonzero(np.diff(rows[:, 0]) < 0)
    if backwards.size:
        raise WaveError(f"{path}: time goes backwards on line {backwards[0] + 3}")

    # Store each column contiguously, because np.interp copies a strided column on every call.
    columns = np.ascontiguousarray(rows.T)
    return dict(zip(names, columns))


def first_bad_line(path, width):
    """Describe the first data line that is not `width` numbers."""
    with path.open(errors="replace") as stream:
        next(stream)
        for number, line in enumerate(stream, start=2):
            fields = line.split()
            if fields and len(fields) != width:
                return f"line {number} has {len(fields)} fields, the header {width}"
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    return f"line {number} is not numeric ({field!r})"
    return "data rows can't be read"


def supplies(data):
    """Map each block to its supply current column i(vdd_<block>)."""
    found = {}
    for name in data:
        match = SUPPLY.fullmatch(name)
        if match:
            found[match.group(1)] = name
    return found


def crossings(t, v, level, rising=True):
    """Times where v crosses level (scalar or per sample), linearly interpolated."""
    t = np.asarray(t, dtype=float)
    d = np.asarray(v, dtype=float) - level
    if rising:
        hit = (d[:-1] < 0) & (d[1:] >= 0)
    else:
        hit = (d[:-1] >= 0) & (d[1:] < 0)
    i = np.flatnonzero(hit)
    fraction = d[i] / (d[i] - d[i + 1])
    return t[i] + fraction * (t[i + 1] - t[i])


def sample_at(t, v, times):
    """Values of v at the given times, linearly interpolated."""
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise WaveError("sample time outside the record")
    return np.interp(times, t, v)


def segment(t, v, t0, t1):
    """Samples of v inside [t0, t1], with interpolated end points."""
    inside = (t > t0) & (t < t1)
    ends = sample_at(t, v, [t0, t1])
    return (np.concatenate(([t0], t[inside], [t1])),
            np.concatenate((ends[:1], v[inside], ends[1:])))


def mean_power(t, v, i, t0, t1):
    """Mean of -v*i over [t0, t1] in watts, trapezoid rule on the record's own steps."""
    if not t1 > t0:
        raise WaveError("power window is empty")
    ts, power = segment(t, -np.asarray(v) * np.asarray(i), t0, t1)
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(ts)) / (t1 - t0))


def window_edges(edges, cycles, start=None):
    """The cycles + 1 edges of a window, the last whole cycles when start is None."""
    if start is None:
        start = len(edges) - cycles - 1
    if start < 0 or start + cycles >= len(edges):
        raise WaveError(f"window of {cycles} cycles from edge {start} "
                        f"does not fit in {len(edges)} edges")
    return edges[start:start + cycles + 1]


def record_path(argv, name):
    """The record named on the command line, else NAME in $SIGNOFF_DIR, else None."""
    if argv:
        return Path(argv[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / name
    return None
