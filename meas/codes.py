"""Codes of the SAR: from bit voltages, the ideal code, and the fractional code (R7)."""
from __future__ import annotations

import math

N_CODES = 1024


def code_from_bits(levels, supply, msb_first=True):
    """Code from bit voltages (MSB first by default), each judged against supply/2."""
    bits = [1 if v > supply / 2 else 0 for v in levels]
    if not msb_first:
        bits = bits[::-1]
    code = 0
    for bit in bits:
        code = 2 * code + bit
    return code


def mu_of(vbh, vbl, alpha):
    """The ratio that the DAC forms: alpha dVbe / (VBH + alpha dVbe)."""
    dvbe = vbh - vbl
    return alpha * dvbe / (vbh + alpha * dvbe)


def ideal_code(mu, n=N_CODES):
    """floor(n mu), clipped to the code range."""
    return min(max(int(math.floor(n * mu)), 0), n - 1)


def v_lsb(vbh, vbl, alpha, cu_over_ct):
    """One LSB at the top plate: Cu (VBH + alpha dVbe) / C_T."""
    return cu_over_ct * (vbh + alpha * (vbh - vbl))


def fractional_code(code, residue, vlsb):
    """code - residue/V_LSB with the correction limited to [0, 1) LSB."""
    if vlsb <= 0:
        raise ValueError("V_LSB must be positive")
    corr = -residue / vlsb
    corr = min(max(corr, 0.0), math.nextafter(1.0, 0.0))
    return code + corr
