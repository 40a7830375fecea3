"""Readers of ngspice output files that refuse a file cut short."""
from __future__ import annotations

import numpy as np


class WaveformError(ValueError):
    """The file is missing, cut short or not of the expected form."""


def read_wrdata(path, names):
    """Read a wrdata file of len(names) vectors; return {'time': t, name: values}."""
    try:
        with open(path) as fh:
            lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    except OSError as exc:
        raise WaveformError(f"{path}: {exc}") from exc
    if not lines:
        raise WaveformError(f"{path}: empty")
    ncol = 2 * len(names)
    rows = []
    for k, ln in enumerate(lines, 1):
        parts = ln.split()
        if len(parts) != ncol:
            raise WaveformError(f"{path}:{k}: {len(parts)} columns, expected {ncol} (cut short?)")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as exc:
            raise WaveformError(f"{path}:{k}: unreadable number") from exc
    data = np.array(rows)
    t = data[:, 0]
    if len(t) > 1 and np.any(np.diff(t) < 0):
        raise WaveformError(f"{path}: time does not rise")
    out = {"time": t}
    for i, name in enumerate(names):
        out[name] = data[:, 2 * i + 1]
    return out


def read_raw_ascii(path):
    """Read an ngspice ASCII raw file (one plot); return {vector name: values}."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as exc:
        raise WaveformError(f"{path}: {exc}") from exc
    lines = text.splitlines()
    nvars = npoints = None
    names = []
    i = 0
    while i < len(lines):
        ln = lines[i]
        low = ln.lower()
        if low.startswith("no. variables:"):
            nvars = int(ln.split(":", 1)[1])
        elif low.startswith("no. points:"):
            npoints = int(ln.split(":", 1)[1])
        elif low.startswith("variables:"):
            if nvars is None:
                raise WaveformError(f"{path}: variables before their count")
            for j in range(nvars):
                i += 1
                if i >= len(lines):
                    raise WaveformError(f"{path}: header cut short")
                names.append(lines[i].split()[1])
        elif low.startswith("values:"):
            i += 1
            break
        elif low.startswith("binary:"):
            raise WaveformError(f"{path}: binary raw file; write it with filetype=ascii")
        i += 1
    else:
        raise WaveformError(f"{path}: no Values section")
    if nvars is None or npoints is None or len(names) != nvars:
        raise WaveformError(f"{path}: header incomplete")
    tokens = " ".join(lines[i:]).split()
    # each point: index, then nvars values (the first on the index's line)
    need = npoints * (nvars + 1)
    if len(tokens) < need:
        got = len(tokens) // (nvars + 1)
        raise WaveformError(f"{path}: {got} of {npoints} points (cut short)")
    if len(tokens) > need:
        raise WaveformError(f"{path}: more values than the header declares")
    arr = np.array(tokens, dtype=object).reshape(npoints, nvars + 1)
    try:
        idx = arr[:, 0].astype(int)
        # complex values are written "re,im"; the real part is kept
        vals = np.array([[float(v.split(",")[0]) for v in row] for row in arr[:, 1:]])
    except ValueError as exc:
        raise WaveformError(f"{path}: unreadable number") from exc
    if not np.array_equal(idx, np.arange(npoints)):
        raise WaveformError(f"{path}: point numbers out of order")
    return {name: vals[:, k] for k, name in enumerate(names)}


def value_at(t, y, when):
    """Linear interpolation of y at time `when`; raises if `when` is outside the record."""
    if when < t[0] or when > t[-1]:
        raise WaveformError(f"time {when} outside the record {t[0]}..{t[-1]}")
    return float(np.interp(when, t, y))


def first_crossing(t, y, level, rising=True, after=None):
    """Time of the first crossing of `level` (rising or falling) after `after`."""
    t = np.asarray(t)
    y = np.asarray(y)
    start = 0 if after is None else int(np.searchsorted(t, after))
    for k in range(max(start, 1), len(t)):
        a, b = y[k - 1], y[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return float(t[k - 1] + (level - a) * (t[k] - t[k - 1]) / (b - a))
    raise WaveformError(f"no {'rising' if rising else 'falling'} crossing of {level}")
