# ==========================================================================
# mixer.py   layout of the double-balanced passive mixer
# ==========================================================================
import os
import pya

OUT = "build/gds/mixer.gds"

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("mixer")

# ---- layers ----------------------------------------------------------------
L = {name: ly.layer(n, d) for name, (n, d) in {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
    "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "m1t": (8, 25), "m2t": (10, 25), "tm1t": (126, 25)}.items()}
STACK = ["m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5"]


def um(v):
    return int(round(v * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(L[layer]).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def place(pcell, params, x, y, rot=0, mirror=False):
    cell = ly.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rot, mirror, um(x), um(y))))
    return cell


def via(x, y, lo="m1", hi="m5", w=0.40, h=0.40):
    """Stacked vias from metal lo to metal hi: a w x h pad on Metal1, 0.4 um
    square pads above (the minimum area of Metal2 to Metal5)."""
    names = STACK[STACK.index(lo):STACK.index(hi) + 1]
    for name in names:
        if name.startswith("v"):
            box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        elif name == "m1" or hi == "m2":
            box(name, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        else:
            box(name, x - 0.20, y - 0.20, x + 0.20, y + 0.20)


def tap(x, y):
    """Substrate tap to the vss plate of Metal5 above."""
    place("ptap1", {"w": "0.78u", "l": "0.78u"}, x - 0.39, y - 0.39)
    via(x, y, "m1", "m5")


# ---- switches: cross-quad ----------------------------------------------------
# Columns share their gate polys (left gp, right gn); rows share the RF drain
# (top rfp, bottom rfn); each IF net takes one device of each column, on the
# diagonals, so a linear gradient cancels in ifp - ifn.
SW = {"w": "4u", "l": "0.13u", "ng": "2"}
AC, GAP = 0.55, 0.35            # column offset from the axis, half the row gap
for side in (-1, 1):
    for y0 in (GAP, -GAP - 2.0):
        if side < 0:
            place("nmos", SW, -AC - 1.32, y0)
        else:
            place("nmos", SW, AC + 1.32, y0, rot=2, mirror=True)
    xc = side * (AC + 0.66)      # column centre, over the drain strips
    # gate: polys joined across the gap, one contact, a via stack to the MIM
    box("poly", xc - 0.32, -0.17, xc + 0.32, 0.17)
    box("cont", xc - 0.08, -0.08, xc + 0.08, 0.08)
    box("m1", xc - 0.30, -0.15, xc + 0.30, 0.15)
    via(xc, 0.0, "m1", "m4", 0.60, 0.30)
    box("v4", xc - 0.095, -0.095, xc + 0.095, 0.095)
    # drains out to the RF buses above and below
    for sy in (1, -1):
        box("m1", xc - 0.105, sy * (GAP + 2.0), xc + 0.105, sy * 3.05)
        via(xc, sy * 2.9, "m1", "m2", 0.21, 0.30)
    # IF strips, M2 across the sources: row lines and the crossing
    xo, xi = side * (AC + 1.17), side * (AC + 0.15)   # outer and inner source strips
    for ys in (1.35, -0.95, -1.71):
        takes = (ys > 0) or (ys == -0.95) == (side > 0)
        if takes:
            for xs in (xo, xi):
                box("m1", xs - 0.105, ys - 0.145, xs + 0.105, ys + 0.145)
                box("v1", xs - 0.095, ys - 0.095, xs + 0.095, ys + 0.095)

XIF = 0.27                       # IF verticals on Metal1, x = -XIF ifp, +XIF ifn
YBOT = -14.6
for sx, ys_row in ((-1, (1.35, -0.95)), (1, (1.35, -1.71))):
    xv = sx * XIF
    box("m1", xv - 0.105, YBOT, xv + 0.105, 1.35 + 0.145)
    for ys in ys_row:
        box("v1", xv - 0.095, ys - 0.095, xv + 0.095, ys + 0.095)
# ifp: top-left row, then bottom-right; ifn: top-right, then bottom-left
box("m2", -(AC + 1.315), 1.25, -(XIF - 0.145), 1.45)
box("m2", XIF - 0.145, 1.25, AC + 1.315, 1.45)
box("m2", -XIF - 0.145, -1.05, AC + 1.315, -0.85)
box("m2", -(AC + 1.315), -1.81, XIF + 0.145, -1.61)

# RF buses on Metal2, out to the left edge
XL, XR = -12.92, 12.92
box("m2", XL, 2.8, AC + 0.66 + 0.15, 3.0)
box("m2", XL, -3.0, AC + 0.66 + 0.15, -2.8)

# taps under the quad
for sx in (-1, 1):
    tap(sx * (AC + 0.66), -4.0)

# ---- LO coupling MIMs, top plates on the tank ------------------------------
# Plates 3.1 um apart: the tank and gate nodes see each other through
# little more than the MIMs.
CC = {"w": "6.3u", "l": "6.3u"}
XM, YM = 1.55, 1.40              # inner and lower edges of each LO MIM
place("cmim", CC, -XM - 6.3, YM)
place("cmim", CC, XM, YM)
for sx in (-1, 1):
    xc = sx * (AC + 0.66)
    box("m5", xc - 0.25, -0.20, xc + 0.25, YM - 0.6)            # down to the gate
label("tm1t", "lop", -XM - 3.15, YM + 3.15)
label("tm1t", "lon", XM + 3.15, YM + 3.15)

# ---- gate bias resistors ib -> gp, gn ---------------------------------------
RB = {"w": "0.5u", "l": "9u", "b": "0"}
XB = 2.80
for sx in (-1, 1):
    place("rhigh", RB, sx * XB - 0.25, -9.35)
    xc = sx * (AC + 0.66)
    box("m1", min(xc, sx * XB), -0.15, max(xc, sx * XB), 0.15)
    box("m1", sx * XB - 0.23, -0.20, sx * XB + 0.23, 0.15)
box("m2", -XB - 0.2, -9.73, XB + 0.2, -9.53)
for sx in (-1, 1):
    box("v1", sx * XB - 0.095, -9.725, sx * XB + 0.095, -9.535)

# ---- pins' common mode: cm -> rfp, rfn --------------------------------------
XPP, XPN = -4.2, -5.6
place("rhigh", RB, XPP - 0.25, -6.6)                # rfp head at the top
box("m1", XPP - 0.23, 2.55, XPP + 0.23, 3.05)
box("v1", XPP - 0.095, 2.805, XPP + 0.095, 2.995)
place("rhigh", RB, XPN - 0.25, -12.2)               # rfn head at the top
box("v1", XPN - 0.095, -2.995, XPN + 0.095, -2.805)
box("m1", XPN - 0.23, -3.05, XPN + 0.23, -2.79)

# ---- replica diode ib -> cm, with its tap ---------------------------------
# Gate and drain meet on the poly bar above; the sources join below.
XR0, YR0 = 4.80, -11.93
place("nmos", {"w": "24u", "l": "0.13u", "ng": "12"}, XR0, YR0)
box("poly", XR0 + 0.34, YR0 + 2.18, XR0 + 6.08, YR0 + 2.48)
for j in range(6):
    xd = XR0 + 0.66 + 1.02 * j
    box("cont", xd - 0.08, YR0 + 2.25, xd + 0.08, YR0 + 2.41)
    box("m1", xd - 0.08, YR0 + 2.0, xd + 0.08, YR0 + 2.46)
for i in range(7):
    xs = XR0 + 0.15 + 1.02 * i
    box("m1", xs - 0.08, YR0 - 0.68, xs + 0.08, YR0)
box("m1", XR0 + 0.58, YR0 + 2.20, XR0 + 5.84, YR0 + 2.46)      # ib
box("m1", XR0 + 0.07, YR0 - 0.68, XR0 + 6.35, YR0 - 0.42)      # cm
box("m1", XB + 0.23, -9.73, XR0 + 0.58, -9.47)
tap(4.0, -10.9)

# ---- cm reference: rppd up the left side, vss at its top --------------------
place("rppd", {"w": "2u", "l": "19u", "b": "0"}, -12.4, -12.9)
box("m1", -4.30, -12.61, -4.10, -6.75)                          # rpp foot
box("m1", -10.70, -12.61, -4.10, -12.35)                        # rpn foot
box("m1", -10.70, -13.10, -10.50, -12.35)
via(-4.2, -12.48, "m1", "m2", 0.21, 0.30)
box("m2", -4.35, -12.58, XR0 + 0.40, -12.38)
via(XR0 + 0.25, -12.48, "m1", "m2", 0.30, 0.26)
box("m5", -12.20, -0.64, -10.60, 6.70)                          # vss up the side
via(-11.4, 6.38, "m1", "m5", 0.40, 0.30)

# ---- decoupling MIMs, bottom plates on one vss plate ------------------------
CD = {"w": "11.5u", "l": "11.5u"}
place("cmim", CD, -12.32, -12.74)                               # cm
place("cmim", CD, 0.82, -12.74)                                 # ib
box("m5", XL, -13.34, XR, -0.64)
for sx in (-1, 1):                                              # cm, ib
    xt = sx * 11.3
    box("tm1", xt - 0.82, -14.53, xt + 0.82, -12.40)
    box("tv1", xt - 0.21, -14.11, xt + 0.21, -13.69)
    box("m5", xt - 0.31, -14.21, xt + 0.31, -13.59)
    via(xt, -13.9, "m1", "m4")
    box("v4", xt - 0.095, -13.995, xt + 0.095, -13.805)
box("m1", -11.5, -13.9, -11.1, -13.03)                          # cm to rppd
box("m1", 11.40, YBOT, 11.60, -9.47)                            # ib spine
box("m1", XR0 + 5.84, -9.73, 11.60, -9.47)

# ---- ports -------------------------------------------------------------------
box("m1", 12.10, YBOT, 12.60, YBOT + 0.40)                      # vdd, unused
label("m1t", "vdd", 12.35, YBOT + 0.20)
label("m1t", "vss", -11.4, 6.38)
label("m1t", "ib", 11.5, YBOT + 0.20)
label("m1t", "ifp", -XIF, YBOT + 0.20)
label("m1t", "ifn", XIF, YBOT + 0.20)
label("m2t", "rfp", XL + 0.20, 2.9)
label("m2t", "rfn", XL + 0.20, -2.9)

# ---- write -------------------------------------------------------------------
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)

