"""Command benches made of whole-circuit conversions: conv and step."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import conv, trim  # noqa: E402

PARALLEL = 3
TEMPS = [-40.0, 27.0, 85.0]
TEMPS_TT = [-40.0, 0.0, 27.0, 55.0, 85.0]   # the trim row's five points
STEP_V = -0.010


def step_window():
    """Start and end of the VDDA step, read from the conversion deck's supply."""
    m = re.search(r"^Vdda VDDA 0 pwl\(0 \{vdd\} ([0-9.]+)u \{vdd\} ([0-9.]+)u",
                  (ROOT / "benches/conv.sp").read_text(), re.M)
    if not m:
        raise SystemExit("benches/conv.sp: no stepped Vdda line")
    return float(m.group(1)) * 1e-6, float(m.group(2)) * 1e-6


def spiceinit():
    pdk = os.environ["PDK_ROOT"]
    osdi = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / name).exists():
            raise SystemExit(f"missing {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def deck(temp, dvstep):
    body = (ROOT / "benches/conv.sp").read_text().split("\n", 1)[1]
    body = body.replace("$ROOT", str(ROOT))
    body = body.replace(".param dvstep=0", f".param dvstep={dvstep}")
    where = "the corner's temperature" if temp is None else f"{temp} C"
    head = [f"cictherm conversion at {where} (benches/convrun.py)",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]
    if temp is not None:
        head.append(f".temp {temp}")
    return "\n".join(head) + "\n" + body


def ngspice(tag, text, init=()):
    """Run a deck in its own folder under SIGNOFF_DIR; the folder and ngspice's log.
    init: more .spiceinit lines (such as variables that the deck reads)."""
    d = Path(os.environ["SIGNOFF_DIR"]) / tag
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(spiceinit() + "".join(f"{ln}\n" for ln in init))
    (d / "run.sp").write_text(text)
    with open(d / "run.log", "w") as log:
        rc = subprocess.call(["ngspice", "-b", "run.sp"], cwd=d, stdout=log,
                             stderr=subprocess.STDOUT)
    logtext = (d / "run.log").read_text()
    bad = [ln for ln in logtext.splitlines()
           if ln.lower().lstrip().startswith("error") or "timestep too small" in ln.lower()
           or "simulation(s) aborted" in ln.lower()][:5]
    if rc != 0 or bad:
        raise SystemExit(f"ngspice failed in {d} (exit {rc}): {bad}")
    return d, logtext


def run_one(tag, temp, dvstep, need_done=True):
    """One whole conversion in its own folder: its figures (SystemExit without done)."""
    d, _ = ngspice(tag, deck(temp, dvstep))
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    fig = conv.analyse(d / "conv_wave.txt", header, cells,
                       conv.env_float("SIGNOFF_VDD"), conv.env_float("SIGNOFF_VDDD"))
    if need_done and not fig.get("completed"):
        raise SystemExit(f"no completed conversion in {d}")
    return fig


def tag_of(temp):
    return f"t{temp:+.0f}"


def conv_bench():
    """Every temperature of the corner converted once, model codes from block decks."""
    import modelrun
    tt = os.environ.get("SIGNOFF_CORNER") == "tt"
    temps = TEMPS_TT if tt else TEMPS
    model_temps = [-40.0, 27.0, 85.0] if tt else [27.0]
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = [pool.submit(run_one, tag_of(tp), tp, 0.0, False) for tp in temps]
        # FIFO: the fe deck starts before any task that waits for it
        fe = pool.submit(modelrun.blocks.front_end)
        params = {tp: pool.submit(lambda t: modelrun.params_at(t, fe.result()), tp)
                  for tp in model_temps}
        figs = [r.result() for r in runs]
        params = {tp: p.result() for tp, p in params.items()}
    bad = []
    for tp, f in zip(temps, figs):
        print(f"conversion at {tp:g} C in {tag_of(tp)}:")
        conv.print_figures({k: v for k, v in f.items() if k != "i_avg_ua"})
        if not f.get("completed"):
            bad.append(f"{tp:g} C (no done)")
        elif not f.get("valid"):
            bad.append(f"{tp:g} C (code {f['code']}, 1024 mu {f['mu_1024']:.2f})")
    print(f"temps_converted = {len(temps) - len(bad)}")
    if bad:
        raise SystemExit("conv: invalid code at " + ", ".join(bad))
    by_t = dict(zip(temps, figs))
    print(f"i_avg_ua = {by_t[27.0]['i_avg_ua']:.6g}")
    fr = [by_t[t]["frac_code"] for t in (-40.0, 85.0)]
    ic = [by_t[t]["code"] for t in (-40.0, 85.0)]
    print(f"int_codes_per_c = {trim.slope([-40.0, 85.0], ic):.5f}")
    print(f"codes_per_c = {trim.slope([-40.0, 85.0], fr):.5f}")
    if tt:
        errs = trim.trim_errors(temps, [f["frac_code"] for f in figs])
        for tp, e in zip(temps, errs):
            print(f"trim_err_at_{'m' if tp < 0 else ''}{abs(tp):.0f}_c = {abs(e):.4f}")
        print(f"trim_error_c = {max(abs(e) for e in errs):.4f}")
    diffs = {}
    for tp, p in params.items():
        code = modelrun.model_code(p, tp)
        diffs[tp] = abs(code - by_t[tp]["code"])
        print(f"model_code_at_{'m' if tp < 0 else ''}{abs(tp):.0f} = {code}")
    print(f"code_diff_27 = {diffs[27.0]}")
    if tt:
        print(f"code_diff_ends = {max(diffs[-40.0], diffs[85.0])}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode == "conv":
        import blocks
        try:
            conv_bench()
        except (blocks.BlockError, conv.ConvError, ValueError) as exc:
            raise SystemExit(f"convrun conv: {exc}")
    elif mode == "step":
        f = run_one("step", None, STEP_V)
        conv.print_figures(f)
        t0, t1 = step_window()
        inside = f["t_smp_fall_us"] * 1e-6 < t0 and t1 < f["t_done_us"] * 1e-6
        print(f"step_err_lsb = {f['frac_err_lsb']:.4f}")
        print(f"step_in_convert = {1 if inside else 0}")
    else:
        raise SystemExit("usage: convrun.py conv|step")


if __name__ == "__main__":
    main()
