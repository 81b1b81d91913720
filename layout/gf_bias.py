"""gf_bias layout: the bias block of Gimlet-Flash (IREF mirror to VBN, VBP servo on a replica half-preamp) on IHP SG13G2.

Run from the project's root after layout/pcells.py (KLayout) has drawn the kit's PCells:
    build/venv/bin/python layout/gf_bias.py
Writes build/layout/gf_bias.gds and its plot build/layout/gf_bias.png (both generated).

Device sizes come from the X lines of ip/gf_bias.spice; every row below is checked against them (each finger's gate,
drain and source, each device's finger count and finger width), so a resize there either reaches the layout or stops it.

Matching, and why:
  * M0 | M1 (1 : 1, IREF's mirror): one finger each, side by side in one line, mirror images of each other (drains
    IREF and GP inside, sources S0 and S1 outside), each between its dummy (on its source) and the other: they share
    no net but the gate, so one diffusion cannot hold both. A mismatch here scales VBN and every tail current.
  * MP1 / MP2 (4 : 13, the PMOS mirror that takes the gain of 3.25): one row of seventeen 2 um fingers on shared VDD
    sources, MP1's four fingers as two drain pairs placed about the middle (fingers 4, 5 and 12, 13), VDD dummies at
    the left and a dummy on VBN at the right (seventeen fingers leave one drain at a row end). MP1's centroid sits
    0.65 finger pitches from MP2's (an odd number of fingers cannot do better on shared sources).
  * MB (VBN diode): ten fingers of the preamp tail's 4 um x 0.5 um, vertical gates as gf_slice draws its tails,
    between dummies on its source, so that the tails copy MB's current density and its diffusion edges.
  * replica half-preamp: drawn as gf_slice draws what it copies. XRL as the slice's XMLP (4 um fingers, L 0.5,
    VDD dummies); XRLR1/XRLR2 the slice's XRLP PCell (rppd 0.5 x 29 um), horizontal as there; XRI in the slice's quad
    fingers (5 um at L 0.2) between dummies on RS; XRT in the tail's 4 um fingers between dummies on RT; its stack
    XSRa/XSRb in the slice's 4 um switch fingers at L 0.13.
  * OTA: the input pair XOA / XOB common-centroid A | B B | A (the sources OTA and OTB are two nets, the degeneration
    resistors', so each of the three is its own diffusion; A's two halves are mirror images about the pair's axis, with
    dummies at the outer ends); XRGA / XRGB one rppd unit each, side by side, their OT heads facing and joined on the
    axis. PMOS mirrors one row each with the diode at both ends: XPA AO AO AO AO XPA and XPB BO BO XPB (6 um fingers);
    NMOS mirror NO NO NB NB NO NO on shared NS (1 um fingers); the cascodes (XPAC | XPBC, XNBC | XNOC) share no net
    but their gates, so they stand side by side in the same orientation.
  * REF divider: thirteen identical rppd units (0.5 x 11.85 um) in series, XR1 nine over XR2 four, in a serpentine of
    horizontal rows: the ratio is a count of units (heads included), as the schematic says.
  * The switches, clamps, XHD, XK, XKS, XKR and XRD need no matching: single fingers (stacks as two fingers in one
    diffusion, the middle node shared; XSBa/XSBb and XSRa/XSRb two of each, as the schematic has them), no dummies.
Symmetric wiring: the pair's three diffusions, their tracks and XRGA | XRGB are mirror images about the pair's axis;
the drops are the router's, not mirrored (a systematic offset from them lands on the servo's ROUT - REF, which the
rows measure: +0.3 / -1.5 / +2.8 mV against the schematic's +0.4 / -1.4 / +2.9 mV).
Dummies are shorted devices (all terminals on one net), which LVS drops; each still costs a device in the extraction.

Floorplan (x to the right, y up), 45.0 x 56.5 um: VSS rail along the bottom edge with the power-down stacks standing on
it; the replica's XRI and XRT, MB and M0 | M1 on a substrate-tie strip; the PMOS band hanging from the VDD rail (XRL,
MP1/MP2, XK, XHD, the pull-ups); the OTA's PMOS standing on that rail (XRD beside them in a well of its own, its body
on its source RD1); the OTA's NMOS on a second tie strip above them; the resistors on top (XRSO beside the NMOS
mirror, the replica loads, the divider with XRGA | XRGB). The tie strips reach the VSS rail by a Metal1 strap at the
left edge; the resistors' VDD heads reach the VDD rail by a Metal1 spine at the right edge. The servo loop's nodes
(ROUT, DA, DB, NA, NB) are kept short: the replica, the OTA's pair and XRL at the left, one above the other, the
OTA's NMOS between its PMOS and its resistors, and these nets routed first with room about their drops and tracks
(with the first floorplan's wiring the loop's phase margin fell by 5 degrees; design notes, "The drawn bias").
Ports: the core puts this block left of the slice column, beside its middle: VBN, VBPR and VBP leave on Metal4 at the
right edge (the column's side; gf_slice's VBN and VBP are Metal3 bus lines, which the core reaches on Metal4), VBPR
next to VBP; IREF, PD and PDB enter on Metal4 at the left edge; VSS and VDD are the Metal1 rails, labelled.
Wiring: Metal1 strips and gate stubs, Metal2 tracks along the rows (gate tracks on the gate side, source/drain tracks
on the other), Metal3 drops, one Metal4 track a net (gf_slice's Router).
"""
import os
import sys

import gdstk

sys.dont_write_bytecode = True     # no __pycache__ in layout/
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gfl import BOUNDARY, M, NWELL, Drawing, MosRow, g, plot_cell, read_subckts, tap, write_cell  # noqa: E402
from gf_slice import TW, VE, Router  # noqa: E402  (the slice's track router and track sizes)

OUT_GDS = "build/layout/gf_bias.gds"
OUT_PNG = "build/layout/gf_bias.png"
PCELLS = "build/layout/gf_pcells.gds"

BI = read_subckts("ip/gf_bias.spice")["gf_bias"]["x"]
GAP = 1.0          # between rows of one band
MIN_TRACK = 2.4    # shortest Metal2 track of a row: room for the drops of three nets


def um(v):
    return round(v * 1e6, 4)


def finger_width(name):
    x = BI[name]
    return um(x["p"]["w"]) / int(round(x["p"].get("ng", 1)))


class Row:
    """A MOS row of gf_bias: devs = one schematic device name a finger ('d' for a dummy, shorted to the diffusion
    beside it), diffs = the nets of the len(devs)+1 diffusions. Gate contacts on side gside ('t' or 'b'), one Metal2
    track a gate net there; every other source/drain net but the rail's and the internal ones gets one Metal2 track on
    the far side, outside the channel (k = 0 the nearest); the rail net's strips run on to rail_y. yref is the channel's
    bottom (gside 't') or top (gside 'b')."""

    def __init__(self, d, name, x0, yref, kind, devs, diffs, gside, rail=None, rail_y=None, internal=(),
                 sd_order=None, ext=0.0, local=()):
        assert len(diffs) == len(devs) + 1, name
        real = [n for n in devs if n != "d"]
        w = finger_width(real[0])
        count = {}
        fingers = []
        for i, n in enumerate(devs):
            if n == "d":
                # a dummy: at a row end, both its diffusions on one net, its gate on that net too
                assert i in (0, len(devs) - 1) and diffs[i] == diffs[i + 1], (name, i)
                fingers.append(dict(g=diffs[i], l=None, dummy=True, side=gside))
                continue
            x = BI[n]
            dn, gn, sn = x["nets"][0], x["nets"][1], x["nets"][2]
            assert {diffs[i], diffs[i + 1]} == {dn, sn}, (name, n, diffs[i], diffs[i + 1])
            assert abs(finger_width(n) - w) < 1e-6, (name, n)
            assert x["model"] == ("sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"), (name, n)
            count[n] = count.get(n, 0) + 1
            fingers.append(dict(g=gn, l=um(x["p"]["l"]), dummy=False, side=gside))
        for i, f in enumerate(fingers):
            if f["dummy"]:
                nb = fingers[1] if i == 0 else fingers[-2]
                f["l"] = nb["l"]
        self.count = count
        self.name, self.kind, self.w = name, kind, w
        y0 = yref if gside == "t" else yref - w
        self.row = r = MosRow(d, x0, y0, kind, w, fingers, diffs, nwell=False)
        self.pins = []
        # gate tracks
        gnets = []
        for f in fingers:
            if not f["dummy"] and f["g"] not in gnets:
                gnets.append(f["g"])
        self.gate_y = {}
        ylo, yhi = r.ybot, r.ytop
        for j, n in enumerate(gnets):
            y = r.gate_y_top(j) if gside == "t" else r.gate_y_bot(j)
            self.gate_y[n] = y
            xs = [r.xg[i] for i, f in enumerate(fingers) if f["g"] == n and not f["dummy"]]
            for i, f in enumerate(fingers):
                if f["g"] == n and not f["dummy"]:
                    r.gate_via(i, y)
            x1, x2 = min(min(xs) - VE, r.x0 - ext), max(max(xs) + VE, r.x1 + ext)   # room for drops
            d.rect(M[2], x1, y - TW / 2, x2, y + TW / 2, n)
            self.pins.append(dict(net=n, layer=2, x1=x1, x2=x2, y=y, grp=name))
            ylo, yhi = min(ylo, y - 0.2), max(yhi, y + 0.2)
        # dummies: gate pad tied to the outer strip
        for i, f in enumerate(fingers):
            if not f["dummy"]:
                continue
            io = 0 if i == 0 else len(diffs) - 1
            xo, xg = r.xd[io], r.xg[i]
            yc = r.pad_y[xg]
            r.strip_extend(io, yc + 0.08 if gside == "t" else yc - 0.08)
            d.rect(M[1], min(xo - 0.08, xg - 0.13), yc - 0.08, max(xo + 0.08, xg + 0.13), yc + 0.08, f["g"])
            ylo, yhi = min(ylo, yc - 0.2), max(yhi, yc + 0.2)
        # source/drain tracks outside the channel, on the side away from the gates
        sd = list(sd_order or [])
        for n in diffs:
            if n != rail and n not in internal and n not in sd:
                sd.append(n)
        self.sd_y = {}
        for k, n in enumerate(sd):
            y = g(r.ybot - 0.6 - 0.5 * k) if gside == "t" else g(r.ytop + 0.6 + 0.5 * k)
            self.sd_y[n] = y
            xs = [r.xd[i] for i, m in enumerate(diffs) if m == n]
            for i, m in enumerate(diffs):
                if m == n:
                    r.strip_extend(i, y - 0.145 if gside == "t" else y + 0.145)
                    r.strip_via(i, y)
            x1, x2 = min(min(xs) - VE, r.x0 - ext), max(max(xs) + VE, r.x1 + ext)
            d.rect(M[2], x1, y - TW / 2, x2, y + TW / 2, n)
            if n not in local:
                self.pins.append(dict(net=n, layer=2, x1=x1, x2=x2, y=y, grp=name))
            ylo, yhi = min(ylo, y - 0.2), max(yhi, y + 0.2)
        if rail is not None:
            for i, m in enumerate(diffs):
                if m == rail:
                    r.strip_extend(i, rail_y)
        # a diode (a net on both a gate track and a source/drain track) is joined across its row by a Metal3 jumper at
        # the row's left end: the router then brings one drop to the gate track, not two (the first cut's two drops of
        # ROUT from XRI ran 14 um side by side)
        self.jumpers = []
        for n in self.gate_y:
            if n in self.sd_y:
                xj = g(r.x0 + 0.2)
                ya, yb = sorted((self.gate_y[n], self.sd_y[n]))
                d.rect(M[3], xj - TW / 2, ya - VE, xj + TW / 2, yb + VE, n)
                d.via(2, xj, ya, net=n)
                d.via(2, xj, yb, net=n)
                self.jumpers.append((xj, ya - VE, yb + VE, n))
                self.pins = [p for p in self.pins if not (p["net"] == n and p["y"] == self.sd_y[n])]
        self.x0, self.x1 = r.x0, r.x1
        self.ylo, self.yhi = ylo, yhi


def row_width(devs, lfin):
    return 0.30 + len(devs) * (0.08 + lfin + 0.30)


def place(d, specs, x0, yref, kind, gside, rail=None, rail_y=None, gap=GAP):
    """Rows side by side from x0: specs = (name, devs, diffs, internal, sd_order). Returns {name: Row}."""
    rows = {}
    x = x0
    for name, devs, diffs, internal, sd_order, *extra in specs:
        x += extra[0] if extra else 0.0
        local = [n for n in sd_order or () if n in internal]     # a net of this row alone with a track
        internal = [n for n in internal if n not in local]
        lf = um(BI[[n for n in devs if n != "d"][0]]["p"]["l"])
        ext = max(0.0, (MIN_TRACK - row_width(devs, lf)) / 2)   # a narrow row's tracks reach beyond it
        rows[name] = Row(d, name, x + ext, yref, kind, devs, diffs, gside, rail=rail, rail_y=rail_y,
                         internal=internal, sd_order=sd_order, ext=ext, local=local)
        x = rows[name].x1 + ext + gap
    return rows


def build():
    d = Drawing("gf_bias")
    pc = gdstk.read_gds(PCELLS)
    pcell = {c.name: c for c in pc.cells}
    rows = {}

    # ================= band A: power-down stacks and clamps on the VSS rail (gates PDB/PD on top) ============
    RAIL_N = 0.75
    tap(d, 0.3, 0.5, 44.7, 1.0, "p", "VSS")
    YA = 2.5
    st = [
        ("st_SR", ["XSRB", "XSRA", "XSRA", "XSRB"], ["VSS", "RTm", "RT", "RTm", "VSS"], ("RTm",), ["RT", "RTm"]),
        ("st_SO", ["XSOB", "XSOA"], ["VSS", "OTm", "OTS"], ("OTm",), None),
        ("st_SN", ["XSNB", "XSNA"], ["VSS", "NSm", "NS"], ("NSm",), None),
        ("st_SB", ["XSBB", "XSBA", "XSBA", "XSBB"], ["VSS", "SBm", "SB", "SBm", "VSS"], ("SBm",), ["SB", "SBm"]),
        ("XPDN", ["XPDN"], ["VBN", "VSS"], (), None),
        ("st_S0", ["XS0B", "XS0A"], ["VSS", "S0m", "S0"], ("S0m",), None),
        ("st_S1", ["XS1A", "XS1B"], ["S1", "S1m", "VSS"], ("S1m",), None),
        ("st_SD", ["XSDB", "XSDA"], ["VSS", "RDm", "RD2"], ("RDm",), None),
        ("st_SH", ["XSHB", "XSHA"], ["VSS", "BDm", "BD"], ("BDm",), None),
        ("XKR", ["XKR"], ["K", "VSS"], (), None),
    ]
    rows.update(place(d, st, 2.0, YA, "n", "t", rail="VSS", rail_y=RAIL_N))
    topA = max(r.yhi for r in rows.values())

    # ================= band B1: IREF mirror, MB, the replica's tail and input devices (gates on top) =========
    TIE1 = g(topA + 0.7)
    tap(d, 0.3, TIE1 - 0.25, 44.7, TIE1 + 0.25, "p", "VSS")
    YB1 = g(TIE1 + 1.75)
    mp_nf = 17
    b1 = [
        ("XRI", ["d"] + ["XRI"] * 16 + ["d"], ["RS", "RS"] + ["ROUT", "RS"] * 8 + ["RS"], (), ["RS", "ROUT"]),
        ("XRT", ["d"] + ["XRT"] * 8 + ["d"], ["RT", "RT"] + ["RS", "RT"] * 4 + ["RT"], (), ["RT", "RS"]),
        ("MB", ["d"] + ["XMB"] * 10 + ["d"], ["SB", "SB"] + ["VBN", "SB"] * 5 + ["SB"], (), ["SB", "VBN"]),
        ("M0", ["d", "XM0"], ["S0", "S0", "IREF"], (), ["S0", "IREF"]),
        ("M1", ["XM1", "d"], ["GP", "S1", "S1"], (), ["S1", "GP"], -0.3),
    ]
    rows.update(place(d, b1, 2.0, YB1, "n", "t"))
    topB1 = max(rows[s[0]].yhi for s in b1)

    # ================= band C1: PMOS hanging from the VDD rail (gates below) ==================================
    # MP row: VDD d VDD f D f VDD ... (17 fingers), drains 1, 3, ..., 15 shared by two fingers, 17 alone
    mp_devs, mp_diffs = ["d"], ["VDD", "VDD"]
    gp_drains = (5, 13)
    for i in range(mp_nf):
        dev = "XMP1" if (i + 1 if i % 2 == 0 else i) in gp_drains else "XMP2"
        mp_devs.append(dev)
        mp_diffs.append(("GP" if dev == "XMP1" else "VBN") if i % 2 == 0 else "VDD")
    mp_devs.append("d")
    mp_diffs.append("VBN")
    YC1 = g(topB1 + 0.9 + 4.0 + 1.0)
    c1 = [
        ("XRL", ["d"] + ["XRL"] * 4 + ["d"], ["VDD", "VDD", "ROUT", "VDD", "ROUT", "VDD", "VDD"], (), None),
        ("MP", mp_devs, mp_diffs, (), ["GP", "VBN"]),
        ("XK", ["XK"], ["K", "VDD"], (), None),
        ("XHD", ["XHD"], ["BD", "VBP"], (), ["VBP", "BD"]),
        ("XPUP", ["XPUP"], ["VBP", "VDD"], (), None),
        ("XPUG", ["XPUG"], ["GP", "VDD"], (), None),
    ]
    RAIL_P = g(YC1 + 1.75)
    rows.update(place(d, c1, 2.0, YC1, "p", "b", rail="VDD", rail_y=RAIL_P))
    botC1 = min(rows[s[0]].ylo for s in c1)
    assert botC1 > topB1 + 0.4, (botC1, topB1)

    # ================= band C2: the OTA's PMOS standing on the VDD rail (gates on top) ========================
    YC2 = g(RAIL_P + 1.75)
    c2 = [
        ("XPAM", ["d", "XPA", "XPAO", "XPAO", "XPAO", "XPAO", "XPA", "d"],
         ["DA", "DA", "VDD", "AX", "VDD", "AX", "VDD", "DA", "DA"], (), ["DA", "AX"]),
        ("XPBM", ["d", "XPB", "XPBO", "XPBO", "XPB", "d"],
         ["DB", "DB", "VDD", "BX", "VDD", "DB", "DB"], (), ["DB", "BX"]),
        ("XPAC", ["XPAC"] * 4, ["AX", "VBP", "AX", "VBP", "AX"], (), ["AX", "VBP"]),
        ("XPBC", ["XPBC"] * 2, ["BX", "NA", "BX"], (), ["BX", "NA"]),
    ]
    rows.update(place(d, c2, 2.0, YC2, "p", "t", rail="VDD", rail_y=RAIL_P))
    c2_x1 = max(rows[s[0]].x1 for s in c2)
    # XRD in a well of its own (body on RD1), right of the OTA's PMOS, under the divider's last unit's RD1 head
    # (the right slot of the divider's bottom row, see below)
    xrd_x = g(max(c2_x1 + 3.0, 2.11 + 2 * (um(BI["XR1A"]["p"]["l"]) + 1.62) - 0.28 - 1.6))
    rows.update(place(d, [("XRD", ["XRD"], ["RD2", "RD1"], (), ["RD1", "RD2"])], xrd_x, YC2, "p", "t"))
    rd = rows["XRD"]
    tx = g(rd.x1 + 0.6)
    tap(d, tx, YC2, tx + 0.5, YC2 + 1.0, "n", "RD1")
    d.rect(M[1], rd.row.xd[1] - 0.08, YC2 - 0.05, tx + 0.3, YC2 + 0.15, "RD1")
    d.rect(NWELL, rd.x0 - 0.31, min(rd.row.ybot, YC2) - 0.31, tx + 0.5 + 0.31, max(rd.row.ytop, YC2 + 1.0) + 0.31)
    topC2 = max(rows[s[0]].yhi for s in c2 + [("XRD",)])

    # wells and the VDD rail
    pc_rows = [rows[s[0]] for s in c1 + c2]
    px0 = min(r.x0 for r in pc_rows) - 0.31
    px1 = max(r.x1 for r in pc_rows) + 0.31
    c1_ybot = min(rows[s[0]].row.ybot for s in c1)
    c2_ytop = max(rows[s[0]].row.ytop for s in c2)
    d.rect(NWELL, px0, c1_ybot - 0.31, px1, RAIL_P + 0.25 + 0.31)
    d.rect(NWELL, px0, RAIL_P, max(rows[s[0]].x1 for s in c2) + 0.31, c2_ytop + 0.31)
    tap(d, px0 + 0.35, RAIL_P - 0.25, px1 - 0.35, RAIL_P + 0.25, "n", "VDD")
    W = 45.0
    d.rect(M[1], 1.2, RAIL_P - 0.2, W - 0.3, RAIL_P + 0.2, "VDD")   # clear of the VSS strap at the left
    d.rect(M[1], 0.3, RAIL_N - 0.2, W - 0.3, RAIL_N + 0.2, "VSS")
    # the substrate ties of bands B1 and B2 joined to the VSS rail at the left edge

    # ================= band B2: the OTA's NMOS, its output mirror, XKS, on a tie above the OTA's PMOS (gates on top) =
    TIE2 = g(topC2 + 0.7)
    tap(d, 0.3, TIE2 - 0.25, W - 1.6, TIE2 + 0.25, "p", "VSS")
    YB2 = g(TIE2 + 2.25)
    b2 = [
        ("XOT", ["XOT", "XOT"], ["OTS", "OT", "OTS"], (), ["OTS", "OT"]),
        ("XOA1", ["d", "XOA"], ["OTA", "OTA", "DA"], (), ["OTA", "DA"], 0.5),
        ("XOB", ["XOB", "XOB"], ["OTB", "DB", "OTB"], (), ["OTB", "DB"], -0.3),
        ("XOA2", ["XOA", "d"], ["DA", "OTA", "OTA"], (), ["OTA", "DA"], -0.3),
        ("XNBO", ["d", "XNO", "XNO", "XNB", "XNB", "XNO", "XNO", "d"],
         ["NS", "NS", "NOM", "NS", "NBM", "NS", "NOM", "NS", "NS"], (), ["NS", "NOM", "NBM"], 0.5),
        ("XNBC", ["XNBC"], ["NBM", "NB"], (), ["NBM", "NB"]),
        ("XNOC", ["XNOC", "XNOC"], ["NOM", "VBP", "NOM"], (), ["NOM", "VBP"]),
        ("XKS", ["XKS"], ["K", "NS"], (), ["NS", "K"]),
    ]
    rows.update(place(d, b2, 2.0, YB2, "n", "t"))
    topB2 = max(rows[s[0]].yhi for s in b2)
    # the pair's axis: the middle of XOB
    xpair = (rows["XOB"].x0 + rows["XOB"].x1) / 2
    dl = xpair - rows["XOA1"].x1
    dr = rows["XOA2"].x0 - xpair
    assert abs(dl - dr) < 0.011, (dl, dr)

    # ================= resistors (horizontal rppd, rows 1.4 um apart) ==========================================
    def rppd(model_w, model_l, x, y):
        """Place an rppd PCell horizontally with its body from (x, y - w) to (x + l, y); returns its heads'
        centres (left, right) as (x, y)."""
        c = pcell["rppd_w%g_l%g" % (model_w, model_l)]
        d.cell.add(gdstk.Reference(c, (x, y), rotation=-1.5707963267948966))
        yc = y - model_w / 2
        return (g(x - 0.28), g(yc)), (g(x + model_l + 0.28), g(yc))

    # the substrate ties of bands B1 and B2 joined to the VSS rail at the left edge, past the VDD rail's end
    d.rect(M[1], 0.3, RAIL_N - 0.2, 0.7, TIE2 + 0.2, "VSS")

    res_pins = []
    XR0 = 1.5 + 0.61
    y = g(topB2 + 1.2)
    heads = {}
    # XRSO (NA head left, NB head right) next to the NMOS output mirror below it, centred on it
    sw, sl = um(BI["XRSO"]["p"]["w"]), um(BI["XRSO"]["p"]["l"])
    y += sw
    xso = max(XR0, g((rows["XNBO"].x0 + rows["XNOC"].x1) / 2 - sl / 2))
    heads["XRSO"] = rppd(sw, sl, xso, y)
    y += 1.4
    # replica loads XRLR1, XRLR2: ROUT head left (over the OTA's pair), VDD head right (as the slice's XRLP)
    lrw, lrl = um(BI["XRLR1"]["p"]["w"]), um(BI["XRLR1"]["p"]["l"])
    assert (lrw, lrl) == (um(BI["XRLR2"]["p"]["w"]), um(BI["XRLR2"]["p"]["l"]))
    for nm in ("XRLR1", "XRLR2"):
        heads[nm] = rppd(lrw, lrl, XR0, y)
        y += 1.4
    # divider: 13 units, slots of 3 a row; row 0 at the top runs right to left from VDD
    uw, ul = um(BI["XR1A"]["p"]["w"]), um(BI["XR1A"]["p"]["l"])
    units = ["XR1" + c for c in "ABCDEFGHI"] + ["XR2" + c for c in "ABCD"]
    for u in units:
        assert (um(BI[u]["p"]["w"]), um(BI[u]["p"]["l"])) == (uw, ul), u
    pitch = ul + 1.62
    nrow = 5
    yrow = [g(y + 1.4 * (nrow - 1 - k)) for k in range(nrow)]   # row 0 on top
    slots = []
    for k, u in enumerate(units):
        rr, s = divmod(k, 3)
        col = (2 - s) if rr % 2 == 0 else s
        slots.append((u, rr, col))
        heads[u] = rppd(uw, ul, XR0 + col * pitch, yrow[rr])
    # XRGA | XRGB in row 4's two free slots (0 and 1), their OT heads facing
    gw, gl = um(BI["XRGA"]["p"]["w"]), um(BI["XRGA"]["p"]["l"])
    assert (gw, gl) == (um(BI["XRGB"]["p"]["w"]), um(BI["XRGB"]["p"]["l"]))
    xga = XR0 + 1.0
    xgb = g(xga + gl + 1.22 + 0.66)
    heads["XRGA"] = rppd(gw, gl, xga, yrow[4])
    heads["XRGB"] = rppd(gw, gl, xgb, yrow[4])
    ytop_res = yrow[0] + 0.2
    H = g(ytop_res + 0.6)

    def hnet(nm, side):
        """Net on a resistor head (left/right) from the schematic: (a, b) = its two terminals."""
        a, b = BI[nm]["nets"][0], BI[nm]["nets"][1]
        return a, b

    def link(p, q, net):
        (x1, y1), (x2, y2) = p, q
        d.rect(M[1], min(x1, x2) - 0.15, min(y1, y2) - 0.23, max(x1, x2) + 0.15, max(y1, y2) + 0.23, net)

    def head_pin(p, net, nm, out):
        """A head as a pin, its Metal1 run 0.5 um outwards (out = -1 left, +1 right): room for the router's drop."""
        (x, yh) = p
        xa, xb = sorted((x - out * 0.15, x + out * 0.65))
        d.rect(M[1], xa, yh - 0.23, xb, yh + 0.23, net)
        res_pins.append(dict(net=net, layer=1, x1=xa - 0.01, x2=xb + 0.01, y=yh, grp=nm, px=x + out * 0.25))

    # divider: terminal order along the chain (VDD first); each unit's heads in chain order
    chain = []
    for u, rr, col in slots:
        lft, rgt = heads[u]
        chain.append((u, (rgt, lft) if rr % 2 == 0 else (lft, rgt)))
    for k, (u, (a, b)) in enumerate(chain):
        na, nb = BI[u]["nets"][0], BI[u]["nets"][1]
        rr = slots[k][1]
        if k == 0:
            assert na == "VDD"
        if k + 1 < len(chain):
            nxt = chain[k + 1][1][0]
            assert BI[chain[k + 1][0]]["nets"][0] == nb
            link(b, nxt, nb)
        else:
            assert nb == "RD1"
            head_pin(b, nb, u, -1 if rr % 2 == 0 else 1)
        if nb == "REF":
            head_pin(b, "REF", u, -1 if rr % 2 == 0 else 1)
    # VDD spine at the right edge: the divider's first head and the replica loads' right heads
    xsp = W - 0.7
    vdd_heads = [chain[0][1][0], heads["XRLR1"][1], heads["XRLR2"][1]]
    for (xh, yh) in vdd_heads:
        d.rect(M[1], xh - 0.15, yh - 0.23, xsp + 0.2, yh + 0.23, "VDD")
    d.rect(M[1], xsp - 0.2, RAIL_P - 0.2, xsp + 0.2, max(yh for _, yh in vdd_heads) + 0.23, "VDD")
    # replica loads: ROUT heads (left) joined, one pin
    link(heads["XRLR1"][0], heads["XRLR2"][0], "ROUT")
    head_pin(heads["XRLR1"][0], "ROUT", "XRLR", -1)
    # XRSO
    head_pin(heads["XRSO"][0], BI["XRSO"]["nets"][0], "XRSO", -1)
    head_pin(heads["XRSO"][1], BI["XRSO"]["nets"][1], "XRSO", 1)
    # XRGA (OTA left, OT right) | XRGB (OT left, OTB right): the OT heads joined
    assert BI["XRGA"]["nets"][:2] == ["OTA", "OT"] and BI["XRGB"]["nets"][:2] == ["OTB", "OT"]
    link(heads["XRGA"][1], heads["XRGB"][0], "OT")
    head_pin(heads["XRGA"][0], "OTA", "XRGA", -1)
    head_pin(heads["XRGB"][1], "OTB", "XRGB", 1)
    ot_mid = ((heads["XRGA"][1][0] + heads["XRGB"][0][0]) / 2, heads["XRGA"][1][1])
    res_pins.append(dict(net="OT", layer=1, x1=heads["XRGA"][1][0] - 0.16, x2=heads["XRGB"][0][0] + 0.16,
                         y=ot_mid[1], grp="XRG", px=ot_mid[0]))

    # tracks of one net at one height in neighbouring rows (the IREF gates of M0 and M1) are joined
    tracks = {}
    for r in rows.values():
        for p in r.pins:
            tracks.setdefault((p["net"], p["y"]), []).append(p)
    merged = []
    for (net, yt), ps in tracks.items():
        ps.sort(key=lambda p: p["x1"])
        cur = dict(ps[0])
        for b in ps[1:]:
            if b["x1"] - cur["x2"] < 1.5:
                d.rect(M[2], cur["x2"] - 0.05, yt - TW / 2, b["x1"] + 0.05, yt + TW / 2, net)
                cur["x2"] = b["x2"]
                cur["grp"] += "+" + b["grp"]
            else:
                merged.append(cur)
                cur = dict(b)
        merged.append(cur)

    # ================= routing ===================================================================
    rt_ = Router(d, 0.0, W, 1.5, H - 0.5)
    for r in rows.values():
        for (xj, ya, yb, n) in r.jumpers:
            rt_.add_m3_obstacle(xj, ya, yb, n)
    pins = {}
    for p in merged + res_pins:
        pins.setdefault(p["net"], []).append(p)
    if "VSS" in pins:      # a row's VSS track (none as drawn) reaches the substrate-tie strips of bands B1 and B2
        for yt in (TIE1, TIE2):
            pins["VSS"].append(dict(net="VSS", layer=1, x1=1.0, x2=W - 1.0, y=yt, grp="tie"))
    edge = {"VBN": "r", "VBP": "r", "VBPR": "r", "IREF": "l", "PD": "l", "PDB": "l"}
    # the servo loop's high-impedance nodes first, each kept 0.68 um (1.5 drop pitches) from other nets' drops and 1 um
    # from other Metal4 tracks: the first cut had ROUT's and DA's drops 0.21 um apart (3.8 fF), and the loop's phase
    # margin at ff_hot fell from 65.2 to 60.0 degrees with the drawn wiring (design notes, "The drawn bias")
    quiet = ("ROUT", "DA", "DB", "NA", "NB")
    pair = ("OTA", "OTB")      # the input pair's sources: their tracks are short and sit under the quiet nets' drops
    order = sorted(pins, key=lambda n: (n == "VSS", n not in edge, n not in pair, n not in quiet, -len(pins[n]), n))
    ydone = {}
    for net in order:
        ps = pins[net]
        ypref = sum(p["y"] for p in ps) / len(ps)
        span = ()
        if net in edge:
            span = (W,) if edge[net] == "r" else (0.0,)
        if len(ps) == 1 and net not in edge:
            print(f"gf_bias: net {net} has one row only (no route)")
            continue
        if net == "VBPR":
            ypref = ydone["VBP"] + Router.P4     # next to VBP, which the core joins to it
        n3 = len(rt_.m3)
        y4, x1, x2 = rt_.route(net, ps, ypref, x_span=span)
        ydone[net] = y4
        if net in quiet:
            for (xq, a, b, _) in rt_.m3[n3:]:
                for dx in (-Router.P3 / 2, Router.P3 / 2):
                    rt_.add_m3_obstacle(g(xq + dx), a, b, "_keep_" + net)
            for dy in (-Router.P4, Router.P4):
                rt_.add_m4_obstacle(g(y4 + dy), x1, x2, "_keep_" + net)
        if net in edge:
            if edge[net] == "r":
                d.rect(M[4], x2 - 0.1, y4 - TW / 2, W, y4 + TW / 2, net)
                rt_.add_m4_obstacle(y4, x2 - 0.1, W, net)
                d.label(4, W - 0.12, y4, net, (W - 0.24, y4 - TW / 2, W, y4 + TW / 2))
            else:
                d.rect(M[4], 0.0, y4 - TW / 2, x1 + 0.1, y4 + TW / 2, net)
                rt_.add_m4_obstacle(y4, 0.0, x1 + 0.1, net)
                d.label(4, 0.12, y4, net, (0.0, y4 - TW / 2, 0.24, y4 + TW / 2))

    # ================= labels and outline ==========================================================
    d.label(1, W / 2, RAIL_N, "VSS", (0.3, RAIL_N - 0.2, W - 0.3, RAIL_N + 0.2))
    d.label(1, W / 2, RAIL_P, "VDD", (1.2, RAIL_P - 0.2, W - 0.3, RAIL_P + 0.2))
    d.cell.add(gdstk.rectangle((0, 0), (W, H), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    # every schematic device is drawn
    drawn = {}
    for r in rows.values():
        for n, c in r.count.items():
            drawn[n] = drawn.get(n, 0) + c
    for n, c in drawn.items():
        assert c == int(round(BI[n]["p"].get("ng", 1))), (n, c)
    drawn = set(drawn)
    drawn |= set(units) | {"XRLR1", "XRLR2", "XRSO", "XRGA", "XRGB"}
    missing = set(BI) - drawn
    assert not missing, missing
    return d, W, H


def main():
    if os.path.exists(OUT_GDS):
        os.remove(OUT_GDS)      # a failed build leaves no stale layout behind
    d, W, H = build()
    write_cell(d, "gf_bias", OUT_GDS)
    if "--no-png" not in sys.argv:
        plot_cell(OUT_GDS, "gf_bias", OUT_PNG, f"gf_bias, {W:.1f} x {H:.1f} um: stacks, mirror and replica, OTA, PMOS, "
                  f"resistors (generated by layout/gf_bias.py from {OUT_GDS})")
    print(f"gf_bias: {W:.2f} x {H:.2f} um = {W * H:.0f} um2 -> {OUT_GDS}")


if __name__ == "__main__":
    main()
