import os
import sys
import traceback

import klayout.db as db

# DEVICE SIZES (um), as in analog/vp_ring.sp
LOAD = (4.0, 1.65)          # xrlp, xrln (w, l)
STEER_DEGEN = (10.0, 0.5)   # xrvp, xrvn
TAIL_DEGEN = (12.0, 0.89)   # xrt
SHIFT = (1.0, 3.6)          # xrsp, xrsn
SINK_DEGEN = (2.0, 0.81)    # xrdp, xrdn
BLEED = (0.5, 57.0)         # xrbp*, xrbn*, xrg*
FIXED_CAP = 5.8             # xcfp, xcfn (square side)
BANK_CAPS = [2.5, 3.54, 5.0, 7.07, 10.0]   # xcp0..4, xcn0..4 (square sides)
SWITCH_W = [0.5, 1.0, 2.0, 4.0, 8.0]       # xmb0..4
SWITCH_L = 0.13
TAIL_NX = 4                 # xqt

# FLOORPLAN (um)
GAP = 10.0          # between stage columns and between the two rows, equal so every ring link has one length
PIN = 1.0           # ring pins sit this far from the stage's corner, both ways
PAIR = 1.6          # p to n offset of a ring pin pair, wide to keep the pair's coupling low
RAIL = 4.0          # supply straps
NPN_W = 6.7         # npn13G2 cells abut at their outline
Y1 = 5.93           # row 1: input, latch and follower transistors
Y2 = 19.4           # row 2 (mirrored): steering, tail and sink transistors

# Spines: offset from the column gap's left edge (um) and layer
SPINES = {"sp": (0.8, "M4"), "vbn": (1.6, "M4"), "sn": (2.4, "M4"),
          "band0": (4.4, "M2"), "band1": (5.8, "M4"), "band2": (7.2, "M2"), "band3": (8.6, "M4"),
          "band4": (10.0, "M2")}
SPINES_VSS = 3.4
SPINE_W = 0.3

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"     # under $PDK_ROOT
OUT = "build/layout/vp_ring.gds"

LAYERS = {
    "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0),
    "TM1": (126, 0), "TM2": (134, 0),
    "V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0), "TV1": (125, 0), "TV2": (133, 0),
    "CONT": (6, 0), "POLY": (5, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
CUTS = ["V1", "V2", "V3", "V4", "TV1", "TV2"]
CUT_SIZE = [0.19, 0.19, 0.19, 0.19, 0.42, 0.9]


class Drawing:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.idx = {name: self.ly.layer(*ld) for name, ld in LAYERS.items()}
        self.pin_idx = {m: self.ly.layer(LAYERS[m][0], 2) for m in METALS}
        kit = db.Layout()
        kit.read(os.path.join(os.environ["PDK_ROOT"], KIT_GDS))
        self.npn = self.ly.create_cell("npn13G2_kit")
        self.npn.copy_tree(kit.cell("npn13G2"))

    def pcell(self, name, **params):
        cell = self.ly.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError("SG13_dev has no PCell " + name)
        return cell

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.idx[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, cell, layer, x1, x2, y, w=0.4):
        self.box(cell, layer, min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)

    def vwire(self, cell, layer, x, y1, y2, w=0.4):
        self.box(cell, layer, x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)

    def stack(self, cell, x, y, lo, hi):
        low, high = METALS.index(lo), METALS.index(hi)
        for level in range(low, high + 1):
            metal = METALS[level]
            size = {"M1": 0.36, "TM2": 2.0}.get(metal, 0.4)
            if metal == "M5" and high >= METALS.index("TM1"):
                size = 0.62
            if metal == "TM1":
                size = 1.9 if high == METALS.index("TM2") else 1.64
            self.box(cell, metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for level in range(low, high):
            size = CUT_SIZE[level]
            self.box(cell, CUTS[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, parent, child, x, y, rot=0, mirror=False):
        parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rot, mirror, x, y)))

    def label(self, cell, metal, text, x, y):
        cell.shapes(self.pin_idx[metal]).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        cell.shapes(self.pin_idx[metal]).insert(db.DText(text, db.DTrans(x, y)))


def stage_width():
    column = max(BANK_CAPS + [FIXED_CAP]) + 1.2
    return 2 * (0.3 + column + 0.8 + 8.0) + 10.0     # two cap columns and bleed lanes, switch lane


def build_stage(d):
    ly = d.ly
    st = ly.create_cell("vp_ring_stage")
    sw = stage_width()
    column = max(BANK_CAPS + [FIXED_CAP]) + 1.2
    xnc = 0.3 + column / 2           # n cap column centre
    xpc = sw - xnc                   # p cap column centre
    lane = 0.3 + column + 0.8        # first n bleed
    ptap = d.pcell("ptap1", w="1u", l="1u")

    # ROW 1: ip in lp ln ep en
    x1 = [3.35 + NPN_W * k for k in range(6)]
    ip, inn, lp, ln, ep, en = x1
    for x in x1:
        d.place(st, d.npn, x, Y1)

    # ROW 2 (mirrored): steering pair, tail, follower sinks
    qsp, qt, qsn, qdp, qdn = 6.7, 13.4, 25.65, 32.35, 39.05
    tail = d.pcell("npn13G2", Nx=TAIL_NX)
    for x in (qsp, qsn, qdp, qdn):
        d.place(st, d.npn, x, Y2, mirror=True)
    d.place(st, tail, qt, Y2, mirror=True)

    # ROW 1 TERMINALS
    for x in x1:
        d.box(st, "M1", x - 0.3, Y1 - 1.9, x + 0.3, Y1 - 1.02)
        d.stack(st, x, Y1 - 1.65, "M1", "M2")
        d.box(st, "M1", x + 0.25, Y1 + 1.01, x + 0.85, Y1 + 1.9)
        d.stack(st, x + 0.55, Y1 + 1.65, "M1", "M4")

    # Ring tracks: inputs enter on the left, outputs leave on the right
    tp, tn = PIN, PIN + PAIR
    d.hwire(st, "M3", PIN, ip, tp)
    d.hwire(st, "M3", PIN + PAIR, inn, tn)
    d.hwire(st, "M3", lp, sw - PIN, tp)
    d.hwire(st, "M3", lp + 0.55, sw - PIN - PAIR, tn)
    for x, y in ((ip, tp), (inn, tn), (lp, tp), (ln, tn), (ep, tp), (en, tn)):
        d.vwire(st, "M2", x, Y1 - 1.65, y, 0.3)
        d.stack(st, x, y, "M2", "M3")

    # Collector tracks over row 1
    cp_top, cn_top = Y1 + 2.5, Y1 + 4.1
    d.hwire(st, "M3", inn + 0.55, ln + 0.55, cp_top)
    d.hwire(st, "M3", ip + 0.55, lp + 0.55, cn_top)
    d.vwire(st, "M4", inn + 0.55, Y1 + 1.65, cp_top)
    d.stack(st, inn + 0.55, cp_top, "M3", "M4")
    d.vwire(st, "M4", lp + 0.55, tn, cn_top)
    d.stack(st, lp + 0.55, cn_top, "M3", "M4")
    d.stack(st, lp + 0.55, tn, "M3", "M4")
    d.vwire(st, "M4", ln + 0.55, tp, cp_top)
    d.stack(st, ln + 0.55, cp_top, "M3", "M4")
    d.stack(st, ln + 0.55, tp, "M3", "M4")
    d.stack(st, ip + 0.55, cn_top, "M3", "M4")

    # Collector risers to the bank
    bank_y = Y2 + 15.1
    rn, rp = ip + 0.55, sw - PIN - PAIR - 1.5
    riser_top = bank_y - 1.2
    d.vwire(st, "M4", rn, Y1 + 1.65, riser_top)
    d.vwire(st, "M4", rp, tp, riser_top)
    d.stack(st, rp, tp, "M3", "M4")

    # Emitters of row 1: a and l join the steering collectors
    ya, ye = 12.5, 10.32
    for x in x1:
        d.box(st, "M2", x - 0.75, Y1 + 0.7, x - 0.45, (ya if x < ep else ye) + 0.15)
    d.hwire(st, "M2", ip - 0.75, inn - 0.45, ya, 0.3)
    d.hwire(st, "M2", lp - 0.75, qsn, ya, 0.3)

    # Followers: level shift to the sinks, collectors to vcc
    rs_w, rs_l = SHIFT
    shift = d.pcell("rppd", w="%gu" % rs_w, l="%gu" % rs_l)
    yvcc = Y2 + 8.6
    for xe, xr, xd in ((ep, 30.4, qdp), (en, 37.1, qdn)):
        d.place(st, shift, xr, 10.8)
        xc = xr + rs_w / 2
        d.hwire(st, "M2", xe - 0.75, xc, ye, 0.3)
        d.stack(st, xc, ye, "M1", "M2")
        ytop = 10.8 + rs_l + 0.28
        d.box(st, "M1", xr + 0.02, ytop - 0.15, xd + 0.3, ytop + 0.15)
        d.box(st, "M1", xd - 0.3, ytop - 0.15, xd + 0.3, Y2 - 1.01)
        d.vwire(st, "M4", xe + 0.55, Y1 + 1.65, yvcc)
        d.stack(st, xe + 0.55, yvcc, "M4", "TM2")

    # ROW 2 TERMINALS
    for x in (qsp, qsn):
        d.box(st, "M1", x - 0.3, ya - 0.2, x + 0.3, Y2 - 1.01)
        d.stack(st, x, ya, "M1", "M2")
    xbt = qt + 4.6
    buses = {"sp": Y2 + 4.1, "vbn": Y2 + 4.9, "sn": Y2 + 5.7}     # vbn between, so sp and sn see alike
    for name, y in buses.items():
        d.hwire(st, "M3", 0.0, sw, y)
    for x, bus in ((qsp, "sp"), (qsn, "sn"), (qdp, "vbn"), (qdn, "vbn"), (xbt, "vbn")):
        d.box(st, "M1", x - 0.3, Y2 + 1.02, x + 0.3, Y2 + 1.9)
        d.stack(st, x, Y2 + 1.65, "M1", "M2")
        d.vwire(st, "M2", x, Y2 + 1.65, buses[bus], 0.3)
        d.stack(st, x, buses[bus], "M2", "M3")

    # ROW 3: degeneration and load resistors
    rv_w, rv_l = STEER_DEGEN
    rt_w, rt_l = TAIL_DEGEN
    rd_w, rd_l = SINK_DEGEN
    rl_w, rl_l = LOAD
    steer = d.pcell("rppd", w="%gu" % rv_w, l="%gu" % rv_l)
    taildeg = d.pcell("rppd", w="%gu" % rt_w, l="%gu" % rt_l)
    sink = d.pcell("rppd", w="%gu" % rd_w, l="%gu" % rd_l)
    load = d.pcell("rppd", w="%gu" % rl_w, l="%gu" % rl_l)
    y3a, y3b = Y2 + 7.11, Y2 + 9.5
    d.place(st, steer, 1.7, y3a)
    d.place(st, steer, 19.8, y3a)
    d.place(st, sink, qdp - rd_w / 2, y3a)
    d.place(st, sink, qdn - rd_w / 2, y3a)
    d.place(st, taildeg, 10.0, y3b)
    d.place(st, load, 0.4, y3b)
    d.place(st, load, sw - 0.4 - rl_w, y3b)
    bottom3a, top3a = y3a - 0.28, y3a + rv_l + 0.28
    for x, y in ((qsp, bottom3a), (qsn, bottom3a), (qdp, bottom3a), (qdn, bottom3a), (qt + 0.6, y3b - 0.28)):
        d.box(st, "M2", x - 0.75, Y2 + 0.7, x - 0.45, y + 0.15)
        d.stack(st, x - 0.6, y, "M1", "M2")

    # Tail node t
    d.stack(st, 11.2, top3a, "M1", "M3")
    d.stack(st, 20.3, top3a, "M1", "M3")
    d.hwire(st, "M3", 11.2, 20.3, top3a)
    d.stack(st, 16.2, Y2 - 1.24, "M1", "M4")
    d.vwire(st, "M4", 16.2, Y2 - 1.24, top3a)
    d.stack(st, 16.2, top3a, "M3", "M4")

    # vss of the core: degeneration ends and substrate ties under the vss rail
    yties = 11.5
    sink_top = y3a + rd_l + 0.28
    for x, y in ((21.0, y3b + rt_l + 0.28), (33.0, sink_top), (39.7, sink_top)):
        d.stack(st, x, y, "M1", "M4")
        d.vwire(st, "M4", x, yties, y)
    for x in (13.4, 21.0, 27.5, 33.0, 39.7):
        d.place(st, ptap, x - 0.5, yties - 0.5)
        d.stack(st, x, yties, "M1", "TM2")

    # Loads
    load_bottom, load_top = y3b - 0.28, y3b + rl_l + 0.28
    for xr, xv in ((rn, 1.0), (rp, sw - 1.0)):
        d.stack(st, xr, load_bottom, "M1", "M4")
        d.stack(st, xv, load_top, "M1", "M4")
        d.vwire(st, "M4", xv, yvcc, load_top)
        d.stack(st, xv, yvcc, "M4", "TM2")

    # BANK
    fixed = d.pcell("cmim", w="%gu" % FIXED_CAP, l="%gu" % FIXED_CAP)
    caps = [d.pcell("cmim", w="%gu" % s, l="%gu" % s) for s in BANK_CAPS]
    bleed = d.pcell("rppd", w="%gu" % BLEED[0], l="%gu" % BLEED[1])
    switches = [d.pcell("nmos", w="%gu" % w, l="%gu" % SWITCH_L, ng=1) for w in SWITCH_W]

    # Cap columns, smallest bit nearest the switches, where a plate's wiring weighs most
    y = bank_y
    cap_y = {}
    for bit in [0, 1, 2, 3, 4, "fixed"]:
        side = FIXED_CAP if bit == "fixed" else BANK_CAPS[bit]
        cell = fixed if bit == "fixed" else caps[bit]
        for xc in (xnc, xpc):
            d.place(st, cell, xc - side / 2, y + 0.6)
        cap_y[bit] = (y + 0.6, y + 0.6 + side)
        y += side + 2.0

    # Top plates: one TopMetal1 strip a column
    for xr, xc in ((rn, xnc), (rp, xpc)):
        d.stack(st, xr, riser_top, "M4", "TM1")
        d.box(st, "TM1", min(xr, xc) - 0.95, riser_top - 0.95, max(xr, xc) + 0.95, cap_y[0][0] + 0.1)
        d.box(st, "TM1", xc - 1.0, riser_top - 0.95, xc + 1.0, cap_y["fixed"][1])

    # Switches stacked in the lane's centre, each level with its own cap pair, so that both plates
    # of a bit reach the switch along mirror images of one path. Source is mn, drain mp.
    xc = sw / 2
    ytrack = [(cap_y[b][0] + cap_y[b][1]) / 2 for b in range(5)]
    yb0 = ytrack[0] + 0.28
    ybleed_top = yb0 + BLEED[1] + 0.28
    if cap_y["fixed"][1] > ybleed_top - 4.0:
        raise RuntimeError("cap column reaches %.2f um, above the bleeds" % cap_y["fixed"][1])
    xbn = [lane + 1.6 * (4 - b) for b in range(5)]
    xbp = [sw - BLEED[0] - x for x in xbn]
    xtn = [x + BLEED[0] / 2 for x in xbn]
    xtp = [sw - x for x in xtn]
    yband = []
    for b in range(5):
        w, yt = SWITCH_W[b], ytrack[b]
        ysw = yt + 0.35
        x = xc - 0.405
        d.place(st, switches[b], x, ysw)
        d.place(st, bleed, xbn[b], yb0)
        d.place(st, bleed, xbp[b], yb0)

        # source and drain below the channel, vias set apart for Metal2 spacing
        d.box(st, "M1", x + 0.005, ysw - 0.6, x + 0.295, ysw + 0.1)
        d.box(st, "M1", x + 0.515, ysw - 0.6, x + 0.805, ysw + 0.1)
        d.stack(st, x + 0.09, yt, "M1", "M3")
        d.stack(st, x + 0.72, yt, "M1", "M3")

        # gate contact above the channel
        yg = ysw + w + 0.45
        d.box(st, "POLY", x + 0.34, ysw + w, x + 0.47, yg)
        d.box(st, "POLY", x + 0.255, yg - 0.15, x + 0.555, yg + 0.15)
        d.box(st, "CONT", x + 0.325, yg - 0.08, x + 0.485, yg + 0.08)
        d.box(st, "M1", x + 0.225, yg - 0.18, x + 0.585, yg + 0.18)
        d.stack(st, xc, yg, "M1", "M3")
        yband.append(yg)

        # plate tracks to the bleeds, bleed drops over their own resistor
        side = BANK_CAPS[b]
        for xt, xcap, xs, sign in ((xtn[b], xnc, x + 0.09, 1), (xtp[b], xpc, x + 0.72, -1)):
            d.hwire(st, "M3", xt, xs, yt)
            d.stack(st, xt, yb0 - 0.28, "M1", "M2")
            if b:
                d.vwire(st, "M2", xt, yb0 - 0.28, yt, 0.3)
            d.stack(st, xt, yt, "M2" if b else "M1", "M5")
            d.box(st, "M5", xcap + sign * side / 2, yt - 0.31, xt + sign * 0.31, yt + 0.31)
            d.stack(st, xt, ybleed_top, "M1", "M2")

    # Band lines cross the whole stage, so both plates of a bit see the same line.
    for y in yband:
        d.hwire(st, "M3", 0.0, sw, y)

    # vss in the bank: ties on both sides of the switch stack, bleed tops and fixed plates
    for sign in (-1, 1):
        xv = xc + sign * 2.5
        for yt in ytrack:
            d.place(st, ptap, xv - 0.5, yt - 0.5)
        d.vwire(st, "M1", xv, ytrack[0], ybleed_top, 0.4)
        d.stack(st, xv, ybleed_top, "M1", "M2")
    d.hwire(st, "M2", xtn[4], xtp[4], ybleed_top, 0.3)
    d.stack(st, xc, ybleed_top, "M2", "TM2")
    for x in (xnc, xpc):
        d.vwire(st, "M5", x, cap_y["fixed"][1], ybleed_top, 1.0)
        d.stack(st, x, ybleed_top, "M5", "TM2")

    # RAILS
    rails = {
        "vss_core": (10.0, 14.0),
        "vcc": (Y2 + 7.1, Y2 + 11.9),
        "vss_bank": (ybleed_top - 1.5, ybleed_top + 3.0),
    }
    for y0, y1 in rails.values():
        d.box(st, "TM2", 0.0, y0, sw, y1)

    geometry = {
        "width": sw, "height": rails["vss_bank"][1], "rails": rails, "buses": buses,
        "bands": yband,
        "pins": {
            "inp": (PIN, tp), "inn": (PIN + PAIR, tn),
            "outp": (sw - PIN, tp), "outn": (sw - PIN - PAIR, tn),
            "ep": (ep - 0.3, ye), "en": (en - 0.3, ye),
        },
    }
    return st, geometry


def build_ring(d, st, geo):
    top = d.ly.create_cell("vp_ring")
    sw, g = geo["width"], GAP
    width = 2 * sw + g
    tp, tn = PIN, PIN + PAIR

    # STAGES
    # Stages 0 and 1 form the upper row, stages 3 and 2 the lower row turned by 180 degrees, so
    # the I stage (0) and the Q stage (2) are images of each other, and so are stages 1 and 3.
    origin = {0: (0.0, g / 2, 0), 1: (sw + g, g / 2, 0), 2: (width, -g / 2, 2), 3: (sw, -g / 2, 2)}
    for k, (x, y, rot) in origin.items():
        d.place(top, st, x, y, rot)

    def at(k, u, v):
        x, y, rot = origin[k]
        return (x + u, y + v) if rot == 0 else (x - u, y - v)

    # RING LINKS
    # Every link runs PIN + GAP + PIN, across a column gap (0 to 1, 2 to 3) or the row gap (1 to 2, 3 to 0).
    for k, m in ((0, 1), (2, 3)):
        for (xo, yo), (xi, yi) in ((at(k, sw - PIN, tp), at(m, PIN, tp)),
                                   (at(k, sw - PIN - PAIR, tn), at(m, PIN + PAIR, tn))):
            d.hwire(top, "M3", xo, xi, yo)
    for (xo, yo), (xi, yi) in ((at(1, sw - PIN, tp), at(2, PIN, tp)),
                               (at(1, sw - PIN - PAIR, tn), at(2, PIN + PAIR, tn))):
        d.vwire(top, "M4", xo, yo, yi)
        d.stack(top, xo, yo, "M3", "M4")
        d.stack(top, xi, yi, "M3", "M4")

    # Crossover from stage 3 into stage 0: c3p drops to inn with a Metal4 jog, c3n to inp through Metal3
    (x3p, y3p), (x3n, y3n) = at(3, sw - PIN, tp), at(3, sw - PIN - PAIR, tn)
    (x0p, y0p), (x0n, y0n) = at(0, PIN, tp), at(0, PIN + PAIR, tn)
    d.vwire(top, "M4", x3p, y3p, 0.0)
    d.hwire(top, "M4", x3p, x0n, 0.0)
    d.vwire(top, "M4", x0n, 0.0, y0n)
    d.stack(top, x3p, y3p, "M3", "M4")
    d.stack(top, x0n, y0n, "M3", "M4")
    d.vwire(top, "M4", x3n, y3n, -1.0)
    d.stack(top, x3n, -1.0, "M3", "M4")
    d.hwire(top, "M3", x3n, x0p, -1.0)
    d.vwire(top, "M3", x0p, -1.0, 1.0)
    d.stack(top, x0p, 1.0, "M3", "M4")
    d.vwire(top, "M4", x0p, 1.0, y0p)
    d.stack(top, x3n, y3n, "M3", "M4")
    d.stack(top, x0p, y0p, "M3", "M4")

    # CONTROL BUSES
    # Spines in the column gap: sp, vbn and sn, the vss spine, then the band spines on alternate
    # layers, so that each band spine has no band spine of its own layer closer than 2.8 um.
    spine = {name: sw + offset for name, (offset, _) in SPINES.items()}
    for name, y in list(geo["buses"].items()) + [("band%d" % b, y) for b, y in enumerate(geo["bands"])]:
        x, layer = spine[name], SPINES[name][1]
        for yy in (g / 2 + y, -g / 2 - y):
            d.hwire(top, "M3", sw, sw + g, yy)
            d.stack(top, x, yy, *sorted(("M3", layer)))
        d.vwire(top, layer, x, g / 2 + y, -g / 2 - y, SPINE_W)
        d.label(top, layer, name, x, g / 2 - 0.5)

    # BAND INPUT BLEEDS, turned to lie along the row gap
    bleed = d.pcell("rppd", w="%gu" % BLEED[0], l="%gu" % BLEED[1])
    xvss = sw + SPINES_VSS
    xright = width / 2 + BLEED[1] / 2
    xleft = xright - BLEED[1] - 0.28
    for b in range(5):
        yc = -3.2 + 1.6 * b
        d.place(top, bleed, xright, yc - BLEED[0] / 2, 1)
        x, layer = spine["band%d" % b], SPINES["band%d" % b][1]
        d.stack(top, xright + 0.28, yc, "M1", "M3")
        d.hwire(top, "M3", x, xright + 0.28, yc, 0.3)
        d.stack(top, x, yc, *sorted(("M3", layer)))
        d.stack(top, xleft, yc, "M1", "M2")
    # vss lines between the band links keep the bands from coupling here.
    for b in range(4):
        yc = -2.4 + 1.6 * b
        d.hwire(top, "M3", xvss, xright + 0.28, yc, 0.2)
        d.stack(top, xvss, yc, "M3", "M5")

    # The vss return runs on both sides of the bleeds, so both rows see the same neighbours.
    d.vwire(top, "M2", xleft, -4.4, 4.4, 0.3)
    for y in (-4.4, 4.4):
        d.stack(top, xleft, y, "M2", "M3")
        d.hwire(top, "M3", xleft, xvss, y)
        d.stack(top, xvss, y, "M3", "M5")

    # SUPPLIES
    # vcc rails reach a strap on the left, vss rails a strap on the right, and a Metal5 spine in
    # the column gap joins the two core vss rails.
    rails = geo["rails"]
    for name, (y0, y1) in rails.items():
        for ya, yb in ((g / 2 + y0, g / 2 + y1), (-g / 2 - y1, -g / 2 - y0)):
            if name == "vcc":
                d.box(top, "TM2", -2.0, ya, width, yb)
            else:
                d.box(top, "TM2", 0.0, ya, width + 2.0, yb)
    vss_top = g / 2 + rails["vss_bank"][1]
    d.box(top, "TM2", -2.0 - RAIL, -vss_top, -2.0, vss_top)         # full height, as the vss strap
    d.box(top, "TM2", width + 2.0, -vss_top, width + 2.0 + RAIL, vss_top)
    ycore = g / 2 + sum(rails["vss_core"]) / 2
    d.vwire(top, "M5", xvss, -ycore, ycore, 1.0)
    for y in (ycore, -ycore):
        d.stack(top, xvss, y, "M5", "TM2")

    # PORTS
    d.label(top, "TM2", "vcc", -2.0 - RAIL / 2, 0.0)
    d.label(top, "TM2", "vss", width + 2.0 + RAIL / 2, 0.0)
    d.box(top, "M3", -1.6, -0.5, -0.6, 0.5)         # vdd has no device here
    d.label(top, "M3", "vdd", -1.1, 0.0)
    pins = geo["pins"]
    for k in range(4):
        for side in "pn":
            u, v = pins["out" + side]
            d.label(top, "M3", "c%d%s" % (k, side), *at(k, u - 4.0, v))
            d.label(top, "M2", "e%d%s" % (k, side), *at(k, *pins["e" + side]))
    return top


def main():
    d = Drawing()
    st, geo = build_stage(d)
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    build_ring(d, st, geo)
    d.ly.write(OUT)


try:
    main()
except Exception:
    traceback.print_exc()
    sys.exit(1)
