"""Figures of the model: monotonicity, DNL, trimmed and raw error."""
from __future__ import annotations

import numpy as np

from meas import trim as mtrim
from model.dac import noise_rng
from model.sar import convert

N = 1024
T_LO, T_HI = -40.0, 85.0       # specification's range
T_A, T_B = 27.0, 85.0          # trim points
REPEATS = 16                   # conversions averaged a trim point (R7)
ZERO_C = 273.15


def temps_range(step_c=1.0):
    """-40 to 85 C in steps of step_c."""
    return T_LO + step_c * np.arange(int(round((T_HI - T_LO) / step_c)) + 1)


def codes_at(params, arrays, temps_c, rng=None, repeats=1):
    """Mean code of repeats conversions at each temperature."""
    t = np.repeat(np.asarray(temps_c, float), repeats)
    vbh, vbl = params.fe_at(t)
    codes = convert(params, arrays, vbh, vbl, temp_k=t + ZERO_C, rng=rng)
    return codes.reshape(-1, repeats).mean(axis=1)


def min_step_codes(params, arrays):
    """Smallest code step over 1 C steps, noise off (negative: not monotonic)."""
    return float(np.diff(codes_at(params, arrays, temps_range(1.0))).min())


def ramp_codes(params, arrays, points=2 ** 18, mu_lo=0.0, mu_hi=1.0):
    """Noiseless codes over a uniform ramp of mu at the sample's own alpha, with
    VBH + alpha dVbe held at its 27 C value."""
    mu = mu_lo + (mu_hi - mu_lo) * (np.arange(points) + 0.5) / points
    vbh27, vbl27 = params.fe_at(T_A)
    vsum = vbh27 + arrays.alpha * (vbh27 - vbl27)
    vbh = vsum * (1.0 - mu)
    vbl = vbh - vsum * mu / arrays.alpha
    return convert(params, arrays, vbh, vbl)


def dnl_lsb(params, arrays, points=2 ** 18, mu_lo=0.0, mu_hi=1.0):
    """Worst |DNL| and its code from code widths: DNL = width/mean - 1, over the codes
    strictly inside the ramp's first and last (the offset leaves those partial)."""
    codes = ramp_codes(params, arrays, points, mu_lo, mu_hi)
    width = np.bincount(codes, minlength=N).astype(float)
    lo, hi = codes.min() + 1, codes.max() - 1
    d = width[lo:hi + 1] / width[lo:hi + 1].mean() - 1.0
    k = int(np.argmax(np.abs(d)))
    return float(abs(d[k])), int(lo + k)


def trim_rows(params, arrays, rng, step_c=1.0, repeats=REPEATS):
    """(temps, mean codes, errors after the 27/85 C trim)."""
    temps = np.union1d(temps_range(step_c), [T_A, T_B])
    codes = codes_at(params, arrays, temps, rng, repeats)
    return temps, codes, np.array(mtrim.trim_errors(list(temps), list(codes), T_A, T_B))


def raw_errors(temps, codes, code_27, codes_per_c):
    """Errors against the nominal transfer code = code_27 + codes_per_c (T - 27)."""
    return T_A + (np.asarray(codes) - code_27) / codes_per_c - np.asarray(temps)


def figures(params, arrays, seed, code_27, codes_per_c, step_c=1.0):
    """Every model figure of one mismatch sample; noise drawn from the sample's seed."""
    temps, codes, err = trim_rows(params, arrays, noise_rng(seed), step_c)
    raw = raw_errors(temps, codes, code_27, codes_per_c)
    dnl, dnl_code = dnl_lsb(params, arrays)
    return {
        "alpha": arrays.alpha,
        "min_step_codes": min_step_codes(params, arrays),
        "dnl_lsb": dnl,
        "dnl_code": dnl_code,
        "trim_error_c": float(np.max(np.abs(err))),
        "raw_error_c": float(np.max(np.abs(raw))),
        "rows": [(float(t), float(e)) for t, e in zip(temps, err)],
        "raw_rows": [(float(t), float(e)) for t, e in zip(temps, raw)],
        "codes": [(float(t), float(c)) for t, c in zip(temps, codes)],
    }
