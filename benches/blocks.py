"""Block simulations that give the model its parameters, at the run's corner and sample."""
import os
import re
from pathlib import Path

import numpy as np

import convrun
import fe_post

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
# read by the decks: skip what only their own benches print (noise.sp's figures in
# degrees)
MODEL_ONLY = "set model_only"
# decks whose every analysis solves the same hard operating point anew (noise: 4.8 s each
# at tt under gmin stepping): a first run of the circuit alone solves it once, and the
# deck proper starts from its node voltages as .nodeset lines (0.4 s an analysis). Both
# runs are the sample's own, in its folder; the devices' internal nodes take no nodeset.
NODESET_DECKS = ("noise.sp", "offset.sp")
OP_ONLY = ".control\nset num_threads=1\nset filetype=ascii\nop\nwrite op.raw\n.endc\n.end\n"


class BlockError(RuntimeError):
    pass


def deck(name, temp=None):
    """A bench deck behind the run's header and netlist, at the corner's or a given temperature."""
    body = (ROOT / "benches" / name).read_text().split("\n", 1)[1]
    head = [f"cictherm {name} for the model (benches/blocks.py)",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]
    if temp is not None:
        head.append(f".temp {temp}")
    return "\n".join(head) + "\n" + body


def op_raw(path):
    """Node voltages of an ascii raw file of one point: {name: value}."""
    lines = path.read_text().splitlines()
    n = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
    i = lines.index("Variables:")
    names = [ln.split()[1] for ln in lines[i + 1:i + 1 + n]]
    vals = " ".join(lines[lines.index("Values:") + 1:]).split()[1:1 + n]
    if len(vals) != n:
        raise BlockError(f"{path}: {len(vals)} values for {n} variables")
    return dict(zip(names, (float(v) for v in vals)))


def nodesets(tag, text):
    """The circuit's operating point, solved once in tag/op, as .nodeset lines in tag."""
    d, _ = convrun.ngspice(f"{tag}/op", text.split("\n.control\n", 1)[0] + "\n" + OP_ONLY,
                           init=[MODEL_ONLY])
    ns = d.parent / "nodeset.inc"
    ns.write_text("".join(f".nodeset {k}={v:.15e}\n" for k, v in op_raw(d / "op.raw").items()
                          if k.startswith("v(") and "#" not in k))
    return ns


def run(tag, name, temp=None):
    """Run one deck in its own folder (one a temperature); its printed figures, or BlockError."""
    if temp is not None:
        tag = f"{tag}_t{temp:+.0f}"
    text = deck(name, temp)
    if name in NODESET_DECKS:
        text = text.replace("\n.control\n", f"\n.include {nodesets(tag, text)}\n.control\n", 1)
    d, text = convrun.ngspice(tag, text, init=[MODEL_ONLY])
    figs = {}
    for ln in text.splitlines():
        m = FIGURE.match(ln.strip())
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError as exc:
                raise BlockError(f"{d}: unreadable figure line {ln!r}") from exc
    return d, figs


def need(figs, names, where):
    missing = [n for n in names if n not in figs or not np.isfinite(figs[n])]
    if missing:
        raise BlockError(f"{where}: no {', '.join(missing)}")
    return [figs[n] for n in names]


def front_end():
    """VBH and VBL from -40 to 85 C in 1 C steps (fe deck)."""
    d, _ = run("fe", "fe_curv.sp")
    cols = fe_post.read_points(d / "fe_temp.txt")
    fe_post.check_smooth(cols["temp"], cols["v(vbh)"], cols["v(vbl)"])
    return (np.array(cols["temp"]), np.array(cols["v(vbh)"]), np.array(cols["v(vbl)"]))


def top_wire_f():
    """The top plate's wire load, an estimate in circuits/cictherm_ana.spice."""
    m = re.search(r"^Cwtop\s+top\s+VSS\s+([0-9.]+)f\s*$",
                  (ROOT / "circuits" / "cictherm_ana.spice").read_text(), re.M)
    if not m:
        raise BlockError("circuits/cictherm_ana.spice: no 'Cwtop top VSS <n>f' line")
    return float(m.group(1)) * 1e-15


def comparator(temp=None):
    """Input offset (offset deck) and the noise bench's terms, in V and F."""
    _, fo = run("offset", "offset.sp", temp)
    offset_uv, nfail = need(fo, ["offset_uv", "offset_fail"], "offset deck")
    if nfail != 0:
        raise BlockError(f"offset deck: {nfail:g} failed checks")
    _, fn = run("noise", "noise.sp", temp)
    pre, latch, fe, other, ch_pf, ctop_pf, cu_ff, alpha = need(
        fn, ["preamp_uv", "latch_uv", "fe_dec_uv", "vcm_bias_fe_uv", "c_hold_pf", "ctop_pf",
             "cu_ff", "alpha"], "noise deck")
    # top plate beyond the units: the noise deck's switch and preamp gate (its stand-in
    # arrays, 1025 units a side, taken off) and the wire estimate of cictherm_ana
    c_par = ctop_pf * 1e-12 - 1025 * cu_ff * 1e-15 * (1 + alpha) + top_wire_f()
    return {
        "vos_v": offset_uv * 1e-6,
        # fresh at every decision: preamp, StrongARM, front-end nodes
        "vn_v": 1e-6 * float(np.sqrt(pre ** 2 + latch ** 2 + fe ** 2)),
        # frozen at the hold, beside the model's own kT/C: vcm, bias and front end
        "vn_hold_v": other * 1e-6,
        "c_hold_f": ch_pf * 1e-12,
        "c_top_par_f": c_par,
    }


def dac(temp=None):
    """cap_cmim area and edge capacitance and the settling time constant (settle deck)."""
    _, f = run("settle", "settle.sp", temp)
    cj, cjsw, tau_ns, nfail = need(f, ["cj_f_um2", "cjsw_f_um", "tau_ns", "settle_fail"],
                                   "settle deck")
    if nfail != 0:
        raise BlockError(f"settle deck: {nfail:g} failed checks")
    return {"cj_f_um2": cj, "cjsw_f_um": cjsw, "tau_s": tau_ns * 1e-9}
