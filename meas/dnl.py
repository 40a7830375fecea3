"""DNL and INL from a slow ramp: code widths from a histogram."""
from __future__ import annotations

import numpy as np


def dnl_inl(codes, n_codes=1024):
    """Return (dnl, inl) arrays over codes 1 .. n_codes-2 from the ramp's output codes."""
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        raise ValueError("no codes")
    if codes.min() < 0 or codes.max() >= n_codes:
        raise ValueError("code outside the range")
    hist = np.bincount(codes, minlength=n_codes).astype(float)
    inner = hist[1:-1]
    if inner.sum() == 0:
        raise ValueError("the ramp covers no inner code")
    mean = inner.mean()
    dnl = inner / mean - 1.0
    inl = np.cumsum(dnl)
    return dnl, inl


def worst_dnl(codes, n_codes=1024):
    """Worst |DNL| and the code where it stands."""
    dnl, _ = dnl_inl(codes, n_codes)
    k = int(np.argmax(np.abs(dnl)))
    return float(abs(dnl[k])), k + 1
