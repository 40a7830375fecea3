"""Post script of the noise bench: the largest contributing devices of each .noise term."""
import bisect
import os
import sys
from collections import defaultdict
from pathlib import Path

TERMS = [("preamp", "noise_preamp.raw"), ("frozen", "noise_frozen.raw"),
         ("front end at the decision", "noise_dec.raw")]
TOP = 5                  # devices listed per term
SUM_TOL = 1e-3           # the devices' sum against onoise_total, relative
PREFIX = "onoise_total_"
FLICKER = ("flicker", "1/f", "1overf")


def fail(msg):
    print(f"noise_post: {msg}", file=sys.stderr)
    sys.exit(1)


def read_raw(path):
    """Names and values of a one-point ascii raw file."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as exc:
        fail(f"cannot read {path}: {exc}")
    try:
        count = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        values = [float(ln.split()[-1]) for ln in lines[lines.index("Values:") + 1:] if ln.split()]
    except (StopIteration, ValueError, IndexError) as exc:
        fail(f"{path}: not a one-point ascii raw file ({exc})")
    if len(values) != count:
        fail(f"{path}: {len(values)} values for {count} vectors")
    return [(n[2:-1] if n.startswith("v(") else n, v) for n, v in zip(names, values)]


def devices(vecs, path):
    """Per device: total and 1/f part, in V rms, from its noise components. A device's own
    total vector (its name is a prefix of its components') is not read: ngspice mislabels it."""
    total = [v for n, v in vecs if n == "onoise_total"]
    if len(total) != 1:
        fail(f"{path}: no onoise_total")
    comps = [(n[len(PREFIX):], v) for n, v in vecs if n.startswith(PREFIX)]
    names = sorted({n for n, _ in comps})
    owners = set()
    for n in names:
        k = bisect.bisect_left(names, n + "_")
        if k < len(names) and names[k].startswith(n + "_"):
            owners.add(n)
    tot2, fl2 = defaultdict(float), defaultdict(float)
    for n, v in comps:
        if n in owners:
            continue
        own = [o for o in owners if n.startswith(o + "_")]
        dev = max(own, key=len) if own else n
        tot2[dev] += v * v
        if any(f in n[len(dev):] for f in FLICKER):
            fl2[dev] += v * v
    summed = sum(tot2.values()) ** 0.5
    if abs(summed / total[0] - 1) > SUM_TOL:
        fail(f"{path}: the devices sum to {summed:.4g} V, onoise_total is {total[0]:.4g} V")
    return {d: (tot2[d] ** 0.5, fl2[d] ** 0.5) for d in tot2}


def label(dev):
    """n.xb.xp1.nsg13_lv_pmos -> xb.xp1"""
    parts = dev.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else dev


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    gain = None
    log = run_dir / "run.log"
    if log.exists():
        for ln in log.read_text(errors="replace").splitlines():
            if ln.startswith("gain_strobe = "):
                gain = float(ln.split("=")[1])
    if gain is None:
        fail("no gain_strobe in run.log (the preamp term is referred through it)")
    for term, name in TERMS:
        devs = devices(read_raw(run_dir / name), run_dir / name)
        scale = 1e6 / gain if term == "preamp" else 1e6
        top = sorted(devs.items(), key=lambda kv: -kv[1][0])[:TOP]
        items = ", ".join(f"{label(d)} {t * scale:.2f} (1/f {f * scale:.2f})" for d, (t, f) in top)
        print(f"largest in {term}, uV rms at the top plate: {items}")
        (run_dir / name).unlink()


if __name__ == "__main__":
    main()
