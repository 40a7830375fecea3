"""Figures of a precision enable's conversions, from their waveforms."""
from __future__ import annotations

import numpy as np

from meas import codes as cd
from meas.conv import CPB, N_BITS, T_CLK, ConvError, cap_area_at_corner, dac_alpha, trial_codes
from meas.waveform import WaveformError, first_crossing, read_wrdata, value_at

VECTORS = ["en", "smp", "smpt", "b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0",
           "cmp", "chp", "swp", "pg0", "pg1", "pg2", "pg3", "pg4", "pg5", "pg6", "pg7", "pg8",
           "top", "vh", "vbh", "vbl", "done", "c9", "c8", "c7", "c6", "c5", "c4", "c3", "c2",
           "c1", "c0", "f3", "f2", "f1", "f0", "i_vdda"]

N_PREC = 18
T_DECIDE = 25e-9      # cmp read 25 ns before the edge that registers it
T_TRIAL = 0.5e-6      # the trial code read half a bit after it is set

_trapezoid = getattr(np, "trapezoid", None) or getattr(np, "trapz")


def expected(j):
    """Conversion j: unit j mod 9 on the I side, swp = chp = j mod 2."""
    return (j % 9, j % 2, j % 2)


def logic_mean16(codes):
    """The logic's mean in sixteenths of a code: floor((16 sum + 9) / 18), half up."""
    return (16 * sum(codes) + len(codes) // 2) // len(codes)


def _level(t, y, when, vdd):
    return 1 if value_at(t, y, when) > vdd / 2 else 0


def conversion(w, j, t_hold, t_bit0, alpha, vdd):
    """Code of conversion j from its ten decisions, checked against the trial bus."""
    t = w["time"]
    chp = _level(t, w["chp"], t_bit0, vdd)
    swp = _level(t, w["swp"], t_bit0, vdd)
    pg = [_level(t, w[f"pg{k}"], t_bit0, vdd) for k in range(9)]
    odd = [k for k in range(9) if pg[k] != swp]
    unit = odd[0] if len(odd) == 1 else -1
    code = 0
    for k in range(N_BITS):
        t_dec = t_bit0 + (k + 1) * CPB * T_CLK - T_DECIDE
        c = _level(t, w["cmp"], t_dec, vdd) ^ chp
        code = 2 * code + (0 if c else 1)
    trials = trial_codes(code)
    for k in range(N_BITS):
        seen = cd.code_from_bits([value_at(t, w[f"b{i}"], t_bit0 + k * CPB * T_CLK + T_TRIAL)
                                  for i in range(9, -1, -1)], vdd)
        if seen != trials[k]:
            raise ConvError(f"conversion {j}, bit {9 - k}: trial bus {seen}, decisions give "
                            f"{trials[k]}")
    vbh = value_at(t, w["vbh"], t_hold)
    vbl = value_at(t, w["vbl"], t_hold)
    mu = cd.mu_of(vbh, vbl, alpha)
    return {"code": code, "mu_1024": 1024 * mu, "err": code - cd.ideal_code(mu),
            "vbh_mv": vbh * 1e3, "dvbe_mv": (vbh - vbl) * 1e3, "unit": unit, "swp": swp,
            "chp": chp}


def analyse(wave_path, run_text, cells_text, vdd, vddd, n_conv):
    """The first n_conv conversions of a precision enable; with all 18, the result too."""
    w = read_wrdata(wave_path, VECTORS)
    t = w["time"]
    alpha = dac_alpha(cells_text, cap_area_at_corner(run_text))
    t_en = first_crossing(t, w["en"], vdd / 2)
    fig = {"alpha": alpha}
    after = t_en
    convs = []
    for j in range(n_conv):
        try:
            t_trk = first_crossing(t, w["smp"], vdd / 2, after=after)
            t_hold = first_crossing(t, w["smpt"], vdd / 2, rising=False, after=t_trk)
            t_bit0 = first_crossing(t, w["smp"], vdd / 2, rising=False, after=t_trk)
        except WaveformError as exc:
            raise ConvError(f"conversion {j} did not run: {exc}") from exc
        if t_bit0 + N_BITS * CPB * T_CLK > t[-1]:
            raise ConvError(f"conversion {j} was cut short by the end of the run")
        convs.append(conversion(w, j, t_hold, t_bit0, alpha, vdd))
        after = t_bit0
    for j, c in enumerate(convs):
        for k, v in c.items():
            fig[f"{k}_{j}"] = v
    fig["pair_err_lsb"] = max(abs(c["err"]) for c in convs)
    fig["mean_code"] = sum(c["code"] for c in convs) / n_conv
    fig["mean_mu_1024"] = sum(c["mu_1024"] for c in convs) / n_conv
    fig["seq_ok"] = int(all((c["unit"], c["swp"], c["chp"]) == expected(j)
                            for j, c in enumerate(convs)))
    try:
        t_done = first_crossing(t, w["done"], vddd / 2, after=t_en)
    except WaveformError:
        t_done = None
    if n_conv < N_PREC:
        fig["done_early"] = 0 if t_done is None else 1
        return fig
    if t_done is None:
        raise ConvError("no done after the eighteen conversions")
    t_read = t_done + 100e-9
    code = cd.code_from_bits([value_at(t, w[f"c{i}"], t_read) for i in range(9, -1, -1)], vddd)
    frac = cd.code_from_bits([value_at(t, w[f"f{i}"], t_read) for i in range(3, -1, -1)], vddd)
    codes = [c["code"] for c in convs]
    fig["sum"] = sum(codes)
    fig["code"] = code
    fig["frac"] = frac
    fig["result"] = code + frac / 16
    fig["logic_mean_ok"] = int(16 * code + frac == logic_mean16(codes))
    fig["t_done_us"] = (t_done - t_en) * 1e6
    sel = (t >= t_en) & (t <= t_done)
    q = float(_trapezoid(-w["i_vdda"][sel], t[sel]))
    fig["i_avg_ua"] = q / (t_done - t_en) * 1e6
    fig["energy_nj"] = q * vdd * 1e9
    return fig
