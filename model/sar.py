"""One SAR conversion of cictherm: sample, then ten decisions MSB first."""
from __future__ import annotations

import numpy as np

from model.dac import N_BITS

K_B = 1.380649e-23   # J/K


def ktc_v(c_f, temp_k):
    """kT/C noise, V rms."""
    return np.sqrt(K_B * np.asarray(temp_k) / c_f)


def top_step(a_set, b_clr, vbh, vbl, c_t):
    """Top plate minus its sampled value, by charge conservation:
    C_T dV = VBH A_set - dVbe B_clr (A units at VBH if set, B units at VBL if clear)."""
    return (vbh * a_set - (vbh - vbl) * b_clr) / c_t


def settled(t_s, tau_s):
    """Unsettled fraction exp(-t/tau) of a step; 0 for tau <= 0."""
    return float(np.exp(-t_s / tau_s)) if tau_s > 0 else 0.0


def convert(params, arrays, vbh, vbl, temp_k=None, rng=None):
    """Codes for each (vbh, vbl); rng None: no noise (kT/C and comparator), offset kept."""
    vbh, vbl = np.broadcast_arrays(np.asarray(vbh, float), np.asarray(vbl, float))
    temp_k = params.temp_k if temp_k is None else temp_k
    c_t = arrays.c_total + params.c_top_par_f
    m = vbh.shape
    # track: top on vcm; hold: top and held vcm keep their kT/C, vcm its noise
    if rng is None:
        frozen = np.zeros(m)
    else:
        sig = np.sqrt(ktc_v(c_t, temp_k) ** 2 + ktc_v(params.c_hold_f, temp_k) ** 2
                      + params.vn_hold_v ** 2)
        frozen = sig * rng.standard_normal(m)
    r_dec = settled(params.t_decide_s, params.tau_s)
    r_bit = settled(params.t_bit_s, params.tau_s)
    code = np.zeros(m, dtype=np.int64)
    a_set = np.zeros(m)                        # A at VBH: bits kept
    b_clr = np.full(m, arrays.b.sum() + arrays.b_d)   # B at VBL: the rest and the dummy
    start = np.zeros(m)                        # top at the step's start, from its sample
    for i in range(N_BITS - 1, -1, -1):
        a_try, b_try = a_set + arrays.a[i], b_clr - arrays.b[i]
        target = top_step(a_try, b_try, vbh, vbl, c_t)
        top = target + (start - target) * r_dec
        vin = top + frozen + params.vos_v
        if rng is not None:
            vin = vin + params.vn_v * rng.standard_normal(m)
        keep = vin <= 0                        # positive: bit cleared
        code = np.where(keep, code | (1 << i), code)
        a_set = np.where(keep, a_try, a_set)
        b_clr = np.where(keep, b_try, b_clr)
        start = target + (start - target) * r_bit
    return code
