"""Two-point trim: temperature = gain * code + offset, fitted at two temperatures."""
from __future__ import annotations


def fit(code_a, temp_a, code_b, temp_b):
    """Gain (C per code) and offset (C) of the line through two (code, temperature) points."""
    if code_a == code_b:
        raise ValueError("the two trim codes are equal: no slope")
    gain = (temp_b - temp_a) / (code_b - code_a)
    offset = temp_a - gain * code_a
    return gain, offset


def trim_errors(temps, codes, t_a=27.0, t_b=85.0):
    """Errors in C at each temperature after the two-point trim at t_a and t_b."""
    temps = list(temps)
    codes = list(codes)
    if len(temps) != len(codes):
        raise ValueError("temperatures and codes differ in number")
    try:
        ia, ib = temps.index(t_a), temps.index(t_b)
    except ValueError as exc:
        raise ValueError("the trim temperatures are not among the points") from exc
    gain, offset = fit(codes[ia], t_a, codes[ib], t_b)
    return [gain * c + offset - t for t, c in zip(temps, codes)]


def slope(temps, codes):
    """Codes per C between the coldest and the hottest point."""
    pairs = sorted(zip(temps, codes))
    (t0, c0), (t1, c1) = pairs[0], pairs[-1]
    if t1 == t0:
        raise ValueError("one temperature only")
    return (c1 - c0) / (t1 - t0)
