# ==========================================================================
# osc_core.py   layout of the npn13G2 cross-coupled oscillator core
# ==========================================================================
import os
import pya

OUT = "build/gds/osc_core.gds"
PR_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                      "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# ---- device sizes (spice/osc_core.spice) ------------------------------------
CX   = 4.4                       # xcx1, xcx2 cap_cmim w = l
RB_L = 11.0                      # xrb1, xrb2 rppd w=1u
CV   = 6.3                       # xcv* cap_cmim w = l
MV   = {1: (8.0, 7), 2: (6.9, 6), 3: (6.9, 6)}   # xmv*: w (um), ng
RG_L = 4.5                       # xrg* rhigh w=0.5u
RS_L = {"xrs0": 2.1, "xrs1": 5.2, "xrs2": 5.2}   # rppd w=1u
MT   = (250.0, 25)               # xmt drawn as two halves of w=500u ng=50
MD   = (20.0, 2)                 # xmd
L_MOS = "0.3u"

# ---- floorplan (um; the axis is x = 0, tp left, tn right) -------------------
XQ   = 2.9                       # pair centres
YRB  = 4.6                       # base resistors, lower body end
XCX0, YCX0 = 2.0, 4.6            # cross-coupling MIMs: inner edge, lower edge
XV0  = 8.1                       # varactor MIM column, inner edge
YV   = {3: 4.95, 2: -3.15, 1: -11.25}            # varactor MIMs, lower edges
ROW  = {3: -8.0, 2: -11.4, 1: -14.8}             # varactor rows, Activ lower edge
XG   = {3: 6.1, 2: 6.65, 1: 7.2}                 # g lines, Metal4
XRG  = {3: 8.0, 2: 9.4, 1: 10.8}                 # gate resistors, body left edge
BUS  = {"t1": -19.4, "t2": -20.0, "ib": -20.6}   # tap buses, Metal3
YS   = -22.2                     # bias string, body centre line
YT   = -34.5                     # tail, Activ lower edge
XVT  = 6.9                       # vtune spine, Metal2

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("osc_core")

# ---- layers ----------------------------------------------------------------
L = {name: ly.layer(n, d) for name, (n, d) in {
    "activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0),
    "m1t": (8, 25), "m2t": (10, 25), "m3t": (30, 25), "tm1t": (126, 25)}.items()}
STACK = ["m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5"]


def um(v):
    return int(round(v * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def hbar(layer, x1, x2, y, w):
    box(layer, x1, y - w / 2, x2, y + w / 2)


def vbar(layer, x, y1, y2, w):
    box(layer, x - w / 2, y1, x + w / 2, y2)


def label(layer, text, x, y):
    top.shapes(L[layer]).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def place(pcell, params, x, y, rot=0, mirror=False):
    cell = ly.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rot, mirror, um(x), um(y))))
    return cell


def kit_cell(name):
    """A fixed cell of the kit's sg13g2_pr.gds, copied with its subcells."""
    src = pya.Layout()
    src.read(PR_GDS)
    cell = ly.create_cell(name)
    cell.copy_tree(src.cell(name))
    return cell


def via(x, y, lo="m1", hi="m5", w=0.40, h=0.40):
    """Stacked vias from metal lo to hi: a w x h pad on the lowest metal,
    0.4 um square pads above (Metal5: 0.4 too, no TopVia1 here)."""
    names = STACK[STACK.index(lo):STACK.index(hi) + 1]
    for name in names:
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


def activ_height(cell):
    """Drawn finger width of an nmos PCell (the kit rounds w/ng)."""
    return cell.bbox_per_layer(L["activ"]).height() * ly.dbu


def mos_fingers(x0, ng):
    """x of the source/drain strips and of the gate fingers of an nmos PCell
    placed with its Activ's left edge at x0."""
    strips = [x0 + 0.15 + 0.68 * i for i in range(ng + 1)]
    gates = [x0 + 0.49 + 0.68 * i for i in range(ng)]
    return strips, gates


def gate_bar(x0, ng, y, fw, up=True):
    """Poly bar joining the fingers beyond the Activ (above when up), with a
    contact on every other finger and a Metal1 bar; returns the bar's y."""
    _, gates = mos_fingers(x0, ng)
    yb = y + fw + 0.33 if up else y - 0.33
    box("poly", gates[0] - 0.15, yb - 0.15, gates[-1] + 0.15, yb + 0.15)
    for xg in gates[::2] + ([gates[-1]] if ng % 2 == 0 else []):
        box("cont", xg - 0.08, yb - 0.08, xg + 0.08, yb + 0.08)
    box("m1", gates[0] - 0.15, yb - 0.13, gates[-1] + 0.15, yb + 0.13)
    return yb


# ---- cross-coupled pair -----------------------------------------------------
# The kit's npn13G2 cell turned so that the bases face the axis and the
# collectors the tank columns; the two cells share their substrate ring.
def pair():
    npn = kit_cell("npn13G2")
    top.insert(pya.CellInstArray(npn.cell_index(), pya.Trans(1, False, um(-XQ), 0)))
    top.insert(pya.CellInstArray(npn.cell_index(), pya.Trans(1, True, um(XQ), 0)))
    for s in (-1, 1):
        xc = s * (XQ + 1.13)                     # collector strip
        # collector: two Via1 on the strip, stack to TopMetal1
        box("m2", xc - s * 0.11, -0.65, xc + s * 0.29, 0.65)
        for y in (-0.4, 0.4):
            box("v1", xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)
            box("v2", xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)
            box("v3", xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)
            box("v4", xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)
        for name in ("m3", "m4"):
            box(name, xc - 0.20, -0.65, xc + 0.20, 0.65)
        box("m5", xc - 0.31, -0.65, xc + 0.31, 0.65)
        box("tv1", xc - 0.21, -0.21, xc + 0.21, 0.21)
        box("tm1", xc - 0.82, -0.82, xc + 0.82, 0.82)
        # emitter: Metal2 down to the et bar
        xe = s * XQ
        box("m2", xe - 0.40, -4.2, xe + 0.40, -0.5)
        # base: Metal1 up to the base resistor's lower head
        xb = s * (XQ - 1.14)
        box("m1", xb - 0.12, 0.9, xb + 0.12, YRB - 0.13)
    box("m2", -XQ - 0.40, -4.6, XQ + 0.40, -4.2)       # et bar
    via(0.0, -4.4, "m2", "m5")


# ---- base resistors b -> vdd ------------------------------------------------
def base_resistors():
    for s in (-1, 1):
        xl = -1.5 if s < 0 else 0.5
        place("rppd", {"w": "1u", "l": f"{RB_L}u", "b": "0"}, xl, YRB)
        xb = s * (XQ - 1.14)
        box("m1", min(xb - 0.12, xl + 0.02), YRB - 0.43, max(xb + 0.12, xl + 0.98), YRB - 0.13)
    box("m1", -1.48, YRB + RB_L + 0.13, 1.48, YRB + RB_L + 0.43)   # vdd
    label("m1t", "vdd", 0.0, YRB + RB_L + 0.28)


# ---- cross-coupling MIMs: top plate on the tank, bottom plate to the far base
def cross_caps():
    for s in (-1, 1):
        x0 = -XCX0 - CX if s < 0 else XCX0
        place("cmim", {"w": f"{CX}u", "l": f"{CX}u"}, x0, YCX0)
        # tank: collector pad up to the top plate
        xc = s * (XQ + 1.13)
        box("tm1", xc - 0.82, 0.0, xc + 0.82, YCX0 + 0.6)
    # b2: from the left MIM's bottom plate down to Metal4, across to q2's base
    box("m5", -2.80, 2.20, -2.40, YCX0 - 0.6)
    via(-2.6, 2.4, "m4", "m5")
    box("m4", -2.80, 2.25, XQ - 1.14 + 0.20, 2.55)
    via(XQ - 1.14, 2.4, "m1", "m4", 0.24, 0.40)
    # b1: from the right MIM's bottom plate on Metal5, across to q1's base
    box("m5", 2.40, 2.80, 2.80, YCX0 - 0.6)
    box("m5", -XQ + 1.14 - 0.20, 2.80, 2.80, 3.20)
    via(-XQ + 1.14, 3.0, "m1", "m5", 0.24, 0.40)


# ---- varactor MIM columns: top plates on the tank ---------------------------
def tank_columns():
    for s in (-1, 1):
        x0 = -XV0 - CV if s < 0 else XV0
        xm = x0 + CV / 2
        for k in (1, 2, 3):
            place("cmim", {"w": f"{CV}u", "l": f"{CV}u"}, x0, YV[k])
        # TopMetal1: collector pad to the middle MIM, and the MIMs joined
        xc = s * (XQ + 1.13)
        box("tm1", min(xc, s * (XV0 + 0.4)), -0.82, max(xc, s * (XV0 + 0.4)), 0.82)
        box("tm1", xm - 0.82, YV[1] + CV - 0.2, xm + 0.82, YV[2] + 0.2)
        box("tm1", xm - 0.82, YV[2] + CV - 0.2, xm + 0.82, YV[3] + 0.2)
        # bottom plates: Via4 in the rim, Metal4 to the g line
        for k in (1, 2, 3):
            xr, yr = s * (XV0 - 0.3), YV[k] - 0.3
            box("v4", xr - 0.095, yr - 0.095, xr + 0.095, yr + 0.095)
            box("m4", min(xr, s * XG[k]) - 0.15, yr - 0.15, max(xr, s * XG[k]) + 0.15, yr + 0.15)
    label("tm1t", "tp", -XV0 - CV / 2, YV[3] + CV / 2)
    label("tm1t", "tn", XV0 + CV / 2, YV[3] + CV / 2)


# ---- varactor rows: p a, n a | n b, p b, common centroid ---------------------
# Each varactor is drawn as two parallel PCells of half its fingers. Sources
# and drains (vtune) join on a Metal2 strap, the gates on a poly bar above.
def varactor_row(k):
    w, ng = MV[k]
    fw0 = w / ng
    na, nb = ng - ng // 2, ng // 2
    sizes = [na, na, nb, nb]
    nets = ["p", "n", "n", "p"]
    widths = [0.30 + 0.68 * n for n in sizes]
    gap = 0.60
    x = x_start = -(sum(widths) + 3 * gap) / 2
    y0 = ROW[k]
    yp, yn = y0 + 2.05, y0 + 2.65           # p line Metal3, n line Metal4
    xs_gate = {"p": [], "n": []}
    for n, net, wd in zip(sizes, nets, widths):
        cell = place("nmos", {"w": f"{fw0 * n:.4f}u", "l": L_MOS, "ng": str(n)}, x, y0)
        fw = activ_height(cell)
        strips, _ = mos_fingers(x, n)
        for xs in strips:
            v1_on_strip(xs, y0 + fw / 2)
        yb = gate_bar(x, n, y0, fw)
        xg = x + wd / 2
        if net == "p":
            via(xg, yb, "m1", "m3", 0.30, 0.26)
            box("m3", xg - 0.15, yb, xg + 0.15, yp + 0.15)
        else:
            via(xg, yb, "m1", "m4", 0.30, 0.26)
            box("m4", xg - 0.15, yb, xg + 0.15, yn + 0.15)
        xs_gate[net].append(xg)
        x += wd + gap
    # vtune strap, out to the spine
    hbar("m2", x_start, XVT + 0.15, y0 + fw / 2, 0.20)
    # g lines: p from the left on Metal3, n from the right on Metal4
    box("v3", -XG[k] - 0.095, yp - 0.095, -XG[k] + 0.095, yp + 0.095)
    hbar("m3", -XRG[k] - 0.25, max(xs_gate["p"]) + 0.15, yp, 0.30)
    hbar("m4", min(xs_gate["n"]) - 0.15, XG[k] + 0.15, yn, 0.30)
    # right gate resistor joins the n line on Metal3
    box("v3", XG[k] - 0.095, yn - 0.095, XG[k] + 0.095, yn + 0.095)
    hbar("m3", XG[k] - 0.15, XRG[k] + 0.25, yn, 0.30)
    return yp, yn


def varactors():
    lines = {k: varactor_row(k) for k in (3, 2, 1)}
    for s in (-1, 1):
        for k in (1, 2, 3):
            yend = lines[k][0] if s < 0 else lines[k][1]
            vbar("m4", s * XG[k], yend - 0.15, YV[k] - 0.15, 0.30)
    vbar("m2", XVT, ROW[1] - 1.75, ROW[3] + 0.9, 0.30)
    hbar("m2", XVT - 0.15, 17.0, ROW[1] - 1.6, 0.30)
    label("m2t", "vtune", 16.8, ROW[1] - 1.6)
    return lines


# ---- gate resistors g -> taps -----------------------------------------------
# Vertical rhigh, gate end at the top on its row's line, tap end down to a bus.
def gate_resistors(yline):
    tap_of = {1: "t1", 2: "t2", 3: "ib"}
    for s in (-1, 1):
        for k in (1, 2, 3):
            yh = yline[k][0] if s < 0 else yline[k][1]
            xl = s * XRG[k] - (0.5 if s < 0 else 0.0)
            ybot = yh - 0.28 - RG_L                       # body lower end
            place("rhigh", {"w": "0.5u", "l": f"{RG_L}u", "b": "0"}, xl, ybot)
            xh = xl + 0.25
            via(xh, yh, "m1", "m3", 0.46, 0.26)
            yt = BUS[tap_of[k]]
            box("m1", xh - 0.23, yt - 0.2, xh + 0.23, ybot - 0.15)
            via(xh, yt, "m1", "m3", 0.46, 0.40)
    for name, y in BUS.items():
        hbar("m3", -XRG[1] - 0.5, XRG[1] + 0.5, y, 0.30)
    label("m3t", "ib", -XRG[1] - 0.3, BUS["ib"])


# ---- bias string ib -> t2 -> t1 -> nb, horizontal ---------------------------
def bias_string():
    # rppd turned by 90 degrees: body from x to x + l, y from YS - 0.5 to YS + 0.5
    x = -7.0
    ends = {}
    for name, ln, nets in (("xrs2", RS_L["xrs2"], ("ib", "t2")),
                           ("xrs1", RS_L["xrs1"], ("t2", "t1")),
                           ("xrs0", RS_L["xrs0"], ("t1", "nb"))):
        place("rppd", {"w": "1u", "l": f"{ln}u", "b": "0"}, x + ln, YS - 0.5, rot=1)
        ends.setdefault(nets[0], []).append(x - 0.28)
        ends.setdefault(nets[1], []).append(x + ln + 0.28)
        x += ln + 1.6
    for net in ("ib", "t2", "t1"):
        xs = ends[net]
        box("m1", min(xs) - 0.15, YS - 0.48, max(xs) + 0.15, YS + 0.48)
        xm = (min(xs) + max(xs)) / 2
        box("m1", xm - 0.15, YS, xm + 0.15, BUS[net])
        via(xm, BUS[net], "m1", "m3", 0.30, 0.40)
    return ends["nb"][0]


# ---- tail and mirror diode ---------------------------------------------------
# Two tail halves beside the diode; one poly bar above joins every gate (nb),
# drains (et) join on a Metal2 strap, sources run down to the vss bus.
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
    # gates: one poly bar over the three devices
    yb = YT + fw + 0.33
    _, gl = mos_fingers(xl0, ngt)
    _, gr = mos_fingers(xr0, ngt)
    _, gd = mos_fingers(xd0, ngd)
    box("poly", gl[0] - 0.15, yb - 0.15, gr[-1] + 0.15, yb + 0.15)
    for xg in gl[::3] + gd + gr[::3]:
        box("cont", xg - 0.08, yb - 0.08, xg + 0.08, yb + 0.08)
    box("m1", gl[0] - 0.15, yb - 0.13, gr[-1] + 0.15, yb + 0.13)
    # nb from the string
    box("m1", xnb - 0.15, yb, xnb + 0.15, YS - 0.48)
    # et: drain strap, and the Metal5 line down the axis from the pair
    hbar("m2", xl0 + 0.05, xr0 + wt_w - 0.05, ydrain, 0.30)
    vbar("m5", 0.0, ydrain - 0.2, -4.4 + 0.2, 0.60)
    via(0.0, ydrain, "m2", "m5")
    # vss bus and its taps
    box("m1", xl0, ybus - 1.05, xr0 + wt_w, ybus + 0.2)
    for i in range(13):
        tap(round(xl0 + 0.8 + i * (xr0 + wt_w - xl0 - 1.6) / 12, 2), ybus - 0.55)
    label("m1t", "vss", 0.0, ybus - 0.4)


# ---- build -------------------------------------------------------------------
pair()
base_resistors()
cross_caps()
tank_columns()
gate_resistors(varactors())
tail(bias_string())

# ---- write -------------------------------------------------------------------
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)

# ---- picture, when asked: klayout -zz -r layout/osc_core.py -rd png=FILE -----
if globals().get("png"):
    view = pya.LayoutView()
    view.load_layout(OUT, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 600, 560)
