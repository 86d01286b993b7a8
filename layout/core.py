# OCOVA drawn core, inpair and tiamirror (the architecture, Layout); um throughout
import pathlib
import sys

import gdstk

LAYER = {"act": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
         "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "nw": (31, 0),
         "tgo": (44, 0)}
PIN = {"m1": 8, "m2": 10, "m3": 30}     # text at datatype 25
PORTS = {"inpair": "inp inn sa sb xa xb vn vp vdd vss", "tiamirror": "xa ya xb yb vss"}
GRID = 0.005
L = 0.5                 # every device, as the schematics give it
P = L + 0.38            # finger pitch: contact to gate 0.11
SW = 0.30               # strip: contact 0.16 in 0.07 of Activ


# DRAWING


def snap(v):
    return round(v / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.t = lambda x, y: (x, y)
        self.labels = {}

    def rect(self, lay, x0, y0, x1, y1):
        (a, b), (c, d) = self.t(x0, y0), self.t(x1, y1)
        layer, dtype = LAYER[lay]
        self.cell.add(gdstk.rectangle((snap(min(a, c)), snap(min(b, d))),
                                      (snap(max(a, c)), snap(max(b, d))),
                                      layer=layer, datatype=dtype))

    def cuts(self, lay, x0, y0, x1, y1, size=0.16, space=0.18):
        # centred array of cuts
        n = [max(1, int((e - s + space) / (size + space) + 1e-6)) for s, e in ((x0, x1), (y0, y1))]
        ox = snap((x1 - x0 - n[0] * size - (n[0] - 1) * space) / 2)
        oy = snap((y1 - y0 - n[1] * size - (n[1] - 1) * space) / 2)
        for i in range(n[0]):
            for j in range(n[1]):
                x, y = x0 + ox + i * (size + space), y0 + oy + j * (size + space)
                self.rect(lay, x, y, x + size, y + size)

    def via(self, x, y, top):
        # enclosures from the wires around
        self.cuts("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095, 0.19, 0.22)
        if top == 3:
            self.rect("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            self.cuts("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095, 0.19, 0.22)

    def label(self, lay, text, x, y):
        self.labels[text] = gdstk.Label(text, (snap(x), snap(y)), layer=PIN[lay], texttype=25)

    def mos(self, x0, y0, w, ng, pmos):
        # strip k at x0 + k*P
        wa = ng * P + SW
        self.rect("act", x0, y0, x0 + wa, y0 + w)
        for j in range(ng):
            self.rect("poly", x0 + j * P + 0.34, y0 - 0.18, x0 + j * P + 0.34 + L, y0 + w + 0.18)
        for k in range(ng + 1):
            self.cuts("cont", x0 + k * P + 0.07, y0 + 0.07, x0 + k * P + 0.23, y0 + w - 0.07)
            self.rect("m1", x0 + k * P + 0.04, y0, x0 + k * P + 0.26, y0 + w)
        if pmos:
            self.rect("psd", x0 - 0.18, y0 - 0.4, x0 + wa + 0.18, y0 + w + 0.4)
        return wa

    def gate_head(self, gx, y, up):
        # finger end contact and pad
        s = 1 if up else -1
        self.rect("poly", gx, y, gx + L, y + s * 0.37)
        self.cuts("cont", gx + 0.17, min(y + s * 0.14, y + s * 0.30),
                  gx + 0.33, max(y + s * 0.14, y + s * 0.30))
        self.rect("m1", gx + 0.105, min(y + s * 0.06, y + s * 0.40),
                  gx + 0.395, max(y + s * 0.06, y + s * 0.40))

    def gate_bar(self, x0, x1, y, ends):
        # poly bar below y, contacted at its ends
        self.rect("poly", x0 - 1.0, y - 1.0, x1 + 1.0, y - 0.4)
        for xc in ends:
            self.cuts("cont", xc - 0.08, y - 0.78, xc + 0.08, y - 0.62)
            self.rect("m1", xc - 0.18, y - 0.88, xc + 0.18, y - 0.52)


def rot180(xc, yc):
    return lambda x, y: (2 * xc - x, 2 * yc - y)


# INPAIR
W1, NG1 = 20.0, 8                      # M1 halves: w = 160u as 8 fingers of 20u
WA1 = (NG1 + 2) * P + SW               # with one dummy finger at each end
GAP = 4.6                              # between the columns: wells 1.8 apart, sb between
XR = WA1 + GAP                         # right column
BUS = [-2.5 - 0.8 * i for i in range(6)]        # channel tracks between the rows
XC, YC = (XR + WA1) / 2, (BUS[0] + BUS[5]) / 2  # centre of the common centroid
TRACK = {"sa": 0, "xa": 1, "inp": 2, "inn": 3, "xb": 4, "sb": 5}
W_MP, NG_MP = 15.0, 8                  # MPA, MPB: w = 120u as 8 fingers of 15u
W_MN = 5.0                             # MN: w = 20u as two halves of 2 fingers of 5u
X_MPB = XC - 2.5 - 1.6 - (NG_MP * P + SW)
X_MPA = 2 * XC - X_MPB - (NG_MP * P + SW)


def m1_tile(d, x0, g, s, x, rotated):
    # one quarter of M1, channel side below, reached at its left
    d.t = rot180(XC, YC) if rotated else (lambda u, v: (u, v))
    tgt = {n: (2 * YC - BUS[TRACK[n]]) if rotated else BUS[TRACK[n]] for n in (g, s, x)}
    d.mos(x0, 0, W1, NG1 + 2, True)
    for j in (0, NG1 + 1):                                  # dummies at the source
        d.gate_head(x0 + j * P + 0.34, W1, True)
        d.rect("m1", x0 + j * P + 0.445, W1 + 0.09, x0 + j * P + 0.735, W1 + 1.1)
    for j in range(1, NG1 + 1):
        d.rect("poly", x0 + j * P + 0.34, -0.4, x0 + j * P + 0.34 + L, 0)
    d.gate_bar(x0, x0 + WA1, 0, (x0 - 0.75, x0 + WA1 + 0.75))
    for k in range(NG1 + 3):
        if k in (2, 4, 6, 8):                               # drains down to the drain bar
            d.rect("m1", x0 + k * P + 0.04, -1.9, x0 + k * P + 0.26, 0)
        else:                                               # sources up to the source bar
            d.rect("m1", x0 + k * P + 0.04, W1, x0 + k * P + 0.26, W1 + 1.1)
    d.rect("m1", x0 + 2 * P + 0.04, -1.9, x0 + 8 * P + 0.26, -1.5)
    d.rect("act", x0, W1 + 0.62, x0 + WA1, W1 + 1.02)       # n-tap
    d.cuts("cont", x0 + 0.07, W1 + 0.74, x0 + WA1 - 0.07, W1 + 0.90)
    for xt in (x0 - 0.72, x0 + WA1 + 0.40):                 # and at the sides (LU.a)
        d.rect("act", xt, 0, xt + 0.32, W1 + 1.02)
        d.cuts("cont", xt + 0.08, 0.07, xt + 0.24, W1 + 0.90)
        d.rect("m1", xt + 0.05, 0, xt + 0.27, W1 + 1.1)
    d.rect("m1", x0 - GAP / 2 - 0.2, W1 + 0.5, x0 + WA1 + 0.72, W1 + 1.1)
    d.rect("nw", x0 - 1.34, -0.62, x0 + WA1 + 1.34, W1 + 1.64)
    # channel access: source, gate and two drain strips, down to their tracks
    for xv, y_from, net in ((x0 - GAP / 2, W1 + 0.8, s), (x0 - 0.75, -0.7, g),
                            (x0 + 2 * P + 0.15, -1.7, x), (x0 + 4 * P + 0.15, -1.7, x)):
        d.via(xv, y_from, 2)
        d.rect("m2", xv - 0.15, tgt[net] - 0.2, xv + 0.15, y_from + 0.15)
        d.cuts("v2", xv - 0.095, tgt[net] - 0.095, xv + 0.095, tgt[net] + 0.095, 0.19, 0.22)
    d.t = lambda u, v: (u, v)


def mp_half(d, x0):
    # under the quarter of its source, in that quarter's n-well
    ytop = 2 * YC - W1 - 1.62                               # 0.6 under the n-tap
    y0 = ytop - W_MP
    wa = d.mos(x0, y0, W_MP, NG_MP, True)
    d.gate_bar(x0, x0 + wa, y0, (x0 - 0.75, x0 + wa + 0.75))
    for j in range(NG_MP):
        d.rect("poly", x0 + j * P + 0.34, y0 - 0.4, x0 + j * P + 0.34 + L, y0)
    for k in range(NG_MP + 1):
        if k % 2:
            d.rect("m1", x0 + k * P + 0.04, y0 - 1.9, x0 + k * P + 0.26, y0)
        else:
            d.rect("m1", x0 + k * P + 0.04, ytop, x0 + k * P + 0.26, 2 * YC - W1 - 0.5)
    d.rect("m1", x0 + 0.04, 2 * YC - W1 - 1.1, x0 + wa - 0.04, 2 * YC - W1 - 0.5)
    d.rect("nw", x0 - 0.62, y0 - 0.62, x0 + wa + 0.62, ytop + 0.62)
    return y0


def mn(d):
    # fingers across; strips to MPB's edge (sb) or MPA's (sa)
    wa_mp = NG_MP * P + SW
    x0, ytop = XC - W_MN / 2, 2 * YC - W1 - 2.5             # 0.62 under the wells
    gates = []
    for h, nets in enumerate((("sa", "sb", "sa"), ("sb", "sa", "sb"))):
        y0 = ytop - (h + 1) * (2 * P + SW) - h * 0.4
        d.t = lambda u, v, y0=y0: (x0 + v, y0 + u)          # fingers along x
        d.mos(0, 0, W_MN, 2, False)
        for j in range(2):
            d.gate_head(j * P + 0.34, 0, False)
            d.gate_head(j * P + 0.34, W_MN, True)
            gates.append(y0 + j * P + 0.34 + L / 2)
        for k, net in enumerate(nets):
            if net == "sa":
                d.rect("m1", k * P + 0.04, W_MN, k * P + 0.26, X_MPA + 0.26 - x0)
            else:
                d.rect("m1", k * P + 0.04, X_MPB + wa_mp - 0.26 - x0, k * P + 0.26, 0)
    d.t = lambda u, v: (u, v)
    ybot = ytop - 2 * (2 * P + SW) - 0.4
    d.rect("act", x0, ybot - 1.0, x0 + W_MN, ybot - 0.6)    # p-tap: MN's body at vss
    d.rect("psd", x0 - 0.03, ybot - 1.03, x0 + W_MN + 0.03, ybot - 0.57)
    d.cuts("cont", x0 + 0.07, ybot - 0.88, x0 + W_MN - 0.07, ybot - 0.72)
    d.rect("m1", x0, ybot - 1.05, x0 + W_MN, ybot - 0.55)
    d.label("m1", "vss", XC, ybot - 0.8)
    return x0, gates


def inpair():
    d = Drawing("inpair")
    m1_tile(d, 0, "inp", "sa", "xa", False)                 # M1A1
    m1_tile(d, XR, "inn", "sb", "xb", False)                # M1B1
    m1_tile(d, XR, "inn", "sb", "xb", True)                 # M1B2
    m1_tile(d, 0, "inp", "sa", "xa", True)                  # M1A2
    # CHANNEL: a and b tracks of equal length
    span = {"s": (-GAP / 2, 2 * XC + GAP / 2), "x": (2 * P + 0.15, 2 * XC - 2 * P - 0.15),
            "in": (-0.75, 2 * XC + 0.75)}
    for net, track in TRACK.items():
        xa, xb = span[{"sa": "s", "sb": "s", "xa": "x", "xb": "x"}.get(net, "in")]
        y = BUS[track]
        d.rect("m3", xa - 0.15, y - 0.2, xb + 0.15, y + 0.2)
        d.label("m3", net, (xa + xb) / 2, y)
    # DEGENERATION
    y0 = mp_half(d, X_MPB)
    mp_half(d, X_MPA)
    wa = NG_MP * P + SW
    d.rect("m1", X_MPB + P + 0.04, y0 - 1.9, X_MPA + 7 * P + 0.26, y0 - 1.5)   # mp
    for xc in (X_MPB + wa + 0.75, X_MPA - 0.75):
        d.via(xc, y0 - 0.7, 3)
    d.rect("m3", X_MPB + wa + 0.55, y0 - 0.9, X_MPA - 0.55, y0 - 0.5)
    d.label("m3", "vp", XC, y0 - 0.7)
    x0, gates = mn(d)
    for xv in (x0 - 0.22 - 0.025, x0 + W_MN + 0.22 + 0.025):
        for yg in gates:
            d.via(xv, yg, 2)
        d.rect("m2", xv - 0.15, y0 - 2.6, xv + 0.15, max(gates) + 0.15)
    d.rect("m2", x0 - 0.4, y0 - 2.6, x0 + W_MN + 0.4, y0 - 2.3)
    d.label("m2", "vn", XC, y0 - 2.45)
    d.rect("m3", -GAP / 2, W1 + 1.6, 2 * XC + GAP / 2, W1 + 2.0)    # vdd rail, level above
    d.label("m3", "vdd", XC, W1 + 1.8)
    return d


# TIAMIRROR
W3 = 8.0                                # each unit w = 8u, one finger
ISLAND = 2 * P + SW + 0.6               # two units sharing a source, 0.6 apart
ORDER = ["d"] + ["4a"] * 4 + ["3a"] + ["4a"] * 4     # side A; side B is its mirror


def tiamirror():
    d = Drawing("tiamirror")
    units = ORDER + [u.replace("a", "b") for u in reversed(ORDER)]
    gx, dx = {}, {}
    for p in range(len(units) // 2):
        x0 = p * ISLAND
        d.mos(x0, 0, W3, 2, False)
        d.rect("m1", x0 + P + 0.04, -1.0, x0 + P + 0.26, 0)           # source to vss
        for j, u in enumerate(units[2 * p:2 * p + 2]):
            g = x0 + j * P + 0.34
            xs = x0 + 2 * j * P                                        # its drain strip
            if u == "d":                                               # dummy: all at vss
                d.gate_head(g, 0, False)
                d.rect("m1", g + 0.105, -1.0, g + 0.395, -0.09)
                d.rect("m1", xs + 0.04, -1.0, xs + 0.26, 0)
                continue
            d.gate_head(g, W3, True)
            side = u[1]
            gx.setdefault(side, []).append(g + L / 2)
            for yv in (1.0, 2.5, 4.0, 5.5, 7.0):
                d.cuts("v1", xs + 0.055, yv - 0.095, xs + 0.245, yv + 0.095, 0.19, 0.22)
            top = W3 + 0.8 if u[0] == "3" else W3 + 1.9                # M3 to x, M4 to y
            d.rect("m2", xs, 0.8, xs + 0.3, top)
            if u[0] == "4":
                dx.setdefault(side, []).append(xs)
            else:
                d.cuts("v1", xs + 0.055, W3 + 0.5, xs + 0.245, W3 + 0.69, 0.19, 0.22)
    for side in "ab":
        xa, xb = min(gx[side]) - 0.145, max(gx[side]) + 0.145
        d.rect("m1", xa, W3 + 0.3, xb, W3 + 0.9)                      # gate bar: x
        d.label("m1", "x" + side, (xa + xb) / 2, W3 + 0.6)
        d.rect("m2", min(dx[side]), W3 + 1.5, max(dx[side]) + 0.3, W3 + 1.9)   # y
        d.label("m2", "y" + side, (xa + xb) / 2, W3 + 1.7)
    wrow = len(units) // 2 * ISLAND - 0.6
    d.rect("act", 0, -1.25, wrow, -0.75)                              # p-tap along the row
    d.rect("psd", -0.03, -1.28, wrow + 0.03, -0.72)
    d.cuts("cont", 0.07, -1.08, wrow - 0.07, -0.92)
    d.rect("m1", 0, -1.35, wrow, -0.65)
    d.label("m1", "vss", wrow / 2, -1.0)
    return d


def finish(d):
    (x0, y0), (x1, y1) = d.cell.bounding_box()
    d.rect("tgo", x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)              # HV devices
    for port in PORTS[d.cell.name].split():
        d.cell.add(d.labels[port])
    return d.cell


def main(out="build/gds"):
    pathlib.Path(out).mkdir(parents=True, exist_ok=True)
    for make in (inpair, tiamirror):
        lib = gdstk.Library("ocova_core", unit=1e-6, precision=5e-9)
        cell = finish(make())
        lib.add(cell)
        lib.write_gds(f"{out}/{cell.name}.gds")


if __name__ == "__main__":
    main(*sys.argv[1:])
