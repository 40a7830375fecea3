"""make demo: one whole-circuit conversion at the typical corner."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

CONFIG = "signoff/cictherm.toml"


def sim(bench, *extra):
    """Run one bench at tt through `signoff sim` and read the figures its post script printed."""
    out_dir = Path("build/demo") / bench
    out = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0",
                          "--out", str(out_dir), *extra], capture_output=True, text=True)
    text = out.stdout + out.stderr
    logs = sorted(out_dir.glob(f"spec/{bench}/*/post.log"))
    if out.returncode != 0 or not logs:
        print(text)
        sys.exit(f"the {bench} bench did not run")
    figs = {}
    for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", logs[0].read_text(), re.M):
        figs[m.group(1)] = float(m.group(2))
    return figs, text


def main():
    c, text = sim("conv", "--at", "temp=27")
    if "t_valid_us" not in c:
        print(text)
        sys.exit("no valid conversion: see the conv bench's log")
    f, _ = sim("fe")
    temps = [-40, 27, 85]
    alpha = c["alpha"]
    mu = []
    for tp in temps:
        tag = f"m{-tp}" if tp < 0 else f"{tp}"
        vbh, d = f[f"vbh_{tag}"], f[f"dvbe_{tag}"]
        mu.append(1024 * alpha * d / (vbh + alpha * d))
    t_est = float(np.interp(c["frac_code"], mu, temps))
    print("cictherm, one conversion at the typical corner (tt, 1.2 V, 27 C), transistors:")
    print(f"  code            {int(c['code'])}  (fractional {c['frac_code']:.2f}; 1024 mu from this run's VBH, VBL: {c['mu_1024']:.2f})")
    print(f"  temperature     {t_est:.1f} C  (untrimmed estimate from the typical front end's transfer)")
    print(f"  t_valid         {c['t_valid_us']:.2f} us  (limit 30 us)")
    print(f"  analog current  {c['i_avg_ua']:.1f} uA average from en to done  (limit 60 uA)")


if __name__ == "__main__":
    main()
