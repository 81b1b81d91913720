"""Drawing functions for the Gimlet-Flash layouts on IHP SG13G2 (gdstk): layers, rectangles, via stacks,
multi-finger MOS rows with per-finger gate nets (for interdigitated and common-centroid rows), taps, and a
reader of the X lines of the project's SPICE subcircuits (device sizes come from ip/*.spice).

Rule values quoted below are from the kit's DRC deck (libs.tech/klayout/tech/drc, sg13g2_tech_default.json).
Every coordinate is in um and snapped to the 5 nm grid."""
import math

import gdstk

from netlist import read_subckts  # noqa: F401  (re-exported)

GRID = 0.005

# (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
M = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}   # VIA[k] joins M[k] and M[k+1]
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
BOUNDARY = (189, 4)   # DIEAREA-like outline of the cell (prBoundary)

# metal widths and spaces: M1.a/b 0.16/0.18, Mn.a/b 0.20/0.21, TM1.a/b 1.64/1.64
MW = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2, 6: 1.64}
MS = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.21, 5: 0.21, 6: 1.64}
VW = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}        # V1.a, Vn.a, TV1.a
VS = {1: 0.22, 2: 0.22, 3: 0.22, 4: 0.22, 5: 0.42}        # V1.b, Vn.b, TV1.b
# smallest landing pad of a via on each metal that meets the endcap rule on all sides and the area rule
PAD = {1: 0.30, 2: 0.38, 3: 0.38, 4: 0.38, 5: 0.38}


def g(v):
    """Snap to the 5 nm grid."""
    return round(round(v / GRID) * GRID, 4)


class Drawing:
    """A gdstk cell with drawing methods; every shape may carry a net name (kept for the plot and for debugging)."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.nets = []  # (layer, (x1, y1, x2, y2), net)

    def rect(self, layer, x1, y1, x2, y2, net=None):
        x1, x2 = sorted((g(x1), g(x2)))
        y1, y2 = sorted((g(y1), g(y2)))
        if x2 - x1 <= 0 or y2 - y1 <= 0:
            raise ValueError(f"empty rectangle on {layer}: {x1} {y1} {x2} {y2} ({net})")
        self.cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))
        self.nets.append((layer, (x1, y1, x2, y2), net))
        return (x1, y1, x2, y2)

    def wire(self, k, x1, y1, x2, y2, w=None, net=None):
        """A straight metal-k wire of width w between two points on one axis (ends extended by w/2)."""
        w = w or MW[k]
        if abs(y1 - y2) < 1e-9:
            return self.rect(M[k], min(x1, x2) - w / 2, y1 - w / 2, max(x1, x2) + w / 2, y1 + w / 2, net)
        if abs(x1 - x2) < 1e-9:
            return self.rect(M[k], x1 - w / 2, min(y1, y2) - w / 2, x1 + w / 2, max(y1, y2) + w / 2, net)
        raise ValueError("wire not on an axis")

    def via(self, k, x, y, nx=1, ny=1, net=None):
        """An nx by ny array of vias between metal k and k+1 centred on (x, y) (no metal)."""
        a, s = VW[k], VS[k]
        if nx > 3 and ny > 3 and k < 5:
            s = 0.29   # V1.b1 / Vn.b1
        p = a + s
        for i in range(nx):
            for j in range(ny):
                cx = x + (i - (nx - 1) / 2) * p
                cy = y + (j - (ny - 1) / 2) * p
                self.rect(VIA[k], cx - a / 2, cy - a / 2, cx + a / 2, cy + a / 2, net)

    def stack(self, x, y, k1, k2, net=None, nx=1, ny=1, pads=True, end_pads=True):
        """Vias from metal k1 up to metal k2 at (x, y) (nx by ny arrays), with landing pads on the metals in
        between (and on the two end metals if end_pads)."""
        lo, hi = min(k1, k2), max(k1, k2)
        for k in range(lo, hi):
            self.via(k, x, y, nx, ny, net)
        for k in range(lo, min(hi, 5) + 1):
            inner = lo < k < hi
            if not ((inner and pads) or (not inner and end_pads)):
                continue
            kv = k if k < hi else k - 1          # the via layer that sets the array's pitch
            a = VW[kv]
            s = 0.29 if (nx > 3 and ny > 3) else VS[kv]
            e = PAD[k] - a
            if k == 5 and hi == 6:
                e = 2 * 0.1                      # TV1.c
            sx = (nx - 1) * (a + s) + a + e
            sy = (ny - 1) * (a + s) + a + e
            self.rect(M[k], x - sx / 2, y - sy / 2, x + sx / 2, y + sy / 2, net)

    def label(self, k, x, y, text, pin_box=None):
        """A port label: text on the metal's pin-name layer (and the pin shape on datatype 2 if given)."""
        self.cell.add(gdstk.Label(text, (g(x), g(y)), layer=TEXT[k][0], texttype=TEXT[k][1]))
        if pin_box is not None:
            x1, y1, x2, y2 = pin_box
            self.cell.add(gdstk.rectangle((g(x1), g(y1)), (g(x2), g(y2)), layer=PIN[k][0], datatype=PIN[k][1]))


# ----------------------------------------------------------------------------------------------------------
# MOS rows
# ----------------------------------------------------------------------------------------------------------
CW = 0.16      # Cnt.a
CS = 0.18      # Cnt.b
C_ACT = 0.07   # Cnt.c
C_GATE = 0.11  # Cnt.f: cont on Activ to GatPoly
ENDCAP = 0.18  # Gat.c
PAD_GAP = 0.21  # gate contact bottom above the top of Activ (Cnt.e 0.14; 0.21 keeps M1 clear of the strips)


class MosRow:
    """One Activ row of fingers: fingers[i] = dict(g=net, l=L, side='t'|'b'|None), diffs = nets of the
    len(fingers)+1 diffusions. Origin (x0, y0) is the lower left corner of the channel. Draws Activ, GatPoly,
    contacts, the M1 strip of every diffusion (over the channel's height) and the gate contact (poly pad, cont
    and an M1 stub up or down to gate_y[net]) of every finger whose side is set. For PMOS also pSD and NWell.
    After drawing: xd[i] = x of diffusion i's strip, xg[i] = x of finger i's centre, box = Activ extent."""

    def __init__(self, d, x0, y0, kind, w, fingers, diffs, nwell=True):
        assert len(diffs) == len(fingers) + 1
        self.d, self.kind, self.w = d, kind, w
        self.fingers, self.diffs = fingers, diffs
        wide = w >= 0.30 - 1e-9
        gap = 0.04 if wide else 0.07   # diffusion contact region (0.30) to gate: Cnt.f (wide) or Gat.d (narrow)
        self.xd, self.xg = [], []
        x = x0
        for i, f in enumerate(fingers):
            self.xd.append(g(x + 0.15))
            xg1 = x + 0.30 + gap
            self.xg.append(g(xg1 + f["l"] / 2))
            x = xg1 + f["l"] + gap
        self.xd.append(g(x + 0.15))
        x_end = x + 0.30
        self.x0, self.x1 = g(x0), g(x_end)
        self.y0, self.y1 = g(y0), g(y0 + w)
        # Activ
        if wide:
            d.rect(ACTIV, x0, y0, x_end, y0 + w)
            self.ybot, self.ytop = self.y0, self.y1
        else:
            yc = y0 + w / 2
            d.rect(ACTIV, x0, y0, x_end, y0 + w)
            for xd in self.xd:
                d.rect(ACTIV, xd - 0.15, yc - 0.15, xd + 0.15, yc + 0.15)
            self.ybot, self.ytop = g(yc - 0.15), g(yc + 0.15)
        # contacts and strips
        if wide:
            n = int(math.floor((w - 2 * C_ACT - CW) / (CW + CS) + 1e-9)) + 1
            span = w - 2 * C_ACT - CW
            pitch = span / (n - 1) if n > 1 else 0
            ys = [y0 + C_ACT + CW / 2 + j * pitch for j in range(n)] if n > 1 else [y0 + w / 2]
        else:
            ys = [y0 + w / 2]
        self.cont_y = ys
        for xd, net in zip(self.xd, diffs):
            for yc in ys:
                yc = g(yc)
                d.rect(CONT, xd - CW / 2, yc - CW / 2, xd + CW / 2, yc + CW / 2, net)
            d.rect(M[1], xd - 0.08, self.ybot if wide else ys[0] - 0.13, xd + 0.08,
                   self.ytop if wide else ys[0] + 0.13, net)
        # gates
        self.pad_y = {}
        for xg, f in zip(self.xg, fingers):
            l = f["l"]
            ylo, yhi = self.y0 - ENDCAP, self.y1 + ENDCAP
            side = f.get("side")
            if side == "t":
                yc = self.ytop + PAD_GAP + CW / 2
                yhi = max(yhi, yc + CW / 2 + C_ACT)
                d.rect(GATPOLY, xg - 0.15, yc - CW / 2 - C_ACT, xg + 0.15, yc + CW / 2 + C_ACT, f["g"])
            elif side == "b":
                yc = self.ybot - PAD_GAP - CW / 2
                ylo = min(ylo, yc - CW / 2 - C_ACT)
                d.rect(GATPOLY, xg - 0.15, yc - CW / 2 - C_ACT, xg + 0.15, yc + CW / 2 + C_ACT, f["g"])
            d.rect(GATPOLY, xg - l / 2, ylo, xg + l / 2, yhi, f["g"])
            if side in ("t", "b"):
                d.rect(CONT, xg - CW / 2, yc - CW / 2, xg + CW / 2, yc + CW / 2, f["g"])
                self.pad_y[xg] = g(yc)
        # implant and well
        if kind == "p":
            d.rect(PSD, x0 - 0.18, self.ybot - 0.30, x_end + 0.18, self.ytop + 0.30)
            if nwell:
                d.rect(NWELL, x0 - 0.31, self.ybot - 0.31, x_end + 0.31, self.ytop + 0.31)

    # --- connections -------------------------------------------------------------------------------------
    def gate_stub(self, i, y_to, net=None):
        """M1 stub from finger i's gate contact to height y_to (where the caller puts a via or a bar)."""
        xg = self.xg[i]
        yc = self.pad_y[xg]
        if y_to >= yc:
            return self.d.rect(M[1], xg - 0.13, yc - CW / 2, xg + 0.13, max(y_to, yc + CW / 2 + 0.05),
                               net or self.fingers[i]["g"])
        return self.d.rect(M[1], xg - 0.13, min(y_to, yc - CW / 2 - 0.05), xg + 0.13, yc + CW / 2,
                           net or self.fingers[i]["g"])

    def gate_via(self, i, y, net=None):
        """Stub from finger i's gate up or down to a via1 centred at height y (M2 track there)."""
        yc = self.pad_y[self.xg[i]]
        if y >= yc:
            self.gate_stub(i, y + 0.095 + 0.05, net)
        else:
            self.gate_stub(i, y - 0.095 - 0.05, net)
        self.d.via(1, self.xg[i], y, net=net or self.fingers[i]["g"])

    def strip_via(self, i, y, net=None):
        """Via1 on diffusion i's M1 strip at height y (widened M1 there); the M2 track is the caller's."""
        xd = self.xd[i]
        self.d.rect(M[1], xd - 0.105, y - 0.145, xd + 0.105, y + 0.145, net or self.diffs[i])
        self.d.via(1, xd, y, net=net or self.diffs[i])

    def strip_extend(self, i, y_to, net=None, w=0.16):
        """Extend diffusion i's M1 strip up or down to y_to."""
        xd = self.xd[i]
        if y_to > self.ytop:
            return self.d.rect(M[1], xd - w / 2, self.ytop - 0.1, xd + w / 2, y_to, net or self.diffs[i])
        return self.d.rect(M[1], xd - w / 2, y_to, xd + w / 2, self.ybot + 0.1, net or self.diffs[i])

    def gate_y_top(self, j=0):
        """Centre height of the j-th M2 track above the row (gate contacts on top)."""
        return g(self.ytop + PAD_GAP + CW + 0.40 + 0.5 * j)

    def gate_y_bot(self, j=0):
        return g(self.ybot - PAD_GAP - CW - 0.40 - 0.5 * j)


# ----------------------------------------------------------------------------------------------------------
# taps
# ----------------------------------------------------------------------------------------------------------
def tap(d, x1, y1, x2, y2, kind, net):
    """A substrate (kind 'p': P+ Activ with pSD, outside NWell) or well (kind 'n': N+ Activ inside NWell) tie:
    Activ x1..x2 by y1..y2 with a row or column of contacts and Metal1 over it. The n tie's NWell is the
    caller's (NW.e: 0.24 around it)."""
    d.rect(ACTIV, x1, y1, x2, y2, net)
    if kind == "p":
        d.rect(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)   # pSD.c1
    horiz = (x2 - x1) >= (y2 - y1)
    L = (x2 - x1) if horiz else (y2 - y1)
    n = int(math.floor((L - 2 * C_ACT - CW) / (CW + 0.2))) + 1
    pitch = (L - 2 * C_ACT - CW) / (n - 1) if n > 1 else 0
    for j in range(n):
        if horiz:
            cx, cy = x1 + C_ACT + CW / 2 + j * pitch, (y1 + y2) / 2
        else:
            cx, cy = (x1 + x2) / 2, y1 + C_ACT + CW / 2 + j * pitch
        cx, cy = g(cx), g(cy)
        d.rect(CONT, cx - CW / 2, cy - CW / 2, cx + CW / 2, cy + CW / 2, net)
    if horiz:
        d.rect(M[1], x1 + C_ACT - 0.05, (y1 + y2) / 2 - 0.13, x2 - C_ACT + 0.05, (y1 + y2) / 2 + 0.13, net)
    else:
        d.rect(M[1], (x1 + x2) / 2 - 0.13, y1 + C_ACT - 0.05, (x1 + x2) / 2 + 0.13, y2 - C_ACT + 0.05, net)


# ----------------------------------------------------------------------------------------------------------
# the reference string's units and switches (gf_ladder_lo, gf_ladder_hi), which continue the slices' tap column
# ----------------------------------------------------------------------------------------------------------
def edge_frame(gds, name, pcell_prefix="rppd_"):
    """What a block that abuts the drawn cell `name` must line up with, read from its GDS (not typed again): its
    outline (width, height), the x range of each Metal3 pin on its bottom edge (by label) and the origins of its
    references to kit PCells whose name starts with pcell_prefix."""
    lib = gdstk.read_gds(gds)
    top = [c for c in lib.top_level() if c.name == name][0]
    outline = top.get_polygons(layer=BOUNDARY[0], datatype=BOUNDARY[1], depth=0)
    (x0, y0), (x1, y1) = outline[0].bounding_box()
    pins = {}
    boxes = [p.bounding_box() for p in top.get_polygons(layer=PIN[3][0], datatype=PIN[3][1], depth=0)]
    for lb in top.get_labels(depth=0):
        if (lb.layer, lb.texttype) != TEXT[3]:
            continue
        lx, ly = lb.origin
        for (a, b), (c, e) in boxes:
            if a - 1e-6 <= lx <= c + 1e-6 and b - 1e-6 <= ly <= e + 1e-6 and b < 1e-6:
                pins[lb.text] = (round(a, 4), round(c, 4))
    refs = [(round(r.origin[0], 4), round(r.origin[1], 4)) for r in top.references
            if r.cell.name.startswith(pcell_prefix) and r.rotation == 0 and not r.x_reflection]
    return dict(w=round(x1 - x0, 4), h=round(y1 - y0, 4), pins=pins, refs=refs)


def pin_boxes(gds, name):
    """Every port of the drawn cell `name` read from its GDS: {label: (metal k, (x1, y1, x2, y2))}, the box of the pin
    shape under the label on that metal's pin layer (the label's point where it has none), in the cell's own um."""
    lib = gdstk.read_gds(gds)
    top = [c for c in lib.top_level() if c.name == name][0]
    out = {}
    for lb in top.get_labels(depth=0):
        ks = [k for k, t in TEXT.items() if t == (lb.layer, lb.texttype)]
        if not ks:
            continue
        k, (lx, ly) = ks[0], lb.origin
        box = (round(lx, 4), round(ly, 4), round(lx, 4), round(ly, 4))
        for p in top.get_polygons(layer=PIN[k][0], datatype=PIN[k][1], depth=0):
            (a, b), (c, e) = p.bounding_box()
            if a - 1e-6 <= lx <= c + 1e-6 and b - 1e-6 <= ly <= e + 1e-6:
                box = (round(a, 4), round(b, 4), round(c, 4), round(e, 4))
        out[lb.text] = (k, box)
    return out


def string_order(x, start, end):
    """The rppd units of a subcircuit (read_subckts' X lines) from net start to net end in order, as (name, low net,
    high net); stops on a unit off that string."""
    units = {n: e for n, e in x.items() if e["model"] == "rppd"}
    out, net = [], start
    while net != end:
        nxt = [n for n, e in units.items() if e["nets"][0] == net]
        assert len(nxt) == 1, f"the string does not run from {start} to {end} at {net}"
        e = units.pop(nxt[0])
        out.append((nxt[0], e["nets"][0], e["nets"][1]))
        net = e["nets"][1]
    assert not units, f"units off the string: {sorted(units)}"
    return out


def string_unit(d, ref, x, y, w, l, lo=None, hi=None):
    """One rppd unit of the string, as layout/gf_slice.py draws gf_tap's: the kit's PCell `ref` (w x l, the body along
    y) with its origin at (x, y), heads at y - 0.28 and y + l + 0.28. A head given a net gets a row of Via1 and Via2 to
    a Metal2 bar (the caller's Metal3 lands on it); a head given None keeps the PCell's Metal1 alone (a dummy's, tied
    by the caller). Returns (y of the low head, y of the high head)."""
    d.cell.add(gdstk.Reference(ref, (x, y)))
    ylo, yhi = g(y - 0.28), g(y + l + 0.28)
    nvia = int((w - 0.3) / 0.45)
    for yh, net in ((ylo, lo), (yhi, hi)):
        if net is None:
            continue
        d.via(1, x + w / 2, yh, nx=nvia, net=net)
        d.via(2, x + w / 2, yh, nx=nvia, net=net)
        d.rect(M[2], x + 0.02, yh - 0.2, x + w - 0.02, yh + 0.2, net)
    return ylo, yhi


def strapped_switch(d, x0, y0, kind, wf, ng, l, gate, src, drn, gside, strap_pitch=1.0):
    """A switch of ng wide fingers (wf each, the channel's width along y) in one Activ row from (x0, y0): diffusions
    src, drn, src, ... (ng even: src at both ends). Metal2 straps cross the row every strap_pitch um, src and drn in
    turn, each with a Via1 on every strip of its net, so that no strip carries its finger's current far on Metal1
    (a 20 um strip is about 16 ohm end to end on Metal1). The gates' contacts on side gside ('t' or 'b') are joined
    by one Metal2 track. Returns (row, {net: [strap y]}, gate track y); the straps span the row's Activ plus VE."""
    assert ng % 2 == 0, "an even number of fingers puts the source strips at both ends"
    fingers = [dict(g=gate, l=l, side=gside) for _ in range(ng)]
    diffs = [src if i % 2 == 0 else drn for i in range(ng + 1)]
    r = MosRow(d, x0, y0, kind, wf, fingers, diffs, nwell=False)
    yg = r.gate_y_top(0) if gside == "t" else r.gate_y_bot(0)
    for i in range(ng):
        r.gate_via(i, yg)
    ve = 0.145
    d.rect(M[2], r.x0 - ve, yg - 0.12, r.x1 + ve, yg + 0.12, gate)
    straps = {src: [], drn: []}
    n = int((wf - 0.6) / strap_pitch + 1e-9) + 1
    y = r.y0 + 0.3 + ((wf - 0.6) - (n - 1) * strap_pitch) / 2
    for k in range(n):
        net = src if k % 2 == 0 else drn
        yk = g(y + k * strap_pitch)
        for i, m in enumerate(diffs):
            if m == net:
                r.strip_via(i, yk)
        d.rect(M[2], r.x0 - ve, yk - 0.12, r.x1 + ve, yk + 0.12, net)
        straps[net].append(yk)
    return r, straps, yg


PLOT_LAYERS = [((31, 0), "#e8e0a0", 0.6, "NWell"), ((1, 0), "#3c9a3c", 0.8, "Activ"),
               ((128, 0), "#b0b0ff", 0.7, "rppd"), ((5, 0), "#d03030", 0.8, "GatPoly"),
               ((8, 0), "#4060d0", 0.45, "Metal1"), ((10, 0), "#a040c0", 0.45, "Metal2"),
               ((30, 0), "#20a0a0", 0.45, "Metal3"), ((50, 0), "#d08020", 0.45, "Metal4")]


def cell_box(gds, name):
    """The drawn cell and its prBoundary's corners (x0, y0, x1, y1) in um, read back from its GDS."""
    lib = gdstk.read_gds(gds)
    top = [c for c in lib.top_level() if c.name == name][0]
    (bx0, by0), (bx1, by1) = [p for p in top.get_polygons(layer=BOUNDARY[0], datatype=BOUNDARY[1])][0].bounding_box()
    return top, (bx0, by0, bx1, by1)


def cell_size(gds, name):
    """Width and height (um) of a drawn cell's prBoundary, read back from its GDS."""
    _, (bx0, by0, bx1, by1) = cell_box(gds, name)
    return bx1 - bx0, by1 - by0


def draw_cell(ax, gds, name, title, sideways=False, labels=True, layers=None):
    """Draw a cell read back from its GDS into a matplotlib axis (its layers as in PLOT_LAYERS, its port labels)."""
    from matplotlib.collections import PolyCollection
    top, (bx0, by0, bx1, by1) = cell_box(gds, name)
    W, H = bx1 - bx0, by1 - by0

    def xy(pts):
        return [(p[1] - by0, bx1 - p[0]) for p in pts] if sideways else [(p[0] - bx0, p[1] - by0) for p in pts]
    for (ly, dt), c, a, lname in (layers or PLOT_LAYERS):
        polys = [xy(p.points) for p in top.get_polygons(layer=ly, datatype=dt)]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolors=c, edgecolors="none", alpha=a, label=lname))
    if labels:
        for lb in top.get_labels(depth=0):
            if lb.texttype == 25:
                (x, y), = xy([lb.origin])
                ax.text(x, y, lb.text, fontsize=6, ha="center", va="center",
                        bbox=dict(boxstyle="round,pad=0.1", fc="white", ec="none", alpha=0.7))
    PW, PH = (H, W) if sideways else (W, H)
    ax.set_xlim(0, PW)
    ax.set_ylim(0, PH)
    ax.set_aspect("equal")
    ax.set_title(title, fontsize=7)
    ax.tick_params(labelsize=6)
    return PW, PH


def plot_cell(gds, name, path, title, sideways=False, xlabel=None, layers=None):
    """A small PNG of a drawn cell read back from its GDS (as layout/gf_slice.py plots the slice). sideways: a tall
    cell drawn on its side, its y to the right, so that a column of units stays legible."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    W, H = cell_size(gds, name)
    PW, PH = (H, W) if sideways else (W, H)
    scale = max(PW, PH) / 14.0
    fig, ax = plt.subplots(figsize=(PW / scale + 0.4, PH / scale + 1.0), dpi=100)
    draw_cell(ax, gds, name, title, sideways, layers=layers)
    ax.set_xlabel(xlabel or ("um (the cell's y)" if sideways else "um"), fontsize=7)
    ax.legend(loc="upper center", bbox_to_anchor=(0.5, -0.35 if sideways else -0.07), ncol=8, fontsize=6,
              frameon=False)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def write_cell(d, name, path):
    """Write a Drawing's top cell with every cell it references (the kit's PCells) to a GDS file."""
    import os
    lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
    lib.add(d.cell)
    for c in d.cell.dependencies(True):
        lib.add(c)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    lib.write_gds(path)
