# cictherm_fe layout: PMOS 3x3 common centroid, interleaved npn, VBH decoupling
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
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5, TV1, TM1 = ((8, 0), (19, 0), (10, 0), (29, 0), (30, 0),
                                                (49, 0), (50, 0), (66, 0), (67, 0), (125, 0),
                                                (126, 0))
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2)}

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


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def label(layer, text, x, y):
    """A port: pin shape and text on the metal's pin purpose, over the wire."""
    box(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    if PIN[layer] not in L:
        L[PIN[layer]] = ly.layer(*PIN[layer])
    top.shapes(L[PIN[layer]]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# ======== PMOS sources: 5 x 5 units of 4u/4u, 3x3 common centroid in a dummy ring
pmos = ly.create_cell("pmos", "SG13_dev", {"w": "4u", "l": "4u", "ng": "1"})
PX, PY = 5.6, 5.4                       # unit pitch
W_ACT = 4.68                            # unit Activ width
T_VDDA, T_VBH, T_VBL, T_VBP = 0.45, 1.35, 2.25, 4.44   # M2 tracks in a unit row
X_S, X_D = 0.15, 4.53                   # source and drain strips
NR = 5


def role(r, c):
    if r in (0, NR - 1) or c in (0, NR - 1):
        return "dummy"
    return "1x" if (r, c) == (2, 2) else "8x"


for r in range(NR):
    for c in range(NR):
        x0, y0 = c * PX, r * PY
        place(pmos, x0, y0)
        kind = role(r, c)
        # gate head: poly over the unit's top edge, contacts and Metal1
        box(GATPOLY, x0 + 0.34, y0 + 4.0, x0 + 4.34, y0 + 4.66)
        for k in range(7):
            box(CONT, x0 + 0.6 + 0.5 * k, y0 + 4.36, x0 + 0.76 + 0.5 * k, y0 + 4.52)
        box(M1, x0 + 0.5, y0 + 4.29, x0 + 3.86, y0 + 4.59)
        # source to VDDA
        box(M1, x0 + X_S - 0.15, y0 + T_VDDA - 0.15, x0 + X_S + 0.15, y0 + T_VDDA + 0.15)
        via(V1, x0 + X_S, y0 + T_VDDA)
        if kind == "dummy":
            # gate tied to its own source; drain to VDDA
            box(M1, x0 + 0.07, y0 + 3.9, x0 + 0.23, y0 + 4.59)
            box(M1, x0 + 0.07, y0 + 4.29, x0 + 0.6, y0 + 4.59)
            t_d = T_VDDA
        else:
            for k in range(3):
                via(V1, x0 + 1.0 + 1.0 * k, y0 + T_VBP)
            t_d = T_VBL if kind == "1x" else T_VBH
        box(M1, x0 + X_D - 0.15, y0 + t_d - 0.15, x0 + X_D + 0.15, y0 + t_d + 0.15)
        via(V1, x0 + X_D, y0 + t_d)

X_R = (NR - 1) * PX + W_ACT             # right edge of the unit Activ
X_VDDA, X_VBP = -1.3, -2.5              # M3 spines, left
X_VBH, X_VBL = X_R + 0.72, X_R + 1.72   # M3 spines, right
Y_SP0, Y_SP1 = -4.8, 4 * PY + 5.6       # spine ends
for r in range(NR):
    y0 = r * PY
    box(M2, X_VDDA - 0.25, y0 + T_VDDA - 0.15, X_R, y0 + T_VDDA + 0.15)
    via(V2, X_VDDA, y0 + T_VDDA)
    if 1 <= r <= 3:
        box(M2, X_VBP - 0.25, y0 + T_VBP - 0.15, 3 * PX + 4.1, y0 + T_VBP + 0.15)
        via(V2, X_VBP, y0 + T_VBP)
        box(M2, PX + 4.2, y0 + T_VBH - 0.15, X_VBH + 0.25, y0 + T_VBH + 0.15)
        via(V2, X_VBH, y0 + T_VBH)
    if r == 2:
        box(M2, 2 * PX + 4.2, y0 + T_VBL - 0.15, X_VBL + 0.25, y0 + T_VBL + 0.15)
        via(V2, X_VBL, y0 + T_VBL)
for x in (X_VDDA, X_VBP):
    box(M3, x - 0.2, -0.5, x + 0.2, Y_SP1)
box(M3, X_VBH - 0.2, Y_SP0, X_VBH + 0.2, 4 * PY + 1.0)
box(M3, X_VBL - 0.2, -0.5, X_VBL + 0.2, Y_SP1 + 3.0)

# NWell with its tie ring (N+ Activ, contacts every 1 um), to VDDA at the left spine
RX0, RY0, RX1, RY1 = -1.6, -1.6, X_R + 1.6, 4 * PY + 4.66 + 1.1   # ring outer box
RW = 0.6
box(NWELL, RX0 - 0.5, RY0 - 0.5, RX1 + 0.5, RY1 + 0.5)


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


ring(RX0, RY0, RX1, RY1, RW, [ACTIV, M1])
ring_contacts(RX0, RY0, RX1, RY1, RW)
for r in range(NR):
    y = r * PY + 3.3
    box(M1, RX0, y - 0.15, RX0 + RW, y + 0.15)
    via(V1, X_VDDA, y)
    box(M2, X_VDDA - 0.2, y - 0.2, X_VDDA + 0.2, y + 0.2)
    via(V2, X_VDDA, y)

# substrate tie ring around the NWell (P+ Activ), to VSS through the npn rails
SX0, SY0, SX1, SY1 = RX0 - 1.6, RY0 - 1.6, RX1 + 1.6, RY1 + 1.6
ring(SX0, SY0, SX1, SY1, RW, [ACTIV, M1])
ring(SX0 - 0.2, SY0 - 0.2, SX1 + 0.2, SY1 + 0.2, RW + 0.4, [PSD])
ring_contacts(SX0, SY0, SX1, SY1, RW)

# ======== npn13G2: 4 x 5 kit cells, Nx = 1, each in its own substrate ring
src = db.Layout()
src.read(PR_GDS)
npn = ly.create_cell("npn13G2")
npn.copy_tree(src.cell("npn13G2"))
NPX, NPY = 6.3, 6.71                    # rings abut
QX0, QY0 = SX1 + 0.4 + 3.35 + 1.5, 3.5  # centre of the first cell
SIDE = ["LHLHL", "HLHLH", "HLHLH", "LHLHL"]   # L: vbl side, H: vbh side (common centroid)
NQR, NQC = len(SIDE), len(SIDE[0])
X_LN, X_HN = -1.6, 1.6                  # M3 lines of a column, from the cell centre
for r in range(NQR):
    for c in range(NQC):
        xc, yc = QX0 + c * NPX, QY0 + r * NPY
        place(npn, xc, yc)
        # substrate ring contacts and Metal1 (the cell draws the ring's Activ and pSD)
        ring(xc - 3.15, yc - 3.13, xc + 3.15, yc + 3.58, 0.5, [M1])
        ring_contacts(xc - 3.15, yc - 3.13, xc + 3.15, yc + 3.58, 0.5)
        # collector to base, beside the emitter
        box(M1, xc + 0.6, yc - 1.25, xc + 0.9, yc + 1.26)
        # collector up to Metal2, across to its side's Metal3 line
        box(M1, xc - 0.3, yc + 1.02, xc + 0.3, yc + 2.0)
        via(V1, xc, yc + 1.7)
        xl = xc + (X_LN if SIDE[r][c] == "L" else X_HN)
        box(M2, min(xc, xl) - 0.25, yc + 1.5, max(xc, xl) + 0.25, yc + 1.9)
        via(V2, xl, yc + 1.7)
    # emitter rail of the row (VSS), tied to the rings
    yc = QY0 + r * NPY
    xe = QX0 + (NQC - 1) * NPX + 3.35 + 2.0
    box(M2, SX1 - RW, yc - 0.5, xe + 0.4, yc + 0.5)
    via(V1, SX1 - RW / 2, yc)
    for c in range(NQC + 1):
        via(V1, QX0 + min(max((c - 0.5) * NPX, -2.9), (NQC - 1) * NPX + 2.9), yc)
    via(V2, xe, yc)
Q_BOT, Q_TOP = QY0 - 3.13, QY0 + (NQR - 1) * NPY + 3.58
Y_VBL = Y_SP1 + 2.7                     # vbl bus (M4), above
Y_VBH = Y_SP0 + 0.3                     # vbh bus (M4), below
for c in range(NQC):
    xc = QX0 + c * NPX
    box(M3, xc + X_LN - 0.2, Q_BOT, xc + X_LN + 0.2, Y_VBL + 0.3)
    via(V3, xc + X_LN, Y_VBL)
    box(M3, xc + X_HN - 0.2, Y_VBH - 0.3, xc + X_HN + 0.2, Q_TOP)
    via(V3, xc + X_HN, Y_VBH)
X_Q1 = QX0 + (NQC - 1) * NPX
X_VSS = xe                              # VSS spine (M3), right of the npn
X_HV = X_VSS + 3.5                      # vbh riser (M4) to the capacitors
box(M4, X_VBL - 0.3, Y_VBL - 0.3, X_Q1 + X_LN + 0.3, Y_VBL + 0.3)
via(V3, X_VBL, Y_VBL)
box(M4, X_VBH - 0.3, Y_VBH - 0.3, X_HV + 0.5, Y_VBH + 0.3)
via(V3, X_VBH, Y_VBH)

# ======== VBH decoupling: 15 cap_cmim of 36.5 um, 5 x 3, bottom plates on one VSS plane
cmim = ly.create_cell("cmim", "SG13_dev", {"w": "36.5u", "l": "36.5u"})
CP = 39.5
CX0, CY0 = 0.6, Y_VBL + 9.0
for r in range(3):
    for c in range(5):
        place(cmim, CX0 + c * CP, CY0 + r * CP)
        xm, ym = CX0 + c * CP, CY0 + r * CP
        if c < 4:                       # top plates joined on TopMetal1
            box(TM1, xm + 36.5, ym + 16.0, xm + CP, ym + 20.0)
        if r < 2:
            box(TM1, xm + 16.0, ym + 36.5, xm + 20.0, ym + CP)
box(M5, CX0 - 0.6, CY0 - 0.6, CX0 + 4 * CP + 37.1, CY0 + 2 * CP + 37.1)

# vbh: riser on Metal4, a Metal5 island below the plane, TopVia1 to a TopMetal1 strap
box(M4, X_HV - 0.5, Y_VBH - 0.3, X_HV + 0.5, CY0 - 2.0)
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

# ======== ports
label(M3, "VDDA", X_VDDA, Y_SP1 - 0.5)
label(M3, "vbp", X_VBP, Y_SP1 - 0.5)
label(M4, "vbl", X_Q1 + X_LN, Y_VBL)
label(M4, "vbh", X_HV, Y_VBH + 2.0)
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
