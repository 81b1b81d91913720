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
