"""Figures of one whole-circuit conversion, from its waveforms and netlist."""
from __future__ import annotations

import math
import os
import re
from pathlib import Path

import numpy as np

from meas import codes as cd
from meas.waveform import WaveformError, first_crossing, read_wrdata, value_at

VECTORS = ["en", "done", "c9", "c8", "c7", "c6", "c5", "c4", "c3", "c2", "c1", "c0",
           "i_vdda", "vdda", "smp", "smpt", "act", "bias_ok", "top", "vcm", "vbh", "vbl",
           "vh", "i_fe", "off"]

N_BITS = 10
T_CLK = 500e-9
CPB = 2
T_SAMPLE_IN_BIT = 0.70e-6   # top plate read 50 ns before the strobe rises
VALID_LSB = 1.0             # valid: within 1 LSB of floor(1024 mu) (R17)
T_OFF_FROM = 2e-6           # analog current after done: averaged from done + 2 us
T_OFF_SPAN = 1e-6           # over 1 us

_trapezoid = getattr(np, "trapezoid", None) or getattr(np, "trapz")


class ConvError(RuntimeError):
    pass


def cap_area_at_corner(run_text, pdk_root=None):
    """cap_carea (F/um^2 scale of cmim_core) of the corner named in the run's .lib line."""
    m = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", run_text, re.M | re.I)
    if not m:
        raise ConvError("the run names no cornerCAP.lib section")
    lib, section = m.group(1), m.group(2)
    text = Path(lib).read_text()
    sm = re.search(r"^\.LIB\s+" + re.escape(section) + r"\s*$(.*?)^\.ENDL", text,
                   re.M | re.I | re.S)
    if not sm:
        raise ConvError(f"section {section} not in {lib}")
    pm = re.search(r"^\.param\s+cap_carea\s*=\s*([0-9.eE*+-]+)", sm.group(1), re.M | re.I)
    if not pm:
        raise ConvError(f"no cap_carea in section {section}")
    value = 1.0
    for factor in pm.group(1).split("*"):
        value *= float(factor)
    return value


def cmim_cap(w_um, l_um, carea):
    """cap_cmim: area term (corner-scaled) plus the 40 aF/um perimeter term."""
    return carea * 1e12 * (w_um * 1e-6) * (l_um * 1e-6) + 40e-18 * 2 * (w_um + l_um)


def _um(token):
    token = token.lower()
    if token.endswith("u"):
        return float(token[:-1])
    return float(token) * 1e6


def dac_alpha(cells_text, carea):
    """alpha = C_B/C_A from the cap_cmim units of cictherm_cdac, told apart by their bottom
    nets (a0..a9 and bb0..bb9); the top plates join through row nets."""
    m = re.search(r"^\.subckt\s+cictherm_cdac\b(.*?)^\.ends", cells_text, re.M | re.I | re.S)
    if not m:
        raise ConvError("no cictherm_cdac in the run's netlist")
    ca = cb = 0.0
    na = nb = 0
    for ln in m.group(1).splitlines():
        parts = ln.split()
        if len(parts) < 4 or not parts[0].lower().startswith("x") or "cap_cmim" not in ln.lower():
            continue
        w = re.search(r"\bw=(\S+)", ln, re.I)
        l = re.search(r"\bl=(\S+)", ln, re.I)
        c = cmim_cap(_um(w.group(1)), _um(l.group(1)), carea)
        bottom = parts[2].lower()
        if re.fullmatch(r"a\d", bottom):
            ca += c
            na += 1
        elif re.fullmatch(r"bb\d", bottom):
            cb += c
            nb += 1
    if na != 1023 or nb != 1023:
        raise ConvError(f"expected 1023 A and 1023 B bit units, found {na} and {nb}")
    return cb / ca


def trial_codes(code):
    """The trial code applied at each of the ten bits, MSB first, for a final code."""
    out = []
    for k in range(N_BITS):
        keep = (code >> (N_BITS - k)) << (N_BITS - k)
        out.append(keep | (1 << (N_BITS - 1 - k)))
    return out


def analyse(wave_path, run_text, cells_text, vdd, vddd):
    w = read_wrdata(wave_path, VECTORS)
    t = w["time"]
    fig = {}
    t_en = first_crossing(t, w["en"], vdd / 2)
    try:
        t_done = first_crossing(t, w["done"], vddd / 2, after=t_en)
    except WaveformError:
        t_done = None
    t_smp_rise = first_crossing(t, w["smp"], vdd / 2, after=t_en)
    t_smpt_fall = first_crossing(t, w["smpt"], vdd / 2, rising=False, after=t_smp_rise)
    t_smp_fall = first_crossing(t, w["smp"], vdd / 2, rising=False, after=t_smp_rise)
    fig["hold_ns"] = (t_smp_fall - t_smpt_fall) * 1e9
    fig["t_smp_fall_us"] = t_smp_fall * 1e6
    vbh = value_at(t, w["vbh"], t_smpt_fall)
    vbl = value_at(t, w["vbl"], t_smpt_fall)
    fig["vbh_mv"] = vbh * 1e3
    fig["dvbe_mv"] = (vbh - vbl) * 1e3
    carea = cap_area_at_corner(run_text)
    alpha = dac_alpha(cells_text, carea)
    fig["alpha"] = alpha
    mu = cd.mu_of(vbh, vbl, alpha)
    fig["mu_1024"] = 1024 * mu

    # front end's supply current (I + 8I, both copies of vbp): 95 % of its value at done
    i_fe = np.abs(w["i_fe"])
    t_end = t_done if t_done is not None else t[-1]
    i_final = value_at(t, i_fe, t_end)
    t95 = first_crossing(t, i_fe, 0.95 * i_final, after=t_en)
    fig["t_fe95_us"] = (t95 - t_en) * 1e6
    fig["bias_lead_us"] = (t_smp_rise - t95) * 1e6

    if t_done is None:
        fig["completed"] = 0
        return fig
    fig["completed"] = 1
    fig["t_done_us"] = t_done * 1e6
    t_read = t_done + 100e-9
    code = cd.code_from_bits([value_at(t, w[f"c{i}"], t_read) for i in range(9, -1, -1)], vddd)
    fig["code"] = code
    fig["vcm_err_uv"] = abs(value_at(t, w["vcm"], t_smpt_fall) - value_at(t, w["vcm"], t_done)) * 1e6
    ideal = cd.ideal_code(mu)
    fig["abs_err_lsb"] = abs(code - 1024 * mu)
    fig["floor_err_lsb"] = code - ideal

    # V_LSB from the ten trials: top - vh = V_LSB * (D_k - x) before each strobe
    dk = np.array(trial_codes(code), dtype=float)
    tk = [t_smp_fall + k * CPB * T_CLK + T_SAMPLE_IN_BIT for k in range(N_BITS)]
    diff = np.array([value_at(t, w["top"], x) - value_at(t, w["vh"], x) for x in tk])
    a, b = np.polyfit(dk, diff, 1)
    if a <= 0:
        raise ConvError("the top plate does not rise with the trial code")
    fig["v_lsb_uv"] = a * 1e6
    fig["fit_code"] = -b / a
    t_res = min(t_done + 400e-9, t[-1])
    residue = value_at(t, w["top"], t_res) - value_at(t, w["vh"], t_res)
    fig["frac_code"] = cd.fractional_code(code, residue, a)
    fig["frac_err_lsb"] = abs(fig["frac_code"] - 1024 * mu)
    # unclamped: a residue read with the analog off lands far outside the code (R23)
    fig["residue_lsb"] = -residue / a
    fig["frac_raw_err_lsb"] = abs(code - residue / a - 1024 * mu)

    # the analog off two cycles after done, and its current from done + 2 us on
    t_last = t[-1]
    try:
        fig["t_off_us"] = (first_crossing(t, w["off"], vdd / 2, after=t_done) - t_done) * 1e6
    except WaveformError:
        fig["t_off_us"] = -1.0
    if t_last >= t_done + T_OFF_FROM + T_OFF_SPAN - 1e-9:
        sel = (t >= t_done + T_OFF_FROM) & (t <= t_done + T_OFF_FROM + T_OFF_SPAN)
        fig["i_off_na"] = float(_trapezoid(-w["i_vdda"][sel], t[sel]) / T_OFF_SPAN) * 1e9

    valid = abs(code - ideal) <= VALID_LSB
    fig["valid"] = 1 if valid else 0
    if valid:
        fig["t_valid_us"] = (t_done - t_en) * 1e6
        sel = (t >= t_en) & (t <= t_done)
        tt, ii = t[sel], -w["i_vdda"][sel]
        fig["i_avg_ua"] = float(_trapezoid(ii, tt) / (tt[-1] - tt[0])) * 1e6
    return fig


def print_figures(fig, prefix=""):
    for k, v in fig.items():
        if isinstance(v, float):
            print(f"{prefix}{k} = {v:.6g}")
        else:
            print(f"{prefix}{k} = {v}")


def run_files(run_dir):
    """The run's deck text (run.sp or header.spice) and its cells netlist."""
    run_dir = Path(run_dir)
    for name in ("run.sp", "header.spice"):
        if (run_dir / name).exists():
            run_text = (run_dir / name).read_text()
            break
    else:
        raise ConvError(f"no run.sp or header.spice in {run_dir}")
    cells = run_dir / "cells.spice"
    if not cells.exists():
        raise ConvError(f"no cells.spice in {run_dir}")
    return run_text, cells.read_text()


def env_float(name):
    v = os.environ.get(name)
    if v is None or v == "":
        raise ConvError(f"{name} is not set")
    return float(v)
