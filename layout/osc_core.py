# ==========================================================================
# osc_core.py   layout of the npn13G2 cross-coupled oscillator core
# ==========================================================================
import os
import pya

OUT = "build/gds/osc_core.gds"
PR_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                      "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# ---- device sizes (spice/osc_core.spice) -----------------------------------
CX    = 4.4                      # xcx1, xcx2 cap_cmim w = l
RB_L  = 11.0                     # xrb1, xrb2 rppd w=1u
CV    = 8.0                      # xcv* cap_cmim w = l
MV    = {1: (8.0, 7), 2: (6.9, 6), 3: (6.9, 6)}  # xmv* by bank: w (um), ng
RG_L  = 4.5                      # xrg* rhigh w=0.5u
RS_L  = {"xrs0": 3.63, "xrs1": 3.63, "xrs2": 3.63}  # rppd w=1u
MT    = (250.0, 25)              # xmt, drawn as two halves of w=500u ng=50
MD    = (20.0, 2)                # xmd
L_MOS = "0.3u"

# ---- floorplan (um; the axis is x = 0, tp left, tn right) ------------------
XQ    = 2.9                      # pair centres
YRB   = 4.6                      # base resistors, lower body end
XM    = 5.2                      # MIM columns, inner edge
YCX   = -2.9                     # cross-coupling MIMs, lower edge
YBAND = {3: -4.35, 2: -14.15, 1: -23.95}         # varactor MIMs, upper edges
XTR   = 4.9                      # gate via stacks, under the MIMs' inner rims
XRG   = 6.3                      # gate resistors, inner body end
XBUS  = {"ib": 13.3, "t2": 13.85, "t1": 14.4}    # tap buses, Metal2
YBUS  = {"t1": -32.2, "t2": -32.8, "ib": -33.4}  # their runs to the string, Metal3
YVT   = -31.5                    # vtune out to the right, Metal3
YS    = -35.1                    # bias string, centre line
YT    = -47.1                    # tail, Activ lower edge
TAP   = {1: "t1", 2: "t2", 3: "ib"}              # gate resistor tap by bank

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("osc_core")

# ---- layers ----------------------------------------------------------------
L = {name: ly.layer(n, d) for name, (n, d) in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0),
    "m1t": (8, 25), "m3t": (30, 25), "tm1t": (126, 25)}.items()}
STACK = ["m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5"]


def um(v):
    return int(round(v * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def hbar(layer, x1, x2, y, w=0.30):
    box(layer, x1, y - w / 2, x2, y + w / 2)


def vbar(layer, x, y1, y2, w=0.30):
    box(layer, x - w / 2, y1, x + w / 2, y2)


def label(layer, text, x, y):
    top.shapes(L[layer]).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def pcell(name, params):
    return ly.create_cell(name, "SG13_dev", params)


def put(cell, x, y, rot=0, mirror=False):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rot, mirror, um(x), um(y))))
    return cell


def place(name, params, x, y, rot=0, mirror=False):
    return put(pcell(name, params), x, y, rot, mirror)


def kit_cell(name):
    """A fixed cell of the kit's sg13g2_pr.gds, copied with its subcells."""
    src = pya.Layout()
    src.read(PR_GDS)
    cell = ly.create_cell(name)
    cell.copy_tree(src.cell(name))
    return cell


def via(x, y, lo="m1", hi="m5", w=0.40, h=0.40):
    """Stacked vias from metal lo to hi: a w x h pad on the lowest metal,
    0.4 um square pads above."""
    for name in STACK[STACK.index(lo):STACK.index(hi) + 1]:
        if name.startswith("v"):
            box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        elif name == lo:
            box(name, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        else:
            box(name, x - 0.20, y - 0.20, x + 0.20, y + 0.20)


def v1_on_strip(x, y):
    """Via1 on a 0.16 um source/drain strip, which is widened to 0.21 um."""
    box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def tap(x, y):
    """Substrate tap, 0.78 um square, centred at x, y."""
    place("ptap1", {"w": "0.78u", "l": "0.78u"}, x - 0.39, y - 0.39)


def put_varactor(cell, x, y, fw):
    """An nmos PCell copied flat, its source/drain Metal1 cut to a 0.6 um
    piece around the middle contact. Full-width strips beside the fingers
    coupled 0.3 fF more of each gate to vtune."""
    y1, y2 = y + fw / 2 - 0.30, y + fw / 2 + 0.30
    band = pya.Box(um(x - 1.0), um(y1), um(x + 100.0), um(y2))
    t = pya.Trans(um(x), um(y))
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for sh in cell.shapes(li).each():
            if info.layer == 8 and info.datatype in (0, 2):
                b = sh.bbox().transformed(t) & band
                if not b.empty():
                    top.shapes(li).insert(b)
            elif info.layer == 6 and info.datatype == 0:
                b = sh.bbox().transformed(t)
                if b.top > um(y1) and b.bottom < um(y2):
                    top.shapes(li).insert(b)
            elif sh.is_text():
                top.shapes(li).insert(sh.text.transformed(t))
            else:
                top.shapes(li).insert(sh.polygon.transformed(t))
    ly.delete_cell(cell.cell_index())


def activ_height(cell):
    """Drawn finger width of an nmos PCell (the kit rounds w/ng)."""
    return cell.bbox_per_layer(L["activ"]).height() * ly.dbu


def mos_fingers(x0, ng):
    """x of the source/drain strips and of the gate fingers of an nmos PCell
    whose Activ starts at x0."""
    strips = [x0 + 0.15 + 0.68 * i for i in range(ng + 1)]
    gates = [x0 + 0.49 + 0.68 * i for i in range(ng)]
    return strips, gates


# ---- cross-coupled pair ----------------------------------------------------
# One npn13G2 a side cannot be common-centroid: the two kit cells are mirrored
# about the axis, bases inward, and share their substrate ring.
def pair():
    npn = kit_cell("npn13G2")
    put(npn, -XQ, 0.0, rot=1)
    put(npn, XQ, 0.0, rot=1, mirror=True)
    for s in (-1, 1):
        xc = s * (XQ + 1.13)                     # collector strip
        # collector: stack to TopMetal1
        box("m2", xc - s * 0.11, -0.65, xc + s * 0.29, 0.65)
        for y in (-0.4, 0.4):
            for name in ("v1", "v2", "v3", "v4"):
                box(name, xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)
        for name in ("m3", "m4"):
            box(name, xc - 0.20, -0.65, xc + 0.20, 0.65)
        box("m5", xc - 0.31, -0.65, xc + 0.31, 0.65)
        box("tv1", xc - 0.21, -0.21, xc + 0.21, 0.21)
        box("tm1", xc - 0.82, -0.82, xc + 0.82, 0.82)
        # emitter: Metal2 down to the et bar
        box("m2", s * XQ - 0.40, -4.2, s * XQ + 0.40, -0.5)
        # base: Metal1 to resistor and crossing
        xb = s * (XQ - 1.14)
        box("m1", xb - 0.12, -2.2 if s < 0 else -3.1, xb + 0.12, YRB - 0.13)
    box("m2", -XQ - 0.40, -4.6, XQ + 0.40, -4.2)       # et bar
    via(0.0, -4.4, "m2", "m5")


# ---- base resistors b -> vdd -----------------------------------------------
def base_resistors():
    for s in (-1, 1):
        xl = -1.5 if s < 0 else 0.5
        place("rppd", {"w": "1u", "l": f"{RB_L}u", "b": "0"}, xl, YRB)
        xb = s * (XQ - 1.14)
        box("m1", min(xb - 0.12, xl + 0.02), YRB - 0.43, max(xb + 0.12, xl + 0.98), YRB - 0.13)
    box("m1", -1.48, YRB + RB_L + 0.13, 1.48, YRB + RB_L + 0.43)
    label("m1t", "vdd", 0.0, YRB + RB_L + 0.28)


# ---- cross-coupling MIMs ---------------------------------------------------
# b1 crosses the axis on Metal5, b2 on Metal4
def cross_caps():
    for s in (-1, 1):
        place("cmim", {"w": f"{CX}u", "l": f"{CX}u"}, -XM - CX if s < 0 else XM, YCX)
        box("tm1", s * (XQ + 0.31), -0.82, s * (XM + 0.6), 0.82)     # collector to plate
    box("m5", -XQ + 1.14 - 0.20, -2.20, XM - 0.6, -1.80)             # b1
    via(-XQ + 1.14, -2.0, "m1", "m5", 0.24, 0.40)
    via(-XM + 0.3, -2.9, "m4", "m5")                                 # b2
    box("m4", -XM + 0.1, -3.05, XQ - 1.14 + 0.20, -2.75)
    via(XQ - 1.14, -2.9, "m1", "m4", 0.24, 0.40)


# ---- varactor MIM columns --------------------------------------------------
def tank_columns():
    for s in (-1, 1):
        x0 = -XM - CV if s < 0 else XM
        xm = x0 + CV / 2
        for k in (1, 2, 3):
            place("cmim", {"w": f"{CV}u", "l": f"{CV}u"}, x0, YBAND[k] - CV)
        # TopMetal1 bridges, 0.6 um onto each plate: an 8 um MIM's
        # TopMetal1 stops 0.22 um inside its edge
        xb = s * (XM + 2.2)
        box("tm1", xb - 0.82, YBAND[3] - 0.6, xb + 0.82, YCX + 0.5)
        box("tm1", xm - 0.82, YBAND[2] - 0.6, xm + 0.82, YBAND[3] - CV + 0.6)
        box("tm1", xm - 0.82, YBAND[1] - 0.6, xm + 0.82, YBAND[2] - CV + 0.6)
    label("tm1t", "tp", -XM - CV / 2, YBAND[3] - CV / 2)
    label("tm1t", "tn", XM + CV / 2, YBAND[3] - CV / 2)


# ---- varactor pairs --------------------------------------------------------
# Each varactor is two parallel PCells of half its fingers, one above the
# other on its own side of the axis (LVS merges them), their fingers joined
# across the gap. Gate lines across the axis coupled p to n by 0.45 fF a bank.
def varactor_pair(k):
    w, ng = MV[k]
    na, nb = ng - ng // 2, ng // 2
    yc = YBAND[k] - CV / 2
    for side in (-1, 1):
        fingers = set()
        for n, row in ((na, 1), (nb, -1)):
            cell = pcell("nmos", {"w": f"{w / ng * n:.4f}u", "l": L_MOS, "ng": str(n)})
            fw = activ_height(cell)
            wd = 0.30 + 0.68 * n
            x0 = -0.45 - wd if side < 0 else 0.45
            y0 = yc + 0.3 if row > 0 else yc - 0.3 - fw
            put_varactor(cell, x0, y0, fw)
            strips, gates = mos_fingers(x0, n)
            for xs in strips:
                v1_on_strip(xs, y0 + fw / 2)
            hbar("m2", x0, x0 + wd, y0 + fw / 2, 0.20)
            if side > 0:
                hbar("m2", 0.0, x0, y0 + fw / 2, 0.20)
            else:
                hbar("m2", x0 + wd, 0.0, y0 + fw / 2, 0.20)
            # fingers run on to the middle line
            ya = y0 if row > 0 else y0 + fw
            for xg in gates:
                box("poly", xg - 0.15, min(ya, yc - 0.15), xg + 0.15, max(ya, yc + 0.15))
                fingers.add(round(xg, 3))
        # shared contact row and gate line
        xs = sorted(fingers)
        for xg in xs:
            box("cont", xg - 0.08, yc - 0.08, xg + 0.08, yc + 0.08)
        if side < 0:
            box("m1", -XTR - 0.13, yc - 0.13, xs[-1] + 0.15, yc + 0.13)
        else:
            box("m1", xs[0] - 0.15, yc - 0.13, XTR + 0.13, yc + 0.13)
        via(side * XTR, yc, "m1", "m5", 0.26, 0.40)
        # substrate tap
        tap(side * 4.2, yc + 1.2)
    return yc


# ---- gate resistors, under the MIMs ----------------------------------------
def gate_resistors(k, yc):
    bus = TAP[k]
    yr = yc - 0.25
    for s in (-1, 1):
        cell = pcell("rhigh", {"w": "0.5u", "l": f"{RG_L}u", "b": "0"})
        if s < 0:
            put(cell, -XRG, yr, rot=1)           # body x -XRG - l .. -XRG
        else:
            put(cell, XRG, yr + 0.5, rot=3)      # body x XRG .. XRG + l
        xg = s * (XRG - 0.28)
        box("m1", xg - 0.13, yc - 0.23, xg + 0.13, yc + 0.23)
        hbar("m1", min(xg, s * XTR), max(xg, s * XTR), yc)
        xt = s * (XRG + RG_L + 0.28)
        box("m1", min(xt, s * XBUS[bus]) - 0.13, yc - 0.23, max(xt, s * XBUS[bus]) + 0.13, yc + 0.23)
        box("v1", s * XBUS[bus] - 0.095, yc - 0.095, s * XBUS[bus] + 0.095, yc + 0.095)
        vbar("m2", s * XBUS[bus], YBUS[bus] - 0.15, yc + 0.2)
        box("v2", s * XBUS[bus] - 0.095, YBUS[bus] - 0.095, s * XBUS[bus] + 0.095, YBUS[bus] + 0.095)


def varactors():
    for k in (3, 2, 1):
        gate_resistors(k, varactor_pair(k))
    # vtune spine on the axis, out to the right on Metal3
    vbar("m2", 0.0, YVT - 0.15, YBAND[3] - CV / 2 + 1.0)
    via(0.0, YVT, "m2", "m3")
    hbar("m3", 0.0, 15.2, YVT)
    label("m3t", "vtune", 15.0, YVT)
    for name, y in YBUS.items():
        hbar("m3", -XBUS[name] - 0.15, XBUS[name] + 0.15, y)
    label("m3t", "ib", -XBUS["ib"], YBUS["ib"])


# ---- bias string ib -> t2 -> t1 -> nb, horizontal --------------------------
def bias_string():
    # turned rppd: body x .. x + l, YS - 0.5 .. YS + 0.5
    x = -(sum(RS_L.values()) + 2 * 1.6) / 2
    ends = {}
    for name, nets in (("xrs2", ("ib", "t2")), ("xrs1", ("t2", "t1")), ("xrs0", ("t1", "nb"))):
        ln = RS_L[name]
        place("rppd", {"w": "1u", "l": f"{ln}u", "b": "0"}, round(x + ln, 3), YS - 0.5, rot=1)
        ends.setdefault(nets[0], []).append(x - 0.28)
        ends.setdefault(nets[1], []).append(x + ln + 0.28)
        x += ln + 1.6
    for net in ("ib", "t2", "t1"):
        xs = ends[net]
        box("m1", min(xs) - 0.15, YS - 0.48, max(xs) + 0.15, YS + 0.48)
        xm = round((min(xs) + max(xs)) / 2, 3)
        box("m1", xm - 0.15, YS, xm + 0.15, YBUS[net])
        via(xm, YBUS[net], "m1", "m3", 0.30, 0.40)
    return ends["nb"][0]


# ---- tail and mirror diode -------------------------------------------------
def tail(xnb):
    wt, ngt = MT
    fw = wt / ngt
    wd, ngd = MD
    fwd = wd / ngd
    xd0 = -(0.30 + 0.68 * ngd) / 2
    wt_w = 0.30 + 0.68 * ngt
    xl0, xr0 = xd0 - 0.6 - wt_w, -xd0 + 0.6
    place("nmos", {"w": f"{wd}u", "l": L_MOS, "ng": str(ngd)}, xd0, YT)
    place("nmos", {"w": f"{wt}u", "l": L_MOS, "ng": str(ngt)}, xl0, YT)
    place("nmos", {"w": f"{wt}u", "l": L_MOS, "ng": str(ngt)}, xr0, YT)
    ydrain, ybus = YT + fw - 0.8, YT - 1.0
    for x0, drain_odd in ((xl0, True), (xr0, False)):
        strips, _ = mos_fingers(x0, ngt)
        for i, xs in enumerate(strips):
            if (i % 2 == 1) == drain_odd:
                v1_on_strip(xs, ydrain)
            else:
                box("m1", xs - 0.08, ybus, xs + 0.08, YT)
    ds, _ = mos_fingers(xd0, ngd)
    for i, xs in enumerate(ds):
        if i % 2 == 1:
            box("m1", xs - 0.08, YT + fwd, xs + 0.08, YT + fwd + 0.25)   # drain to gate
        else:
            box("m1", xs - 0.08, ybus, xs + 0.08, YT)
    # gates: one poly bar
    yb = YT + fw + 0.33
    _, gl = mos_fingers(xl0, ngt)
    _, gr = mos_fingers(xr0, ngt)
    _, gd = mos_fingers(xd0, ngd)
    box("poly", gl[0] - 0.15, yb - 0.15, gr[-1] + 0.15, yb + 0.15)
    for xg in gl[::3] + gd + gr[::3]:
        box("cont", xg - 0.08, yb - 0.08, xg + 0.08, yb + 0.08)
    box("m1", gl[0] - 0.15, yb - 0.13, gr[-1] + 0.15, yb + 0.13)
    box("m1", xnb - 0.15, yb, xnb + 0.15, YS - 0.48)                  # nb
    # et: drain strap, Metal5 up the axis
    hbar("m2", xl0 + 0.05, xr0 + wt_w - 0.05, ydrain)
    vbar("m5", 0.0, ydrain - 0.2, -4.4 + 0.2, 0.60)
    via(0.0, ydrain, "m2", "m5")
    # vss bus and its taps
    box("m1", xl0, ybus - 1.05, xr0 + wt_w, ybus + 0.2)
    for i in range(13):
        tap(round(xl0 + 0.8 + i * (xr0 + wt_w - xl0 - 1.6) / 12, 2), ybus - 0.55)
    label("m1t", "vss", 0.0, ybus - 0.4)


# ---- build -----------------------------------------------------------------
pair()
base_resistors()
cross_caps()
tank_columns()
varactors()
tail(bias_string())

# ---- write -----------------------------------------------------------------
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)

