"""make demo: one whole-circuit conversion at the typical corner (27 C, 1.2 V).

Runs the conv bench and the front-end bench through the sign-off command's simulator
(`signoff sim`, which is not a sign-off) and prints the code, a temperature estimate,
t_valid and the analog current. The estimate is untrimmed: it maps the fractional code
onto 1024 mu(T) that the front-end bench gives at -40, 0, 27, 55 and 85 C with this
DAC's alpha, so it carries the typical front end's transfer, not a trim.
"""
import re
import subprocess
import sys

import numpy as np

CONFIG = "signoff/cictherm.toml"


def sim(bench):
    out = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt"],
                         capture_output=True, text=True)
    text = out.stdout + out.stderr
    m = re.search(rf"^{bench} tt: (.*)$", text, re.M)
    if out.returncode != 0 or not m:
        print(text)
        sys.exit(f"the {bench} bench did not run")
    figs = {}
    for item in m.group(1).split(", "):
        if "=" in item:
            k, v = item.split("=", 1)
            try:
                figs[k.strip()] = float(v.split("..")[0])
            except ValueError:
                pass
    return figs, text


def main():
    c, text = sim("conv")
    if "t_valid_us" not in c:
        print(text)
        sys.exit("no valid conversion: see the conv bench's log")
    f, _ = sim("fe")
    temps = [-40, 0, 27, 55, 85]
    alpha = c["alpha"]
    mu = []
    for tp in temps:
        tag = f"m{-tp}" if tp < 0 else f"{tp}"
        vbh, vbl = f[f"vbh_{tag}"], f[f"vbl_{tag}"]
        d = vbh - vbl
        mu.append(1024 * alpha * d / (vbh + alpha * d))
    t_est = float(np.interp(c["frac_code"], mu, temps))
    print("cictherm, one conversion at the typical corner (tt, 1.2 V, 27 C), transistors:")
    print(f"  code            {int(c['code'])}  (fractional {c['frac_code']:.2f}; 1024 mu from this run's VBH, VBL: {c['mu_1024']:.2f})")
    print(f"  temperature     {t_est:.1f} C  (untrimmed estimate from the typical front end's transfer)")
    print(f"  t_valid         {c['t_valid_us']:.2f} us  (limit 30 us)")
    print(f"  analog current  {c['i_avg_ua']:.1f} uA average from en to done  (limit 60 uA)")


if __name__ == "__main__":
    main()
