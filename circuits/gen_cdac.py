#!/usr/bin/env python3
"""Generate circuits/cictherm_cdac.spice, the ratio-forming capacitor DAC.

Usage: python3 circuits/gen_cdac.py [--alpha 7.8] [-o circuits/cictherm_cdac.spice]
"""
import argparse
import math

NBITS = 10

# cap_cmim (kit model cmim_core): 1.5 fF/um^2 area + 40 aF/um perimeter at the typical
# corner; the cap corners scale the area term only (wcs 1.1, bcs 0.9).
CAREA = 1.5e-15      # F/um^2
CPERIM = 40e-18      # F/um
CU_SIDE = 1.14       # um, the kit's minimum cap_cmim
GRID = 0.005         # um, drawing grid

# Switches (LV devices, L = 0.13 um), widths of the MSB (bit 9) in um; bit i gets
# W9 * 2^(i-9), never below WMIN.  On-resistance per um of width, measured at the cold
# corner (ss_cold, 1.14 V, -40 C; bench stand-ins VBH = 0.76 V, VBL = 0.72 V):
#   PMOS at VBH 8.7 kohm*um, PMOS at VBL 12.7 kohm*um, NMOS to VSS 0.76 kohm*um,
#   NMOS at vcm = 0.5 V 16 kohm*um.  An NMOS does not conduct at VBH or VBL (Vgs < 0.45 V
#   at 1.14 V) and a PMOS does not at vcm when cold (> 1 Mohm*um), so VBH and VBL get
#   PMOS only and vcm an NMOS only.  Hot, the PMOS loses its overdrive: at ss, 1.14 V,
#   85 C with the front end's VBH = 0.61 V and VBL = 0.54 V, 24 and 63 kohm*um.
#  - B9 to VBH 64 um: 140 ohm (370 hot), a tenth of the 1.6 kohm of the 8I diode.
#  - B9 to VBL 64 um: 200 ohm (1 kohm hot), in series with the 13 kohm of the I diode;
#    32 um settled 26 ns later at ss, 85 C (660 against 634 ns, ideal front-end switches).
#  - A9 to VBH 32 um: 270 ohm; A9 moves by VBH (B9 only by dVbe), so per farad it carries
#    about 13 times the charge of B9, and it gets a quarter of B9's ohms per farad.
#  - A9 to VSS 4 um NMOS: 190 ohm.
#  Doubling the VBH and A switches moves the settling by under 2 ns: the diodes' 1/gm and
#  the VBL path set it.
RON_UM = {"BH": 8.7e3, "BL": 12.7e3, "AH": 8.7e3, "AN": 760.0}   # ohm*um, ss_cold
RON_HOT = {"BH": 24e3, "BL": 63e3, "AH": 24e3}                   # ohm*um, ss, 85 C
SW9 = {"BH": 64.0, "BL": 64.0, "AH": 32.0, "AN": 4.0}
WMIN = 0.3           # um, smallest switch: 30..42 kohm on 2..17 fF units, < 1 ns
ROW = 32             # units per top-plate row
RROW = 2.0           # ohm, estimated wire resistance of one row
WFINGER = 4.0        # um, largest finger width
ROWLEN_UM = 200.0    # um, the driver row along the array (estimate, cictherm floor plan)
WIRE_FF = 20.0       # fF, a control net along that row
WIRE_GT_FF = 5.0     # fF, the top switch's gate, beside its driver
LSW = 0.13           # um

# Top plate to vcm: LV NMOS, 4 um: 4 kohm at ss_cold, so with vcm's source the top settles
# with tau ~ 0.1 us, far inside the 3.75 us TRACK; its channel charge and gate overlap
# would put -1.4 LSB on the top at opening, and a half-width dummy (S = D = top) driven by
# the inverse of gT takes it back to -0.02..-0.24 LSB over the corners.
W_TOP = 4.0
DUM_RATIO = 0.5      # dummy width / switch width (the top side's half of the charge)
# Power-down-only switches (top and B bottoms to VSS) are thick-oxide HV NMOS: the top one
# must not leak while the top plate floats for 10 us (an HV NMOS leaks a few pA at ff_hot,
# the smallest LV NMOS 340 pA: 1.4 LSB of droop); their speed does not matter.
W_TOPVSS = 1.0
W_BVSS = 0.3

# Logic and drivers: thick-oxide HV devices (Lmin 0.45 um N, 0.40 um P).  At ff_hot an
# off LV NMOS of minimum size leaks ~0.5 nA and an LV PMOS 0.7..4 nA; for ~100 gates that
# is the whole 60 nA budget, where an HV gate leaks 10..20 pA.  Their drive (11 uA N,
# 3 uA P for the unit at ss_cold) is ample for the few-ns edges needed here.
HVN_W, HVN_L = 0.3, 0.45
HVP_W, HVP_L = 0.6, 0.40
# Driver strength k (multiplies the unit gate) for a switch of width W: one unit per 8 um
# of LV gate (~20 fF), so every switch gate moves in a few ns at ss_cold.
def kdrv(w):
    return max(1, math.ceil(w / 8.0 - 1e-9))


def cap_value(w, l, carea=CAREA):
    return carea * w * l + CPERIM * 2 * (w + l)


def b_unit(alpha):
    """Smallest-error (w, l) on the grid for a B unit of alpha*Cu (typical corner)."""
    target = alpha * cap_value(CU_SIDE, CU_SIDE)
    # square side from 1.5 s^2 + 0.16 s = target (in fF, um)
    a, b, c = CAREA, 4 * CPERIM, -target
    s = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    best = None
    n0 = round(s / GRID)
    for nw in range(n0 - 10, n0 + 11):
        for nl in range(nw - 4, nw + 5):
            w, l = nw * GRID, nl * GRID
            err = abs(cap_value(w, l) - target)
            key = (round(err / target, 4), abs(nw - nl))  # within 1e-4, prefer square
            if best is None or key < best[0]:
                best = (key, w, l)
    return best[1], best[2]


def mos_geom(w, ng):
    """ad, as, pd, ps as the kit computes them for ng fingers (z1 = 0.34, z2 = 0.38 um)."""
    z1, z2 = 0.34, 0.38
    wf = w / ng
    if ng == 1:
        return (wf * z1, wf * z1, 2 * (wf + z1), 2 * (wf + z1))
    if ng % 2:
        a = wf * (z1 + (ng - 1) / 2 * z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        return (a, a, p, p)
    as_ = wf * (2 * z1 + max(0, (ng - 2) / 2) * z2)
    ad = wf * z2 / 2 * ng
    ps = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2)
    pd = (wf + z2) * ng
    return (ad, as_, pd, ps)


def fmt(x):
    return f"{x:.4g}"


def mos(name, d, g, s, b, kind, w, l, comment=""):
    ng = max(1, math.ceil(w / WFINGER - 1e-9))
    ad, as_, pd, ps = mos_geom(w, ng)
    line = (f"{name} {d} {g} {s} {b} {kind} w={fmt(w)}u l={fmt(l)}u ng={ng} "
            f"ad={fmt(ad)}p as={fmt(as_)}p pd={fmt(pd)}u ps={fmt(ps)}u")
    if comment:
        line += f"  $ {comment}"
    return line


def swidth(key, i):
    return max(WMIN, SW9[key] * 2.0 ** (i - 9))


def hv(name, d, g, s_, kind, wmul):
    """HV gate device, width k*wmul um; ad/as/pd/ps for one finger."""
    if kind == "n":
        dev, wu, l = "sg13_hv_nmos", HVN_W * wmul, HVN_L
        b = "VSS"
    else:
        dev, wu, l = "sg13_hv_pmos", HVP_W * wmul, HVP_L
        b = "VDDA"
    return (f"{name} {d} {g} {s_} {b} {dev} w={{k*{wu:g}e-6}} l={l:g}u ng=1 "
            f"ad={{k*{wu*0.34:g}e-12}} as={{k*{wu*0.34:g}e-12}} "
            f"pd={{2*(k*{wu:g}+0.34)*1e-6}} ps={{2*(k*{wu:g}+0.34)*1e-6}}")


def gates():
    g = ["* ---- HV gates, thick oxide for leakage; k multiplies the unit ----",
         f"* unit NMOS {HVN_W}/{HVN_L} um, PMOS {HVP_W}/{HVP_L} um (~3x weaker); stacks widened by their length"]
    g.append(".subckt cictherm_cdac_inv a y VDDA VSS k=1")
    g += [hv("XN", "y", "a", "VSS", "n", 1), hv("XP", "y", "a", "VDDA", "p", 1)]
    g.append(".ends cictherm_cdac_inv")
    g.append(".subckt cictherm_cdac_nand2 a b y VDDA VSS k=1")
    g += [hv("XN1", "y", "a", "n1", "n", 2), hv("XN2", "n1", "b", "VSS", "n", 2),
          hv("XP1", "y", "a", "VDDA", "p", 1), hv("XP2", "y", "b", "VDDA", "p", 1)]
    g.append(".ends cictherm_cdac_nand2")
    g.append(".subckt cictherm_cdac_nor2 a b y VDDA VSS k=1")
    g += [hv("XN1", "y", "a", "VSS", "n", 1), hv("XN2", "y", "b", "VSS", "n", 1),
          hv("XP1", "n1", "a", "VDDA", "p", 2), hv("XP2", "y", "b", "n1", "p", 2)]
    g.append(".ends cictherm_cdac_nor2")
    g.append(".subckt cictherm_cdac_nand3 a b c y VDDA VSS k=1")
    g += [hv("XN1", "y", "a", "n1", "n", 3), hv("XN2", "n1", "b", "n2", "n", 3),
          hv("XN3", "n2", "c", "VSS", "n", 3),
          hv("XP1", "y", "a", "VDDA", "p", 1), hv("XP2", "y", "b", "VDDA", "p", 1),
          hv("XP3", "y", "c", "VDDA", "p", 1)]
    g.append(".ends cictherm_cdac_nand3")
    g.append("* y = not (a and b or c)")
    g.append(".subckt cictherm_cdac_aoi21 a b c y VDDA VSS k=1")
    g += [hv("XN1", "y", "a", "n1", "n", 2), hv("XN2", "n1", "b", "VSS", "n", 2),
          hv("XN3", "y", "c", "VSS", "n", 1),
          hv("XP1", "n2", "a", "VDDA", "p", 2), hv("XP2", "n2", "b", "VDDA", "p", 2),
          hv("XP3", "y", "c", "n2", "p", 2)]
    g.append(".ends cictherm_cdac_aoi21")
    g.append("* y = not (a and b or c and d)")
    g.append(".subckt cictherm_cdac_aoi22 a b c d y VDDA VSS k=1")
    g += [hv("XN1", "y", "a", "n1", "n", 2), hv("XN2", "n1", "b", "VSS", "n", 2),
          hv("XN3", "y", "c", "n3", "n", 2), hv("XN4", "n3", "d", "VSS", "n", 2),
          hv("XP1", "n2", "a", "VDDA", "p", 2), hv("XP2", "n2", "b", "VDDA", "p", 2),
          hv("XP3", "y", "c", "n2", "p", 2), hv("XP4", "y", "d", "n2", "p", 2)]
    g.append(".ends cictherm_cdac_aoi22")
    g.append(".subckt cictherm_cdac_nor3 a b c y VDDA VSS k=1")
    g += [hv("XN1", "y", "a", "VSS", "n", 1), hv("XN2", "y", "b", "VSS", "n", 1),
          hv("XN3", "y", "c", "VSS", "n", 1),
          hv("XP1", "n1", "a", "VDDA", "p", 3), hv("XP2", "n2", "b", "n1", "p", 3),
          hv("XP3", "y", "c", "n2", "p", 3)]
    g.append(".ends cictherm_cdac_nor3")
    return "\n".join(g)


def generate(alpha):
    cu = cap_value(CU_SIDE, CU_SIDE)
    bw, bl = b_unit(alpha)
    cb = cap_value(bw, bl)
    alpha_typ = cb / cu
    alpha_c = {n: cap_value(bw, bl, CAREA * f) / cap_value(CU_SIDE, CU_SIDE, CAREA * f)
               for n, f in (("bcs", 0.9), ("wcs", 1.1))}
    n = 2 ** NBITS
    ca, cbt = n * cu, n * cb
    ct = ca + cbt
    L = []
    o = L.append
    o(f"* cictherm_cdac: ratio-forming capacitor DAC; generated by circuits/gen_cdac.py "
      f"--alpha {alpha:g}, do not edit")
    o(gates())
    o("")
    o(".subckt cictherm_cdac VDDA VSS smpt smp act chp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 "
      "vbh vbl vcm top")
    o("")
    o("* ---- global control (HV logic) ----")
    o("Xg_actb act actb VDDA VSS cictherm_cdac_inv k=1                $ act inverted")
    o("Xg_x9 gbh9 gbl9 x9 VDDA VSS cictherm_cdac_nand2 k=1          $ x9 = an MSB B switch is on")
    o("Xg_gs act x9 gt gs VDDA VSS cictherm_cdac_nor3 k=2             $ gS: power-down switches, on once act, top and B9 are off")
    o("Xg_actd actb gs actd VDDA VSS cictherm_cdac_nor2 k=2          $ actd = act and gS off")
    o("Xg_actdb actd actdb VDDA VSS cictherm_cdac_inv k=4            $ drives 14 gate inputs")
    o("Xg_smptb smpt smptb VDDA VSS cictherm_cdac_inv k=1")
    o("Xg_gt actdb smptb gt VDDA VSS cictherm_cdac_nor2 k=1          $ gT = actd and smpt: top on vcm")
    o("Xg_chpb chp chpb VDDA VSS cictherm_cdac_inv k=1              $ chp inverted")
    o("Xg_trab actd smp chp trab VDDA VSS cictherm_cdac_nand3 k=4    $ trab = not (track and chp): A to VBH")
    o("Xg_trbb actd smp chpb trbb VDDA VSS cictherm_cdac_nand3 k=4   $ trbb = not (track and not chp): B to VBH")
    o("Xg_cvn actdb smp chp cvn VDDA VSS cictherm_cdac_nor3 k=4      $ cvn = convert and not chp")
    o("Xg_cvc actdb smp chpb cvc VDDA VSS cictherm_cdac_nor3 k=4     $ cvc = convert and chp")
    o("* wire loads: ESTIMATES until the DAC is drawn; the control nets run along the row of")
    o(f"* eleven drivers, about {ROWLEN_UM:g} um of Metal2 at 0.1 fF/um")
    for net in ("gs", "actd", "actdb", "chpb", "trab", "trbb", "cvn", "cvc"):
        o(f"Cw_{net} {net} VSS {WIRE_FF:g}f")
    o(f"Cw_gt gt VSS {WIRE_GT_FF:g}f                                        $ driver to the top switch")
    o("")
    o("* ---- top plate ----")
    o(mos("XT_vcm", "top", "gt", "vcm", "VSS", "sg13_lv_nmos", W_TOP, LSW,
          "top on vcm in TRACK: 4 kohm at ss_cold"))
    o("Xg_gtb gt gtb VDDA VSS cictherm_cdac_inv k=1                $ dummy gate: rises after gT has fallen")
    o(mos("XT_dum", "top", "gtb", "top", "VSS", "sg13_lv_nmos", W_TOP * DUM_RATIO, LSW,
          "injection dummy: takes back the top side's channel charge and gate overlap"))
    o(mos("XT_vss", "top", "gs", "VSS", "VSS", "sg13_hv_nmos", W_TOPVSS, 0.45,
          "top at VSS in power-down; HV: 7 pA off while the top floats"))
    o("")
    o("* ---- bits: u = not (convert and (b xor chp)); B to VBH if v, to VBL if w; A to VBH")
    o("* if pa, else VSS; track: B on VBH and A on VSS, with chp A on VBH and B on VBL (trbb,")
    o("* trab); break-before-make: each gate reads its partner's ----")
    bits = list(range(NBITS - 1, -1, -1)) + ["d"]
    for i in bits:
        dummy = i == "d"
        wi = 0 if dummy else i
        wbh, wbl = swidth("BH", wi), swidth("BL", wi)
        kbh, kbl = kdrv(wbh), kdrv(wbl)
        nunits = 1 if dummy else 2 ** i
        if dummy:
            o(f"* B dummy: 1 B unit ({cb*1e15:.1f} fF), switched as a bit with b = 0")
            o("* A dummy: on VSS under chp too; a bottom that never moves adds no charge")
        else:
            o(f"* bit {i}: {nunits} A unit(s) ({nunits*cu*1e15:.2f} fF), {nunits} B unit(s) "
              f"({nunits*cb*1e15:.1f} fF)")
        if dummy:
            o(f"Xu{i} cvc u{i} VDDA VSS cictherm_cdac_inv k=1              $ u of a bit with b = 0")
        else:
            o(f"Xbn{i} b{i} bn{i} VDDA VSS cictherm_cdac_inv k=1")
            o(f"Xu{i} cvn b{i} cvc bn{i} u{i} VDDA VSS cictherm_cdac_aoi22 k=1   $ b xor chp")
        o(f"Xv{i} u{i} trbb v{i} VDDA VSS cictherm_cdac_nand2 k=1")
        o(f"Xw{i} v{i} actdb w{i} VDDA VSS cictherm_cdac_nor2 k=1")
        o(f"Xgbh{i} v{i} gbl{i} gbh{i} VDDA VSS cictherm_cdac_nand2 k={kbh}   $ H on only when L is off")
        o(f"Xgbl{i} w{i} gbh{i} gbl{i} VDDA VSS cictherm_cdac_nand2 k={kbl}   $ L on only when H is off")
        o(mos(f"XBH{i}", f"bb{i}", f"gbh{i}", "vbh", "VDDA", "sg13_lv_pmos", wbh, LSW,
              f"{RON_UM['BH']/wbh:.0f} ohm at ss_cold, {RON_HOT['BH']/wbh:.0f} hot"))
        o(mos(f"XBL{i}", f"bb{i}", f"gbl{i}", "vbl", "VDDA", "sg13_lv_pmos", wbl, LSW,
              f"{RON_UM['BL']/wbl:.0f} ohm at ss_cold, {RON_HOT['BL']/wbl:.0f} hot"))
        o(mos(f"XBS{i}", f"bb{i}", "gs", "VSS", "VSS", "sg13_hv_nmos", W_BVSS, 0.45,
              "power-down only"))
        if not dummy:
            wah, wan = swidth("AH", i), swidth("AN", i)
            kah, kan = kdrv(wah), kdrv(wan)
            o(f"Xpa{i} u{i} trab gan{i} pa{i} VDDA VSS cictherm_cdac_aoi21 k=1   $ A to VBH only when the NMOS is off")
            o(f"Xgap{i} pa{i} gap{i} VDDA VSS cictherm_cdac_inv k={kah}")
            o(f"Xna{i} u{i} trab gap{i} nab{i} VDDA VSS cictherm_cdac_nand3 k=1  $ A to VSS only when the PMOS is off")
            o(f"Xgan{i} nab{i} gan{i} VDDA VSS cictherm_cdac_inv k={kan}")
            o(mos(f"XAH{i}", f"a{i}", f"gap{i}", "vbh", "VDDA", "sg13_lv_pmos", wah, LSW,
                  f"{RON_UM['AH']/wah:.0f} ohm at ss_cold, {RON_HOT['AH']/wah:.0f} hot"))
            o(mos(f"XAN{i}", f"a{i}", f"gan{i}", "VSS", "VSS", "sg13_lv_nmos", wan, LSW,
                  f"{RON_UM['AN']/wan:.0f} ohm at ss_cold"))
        o("")
    o("* ---- capacitor arrays: one instance a unit, top plate (PLUS) first ----")
    o(f"* rows of {ROW} on a {RROW:g} ohm top wire (estimate: ~150 um of Metal3); the rows also keep")
    o("* ngspice from losing charge where 2048 units meet one floating node")
    for arr, side in (("A", f"{CU_SIDE}u"), ("B", f"{bw:g}u")):
        units = [(i, j) for i in range(NBITS - 1, -1, -1) for j in range(2 ** i)] + [("d", 0)]
        nrow = n // ROW
        for r in range(nrow):
            o(f"R{arr}row{r} top top_{arr.lower()}{r} {RROW:g}   $ top-plate wire of {arr} row {r}")
        for k, (i, j) in enumerate(units):
            r = min(k // ROW, nrow - 1)
            if arr == "A":
                bot = "VSS" if i == "d" else f"a{i}"
            else:
                bot = f"bb{i}"
            extra = "   $ dummy" if i == "d" else ""
            if k == 0 and arr == "A":
                extra = (f"   $ Cu: kit minimum, {cu*1e15:.3f} fF at tt, sigma 0.9 %; "
                         f"C_A {ca*1e12:.3f} pF")
            elif k == 0:
                extra = (f"   $ alpha Cu: {cb*1e15:.3f} fF, alpha {alpha_typ:.4f} "
                         f"({alpha_c['bcs']:.4f} bcs, {alpha_c['wcs']:.4f} wcs); C_B {cbt*1e12:.3f} pF")
            o(f"XC{arr}{i}_{j} top_{arr.lower()}{r} {bot} cap_cmim w={side} l={side if arr == 'A' else f'{bl:g}u'}{extra}")
    o(".ends cictherm_cdac")
    return "\n".join(L) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--alpha", type=float, default=7.8)
    ap.add_argument("-o", "--out", default="circuits/cictherm_cdac.spice")
    a = ap.parse_args()
    with open(a.out, "w") as f:
        f.write(generate(a.alpha))


if __name__ == "__main__":
    main()
