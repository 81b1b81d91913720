"""gf_clkbuf layout: the clock and power-down buffer of Gimlet-Flash on IHP SG13G2.

Run from the project's root: build/venv/bin/python layout/gf_clkbuf.py
Writes build/layout/gf_clkbuf.gds and its plot build/layout/gf_clkbuf.png (both generated).
Device sizes come from the X lines of ip/gf_clkbuf.spice (finger width = w / ng); the rows below follow them.

Place in the core: the fifteen slices stand in one column (gf_slice.gds, 53.74 x 27.2 um each, stacked by abutment)
and this buffer is a band across the column at its middle, between slices 7 and 8, in the slices' x (its origin is a
slice's origin). Its bottom edge faces slice 7's top, its top edge slice 8's bottom, so both halves of the column's
clock line are driven from the middle: the spine. Pins, all on the metal and at the x of the slice's bus lines:
  * CLKI: Metal3 from edge to edge at x 34.31 to 34.55, the slice's CLK line (on the latch's axis): the spine starts
    at both edges and runs up and down the column by abutment.
  * PDB and PDI: Metal3 from edge to edge at x 12.6 to 12.9 and 13.2 to 13.5, the slice's PDB and PD lines (the
    slices' PD pin is the core's PDI), in the column's order; the column's PD lines start here, both ways.
  * VSS and VDD: Metal3 from edge to edge at x 7.6 to 8.6 and 8.9 to 9.9, the column's supply lines, which feed the
    buffer's rails.
  * CLK and PD enter on Metal4 at the right edge (x 36.8; y 8.5 and 11.5), towards the back end, which takes the same
    two pins.
  Left free for the core: x 10.0 to 12.45 carries no Metal3 or above (the column's INP, INN, VBN and VBP lines cross
  the band there, over the rails' Metal1) and the tap column (x 0.7 to 6.7) lies left of the cell.

Floorplan, 29.5 x 20.6 um (x 7.3 to 36.8): a VSS substrate-tie rail at the bottom with every NMOS standing on it
(gates up), a VDD well-tie rail at the top with every PMOS hanging from it (gates down), each stage's NMOS under its
PMOS with one Metal1 gate jumper between them. Left to right: XP4 (PDI) and XP3 (PDB) beside their Metal3 lines,
XP2, XP1, the NAND (XA1 to XA4) and the last inverter XI3 centred on the CLKI line, so that G1 and CLKI are short.
The PD chain runs right to left (each stage's input on its right finger, its output drop on its left), the clock
path left to right. Stage outputs reach the next input on Metal2 at y 10.15, between the NMOS and PMOS gate bars.

Matching: none beyond equal rise and fall. A buffer has no pair whose mismatch shifts a threshold; the latches
sample on CLKI rising, and the clock's duty cycle at the latches (their reset time) follows the difference of the
two delays, which the sizes set (145 and 145 ps at ss_cold on the schematic), not the drawing. The skew between the
fifteen latches is the spine's, outside this cell.
"""
import os
import sys

import gdstk

sys.dont_write_bytecode = True     # no __pycache__ in layout/
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gfl import BOUNDARY, M, NWELL, PSD, Drawing, MosRow, g, plot_cell, read_subckts, tap, write_cell  # noqa: E402

OUT_GDS = "build/layout/gf_clkbuf.gds"
OUT_PNG = "build/layout/gf_clkbuf.png"
TW = 0.24   # Metal2..Metal4 track width
VE = 0.145  # track end beyond a via's centre

X = read_subckts("ip/gf_clkbuf.spice")["gf_clkbuf"]["x"]

# x of the column's lines (layout/gf_slice.py's bus) and the band's heights
BUS = {"VSS": (7.6, 8.6), "VDD": (8.9, 9.9), "PDB": (12.6, 12.9), "PDI": (13.2, 13.5), "CLKI": (34.31, 34.55)}
XC = {n: g((a + b) / 2) for n, (a, b) in BUS.items()}
X0, XEND = 7.3, 36.8
Y_PTAP, RAIL_N = (0.6, 1.1), 0.85
YNB = 1.6                  # bottom of every NMOS channel
WMAX = 8.0                 # tallest finger, NMOS and PMOS
YPT = g(YNB + WMAX + 1.1 + WMAX)      # top of every PMOS channel (18.7)
Y_NTAP, RAIL_P = (g(YPT + 0.5), g(YPT + 1.0)), g(YPT + 0.75)
H = g(Y_NTAP[1] + 0.9)
YCH = 10.15                # Metal2 between the NMOS and PMOS gate bars: stage to stage
Y_CLK, Y_PD = 8.5, 11.5    # the inputs' Metal4 tracks


def fw(name):
    """(finger width, L, fingers) of an X line, in um."""
    p = X[name]["p"]
    ng = int(round(p.get("ng", 1)))
    return round(p["w"] * 1e6 / ng, 4), round(p["l"] * 1e6, 4), ng


def build():
    d = Drawing("gf_clkbuf")

    def row(name, x0, gates, diffs):
        w, l, ng = fw(name)
        assert w <= WMAX + 1e-9 and len(gates) % ng == 0, name
        kind = "p" if "pmos" in X[name]["model"] else "n"
        fs = [dict(g=n, l=l, side="b" if kind == "p" else "t") for n in gates]
        y0 = YPT - w if kind == "p" else YNB
        r = MosRow(d, x0, y0, kind, w, fs, diffs, nwell=False)
        rail, ry = ("VDD", RAIL_P) if kind == "p" else ("VSS", RAIL_N)
        for i, n in enumerate(diffs):
            if n == rail:
                r.strip_extend(i, ry)
        return r

    def bar(r, idx, net):
        """Metal1 over the gate contacts of fingers idx."""
        xs = [r.xg[i] for i in idx]
        y = r.pad_y[xs[0]]
        d.rect(M[1], min(xs) - 0.13, y - 0.08, max(xs) + 0.13, y + 0.08, net)

    def jumper(rn, i, rp, j, net):
        """Metal1 from an NMOS gate contact up to the PMOS gate contact above it."""
        x = rn.xg[i]
        assert abs(x - rp.xg[j]) < 1e-6, (net, x, rp.xg[j])
        d.rect(M[1], x - 0.13, rn.pad_y[x] - 0.08, x + 0.13, rp.pad_y[x] + 0.08, net)
        return x

    def track(r, net, y, xs_more=()):
        """Via1 on every strip of net in row r at height y, and a Metal2 track over them (and to xs_more)."""
        xs = [r.xd[i] for i, n in enumerate(r.diffs) if n == net]
        for i, n in enumerate(r.diffs):
            if n == net:
                r.strip_via(i, y)
        m2(net, y, xs + list(xs_more))

    def m2(net, y, xs):
        x1, x2 = min(xs) - VE, max(xs) + VE
        if x2 - x1 < 0.7:
            c = (x1 + x2) / 2
            x1, x2 = c - 0.35, c + 0.35
        d.rect(M[2], x1, y - TW / 2, x2, y + TW / 2, net)

    def m3(net, x, ys, vias=None):
        """A Metal3 drop at x over ys, with Via2 at each y of vias (default: every y)."""
        d.rect(M[3], x - TW / 2, min(ys) - VE, x + TW / 2, max(ys) + VE, net)
        for y in (ys if vias is None else vias):
            d.via(2, x, y, net=net)

    def via1_m2(x, y, net):
        """Via1 from a Metal1 jumper to Metal2 at (x, y)."""
        d.via(1, x, y, net=net)

    # ---- PD chain, right to left: XP1 (PB0) -> XP2 (PD1) -> XP3 (PDB) -> XP4 (PDI) ----
    p4n = row("XP4N", 14.3, ["PDB"], ["PDI", "VSS"])
    p4p = row("XP4P", 14.3, ["PDB"], ["PDI", "VDD"])
    x_p4 = jumper(p4n, 0, p4p, 0, "PDB")
    track(p4n, "PDI", 3.6, [XC["PDI"]])
    track(p4p, "PDI", 14.6, [XC["PDI"]])
    d.via(2, XC["PDI"], 3.6, net="PDI")
    d.via(2, XC["PDI"], 14.6, net="PDI")

    _, _, n3p = fw("XP3P")
    _, _, n3n = fw("XP3N")
    p3p = row("XP3P", 15.9, ["PD1"] * n3p, ["VDD", "PDB"] * (n3p // 2) + ["VDD"])
    p3n = row("XP3N", g(15.9 + (n3p - n3n) * 0.51), ["PD1"] * n3n, ["VSS", "PDB"] * (n3n // 2) + ["VSS"])
    bar(p3p, range(n3p), "PD1")
    bar(p3n, range(n3n), "PD1")
    x_p3 = jumper(p3n, n3n - 1, p3p, n3p - 1, "PD1")
    # PDB: its NMOS track over XP4's jumper (XP4's input) to the PDB line; its PMOS track to the line too
    track(p3n, "PDB", 7.6, [XC["PDB"]])
    track(p3p, "PDB", 12.6, [XC["PDB"]])
    d.via(2, XC["PDB"], 7.6, net="PDB")
    d.via(2, XC["PDB"], 12.6, net="PDB")
    via1_m2(x_p4, 7.6, "PDB")

    p2n = row("XP2N", 19.4, ["PB0"], ["PD1", "VSS"])
    p2p = row("XP2P", 19.4, ["PB0"], ["PD1", "VDD"])
    x_p2 = jumper(p2n, 0, p2p, 0, "PB0")
    xd2 = 18.9
    track(p2n, "PD1", 2.6, [xd2])
    track(p2p, "PD1", 16.7, [xd2])
    m3("PD1", xd2, [2.6, 16.7, YCH])
    m2("PD1", YCH, [x_p3, xd2])
    via1_m2(x_p3, YCH, "PD1")

    p1n = row("XP1N", 21.4, ["PD"], ["PB0", "VSS"])
    p1p = row("XP1P", 21.4, ["PD"], ["PB0", "VDD"])
    x_p1 = jumper(p1n, 0, p1p, 0, "PD")
    xd1 = 20.9
    track(p1n, "PB0", 2.6, [xd1])
    track(p1p, "PB0", 16.7, [xd1])

    # ---- NAND(CLK, PB0) -> G1: NMOS stack VSS -A4- NA -A3- G1 -A3- NA -A4- VSS; XA1 above its CLK fingers, XA2 beside
    nn = row("XA3", 28.0, ["PB0", "CLK", "CLK", "PB0"], ["VSS", "NA", "G1", "NA", "VSS"])
    assert fw("XA3")[:2] == fw("XA4")[:2] and fw("XA3")[2] == fw("XA4")[2] == 2
    a1 = row("XA1", g(nn.xg[1] - 0.405), ["CLK", "CLK"], ["VDD", "G1", "VDD"])
    a2 = row("XA2", g(a1.x1 + 0.5), ["PB0"], ["VDD", "G1"])
    d.rect(PSD, a1.x1, a2.ybot - 0.30, a2.x0, a2.ytop + 0.30)    # one pSD over XA1 and XA2 (pSD.b)
    bar(nn, [1, 2], "CLK")
    bar(a1, [0, 1], "CLK")
    x_clk = jumper(nn, 1, a1, 0, "CLK")
    y_pb0 = nn.gate_y_top(0)
    nn.gate_via(0, y_pb0)
    nn.gate_via(3, y_pb0)
    xg1 = 31.6
    track(nn, "G1", 3.0, [xg1])
    track(nn, "NA", 5.0)
    track(a1, "G1", 17.7, [a2.xd[1], xg1])
    a2.strip_via(1, 17.7)
    # XA2's gate: down to Metal2 under it, Metal3 down to PB0's track
    y_a2 = g(a2.ybot - 0.9)
    a2.gate_via(0, y_a2)
    d.rect(M[2], a2.xg[0] - 0.19, y_a2 - 0.19, a2.xg[0] + 0.19, y_a2 + 0.19, "PB0")
    m3("PB0", a2.xg[0], [y_pb0, y_a2])
    m2("PB0", y_pb0, [xd1, nn.xg[0], nn.xg[3], a2.xg[0]])
    # PB0 from XP1's drop: left to XP2's jumper on the stage-to-stage track, right to the NAND on y_pb0
    m3("PB0", xd1, [2.6, 16.7, YCH, y_pb0])
    m2("PB0", YCH, [x_p2, xd1])
    via1_m2(x_p2, YCH, "PB0")

    # ---- last stage XI3, centred on the CLKI line (the line falls on a gate, between strips) ----
    _, _, n3 = fw("XI3N")
    _, _, m3p = fw("XI3P")
    x0i = g(XC["CLKI"] - 0.405 - 3 * 0.51)
    i3n = row("XI3N", x0i, ["G1"] * n3, ["VSS", "CLKI"] * (n3 // 2) + ["VSS"])
    i3p = row("XI3P", x0i, ["G1"] * m3p, ["VDD", "CLKI"] * (m3p // 2) + ["VDD"])
    bar(i3n, range(n3), "G1")
    bar(i3p, range(m3p), "G1")
    x_i3 = jumper(i3n, 0, i3p, 0, "G1")
    m3("G1", xg1, [3.0, 17.7, YCH])
    m2("G1", YCH, [xg1, x_i3])
    via1_m2(x_i3, YCH, "G1")
    y_cn, y_cp = g((YNB + i3n.y1) / 2), g((i3p.y0 + YPT) / 2)
    track(i3n, "CLKI", y_cn, [XC["CLKI"]])
    track(i3p, "CLKI", y_cp, [XC["CLKI"]])
    d.via(2, XC["CLKI"], y_cn, net="CLKI")
    d.via(2, XC["CLKI"], y_cp, net="CLKI")

    # ---- inputs: Metal4 from the right edge, stacked down onto the gate jumpers ----
    for net, x, y in (("CLK", x_clk, Y_CLK), ("PD", x_p1, Y_PD)):
        d.stack(x, y, 1, 4, net=net)
        d.rect(M[4], x - 0.19, y - TW / 2, XEND, y + TW / 2, net)
        d.label(4, XEND - 0.12, y, net, (XEND - 0.24, y - TW / 2, XEND, y + TW / 2))

    # ---- rails, ties, well ----
    xn1 = max(r.x1 for r in (p4n, p3n, p2n, p1n, nn, i3n))
    xp0 = min(r.x0 for r in (p4p, p3p, p2p, p1p, a1, a2, i3p))
    xp1 = max(r.x1 for r in (p4p, p3p, p2p, p1p, a1, a2, i3p))
    tap(d, BUS["VSS"][0], Y_PTAP[0], XEND - 0.3, Y_PTAP[1], "p", "VSS")
    d.rect(M[1], BUS["VSS"][0], RAIL_N - 0.2, XEND - 0.3, RAIL_N + 0.2, "VSS")
    d.rect(NWELL, xp0 - 0.31, YPT - WMAX - 0.31, xp1 + 0.31, Y_NTAP[1] + 0.24)
    tap(d, xp0 - 0.07, Y_NTAP[0], xp1 + 0.07, Y_NTAP[1], "n", "VDD")
    d.rect(M[1], BUS["VDD"][0], RAIL_P - 0.2, xp1 + 0.07, RAIL_P + 0.2, "VDD")
    assert xn1 < XEND - 0.5 and xp1 + 0.31 < XEND - 0.3
    for net, y in (("VSS", RAIL_N), ("VDD", RAIL_P)):
        d.stack(XC[net], y, 1, 3, net=net, nx=2, end_pads=False)
        d.rect(M[2], XC[net] - 0.4, y - 0.2, XC[net] + 0.4, y + 0.2, net)

    # ---- the column's lines through the band, and the labels ----
    for net, (a, b) in BUS.items():
        d.rect(M[3], a, 0.0, b, H, net)
        d.label(3, (a + b) / 2, 0.15, net, (a, 0.0, b, 0.3))
    d.cell.add(gdstk.rectangle((X0, 0), (XEND, H), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    return d


def main():
    if os.path.exists(OUT_GDS):
        os.remove(OUT_GDS)      # a failed build leaves no stale layout behind
    d = build()
    write_cell(d, "gf_clkbuf", OUT_GDS)
    plot_cell(OUT_GDS, "gf_clkbuf", OUT_PNG, "gf_clkbuf: PD chain, NAND, CLKI driver on the CLK line "
              "(generated by layout/gf_clkbuf.py)", xlabel="um (from the cell's left edge)")
    print(f"gf_clkbuf: {XEND - X0:.2f} x {H:.2f} um = {(XEND - X0) * H:.0f} um2 -> {OUT_GDS}")


if __name__ == "__main__":
    main()
