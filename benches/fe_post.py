"""Post script of the fe and fe_block benches: slope and trimmed curvature for the array's alpha at the corner."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import conv  # noqa: E402
from meas.codes import mu_of  # noqa: E402

CDAC = ROOT / "circuits" / "cictherm_cdac.spice"
T_LO, T_A, T_B = -40.0, 27.0, 85.0   # range ends; trim points (specification)
SLOPE_MIN = 1.25                     # rows fe_slope and slope
DVBE_STEP_MAX = 0.3e-3               # dVbe moves by 0.19 mV/C; more marks a failed point
I_TEST = 0.5e-6                      # fe.sp's test current into the outputs, each sign


def fail(msg):
    print(f"fe_post: {msg}", file=sys.stderr)
    sys.exit(1)


def read_points(path):
    """Columns of the deck's wrdata file by vector name, sorted from -40 to 85 C in 1 C steps."""
    try:
        lines = [ln.split() for ln in Path(path).read_text().splitlines() if ln.strip()]
    except OSError as exc:
        fail(f"cannot read {path}: {exc}")
    if not lines or lines[0][0] != "temp-sweep":
        fail(f"{path}: no temp-sweep header")
    names = lines[0]
    rows = []
    for parts in lines[1:]:
        if len(parts) != len(names):
            fail(f"{path}: a row of {len(parts)} columns, {len(names)} named")
        rows.append([float(x) for x in parts])
    rows.sort()
    cols = {n: [r[k] for r in rows] for k, n in enumerate(names)}
    temps = [round(t, 6) for t in cols["temp-sweep"]]
    if temps != [T_LO + k for k in range(126)]:
        fail(f"{path}: expected 1 C steps from -40 to 85 C, found {len(temps)} points")
    cols["temp"] = temps
    return cols


def check_smooth(temps, vbh, vbl):
    """A failed operating point shows as a step in dVbe or a rise of VBH with temperature."""
    dv = [h - l for h, l in zip(vbh, vbl)]
    for k in range(1, len(temps)):
        if not 0 < dv[k] - dv[k - 1] < DVBE_STEP_MAX or vbh[k] >= vbh[k - 1]:
            fail(f"dVbe or VBH not smooth between {temps[k - 1]:g} and {temps[k]:g} C "
                 f"(dVbe {dv[k - 1] * 1e3:.4f} to {dv[k] * 1e3:.4f} mV): a failed operating point")


def switch_figures(run_dir, cols, temps):
    """fe.sp only: the closed output gates' resistance, the drain switches' drop, dVbe swapped.
    One instance: single mode, then swapped, each with 0 and +-I_TEST into both outputs."""
    runs = {tag: read_points(run_dir / f"fe_{tag}.txt") for tag in ("rp", "rn", "swp", "sp", "sn")}
    for c in runs.values():
        check_smooth(temps, c["v(vbh)"], c["v(vbl)"])

    def r_on(out, group, plus, minus):
        p = [o - g for o, g in zip(runs[plus][f"v({out})"], runs[plus][f"v(xfe.{group})"])]
        m = [o - g for o, g in zip(runs[minus][f"v({out})"], runs[minus][f"v(xfe.{group})"])]
        return [(a - b) / (2 * I_TEST) for a, b in zip(p, m)]

    # single mode: P on vbl, Q on vbh; swapped: Q on vbl, P on vbh
    r_vbl = [max(a, b) for a, b in zip(r_on("vbl", "np", "rp", "rn"), r_on("vbl", "nq", "sp", "sn"))]
    r_vbh = [max(a, b) for a, b in zip(r_on("vbh", "nq", "rp", "rn"), r_on("vbh", "np", "sp", "sn"))]
    for name, r in (("r_tg_vbl_ohm", r_vbl), ("r_tg_vbh_ohm", r_vbh)):
        if not all(0 < x < 1e5 for x in r):
            fail(f"{name}: a resistance out of range ({min(r):g} to {max(r):g} ohm)")
        k = max(range(len(r)), key=r.__getitem__)
        print(f"{name} = {r[k]:.5g}")
        print(f"{name}_at_c = {temps[k]:g}")
        for t, tag in ((T_LO, "m40"), (T_A, "27"), (T_B, "85")):
            print(f"{name}_{tag} = {r[temps.index(t)]:.5g}")

    # drain switches at 2 uA: unit 0 into P (VBL), unit 1 into Q (VBH); source headroom
    sp = [d - g for d, g in zip(cols["v(xfe.d0)"], cols["v(xfe.np)"])]
    sq = [d - g for d, g in zip(cols["v(xfe.d1)"], cols["v(xfe.nq)"])]
    vsd = [v - d for v, d in zip(cols["v(vdd_f)"], cols["v(xfe.d1)"])]
    print(f"sw_drop_vbl_mv_m40 = {sp[0] * 1e3:.5g}")
    print(f"sw_drop_vbh_mv_m40 = {sq[0] * 1e3:.5g}")
    print(f"sw_drop_mv_max = {max(sp + sq) * 1e3:.5g}")
    print(f"vsd_8i_min_v = {min(vsd):.5g}")

    # dVbe with another unit on the I side and the groups swapped, beside the single one
    sw = runs["swp"]
    for t, tag in ((T_LO, "m40"), (T_A, "27"), (T_B, "85")):
        j = temps.index(t)
        d1 = cols["v(vbh)"][j] - cols["v(vbl)"][j]
        d2 = sw["v(vbh)"][j] - sw["v(vbl)"][j]
        print(f"dvbe_swp_{tag} = {d2:.7f}")
        print(f"dvbe_swp_minus_single_uv_{tag} = {(d2 - d1) * 1e6:.4g}")


def figures(temps, vbh, vbl, alpha):
    """Slope in codes/C over -40 to 85 C and worst error after the 27/85 C trim."""
    mu = [mu_of(h, l, alpha) for h, l in zip(vbh, vbl)]
    ia, ib = temps.index(T_A), temps.index(T_B)
    slope = 1024 * (mu[ib] - mu[0]) / (T_B - T_LO)
    gain = (T_B - T_A) / (mu[ib] - mu[ia])
    curv = max(abs(T_A + (m - mu[ia]) * gain - t) for t, m in zip(temps, mu))
    return mu, slope, curv


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ""))
    try:
        run_text = (run_dir / "run.sp").read_text()
        carea = conv.cap_area_at_corner(run_text)
        alpha = conv.dac_alpha(CDAC.read_text(), carea)
        t_corner = conv.env_float("SIGNOFF_TEMP")
    except (OSError, conv.ConvError) as exc:
        fail(f"no alpha or temperature for this run: {exc}")
    cols = read_points(run_dir / "fe_temp.txt")
    temps, vbh, vbl = cols["temp"], cols["v(vbh)"], cols["v(vbl)"]
    check_smooth(temps, vbh, vbl)
    if t_corner not in temps:
        fail(f"the corner's temperature {t_corner:g} C is not a sweep point")

    # currents at the corner's temperature
    k = temps.index(t_corner)
    for name, col, scale in (("i_bias_ua", "i(vbias)", -1e6), ("i_fe_ua", "i(vfe)", -1e6),
                             ("bias_ok_v", "v(bias_ok)", 1.0)):
        if col in cols:
            print(f"{name} = {scale * cols[col][k]:.5g}")
    for t, tag in ((T_LO, "m40"), (T_A, "27"), (T_B, "85")):
        j = temps.index(t)
        print(f"vbh_{tag} = {vbh[j]:.6f}")
        print(f"dvbe_{tag} = {vbh[j] - vbl[j]:.7f}")

    if "fe_swp.txt" in run_text:
        switch_figures(run_dir, cols, temps)

    mu, slope, curv = figures(temps, vbh, vbl, alpha)
    print(f"alpha = {alpha:.5f}")
    print(f"mu_m40 = {mu[0]:.6f}")
    print(f"mu_85 = {mu[-1]:.6f}")
    print(f"codes_per_c = {slope:.5f}")
    print(f"curv_c = {curv:.5f}")

    # alpha search, 6.00 to 11.00 in 0.01 steps
    best = None
    for n in range(501):
        a = 6.0 + 0.01 * n
        _, s, c = figures(temps, vbh, vbl, a)
        key = (s < SLOPE_MIN, c)
        if best is None or key < best[0]:
            best = (key, a, s, c)
    (short, _), a, s, c = best
    print(f"alpha_best = {a:.2f}")
    print(f"codes_per_c_best = {s:.5f}")
    print(f"curv_c_best = {c:.5f}")
    print(f"alpha_best_meets_slope = {0 if short else 1}")


if __name__ == "__main__":
    main()
