"""Tests of the behavioural model."""
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from meas import dnl as mdnl
from model import (NetlistError, Params, convert, draw_arrays, figures, ktc_v, mu_of,
                   parse_cdac, unit_c)
from model.dac import SIGMA_AREA
from model.figures import dnl_lsb, min_step_codes, ramp_codes

ROOT = Path(__file__).resolve().parent.parent
CDAC = (ROOT / "circuits" / "cictherm_cdac.spice").read_text()
CJ, CJSW = 1.5e-15, 40e-18          # cap_cmim at tt
VSUM = 1.1                          # VBH + alpha dVbe near 27 C


def params(**kw):
    """Synthetic front end (VBH falling 1.6 mV/C, dVbe = kT/q ln 8) and block figures."""
    t = np.arange(-40.0, 86.0, 5.0)
    vbh = 0.66 - 1.6e-3 * (t - 27.0) - 1e-6 * (t - 27.0) ** 2
    vbl = vbh - 8.617333e-5 * (t + 273.15) * math.log(8)
    p = Params(temps_c=t, vbh_v=vbh, vbl_v=vbl, cj_f_um2=CJ, cjsw_f_um=CJSW,
               c_top_par_f=0.5e-12, tau_s=1e-12, vos_v=0.0, vn_v=0.0, c_hold_f=2e-12,
               temp_k=300.15)
    return replace(p, **kw)


def inputs(mu, alpha):
    """VBH and VBL giving mu at this alpha, VBH + alpha dVbe = VSUM."""
    mu = np.asarray(mu, float)
    vbh = VSUM * (1 - mu)
    return vbh, vbh - VSUM * mu / alpha


def ideal():
    return draw_arrays(parse_cdac(CDAC), CJ, CJSW, seed=0)


def v_lsb(arrays, p):
    return arrays.a[0] * VSUM / (arrays.c_total + p.c_top_par_f)


def test_ktc_of_1pf_at_300k_is_64uv():
    assert ktc_v(1e-12, 300.0) == pytest.approx(64e-6, rel=0.01)


def test_ideal_model_gives_floor_of_1024_mu():
    ar, p = ideal(), params()
    rng = np.random.default_rng(11)
    k = np.arange(1, 1024)
    mu = np.concatenate([(np.arange(2 ** 14) + 0.5) / 2 ** 14, rng.uniform(0, 1, 4000),
                         (k + 1e-6) / 1024, (k - 1e-6) / 1024, [1e-9, 1 - 1e-9]])
    vbh, vbl = inputs(mu, ar.alpha)
    want = np.floor(1024 * mu_of(vbh, vbl, ar.alpha)).astype(int)
    assert np.array_equal(want, np.floor(1024 * mu).astype(int))
    assert np.array_equal(convert(p, ar, vbh, vbl), want)


def test_committed_netlist_is_binary_with_alpha_near_7p8():
    u = parse_cdac(CDAC)
    assert u.problems == []
    for arr in "AB":
        assert [u.count(arr, i) for i in range(10)] == [2 ** i for i in range(10)]
        assert u.count(arr, 10) == 1
    assert ideal().alpha == pytest.approx(7.8, abs=0.02)


def drop_lines(text, prefix, n=None):
    out, k = [], 0
    for ln in text.splitlines():
        if ln.startswith(prefix) and (n is None or k < n):
            k += 1
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


def test_missing_bit_non_binary_count_and_missing_array_are_refused():
    with pytest.raises(NetlistError, match="A bit 3 missing"):
        parse_cdac(drop_lines(CDAC, "XCA3_"))
    extra = CDAC.replace("XCB5_0 ", "XCB5_x top_b30 bb5 cap_cmim w=3.275u l=3.28u\nXCB5_0 ")
    with pytest.raises(NetlistError, match="B bit 5: 33 units, binary needs 32"):
        parse_cdac(extra)
    with pytest.raises(NetlistError, match="array B missing"):
        parse_cdac(drop_lines(CDAC, "XCB"))
    odd = re.sub(r"^(XCB7_3 .*) w=3.275u", r"\1 w=3.3u", CDAC, count=1, flags=re.M)
    with pytest.raises(NetlistError, match="B units of 2 sizes"):
        parse_cdac(odd)
    off = re.sub(r"^XCA9_3 top_a0 ", "XCA9_3 VSS ", CDAC, count=1, flags=re.M)
    with pytest.raises(NetlistError, match="XCA9_3: top plate on VSS"):
        parse_cdac(off)
    # what the netlist holds, when not strict
    u = parse_cdac(drop_lines(CDAC, "XCA8_", n=1), strict=False)
    assert u.count("A", 8) == 255 and u.problems == ["A bit 8: 255 units, binary needs 256"]


def test_one_a_unit_missing_from_bit_8_shows_at_its_codes():
    p = params()
    ar = draw_arrays(parse_cdac(drop_lines(CDAC, "XCA8_", n=1), strict=False), CJ, CJSW, 0)
    dnl, _ = mdnl.dnl_inl(ramp_codes(p, ar, points=2 ** 18))
    # thresholds of the ramp variable m (VBH ~ 1 - m, dVbe ~ m/alpha):
    # code D starts at m_D = A(D) / (A(D) + B_clr(D)/alpha), in units of the arrays
    d = np.arange(1025)
    bits = (d[:, None] >> np.arange(10)) & 1
    a_set, b_clr = bits @ ar.a, (1 - bits) @ ar.b + ar.b_d
    m = a_set / (a_set + b_clr / ar.alpha)
    m[1024] = 1.0
    width = np.diff(m)[1:-1]
    want = width / width.mean() - 1
    assert np.max(np.abs(dnl - want)) < 0.01          # histogram of 256 points a code
    # bit 8 turns on at 256 and off at 512, on again at 768: a unit of (1 - mu) LSB
    assert dnl[255 - 1] == pytest.approx(-0.75, abs=0.01)
    assert dnl[511 - 1] == pytest.approx(+0.50, abs=0.01)
    assert dnl[767 - 1] == pytest.approx(-0.25, abs=0.01)
    rest = np.delete(dnl, [254, 510, 766])
    assert np.max(np.abs(rest)) < 0.01


def test_unit_mismatch_is_0p88_percent_for_1p14_um_and_seeded():
    rng = np.random.default_rng(5)
    g = rng.normal(1.0, SIGMA_AREA, 200_000)
    c = unit_c(1.14, 1.14, CJ, CJSW, g) / unit_c(1.14, 1.14, CJ, CJSW)
    assert np.std(c) == pytest.approx(0.0088, rel=0.01)      # 0.01/1.14; sampling 0.2 %
    u = parse_cdac(CDAC)
    a, b, c = (draw_arrays(u, CJ, CJSW, s) for s in (7, 7, 8))
    assert np.array_equal(a.a, b.a) and np.array_equal(a.b, b.b)
    assert not np.array_equal(a.a, c.a)
    assert np.array_equal(draw_arrays(u, CJ, CJSW, None).a, ideal().a)
    # per bit: sigma of the LSB's single A unit over many samples
    lsb = np.array([draw_arrays(u, CJ, CJSW, s).a[0] for s in range(1, 801)])
    assert np.std(lsb) / ideal().a[0] == pytest.approx(0.0088, rel=0.1)


def test_settling_departs_from_floor_with_tau_a_third_of_t_decide():
    ar = ideal()
    p = params(tau_s=750e-9 / 3)
    # hand-worked: 1024 mu = 260: MSB cleared, then the 256 trial reads -4 + 256 e^-3 > 0
    # and is cleared too; 767.5: the 768 trial reads 0.5 - 256 e^-3 < 0 and is kept
    assert convert(p, ar, *inputs([260.0 / 1024, 767.5 / 1024], ar.alpha)).tolist() == [255, 768]
    mu = (np.arange(2 ** 14) + 0.5) / 2 ** 14
    vbh, vbl = inputs(mu, ar.alpha)
    err = convert(p, ar, vbh, vbl) - np.floor(1024 * mu)
    assert np.count_nonzero(err) > 100
    assert np.max(np.abs(err)) <= math.ceil(512 * math.exp(-3))
    assert np.array_equal(convert(params(tau_s=1e-12), ar, vbh, vbl), np.floor(1024 * mu))


def test_offset_sign_and_frozen_ktc_noise():
    ar = ideal()
    p = params()
    vbh, vbl = inputs(np.full(4, 400.5 / 1024), ar.alpha)
    assert set(convert(replace(p, vos_v=v_lsb(ar, p)), ar, vbh, vbl)) == {399}
    assert set(convert(replace(p, vos_v=-v_lsb(ar, p)), ar, vbh, vbl)) == {401}
    # kT/C of a 10 fF hold: 643 uV, about 5.4 LSB, dithers the floor
    p = params(c_hold_f=10e-15)
    sig = math.sqrt(ktc_v(ar.c_total + p.c_top_par_f, p.temp_k) ** 2
                    + ktc_v(p.c_hold_f, p.temp_k) ** 2) / v_lsb(ar, p)
    vbh, vbl = inputs(np.full(40_000, 400.3 / 1024), ar.alpha)
    c = convert(p, ar, vbh, vbl, rng=np.random.default_rng(3))
    assert c.mean() == pytest.approx(400.3 - 0.5, abs=0.1)
    assert c.std() == pytest.approx(math.sqrt(sig ** 2 + 1 / 12), rel=0.03)


def test_figures_of_a_sample_are_seeded_and_monotonic():
    p = params(tau_s=50e-9, vn_v=30e-6, vos_v=200e-6)
    ar = draw_arrays(parse_cdac(CDAC), CJ, CJSW, seed=4)
    f1 = figures(p, ar, 4, code_27=397.0, codes_per_c=1.3)
    f2 = figures(p, ar, 4, code_27=397.0, codes_per_c=1.3)
    assert f1 == f2
    assert f1["min_step_codes"] >= 0 and f1["min_step_codes"] == min_step_codes(p, ar)
    temps = [t for t, _ in f1["rows"]]
    assert temps[0] == -40 and temps[-1] == 85 and 27 in temps
    assert abs(dict(f1["rows"])[27.0]) < 1e-9 and abs(dict(f1["rows"])[85.0]) < 1e-9
    assert f1["trim_error_c"] == max(abs(e) for _, e in f1["rows"])
    assert f1["dnl_lsb"] == dnl_lsb(p, ar)[0]
    f5 = figures(p, ar, 4, code_27=397.0, codes_per_c=1.3, step_c=5.0)
    assert [t for t, _ in f5["rows"]][13:16] == [25.0, 27.0, 30.0]


def test_dnl_of_30_samples_of_the_committed_arrays():
    p, u = params(), parse_cdac(CDAC)
    whole, sensor = [], []
    for seed in range(1, 31):
        ar = draw_arrays(u, CJ, CJSW, seed)
        whole.append(dnl_lsb(p, ar, points=2 ** 16)[0])
        sensor.append(dnl_lsb(p, ar, points=2 ** 15, mu_lo=0.3, mu_hi=0.5)[0])
    print(f"\nworst |DNL| of 30 samples: {max(whole):.3f} LSB over every code, "
          f"{max(sensor):.3f} LSB over mu 0.3 to 0.5 (limit 0.5)")
    # sigma of the MSB step about 0.15 LSB: the worst of 30 lies near 2 to 3 sigma
    assert 0.15 < max(sensor) <= max(whole) < 1.0
