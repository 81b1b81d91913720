"""gf_ladder_hi layout: the high end of Gimlet-Flash's reference string (the 8 units from tap 24 up to SP, the PD
switch XSP at VREFP) on IHP SG13G2. It sits above slice 15 in the core's column, its bottom edge on the slice's top.

Run from the project's root after layout/pcells.py (KLayout) and layout/gf_slice.py:
    build/venv/bin/python layout/gf_ladder_hi.py
Writes build/layout/gf_ladder_hi.gds and its plot build/layout/gf_ladder_hi.png (both generated).

Sizes come from ip/gf_ladder_hi.spice (the units' w and l, XSP's w, l and fingers); what the cell must line up with
comes from the drawn slice's GDS (layout/gfl.py, edge_frame): the slice's pitch, the origin of its gf_tap unit and
the x of its Metal3 pins HI, VSS and PD on its edge.

Matching: the string is one array across the slice boundary. Every unit is drawn exactly as gf_tap's in the slice
(the kit's rppd PCell, 6 x 2.06 um, its body along y, heads joined by a row of Via1 and Via2 to a Metal2 bar and a
6 um Metal3 column) at the same x, at the same height in a pitch of the slice's height, so that a unit here has the
neighbours, wiring and head resistance of a unit in a slice: unit k (XRPk) in pitch k - 1, tap 24 on Metal3 from
the bottom edge, where slice 15's HI column ends. The string's far end gets a dummy unit in the top pitch (the
same PCell, both heads and its body on VSS through Metal1 to the substrate tie: a shorted device, which LVS drops),
so that unit 8 is not the array's edge. Units 1 to 8 are the string's unused part: their mismatch moves every tap
by the same fraction, which the differential thresholds (tap 8+k - tap 24-k) do not see; the dummy keeps the end
units like the rest.
Floorplan (x to the right, y up), 14.0 um x 9 pitches:
  * tap column (x 0.7 to 6.7, the slice's HI column): units 1 to 8 bottom to top, each head-to-head net one Metal3
    piece, TAP24 from the bottom edge; XSP and the dummy in the top pitch.
  * XSP between unit 8 and the dummy, in the column: 6 fingers of 20 um in one Activ row, VREFP at both ends, in
    its own NWell on VREFP (an n tie beside the row); Metal2 straps across the row every 1 um (VREFP and SP in
    turn) so that no 20 um Metal1 strip carries its finger's current end to end; SP's straps join on the column's
    right Metal3 (down to unit 8's high head), VREFP's on the left (up past the dummy to the top edge, the pin
    VREFP). Gates contacted below the row, one Metal2 track to PD.
  * VSS and PD as Metal3 lines at the slice's bus positions, from the bottom edge up to the substrate tie and to
    XSP's gate track, so that the slice's lines continue into this cell by abutment; a substrate tie (VSS, the
    units' body) beside XSP and the dummy.
A switch is no matched device: it gets no dummies (each finger is a device in every simulated step).
"""
import os
import sys

import gdstk

sys.dont_write_bytecode = True     # no __pycache__ in layout/
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gfl import (BOUNDARY, M, NWELL, Drawing, edge_frame, g, plot_cell, read_subckts, strapped_switch,  # noqa: E402
                 string_order, string_unit, tap, write_cell)

OUT_GDS = "build/layout/gf_ladder_hi.gds"
OUT_PNG = "build/layout/gf_ladder_hi.png"
PCELLS = "build/layout/gf_pcells.gds"
SLICE = "build/layout/gf_slice.gds"
W = 14.0      # cell width, as gf_ladder_lo's: the slice's tap column and its bus up to PD (13.5), and a margin


def um(v):
    return round(v * 1e6, 4)


def build():
    d = Drawing("gf_ladder_hi")
    pcell = {c.name: c for c in gdstk.read_gds(PCELLS).cells}
    x = read_subckts("ip/gf_ladder_hi.spice")["gf_ladder_hi"]["x"]
    sw = x["XSP"]
    sp, gate, vrefp, body = sw["nets"]
    assert body == vrefp, "XSP's body is VREFP (its own well)"
    vss = x["XRP1"]["nets"][2]
    units = string_order(x, "TAP24", sp)
    uw, ul = um(x[units[0][0]]["p"]["w"]), um(x[units[0][0]]["p"]["l"])
    assert all((um(x[u]["p"]["w"]), um(x[u]["p"]["l"])) == (uw, ul) for u, _, _ in units)
    unit = pcell["rppd_w%g_l%g" % (uw, ul)]
    ng = int(round(sw["p"]["ng"]))
    wf, lsw = um(sw["p"]["w"]) / ng, um(sw["p"]["l"])

    fr = edge_frame(SLICE, "gf_slice", unit.name)
    P = fr["h"]
    (XT, YT), = fr["refs"]
    assert fr["pins"]["LO"] == (XT, g(XT + uw)), (fr["pins"]["LO"], XT, uw)   # the slice's LO and HI share x
    NP = len(units) + 1
    H = g(NP * P)
    yb = g((NP - 1) * P)                          # the top pitch: XSP and the dummy

    # ---- the tap column: unit k in pitch k - 1, the dummy in the top pitch
    heads = []
    for k, (_, lo, hi) in enumerate(units):
        heads.append(string_unit(d, unit, XT, g(k * P + YT), uw, ul, lo, hi))
    ydl, ydh = string_unit(d, unit, XT, g(yb + YT), uw, ul)
    d.rect(M[3], XT, 0.0, XT + uw, heads[0][0] + 0.2, units[0][1])     # tap 24 from the bottom edge
    for k in range(len(units) - 1):
        d.rect(M[3], XT, heads[k][1] - 0.2, XT + uw, heads[k + 1][0] + 0.2, units[k][2])

    # ---- XSP in the top pitch, between unit 8 and the dummy; its gate track clears unit 8's head bar
    y0 = g(yb + 0.5)
    row, straps, yg = strapped_switch(d, XT, y0, "p", wf, ng, lsw, gate, vrefp, sp, "b")
    xs = g((row.x0 + row.x1) / 2 - 0.2)          # VREFP's Metal3 left of xs, SP's right of xs + 0.4
    xv_src, xv_drn = g((XT + xs) / 2), g((xs + 0.4 + row.x1) / 2)
    for y in straps[vrefp]:
        d.via(2, xv_src, y, nx=2, net=vrefp)
    for y in straps[sp]:
        d.via(2, xv_drn, y, nx=2, net=sp)
    d.rect(M[3], XT, heads[-1][1] - 0.2, XT + uw, yb, sp)        # as the slice's HI column, from unit 8's high head
    d.rect(M[3], xs + 0.4, yb, XT + uw, max(straps[sp]) + 0.2, sp)
    d.rect(M[3], XT, min(straps[vrefp]) - 0.2, xs, H, vrefp)     # past the dummy to the top edge
    # its well on VREFP: an n tie right of the row, joined to the outer VREFP strip on Metal1
    xn = g(row.x1 + 0.5)
    tap(d, xn, row.y0, xn + 0.5, row.y1, "n", vrefp)
    d.rect(M[1], row.xd[-1] - 0.08, row.y0 + 0.3, xn + 0.38, row.y1 - 0.3, vrefp)
    d.rect(NWELL, row.x0 - 0.31, row.y0 - 0.31, xn + 0.5 + 0.31, row.y1 + 0.31)

    # ---- substrate tie and VSS: beside XSP and the dummy, under the slice's VSS line
    xa, xb = fr["pins"]["VSS"]
    xm = g((xa + xb) / 2)
    tap(d, xa + 0.1, y0, xb - 0.1, ydh + 0.6, "p", vss)
    d.rect(M[3], xa, 0.0, xb, ydh + 0.6, vss)
    for y in (y0 + 1.0, g((y0 + row.y1) / 2), ydh - 1.0):
        d.stack(xm, y, 1, 3, net=vss, ny=2)
    for yh in (ydl, ydh):                         # the dummy's heads (and so its body) on VSS
        d.rect(M[1], XT + uw - 0.1, yh - 0.15, xm + 0.13, yh + 0.15, vss)

    # ---- PD: XSP's gate track to the slice's PD line, which runs from the bottom edge up to it
    pa, pb = fr["pins"]["PD"]
    xp = g((pa + pb) / 2)
    d.rect(M[2], row.x1, yg - 0.12, xp + 0.145, yg + 0.12, gate)
    d.via(2, xp, yg, net=gate)
    d.rect(M[3], pa, 0.0, pb, yg + 0.145, gate)

    # ---- labels and outline
    d.label(3, (XT + xs) / 2, H - 0.15, vrefp, (XT, H - 0.3, xs, H))
    d.label(3, XT + uw / 2, 0.15, units[0][1], (XT, 0.0, XT + uw, 0.3))
    d.label(3, xm, 0.15, vss, (xa, 0.0, xb, 0.3))
    d.label(3, xp, 0.15, gate, (pa, 0.0, pb, 0.3))
    d.cell.add(gdstk.rectangle((0, 0), (W, H), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    return d, H


def main():
    if os.path.exists(OUT_GDS):
        os.remove(OUT_GDS)      # a failed build leaves no stale layout behind
    d, H = build()
    write_cell(d, "gf_ladder_hi", OUT_GDS)
    plot_cell(OUT_GDS, "gf_ladder_hi", OUT_PNG, f"gf_ladder_hi, {W:.1f} x {H:.1f} um, on its side (tap 24 left, "
              f"XSP and VREFP right; generated by layout/gf_ladder_hi.py from {OUT_GDS})", sideways=True)
    print(f"gf_ladder_hi: {W:.2f} x {H:.2f} um = {W * H:.0f} um2 -> {OUT_GDS}")


if __name__ == "__main__":
    main()
