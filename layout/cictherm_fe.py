# cictherm_fe layout: source array, switch band, npn groups, VBH decoupling
import os
import sys

import klayout.db as db

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))
import pya  # noqa: E402,F401  (the kit's PCells import it)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

PR_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds",
                      "sg13g2_pr.gds")
OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cictherm_fe.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else None

# ---- layers (sg13g2.lyp)
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5, TV1, TM1 = ((8, 0), (19, 0), (10, 0), (29, 0), (30, 0),
                                                (49, 0), (50, 0), (66, 0), (67, 0), (125, 0),
                                                (126, 0))
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2)}
METALS = [M1, M2, M3, M4]
VIAS = {M1: V1, M2: V2, M3: V3}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("cictherm_fe")
L = {}


def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    """A rectangle in the top cell, on the 5 nm grid."""
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    if layer not in L:
        L[layer] = ly.layer(*layer)
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(layer, x, y, size=0.19):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad(layer, x, y):
    """Landing of a via: M1 0.30 x 0.34, upper metals 0.40 square (minimum areas)."""
    if layer == M1:
        box(M1, x - 0.15, y - 0.17, x + 0.15, y + 0.17)
    else:
        box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(x, y, lo, hi):
    """Vias from metal lo up to metal hi at one point, each metal padded."""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    for k in range(i0, i1 + 1):
        pad(METALS[k], x, y)
        if k < i1:
            via(VIAS[METALS[k]], x, y)


def hwire(layer, x1, x2, y, w=0.3):
    box(layer, min(x1, x2) - 0.2, y - w / 2, max(x1, x2) + 0.2, y + w / 2)


def vwire(layer, x, y1, y2, w=0.3):
    box(layer, x - w / 2, min(y1, y2) - 0.2, x + w / 2, max(y1, y2) + 0.2)


def contact(x, y):
    """Poly contact: a poly pad, the contact and its Metal1."""
    box(GATPOLY, x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    pad(M1, x, y)


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def label(layer, text, x, y):
    """A port: metal, pin shape and text on the metal's pin purpose, in the top cell."""
    box(layer, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    if PIN[layer] not in L:
        L[PIN[layer]] = ly.layer(*PIN[layer])
    top.shapes(L[PIN[layer]]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


CELLS = {}


def dev(name, **p):
    """One kit PCell per set of parameters."""
    key = (name, tuple(sorted(p.items())))
    if key not in CELLS:
        CELLS[key] = ly.create_cell(name, "SG13_dev", p)
    return CELLS[key]


def ring(x0, y0, x1, y1, w, layers):
    for lay in layers:
        box(lay, x0, y0, x1, y0 + w)
        box(lay, x0, y1 - w, x1, y1)
        box(lay, x0, y0, x0 + w, y1)
        box(lay, x1 - w, y0, x1, y1)


def ring_contacts(x0, y0, x1, y1, w):
    h = w / 2
    n = int((x1 - x0 - 2 * w) / 1.0)
    for k in range(n + 1):
        x = x0 + w + 0.2 + k * (x1 - x0 - 2 * w - 0.4) / n
        for y in (y0 + h, y1 - h):
            box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    n = int((y1 - y0 - 2 * w) / 1.0)
    for k in range(n + 1):
        y = y0 + w + 0.2 + k * (y1 - y0 - 2 * w - 0.4) / n
        for x in (x0 + h, x1 - h):
            box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def row_contacts(x0, x1, y):
    """Contacts every 1 um along a tie strip."""
    n = int((x1 - x0 - 0.4) / 1.0)
    for k in range(n + 1):
        x = x0 + 0.2 + k * (x1 - x0 - 0.4) / max(n, 1)
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# ======== PMOS sources: 5 x 5 units of 4u/4u, 3x3 common centroid in a dummy ring
pmos = dev("pmos", w="4u", l="4u", ng="1")
PX, PY = 5.6, 5.4                       # unit pitch
W_ACT = 4.68                            # unit Activ width
T_VDDA, T_VBP = 0.45, 4.44              # M2 tracks in a unit row
T_D = {1: 1.35, 2: 2.25, 3: 3.15}       # drain track of the unit in column c
X_S, X_D = 0.15, 4.53                   # source and drain strips
NR = 5
# unit k at its place: 0 the centre, 1..8 around it
UNIT = {(2, 2): 0, (1, 1): 1, (1, 2): 2, (1, 3): 3, (2, 3): 4, (3, 3): 5, (3, 2): 6, (3, 1): 7,
        (2, 1): 8}
Y_DRAIN = {UNIT[rc]: rc[0] * PY + T_D[rc[1]] for rc in UNIT}
X_DRAIN = {UNIT[rc]: rc[1] * PX + X_D for rc in UNIT}

for r in range(NR):
    for c in range(NR):
        x0, y0 = c * PX, r * PY
        place(pmos, x0, y0)
        # gate head: poly over the unit's top edge, contacts and Metal1
        box(GATPOLY, x0 + 0.34, y0 + 4.0, x0 + 4.34, y0 + 4.66)
        for k in range(7):
            box(CONT, x0 + 0.6 + 0.5 * k, y0 + 4.36, x0 + 0.76 + 0.5 * k, y0 + 4.52)
        box(M1, x0 + 0.5, y0 + 4.29, x0 + 3.86, y0 + 4.59)
        # source to VDDA
        box(M1, x0 + X_S - 0.15, y0 + T_VDDA - 0.15, x0 + X_S + 0.15, y0 + T_VDDA + 0.15)
        via(V1, x0 + X_S, y0 + T_VDDA)
        if (r, c) in UNIT:
            for k in range(3):
                via(V1, x0 + 1.0 + 1.0 * k, y0 + T_VBP)
            t_d = T_D[c]
        else:
            # dummy: gate tied to its own source; drain to VDDA
            box(M1, x0 + 0.07, y0 + 3.9, x0 + 0.23, y0 + 4.59)
            box(M1, x0 + 0.07, y0 + 4.29, x0 + 0.6, y0 + 4.59)
            t_d = T_VDDA
        box(M1, x0 + X_D - 0.15, y0 + t_d - 0.15, x0 + X_D + 0.15, y0 + t_d + 0.15)
        via(V1, x0 + X_D, y0 + t_d)

X_R = (NR - 1) * PX + W_ACT             # right edge of the unit Activ
X_VDDA, X_VBP = -1.3, -2.5              # M3 spines, left
Y_SP1 = 4 * PY + 5.6                    # spine tops
for r in range(NR):
    y0 = r * PY
    box(M2, X_VDDA - 0.25, y0 + T_VDDA - 0.15, X_R, y0 + T_VDDA + 0.15)
    via(V2, X_VDDA, y0 + T_VDDA)
    if 1 <= r <= 3:
        box(M2, X_VBP - 0.25, y0 + T_VBP - 0.15, 3 * PX + 4.1, y0 + T_VBP + 0.15)
        via(V2, X_VBP, y0 + T_VBP)
for x in (X_VDDA, X_VBP):
    box(M3, x - 0.2, -0.5, x + 0.2, Y_SP1)

# NWell with its tie ring (N+ Activ, contacts every 1 um), to VDDA at the left spine
RX0, RY0, RX1, RY1 = -1.6, -1.6, X_R + 1.6, 4 * PY + 4.66 + 1.1   # ring outer box
RW = 0.6
box(NWELL, RX0 - 0.5, RY0 - 0.5, RX1 + 0.5, RY1 + 0.5)
ring(RX0, RY0, RX1, RY1, RW, [ACTIV, M1])
ring_contacts(RX0, RY0, RX1, RY1, RW)
for r in range(NR):
    y = r * PY + 3.3
    box(M1, RX0, y - 0.15, RX0 + RW, y + 0.15)
    via(V1, X_VDDA, y)
    box(M2, X_VDDA - 0.2, y - 0.2, X_VDDA + 0.2, y + 0.2)
    via(V2, X_VDDA, y)

# substrate tie ring around the NWell (P+ Activ), VSS
SX0, SY0, SX1, SY1 = RX0 - 1.6, RY0 - 1.6, RX1 + 1.6, RY1 + 1.6
ring(SX0, SY0, SX1, SY1, RW, [ACTIV, M1])
ring(SX0 - 0.2, SY0 - 0.2, SX1 + 0.2, SY1 + 0.2, RW + 0.4, [PSD])
ring_contacts(SX0, SY0, SX1, SY1, RW)

# ======== switch band: nine drain-switch lanes, the swp lane, the output gates
# Lanes are columns of HV gates (NMOS row on a VSS tie, one poly line up to the PMOS
# row, a VDDA tie), with the unit's two drain switches above and the np, nq buses on top.
XB0 = SX1 + 1.5                         # first lane
YB = SY0                                # band bottom: its VSS tie continues the ring's edge
LW = 8.8                                # lane pitch
CP_ = 1.6                               # HV column pitch
YN = 1.4                                # HV NMOS Activ (band rel.)
NT = 6                                  # M2 tracks between the rows
Y_T0 = 2.2                              # first track
YP = Y_T0 + 0.6 * (NT - 1) + 0.6        # HV PMOS Activ
YV = YP + 1.8                           # VDDA tie
Y_TGO = YV + 0.9                        # top of the thick oxide
YS = Y_TGO + 0.7                        # drain switches' Activ
Y_NP, Y_NQ = YS + 2.9, YS + 3.6         # group buses
X_SP, X_SQ = 3.5, 5.7                   # drain switches in a lane
X_GP, X_GQ, X_DD = X_SP - 0.4, X_SQ + 1.32 + 0.4, 5.26   # M3 drops: gates, drain
X_LIFT = SX1 + 0.7                      # drain tracks up to Metal4

nmos_hv = dev("nmosHV", w="0.3u", l="0.45u", ng="1")
pmos_hv = {0.6: dev("pmosHV", w="0.6u", l="0.45u", ng="1"),
           1.2: dev("pmosHV", w="1.2u", l="0.45u", ng="1")}
pmos_sw = dev("pmos", w="4u", l="0.13u", ng="2")


def tracks_for(spans):
    """Greedy track assignment of net spans (x0, x1); nets on one track keep 0.8 um apart."""
    order = sorted(spans, key=lambda n: spans[n][0])
    ends, out = [], {}
    for n in order:
        x0, x1 = spans[n]
        for t, e in enumerate(ends):
            if x0 - e >= 0.8:
                ends[t] = x1
                out[n] = t
                break
        else:
            ends.append(x1)
            out[n] = len(ends) - 1
    if len(ends) > NT:
        raise SystemExit(f"lane needs {len(ends)} tracks, {NT} drawn")
    return out


def hv_lane(x0, cols, extra):
    """HV gates in columns: cols = (gate, NMOS drain, PMOS source, PMOS drain, PMOS width);
    NMOS sources on VSS; a PMOS drain net n1* joins the next column's PMOS source.
    extra: net -> x of outside connections on its track. Returns net -> track y (abs)."""
    pins = {}
    for i, (g, nd, ps, pd, pw) in enumerate(cols):
        xc = x0 + 0.5 + CP_ * i
        pins.setdefault(g, []).append(("g", xc))
        pins.setdefault(nd, []).append(("d", xc))
    for n, xs in extra.items():
        for x in xs:
            pins.setdefault(n, []).append(("x", x))

    def px(kind, xc):
        return {"g": xc + 0.565, "d": xc + 0.98, "x": xc}[kind]

    spans = {n: (min(px(k, x) for k, x in p), max(px(k, x) for k, x in p))
             for n, p in pins.items() if len(p) > 1 or n in extra}
    trk = tracks_for(spans)
    ty = {n: YB + Y_T0 + 0.6 * t for n, t in trk.items()}
    for i, (g, nd, ps, pd, pw) in enumerate(cols):
        xc = x0 + 0.5 + CP_ * i
        place(nmos_hv, xc, YB + YN)
        place(pmos_hv[pw], xc, YB + YP)
        # one poly line from the NMOS gate up to the PMOS gate
        box(GATPOLY, xc + 0.34, YB + YN + 0.3, xc + 0.79, YB + YP)
        # NMOS source down to the VSS tie
        box(M1, xc + 0.07, YB + 0.3, xc + 0.23, YB + YN + 0.2)
        # PMOS source up to the VDDA tie, or joined to the previous column's drain
        if ps == "VDDA":
            box(M1, xc + 0.07, YB + YP + pw - 0.2, xc + 0.23, YB + YV + 0.3)
        if pd.startswith("n1"):
            box(M1, xc + 0.9, YB + YP + 0.45, xc + CP_ + 0.23, YB + YP + 0.75)
        # drain: NMOS and PMOS joined, or the NMOS alone up to its track
        if nd == pd:
            box(M1, xc + 0.9, YB + YN + 0.1, xc + 1.06, YB + YP + 0.1)
        else:
            box(M1, xc + 0.9, YB + YN + 0.1, xc + 1.06, ty[nd])
        if g in ty:
            contact(xc + 0.565, ty[g])
            via(V1, xc + 0.565, ty[g])
        if nd in ty:
            pad(M1, xc + 0.98, ty[nd])
            via(V1, xc + 0.98, ty[nd])
    for n, (a, b) in spans.items():
        hwire(M2, a, b, ty[n])
    # one pSD over the PMOS row (the cells' own leave notches)
    box(PSD, x0 + 0.32, YB + YP - 0.4, x0 + 0.5 + CP_ * (len(cols) - 1) + 1.31, YB + YP + 1.6)
    return ty


def rails(x0, x1):
    """VSS tie along the band's bottom from the ring; VDDA tie in the NWell; thick oxide."""
    box(ACTIV, SX1, YB, x1, YB + 0.6)
    box(M1, SX1, YB, x1, YB + 0.6)
    box(PSD, SX1, YB - 0.1, x1, YB + 0.7)
    row_contacts(SX1, x1, YB + 0.3)
    box(ACTIV, x0 + 0.4, YB + YV, x1 - 0.7, YB + YV + 0.6)
    box(M1, x0, YB + YV, x1, YB + YV + 0.6)
    row_contacts(x0 + 0.4, x1 - 0.7, YB + YV + 0.3)
    box(TGO, x0 - 0.3, YB + YN - 0.52, x1, YB + Y_TGO)


def drain_switches(x0, k):
    """Unit k's two PMOS drain switches (4u = 2 x 2u): outer strips the unit's drain, middle
    the group; gate heads below, outside the drain bar."""
    for xs, head in ((x0 + X_SP, -0.4), (x0 + X_SQ, 1.72)):
        place(pmos_sw, xs, YB + YS)
        y = YB + YS
        lo, hi = (min(head, 0.34) - 0.2, 0.98) if head < 0 else (0.34, head + 0.2)
        box(GATPOLY, xs + lo, y - 0.5, xs + hi, y - 0.15)
        contact(xs + head, y - 0.345)
        for sx in (0.07, 1.09):          # outer strips down to the drain bar
            box(M1, xs + sx, y - 0.3, xs + sx + 0.16, y + 0.1)
        box(M1, xs + 0.58, y + 1.9, xs + 0.74, y + 2.3)
        pad(M1, xs + 0.66, y + 2.25)
        via(V1, xs + 0.66, y + 2.25)
    y = YB + YS - 0.345
    box(M1, x0 + X_SP + 0.07, y - 0.145, x0 + X_SQ + 1.25, y + 0.145)
    # P side: middle strip up to the np bus on Metal2; Q side through Metal3 to nq
    vwire(M2, x0 + X_SP + 0.66, YB + YS + 2.25, YB + Y_NP)
    stack(x0 + X_SQ + 0.66, YB + YS + 2.25, M2, M3)
    vwire(M3, x0 + X_SQ + 0.66, YB + YS + 2.25, YB + Y_NQ)
    via(V2, x0 + X_SQ + 0.66, YB + Y_NQ)
    # gates from their tracks, drain from its Metal4 track
    stack(x0 + X_GP, y, M1, M3)
    stack(x0 + X_GQ, y, M1, M3)
    stack(x0 + X_DD, y, M1, M3)
    vwire(M3, x0 + X_DD, y, Y_DRAIN[k])
    stack(x0 + X_DD, Y_DRAIN[k], M3, M4)
    hwire(M4, X_LIFT, x0 + X_DD, Y_DRAIN[k])


LANE_COLS = [("pg", "pgb", "VDDA", "pgb", 0.6),     # XIG: pgb
             ("pg", "gp", "VDDA", "n1p", 1.2),      # XGP: gp = nor(pg, gq)
             ("gq", "gp", "n1p", "gp", 1.2),
             ("pgb", "gq", "VDDA", "n1q", 1.2),     # XGQ: gq = nor(pgb, gp)
             ("gp", "gq", "n1q", "gq", 1.2)]
for k in range(9):
    x0 = XB0 + k * LW
    ty = hv_lane(x0, LANE_COLS, {"pg": [x0 + 0.2], "gp": [x0 + X_GP], "gq": [x0 + X_GQ]})
    drain_switches(x0, k)
    for xg, n in ((X_GP, "gp"), (X_GQ, "gq")):
        vwire(M3, x0 + xg, ty[n], YB + YS - 0.345)
        stack(x0 + xg, ty[n], M2, M3)
    label(M2, f"pg{k}", x0 + 0.2, ty["pg"])
    # drain track from the source array up to Metal4
    box(M2, X_DRAIN[k] - 0.15, Y_DRAIN[k] - 0.15, X_LIFT + 0.2, Y_DRAIN[k] + 0.15)
    stack(X_LIFT, Y_DRAIN[k], M2, M4)

# swp lane: set A (P on vbl, Q on vbh) and set B, break-before-make
XS0 = XB0 + 9 * LW
SWP_COLS = [("swp", "swpb", "VDDA", "swpb", 0.6),   # XIS
            ("swp", "ta", "VDDA", "n1a", 1.2),      # XGA: ta = nor(swp, tbo)
            ("tbo", "ta", "n1a", "ta", 1.2),
            ("swpb", "tb", "VDDA", "n1b", 1.2),     # XGB: tb = nor(swpb, tao)
            ("tao", "tb", "n1b", "tb", 1.2),
            ("ta", "tab", "VDDA", "tab", 0.6),      # XIA
            ("tb", "tbb", "VDDA", "tbb", 0.6),      # XIB
            ("tab", "tao", "VDDA", "tao", 0.6),     # XOA
            ("tbb", "tbo", "VDDA", "tbo", 0.6)]     # XOB
XSE = XS0 + 0.5 + CP_ * len(SWP_COLS) + 0.3     # swp lane end

# ---- output transmission gates: PL, QL (VBL), QH, PH (VBH); N 10u = 2 x 5u, P 4 or 5 x 5u
nmos_tg = dev("nmos", w="10u", l="0.13u", ng="2")
pmos_tg = {4: dev("pmos", w="20u", l="0.13u", ng="4"), 5: dev("pmos", w="25u", l="0.13u", ng="5")}
YT = YB + 1.6                           # their Activ
TGS = [("PL", "np", "vbl", "ta", "tab", 4), ("QL", "nq", "vbl", "tb", "tbb", 4),
       ("QH", "nq", "vbh", "ta", "tab", 5), ("PH", "np", "vbh", "tb", "tbb", 5)]
gate_x = {"ta": [], "tab": [], "tb": [], "tbb": []}
grp_x, out_x = [], {"vbl": [], "vbh": []}
xn = XSE + 2.1
for name, grp, out, gn, gp_, ng in TGS:
    xp = xn + 2.3
    wp = 0.51 * ng + 0.3
    place(nmos_tg, xn, YT)
    place(pmos_tg[ng], xp, YT)
    # gate heads below: poly bars over both fingers, contacts outside the group bar
    box(GATPOLY, xn - 0.6, YT - 0.5, xn + 0.98, YT - 0.15)
    contact(xn - 0.45, YT - 0.345)
    box(GATPOLY, xp + 0.34, YT - 0.5, xp + wp + 0.6, YT - 0.15)
    contact(xp + wp + 0.45, YT - 0.345)
    gate_x[gn].append(xn - 0.45)
    gate_x[gp_].append(xp + wp + 0.45)
    # group strips (outer, even) down to the bottom bar, output strips up to the top bar
    strips_n = [xn + 0.07 + 0.51 * i for i in range(3)]
    strips_p = [xp + 0.07 + 0.51 * i for i in range(ng + 1)]
    g_str = [strips_n[0], strips_n[2]] + strips_p[0::2]
    o_str = [strips_n[1]] + strips_p[1::2]
    for sx in g_str:
        box(M1, sx, YT - 0.3, sx + 0.16, YT + 0.1)
    for sx in o_str:
        box(M1, sx, YT + 4.9, sx + 0.16, YT + 5.3)
    box(M1, min(g_str), YT - 0.49, max(g_str) + 0.16, YT - 0.2)
    box(M1, min(o_str), YT + 5.2, max(o_str) + 0.16, YT + 5.49)
    # P well with its VDDA tie above, under the band's VDDA rail
    box(NWELL, xp - 0.6, YT - 0.7, xp + wp + 0.9, YB + YV + 0.6 + 0.4)
    box(ACTIV, xp, YB + YV, xp + wp, YB + YV + 0.6)
    row_contacts(xp, xp + wp, YB + YV + 0.3)
    # group: Metal3 up to np or nq; output: Metal2 along the top bars
    xg = xn + 1.8
    stack(xg, YT - 0.345, M1, M3)
    vwire(M3, xg, YT - 0.345, YB + (Y_NP if grp == "np" else Y_NQ))
    via(V2, xg, YB + (Y_NP if grp == "np" else Y_NQ))
    grp_x.append(xg)
    xo = xn + 0.66
    stack(xo, YT + 5.345, M1, M2)
    out_x[out].append(xo)
    xn = xp + wp + 2.0
XTE = xn                                  # end of the gates

swp_ty = hv_lane(XS0, SWP_COLS, {"swp": [XS0 + 0.2], **{n: xs for n, xs in gate_x.items()}})
label(M2, "swp", XS0 + 0.2, swp_ty["swp"])
for n, xs in gate_x.items():
    for x in xs:
        vwire(M3, x, YT - 0.345, swp_ty[n])
        stack(x, YT - 0.345, M1, M3)
        stack(x, swp_ty[n], M2, M3)
for out, xs in out_x.items():
    hwire(M2, min(xs), max(xs), YT + 5.345)

# band rails, NWell and thick oxide; VDDA rail and VSS tie run on past the gates
rails(XB0, XSE)
box(NWELL, XB0 - 0.3, YB + YP - 0.72, XSE, YB + YS + 2.6)
box(M1, XSE, YB + YV, XTE, YB + YV + 0.6)                 # VDDA over the gates' ties
box(ACTIV, XSE, YB, XTE, YB + 0.6)                        # VSS tie on
box(M1, XSE, YB, XTE, YB + 0.6)
box(PSD, XSE, YB - 0.1, XTE, YB + 0.7)
row_contacts(XSE, XTE, YB + 0.3)
# VDDA: band rail to the source array's NWell ring, over the substrate ring
Y_J = YB + YV + 0.3
stack(RX1 - RW / 2, Y_J, M1, M2)
stack(XB0 + 0.4, Y_J, M1, M2)
hwire(M2, RX1 - RW / 2, XB0 + 0.4, Y_J)

# group buses along the band, on to the npn array
X_NPR = XTE + 1.0                         # np riser (Metal3, up)
X_NQR = XTE + 1.8                         # nq riser (Metal3, down)
hwire(M2, XB0 + X_SP + 0.66, X_NPR, YB + Y_NP)
hwire(M2, XB0 + X_SQ + 0.66, X_NQR, YB + Y_NQ)

# ======== npn13G2: 4 x 5 kit cells, Nx = 1, each in its own substrate ring
src = db.Layout()
src.read(PR_GDS)
npn = ly.create_cell("npn13G2")
npn.copy_tree(src.cell("npn13G2"))
NPX, NPY = 6.3, 6.71                    # rings abut
QX0, QY0 = X_NQR + 1.6 + 3.15, 3.5      # centre of the first cell
SIDE = ["PQPQP", "QPQPQ", "QPQPQ", "PQPQP"]   # groups P and Q (common centroid)
NQR, NQC = len(SIDE), len(SIDE[0])
X_PN, X_QN = -1.6, 1.6                  # M3 lines of a column, from the cell centre
for r in range(NQR):
    for c in range(NQC):
        xc, yc = QX0 + c * NPX, QY0 + r * NPY
        place(npn, xc, yc)
        # substrate ring contacts and Metal1 (the cell draws the ring's Activ and pSD)
        ring(xc - 3.15, yc - 3.13, xc + 3.15, yc + 3.58, 0.5, [M1])
        ring_contacts(xc - 3.15, yc - 3.13, xc + 3.15, yc + 3.58, 0.5)
        # collector to base, beside the emitter
        box(M1, xc + 0.6, yc - 1.25, xc + 0.9, yc + 1.26)
        # collector up to Metal2, across to its group's Metal3 line
        box(M1, xc - 0.3, yc + 1.02, xc + 0.3, yc + 2.0)
        via(V1, xc, yc + 1.7)
        xl = xc + (X_PN if SIDE[r][c] == "P" else X_QN)
        box(M2, min(xc, xl) - 0.25, yc + 1.5, max(xc, xl) + 0.25, yc + 1.9)
        via(V2, xl, yc + 1.7)
    # emitter rail of the row (VSS), tied to the rings
    yc = QY0 + r * NPY
    xe = QX0 + (NQC - 1) * NPX + 3.35 + 2.0
    box(M2, QX0 - 3.15, yc - 0.5, xe + 0.4, yc + 0.5)
    for c in range(NQC + 1):
        via(V1, QX0 + min(max((c - 0.5) * NPX, -2.9), (NQC - 1) * NPX + 2.9), yc)
    via(V2, xe, yc)
Q_BOT, Q_TOP = QY0 - 3.13, QY0 + (NQR - 1) * NPY + 3.58
Y_PB = Y_SP1 + 2.7                      # P bus (M4), above
Y_QB = YB - 1.3                         # Q bus (M4), below
for c in range(NQC):
    xc = QX0 + c * NPX
    box(M3, xc + X_PN - 0.2, Q_BOT, xc + X_PN + 0.2, Y_PB + 0.3)
    via(V3, xc + X_PN, Y_PB)
    box(M3, xc + X_QN - 0.2, Y_QB - 0.3, xc + X_QN + 0.2, Q_TOP)
    via(V3, xc + X_QN, Y_QB)
X_Q1 = QX0 + (NQC - 1) * NPX
hwire(M4, X_NPR, X_Q1 + X_PN, Y_PB)
hwire(M4, X_NQR, X_Q1 + X_QN, Y_QB)
via(V2, X_NPR, YB + Y_NP)
vwire(M3, X_NPR, YB + Y_NP, Y_PB)
stack(X_NPR, Y_PB, M3, M4)
via(V2, X_NQR, YB + Y_NQ)
vwire(M3, X_NQR, YB + Y_NQ, Y_QB)
stack(X_NQR, Y_QB, M3, M4)
# VSS: the band's tie up to the first npn column's ring
box(M1, QX0 - 3.15, YB, QX0 - 2.65, Q_BOT + 0.5)
box(ACTIV, XTE, YB, QX0 - 2.65, YB + 0.6)
box(M1, XTE, YB, QX0 - 2.65, YB + 0.6)
box(PSD, XTE, YB - 0.1, QX0 - 2.55, YB + 0.7)
X_VSS = xe                              # VSS spine (M3), right of the npn

# ======== VBH decoupling: 15 cap_cmim of 36.5 um, 5 x 3, bottom plates on one VSS plane
cmim = dev("cmim", w="36.5u", l="36.5u")
CP = 39.5
CX0, CY0 = 0.6, Y_PB + 9.0
for r in range(3):
    for c in range(5):
        place(cmim, CX0 + c * CP, CY0 + r * CP)
        xm, ym = CX0 + c * CP, CY0 + r * CP
        if c < 4:                       # top plates joined on TopMetal1
            box(TM1, xm + 36.5, ym + 16.0, xm + CP, ym + 20.0)
        if r < 2:
            box(TM1, xm + 16.0, ym + 36.5, xm + 20.0, ym + CP)
box(M5, CX0 - 0.6, CY0 - 0.6, CX0 + 4 * CP + 37.1, CY0 + 2 * CP + 37.1)

# vbh: from the output gates on Metal4 up to a Metal5 island below the plane, TopVia1 to a
# TopMetal1 strap under a capacitor of the fourth column
X_HV = min(out_x["vbh"]) + 3.04          # between the QH gate's group and gate drops
stack(X_HV, YT + 5.345, M2, M4)
box(M4, X_HV - 0.5, YT + 5.345, X_HV + 0.5, CY0 - 2.0)
box(M5, X_HV - 2.0, CY0 - 3.2, X_HV + 2.0, CY0 - 1.4)
box(TM1, X_HV - 2.0, CY0 - 3.2, X_HV + 2.0, CY0 + 1.0)
for dx in (-0.3, 0.3):
    via(V4, X_HV + dx, CY0 - 2.3)
for dx in (-1.0, 0.0, 1.0):
    via(TV1, X_HV + dx, CY0 - 2.3, 0.42)
# VSS: spine up to a Metal4 pad under a tab of the plane, Via4 array
box(M3, X_VSS - 0.3, Q_BOT, X_VSS + 0.3, CY0 - 1.2)
box(M4, X_VSS - 1.5, CY0 - 3.0, X_VSS + 0.5, CY0 - 1.2)
box(M5, X_VSS - 1.5, CY0 - 3.2, X_VSS + 0.5, CY0 - 0.6)
for dy in (-2.6, -2.1, -1.6):
    via(V3, X_VSS, CY0 + dy)
    for dx in (-1.0, -0.5):
        via(V4, X_VSS + dx, CY0 + dy)

# ======== ports (pg0..pg8 and swp are labelled on their lanes' tracks above)
label(M3, "VDDA", X_VDDA, Y_SP1 - 0.5)
label(M3, "vbp", X_VBP, Y_SP1 - 0.5)
label(M2, "vbl", min(out_x["vbl"]), YT + 5.345)
label(M4, "vbh", X_HV, YT + 8.0)
label(M3, "VSS", X_VSS, Q_BOT + 1.0)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print(f"wrote {OUT}: {top.dbbox()}")

# ---- picture for doc/
if PNG:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(OUT, True)
    view.load_layer_props(os.path.join(KLAYOUT, "tech", "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 800, 640)
    print(f"wrote {PNG}")
