"""Datasheet plots from a sign-off run folder."""
from __future__ import annotations

import argparse
import datetime as dt
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import conv, trim  # noqa: E402
from meas.waveform import first_crossing, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_TEMPS = (-40, 27, 85)
TRIM_TEMPS = (-40, 0, 27, 55, 85)
ERR_LIMIT_C = 2.0
SIZE_IN, DPI = (6.4, 4.0), 100  # 640 x 400 pixels
STYLE = {"tt": ("C0", "o"), "ss_cold": ("C1", "v"), "ff_hot": ("C3", "^")}


class PlotError(RuntimeError):
    pass


def param(text, name):
    m = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", text, re.M)
    if not m:
        raise PlotError(f"no .param {name} in the run's deck")
    return float(m.group(1))


def conversion(run_dir, deck_dir=None):
    """conv.analyse of one run folder; the deck and cells from deck_dir if given."""
    run_dir = Path(run_dir)
    wave = run_dir / "conv_wave.txt"
    if not wave.exists():
        raise PlotError(f"missing {wave}")
    run_text, cells = conv.run_files(deck_dir or run_dir)
    fig = conv.analyse(wave, run_text, cells, param(run_text, "vdd"), param(run_text, "vddd"))
    if not fig.get("completed"):
        raise PlotError(f"no completed conversion in {run_dir}")
    return fig


def run_date(run):
    """The run's date: report.json's time, else the newest waveform's."""
    files = [run / "report.json"]
    if not files[0].exists():
        files = list(run.glob("spec/*/*/conv_wave.txt")) + list(run.glob("spec/*/*/*/conv_wave.txt"))
    if not files:
        raise PlotError(f"{run}: no report.json and no waveforms")
    t = max(f.stat().st_mtime for f in files)
    return dt.datetime.fromtimestamp(t, dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def new_figure(caption, rows=1, heights=None):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True,
                             gridspec_kw={"height_ratios": heights} if heights else None)
    fig.text(0.01, 0.01, caption, fontsize=6.5, color="0.35")
    return fig, axes


def save(fig, path):
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


# ---- (a) code against temperature ----
def conv_dirs(run, corner, temp):
    """The conv bench's folder of one conversion, and its corner's folder (header, cells)."""
    base = run / f"spec/conv/{corner}"
    return base / f"t{temp:+d}", base


def corner_codes(run):
    out = {}
    for c in CORNERS:
        figs = [conversion(*conv_dirs(run, c, t)) for t in CORNER_TEMPS]
        out[c] = figs
    return out


def trim_points(run):
    return [conversion(*conv_dirs(run, "tt", t)) for t in TRIM_TEMPS]


def plot_codes(corners, tpts, caption, path):
    fig, ax = new_figure(caption)
    for c, figs in corners.items():
        colour, mark = STYLE[c]
        fr = [f["frac_code"] for f in figs]
        s = trim.slope(CORNER_TEMPS, fr)
        ax.plot(CORNER_TEMPS, [f["code"] for f in figs], mark, color=colour, ms=6,
                label=f"{c}: code ({s:.3f} codes/C)")
        ax.plot(CORNER_TEMPS, fr, "-", color=colour, lw=0.8)
    ax.plot(TRIM_TEMPS, [f["frac_code"] for f in tpts], "kx", ms=6,
            label="tt, the trim row's five points: fractional code")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("code")
    ax.set_title("Code against temperature (transistors; lines: fractional code)", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper left")
    save(fig, path)


# ---- (b) error after trim ----
def model_band(run):
    """Mean and 3 sigma of the model's error per temperature, or None without a model run."""
    files = sorted(run.glob("spec/model/tt_sample_*/model_err.csv"))
    if not files:
        return None
    temps, errs = None, []
    for f in files:
        d = np.genfromtxt(f, delimiter=",", names=True)
        if d.dtype.names is None or not {"temp_c", "err_c"} <= set(d.dtype.names):
            raise PlotError(f"{f}: expected columns temp_c,err_c")
        t = np.atleast_1d(d["temp_c"])
        if temps is None:
            temps = t
        elif len(t) != len(temps) or np.any(np.abs(t - temps) > 1e-9):
            raise PlotError(f"{f}: temperatures differ from {files[0]}")
        errs.append(np.atleast_1d(d["err_c"]))
    e = np.array(errs)
    sd = e.std(axis=0, ddof=1) if len(files) > 1 else np.zeros(len(temps))
    return temps, e.mean(axis=0), sd, len(files)


def plot_trim_error(tpts, band, caption, path):
    fig, ax = new_figure(caption)
    fr = [f["frac_code"] for f in tpts]
    errs = trim.trim_errors(list(map(float, TRIM_TEMPS)), fr)
    # words as a production trim fits them: on mean integer codes, half a code below 1024 mu
    g, o = trim.words(fr[TRIM_TEMPS.index(27)] - 0.5, fr[TRIM_TEMPS.index(85)] - 0.5)
    out = [trim.temp_c(trim.apply(f["code"], g, o)) - t for f, t in zip(tpts, TRIM_TEMPS)]
    if band is None:
        ax.text(0.5, 0.2, "model band: no model run in this folder", transform=ax.transAxes,
                ha="center", fontsize=9, color="0.3")
    else:
        t, mean, sd, n = band
        ax.fill_between(t, mean - 3 * sd, mean + 3 * sd, color="C0", alpha=0.2,
                        label=f"model, mean +- 3 sigma ({n} samples)")
        ax.plot(t, mean, "-", color="C0", lw=1)
    ax.plot(TRIM_TEMPS, errs, "ko-", ms=5, lw=0.8,
            label="tt transistors, fractional code")
    ax.plot(TRIM_TEMPS, out, "s", color="C2", ms=5, mfc="none",
            label=f"cictherm_trim on the integer code (words {g}, {o})")
    for s in (-1, 1):
        ax.axhline(s * ERR_LIMIT_C, color="C3", ls="--", lw=0.8)
    span = max([2.5] + [1.1 * abs(v) for v in list(errs) + out] +
               ([] if band is None else list(1.1 * (np.abs(band[1]) + 3 * band[2]))))
    ax.set_ylim(-span, span)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("error after trim (C)")
    ax.set_title("Error after the two-point trim at 27 and 85 C (limit +-2 C)", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper left")
    save(fig, path)


# ---- (c), (d) one conversion at tt ----
def conversion_window(run):
    d, base = conv_dirs(run, "tt", 27)
    f = conversion(d, base)
    w = read_wrdata(d / "conv_wave.txt", conv.VECTORS)
    t = w["time"]
    vdd = param(conv.run_files(base)[0], "vdd")
    t_en = first_crossing(t, w["en"], vdd / 2)
    t0, t1 = t_en - 0.5e-6, f["t_done_us"] * 1e-6 + 1.5e-6
    sel = (t >= t0) & (t <= t1)
    return f, {k: v[sel] for k, v in w.items()}, vdd


def plot_conversion(f, w, vdd, caption, path):
    fig, (ax, ad) = new_figure(caption, rows=2, heights=[3, 1.3])
    t_smp = first_crossing(w["time"], w["smp"], vdd / 2)
    sel = w["time"] >= t_smp - 0.5e-6
    tu = w["time"][sel] * 1e6
    top, vh = w["top"][sel] * 1e3, w["vh"][sel] * 1e3
    ax.plot(tu, top, lw=0.8, label="top plate")
    ax.plot(tu, vh, lw=1.0, color="C3", label="held vcm")
    # scale on the settled trials, so that switching kicks run off it
    tk = [f["t_smp_fall_us"] * 1e-6 + k * conv.CPB * conv.T_CLK + conv.T_SAMPLE_IN_BIT
          for k in range(conv.N_BITS)]
    trials = np.interp(tk, w["time"], w["top"]) * 1e3
    lo, hi = min(trials.min(), vh[-1]), max(trials.max(), vh[-1])
    pad = 0.2 * (hi - lo)
    ax.set_ylim(lo - pad, hi + pad)
    ax.set_ylabel("mV")
    ax.set_title(f"One conversion at tt, 27 C: code {f['code']} (fractional {f['frac_code']:.2f}), "
                 f"t_valid {f['t_valid_us']:.2f} us", fontsize=10)
    ax.legend(fontsize=8, loc="upper right")
    ax.grid(alpha=0.3)
    names = ("smpt", "smp", "done")
    for k, name in enumerate(names):
        ad.plot(tu, w[name][sel] / vdd * 0.8 + 1.1 * (len(names) - 1 - k), lw=0.9, color="k")
    ad.set_yticks([1.1 * (len(names) - 1 - k) + 0.4 for k in range(len(names))], names,
                  fontsize=8)
    ad.set_xlabel("time (us)")
    ad.set_xlim(tu[0], tu[-1])
    save(fig, path)


def plot_current(f, w, caption, path):
    fig, ax = new_figure(caption)
    tu = w["time"] * 1e6
    i = -w["i_vdda"] * 1e6
    top = float(np.percentile(i, 99.5)) * 1.2
    ax.plot(tu, i, lw=0.7, color="C0", label="VDDA current")
    ax.axhline(f["i_avg_ua"], color="C3", ls="--", lw=1,
               label=f"average, en to done: {f['i_avg_ua']:.1f} uA")
    peak = float(i.max())
    if peak > top:
        ax.text(0.01, 0.97, f"switching peaks up to {peak:.0f} uA cut off", transform=ax.transAxes,
                fontsize=7, va="top", color="0.3")
    ax.set_ylim(min(0.0, 1.2 * float(np.percentile(i, 0.5))), top)
    ax.set_xlim(tu[0], tu[-1])
    ax.set_xlabel("time (us)")
    ax.set_ylabel("uA")
    ax.set_title("Analog supply current through one conversion at tt, 27 C", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower right")
    save(fig, path)


def energy_table(run, corners):
    """Analog energy from en to done at each corner's own temperature: VDDA * I_avg * t."""
    own = {"tt": 27, "ss_cold": -40, "ff_hot": 85}
    print("| corner | temperature | en to done | analog current | VDDA | energy |")
    print("|---|---|---|---|---|---|")
    for c, figs in corners.items():
        f = figs[CORNER_TEMPS.index(own[c])]
        vdd = param(conv.run_files(conv_dirs(run, c, own[c])[1])[0], "vdd")
        e_nj = f["i_avg_ua"] * vdd * f["t_valid_us"] * 1e-3
        print(f"| {c} | {own[c]} C | {f['t_valid_us']:.2f} us | {f['i_avg_ua']:.1f} uA | "
              f"{vdd:.2f} V | {e_nj:.2f} nJ |")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("run", nargs="?", default="build/signoff/cictherm",
                    help="sign-off run folder (default build/signoff/cictherm)")
    ap.add_argument("--out", default="build/plots", help="folder for the PNGs (default build/plots)")
    ap.add_argument("--name", help="the run's name for the captions (default: its folder)")
    a = ap.parse_args(argv)
    run = Path(a.run)
    if not (run / "spec").is_dir():
        raise SystemExit(f"{run}: not a sign-off run folder (no spec/)")
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    caption = f"{a.name or 'run folder ' + a.run}, {run_date(run)}"
    try:
        corners = corner_codes(run)
        tpts = trim_points(run)
        plot_codes(corners, tpts, caption, out / "cictherm_code_temp.png")
        plot_trim_error(tpts, model_band(run), caption, out / "cictherm_trim_error.png")
        f, w, vdd = conversion_window(run)
        plot_conversion(f, w, vdd, caption, out / "cictherm_conversion.png")
        plot_current(f, w, caption, out / "cictherm_current.png")
        energy_table(run, corners)
    except (PlotError, conv.ConvError, OSError, ValueError) as exc:
        raise SystemExit(f"plots: {exc}")


if __name__ == "__main__":
    main()
