"""Two-point trim: temperature = gain * (code + frac/16) + offset, fitted at two temperatures."""
from __future__ import annotations

import math

T_TRIM = (27.0, 85.0)  # trim temperatures, C
CODE_BITS = 10
FRAC_BITS = 4  # the precision mode's mean, sixteenths of a code
GAIN_BITS, GAIN_FRAC = 16, 14  # unsigned, 2^-14 C a code
OFFSET_BITS, OFFSET_FRAC = 16, 6  # signed, 2^-6 C
TEMP_BITS, TEMP_FRAC = 12, 4  # signed, 2^-4 C


class TrimWordError(ValueError):
    """A trim word outside the range of its pins."""


def fit(code_a, temp_a, code_b, temp_b):
    """Gain (C per code) and offset (C) of the line through two (code, temperature) points."""
    if code_a == code_b:
        raise ValueError("the two trim codes are equal: no slope")
    gain = (temp_b - temp_a) / (code_b - code_a)
    offset = temp_a - gain * code_a
    return gain, offset


def _half_up(x):
    return math.floor(x + 0.5)


def words(code_27, code_85, prec=False):
    """Gain and offset words of cictherm_trim for codes at 27 and 85 C, one pair a mode.

    Single mode (prec false): means of the sensor's integer output codes (a bench's
    fractional code, about 1024 mu, is half a code higher). Precision mode (prec true): the
    sensor's own readings code + frac/16, each a mean of 18 integer codes to 1/16 code, or
    means of several such readings.

    The offset is fitted with the gain word's own gain, through the middle of the two points.
    """
    t_a, t_b = T_TRIM
    c_max = 2 ** CODE_BITS - 1 + (1 - 2.0 ** -FRAC_BITS if prec else 0.0)
    for name, c in (("code_27", code_27), ("code_85", code_85)):
        if not 0.0 <= c <= c_max:
            raise TrimWordError(f"{name} = {c} is outside the code range 0 to {c_max:.10g}")
    gain, _ = fit(code_27, t_a, code_85, t_b)
    g_max = 2 ** GAIN_BITS - 1
    g = _half_up(gain * 2 ** GAIN_FRAC)
    if not 0 <= g <= g_max:
        raise TrimWordError(
            f"gain {gain:.6g} C a code (codes {code_27} at 27 C, {code_85} at 85 C) needs gain "
            f"word {g}, outside 0 to {g_max} (0 to {g_max / 2 ** GAIN_FRAC:.5f} C a code)")
    gq = g / 2 ** GAIN_FRAC
    offset = (t_a + t_b) / 2 - gq * (code_27 + code_85) / 2
    o_min, o_max = -(2 ** (OFFSET_BITS - 1)), 2 ** (OFFSET_BITS - 1) - 1
    o = _half_up(offset * 2 ** OFFSET_FRAC)
    if not o_min <= o <= o_max:
        raise TrimWordError(
            f"offset {offset:.6g} C needs offset word {o}, outside {o_min} to {o_max} "
            f"({o_min / 2 ** OFFSET_FRAC:g} to {o_max / 2 ** OFFSET_FRAC:g} C)")
    return g, o


def apply(code, gain_word, offset_word, frac=0):
    """Temperature word of cictherm_trim (signed, 2^-4 C) for code + frac/16 with the
    mode's pair of words: rounded half up, saturated. frac is 0 in single mode."""
    limits = (("code", code, 0, 2 ** CODE_BITS - 1),
              ("frac", frac, 0, 2 ** FRAC_BITS - 1),
              ("gain_word", gain_word, 0, 2 ** GAIN_BITS - 1),
              ("offset_word", offset_word, -(2 ** (OFFSET_BITS - 1)), 2 ** (OFFSET_BITS - 1) - 1))
    for name, v, lo, hi in limits:
        if not isinstance(v, int) or isinstance(v, bool):
            raise TypeError(f"{name} must be an integer, not {v!r}")
        if not lo <= v <= hi:
            raise TrimWordError(f"{name} = {v} is outside {lo} to {hi}")
    prod_frac = GAIN_FRAC + FRAC_BITS
    shift = prod_frac - TEMP_FRAC
    total = ((code << FRAC_BITS) + frac) * gain_word \
        + (offset_word << (prod_frac - OFFSET_FRAC))  # 2^-18 C
    t = (total + (1 << (shift - 1))) >> shift  # half up: >> floors
    return min(max(t, -(2 ** (TEMP_BITS - 1))), 2 ** (TEMP_BITS - 1) - 1)


def temp_word(code, frac, prec, single, precision):
    """cictherm_trim as wired: the pair (gain_word, offset_word) of the mode that the
    SAR took (prec_q) applied to code + frac/16."""
    gain_word, offset_word = precision if prec else single
    if not prec and frac != 0:
        raise ValueError(f"frac = {frac} in single mode, where the SAR reports 0")
    return apply(code, gain_word, offset_word, frac)


def temp_c(temp_word):
    """Temperature word to C."""
    return temp_word / 2 ** TEMP_FRAC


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
