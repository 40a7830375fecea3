"""Command benches made of whole-circuit conversions: slope, trim and step."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import conv, trim  # noqa: E402

PARALLEL = 2
TEMPS = {"slope": [-40.0, 85.0], "trim": [-40.0, 0.0, 27.0, 55.0, 85.0]}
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
    # these benches read only the residue, 0.4 us after done: stop 0.5 us after it
    if "let t_end = t_done + 3u" not in body:
        raise SystemExit("benches/conv.sp: no 'let t_end = t_done + 3u' line")
    body = body.replace("let t_end = t_done + 3u", "let t_end = t_done + 0.5u")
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


def run_one(tag, temp, dvstep):
    d, _ = ngspice(tag, deck(temp, dvstep))
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    fig = conv.analyse(d / "conv_wave.txt", header, cells,
                       conv.env_float("SIGNOFF_VDD"), conv.env_float("SIGNOFF_VDDD"))
    if not fig.get("completed"):
        raise SystemExit(f"no completed conversion in {d}")
    return fig


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode in TEMPS:
        temps = TEMPS[mode]
        with ThreadPoolExecutor(PARALLEL) as pool:
            figs = list(pool.map(lambda tp: run_one(f"t{tp:+.0f}", tp, 0.0), temps))
        for tp, f in zip(temps, figs):
            tag = f"{'m' if tp < 0 else ''}{abs(tp):.0f}"
            print(f"code_{tag} = {f['code']}")
            print(f"frac_code_{tag} = {f['frac_code']:.4f}")
            print(f"mu_1024_{tag} = {f['mu_1024']:.4f}")
        fr = [f["frac_code"] for f in figs]
        ic = [f["code"] for f in figs]
        if mode == "slope":
            print(f"int_codes_per_c = {trim.slope(temps, ic):.5f}")
            print(f"codes_per_c = {trim.slope(temps, fr):.5f}")
        else:
            errs = trim.trim_errors(temps, fr)
            for tp, e in zip(temps, errs):
                tag = f"{'m' if tp < 0 else ''}{abs(tp):.0f}"
                print(f"err_{tag}_c = {abs(e):.4f}")
            print(f"error_c = {max(abs(e) for e in errs):.4f}")
    elif mode == "step":
        f = run_one("step", None, STEP_V)
        conv.print_figures(f)
        t0, t1 = step_window()
        inside = f["t_smp_fall_us"] * 1e-6 < t0 and t1 < f["t_done_us"] * 1e-6
        print(f"step_err_lsb = {f['frac_err_lsb']:.4f}")
        print(f"step_in_convert = {1 if inside else 0}")
    else:
        raise SystemExit("usage: convrun.py slope|trim|step")


if __name__ == "__main__":
    main()
