"""gf_ladder_lo layout: the low end of Gimlet-Flash's reference string (VREFN, the PD switch XSN, the 9 units from
VREFN up to tap 9) on IHP SG13G2. It sits below slice 1 in the core's column, its top edge on the slice's bottom.

Run from the project's root after layout/pcells.py (KLayout) and layout/gf_slice.py:
    build/venv/bin/python layout/gf_ladder_lo.py
Writes build/layout/gf_ladder_lo.gds and its plot build/layout/gf_ladder_lo.png (both generated).

Sizes come from ip/gf_ladder_lo.spice (the units' w and l, XSN's w, l and fingers); what the cell must line up with
comes from the drawn slice's GDS (layout/gfl.py, edge_frame): the slice's pitch, the origin of its gf_tap unit and
the x of its Metal3 pins LO, VSS and PDB on its bottom edge.

Matching: the string is one array across the slice boundary. Every unit is drawn exactly as gf_tap's in the slice
(the kit's rppd PCell, 6 x 2.06 um, its body along y, heads joined by a row of Via1 and Via2 to a Metal2 bar and a
6 um Metal3 column) at the same x, at the same height in a pitch of the slice's height, so that a unit here has the
neighbours, wiring and head resistance of a unit in a slice: unit k (XRNk) in pitch k, tap 9 on Metal3 up to the
top edge, where slice 1's LO column starts. The string's far end gets a dummy unit in pitch 0 (the same PCell, both
heads and its body on VSS through Metal1 to the substrate tie: a shorted device, which LVS drops), so that unit 1
is not the array's edge. Units 1 to 9 are the string's unused part: their mismatch moves every tap by the same
fraction, which the differential thresholds (tap 8+k - tap 24-k) do not see, but an edge effect on one end would
still tilt the string's current; the dummy keeps the end units like the rest.
Floorplan (x to the right, y up), 14.0 um x 10 pitches:
  * tap column (x 0.7 to 6.7, the slice's LO column): dummy, units 1 to 9 bottom to top, each head-to-head net
    one Metal3 piece; TAP9 leaves on the top edge.
  * XSN in pitch 0 under the dummy, in the column: 8 fingers of 20 um in one Activ row, VREFN at both ends;
    Metal2 straps across the row every 1 um (VREFN and SN in turn) so that no 20 um Metal1 strip carries its
    finger's current end to end; VREFN's straps join on the column's left Metal3 (down to the bottom edge, the pin
    VREFN), SN's on the right (up to unit 1's low head). Gates contacted on top, one Metal2 track to PDB.
  * VSS and PDB as Metal3 lines at the slice's bus positions, from the top edge down to the substrate tie and to
    XSN's gate track, so that the slice's lines continue into this cell by abutment; a substrate tie (VSS) beside
    XSN and the dummy.
A switch is no matched device: it gets no dummies (each finger is a device in every simulated step).
"""
import os
import sys

import gdstk

sys.dont_write_bytecode = True     # no __pycache__ in layout/
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gfl import (BOUNDARY, M, Drawing, edge_frame, g, plot_cell, read_subckts, strapped_switch,  # noqa: E402
                 string_order, string_unit, tap, write_cell)

OUT_GDS = "build/layout/gf_ladder_lo.gds"
OUT_PNG = "build/layout/gf_ladder_lo.png"
PCELLS = "build/layout/gf_pcells.gds"
SLICE = "build/layout/gf_slice.gds"
W = 14.0      # cell width: the slice's tap column and its bus up to PD (13.5), and a margin


def um(v):
    return round(v * 1e6, 4)


def build():
    d = Drawing("gf_ladder_lo")
    pcell = {c.name: c for c in gdstk.read_gds(PCELLS).cells}
    x = read_subckts("ip/gf_ladder_lo.spice")["gf_ladder_lo"]["x"]
    sw = x["XSN"]
    vrefn, gate, sn, vss = sw["nets"]
    units = string_order(x, sn, "TAP9")
    uw, ul = um(x[units[0][0]]["p"]["w"]), um(x[units[0][0]]["p"]["l"])
    assert all((um(x[u]["p"]["w"]), um(x[u]["p"]["l"])) == (uw, ul) for u, _, _ in units)
    unit = pcell["rppd_w%g_l%g" % (uw, ul)]
    ng = int(round(sw["p"]["ng"]))
    wf, lsw = um(sw["p"]["w"]) / ng, um(sw["p"]["l"])

    fr = edge_frame(SLICE, "gf_slice", unit.name)
    P = fr["h"]
    (XT, YT), = fr["refs"]
    assert fr["pins"]["LO"] == (XT, g(XT + uw)), (fr["pins"]["LO"], XT, uw)
    H = g((len(units) + 1) * P)

    # ---- the tap column: dummy in pitch 0, unit k in pitch k
    ydl, ydh = string_unit(d, unit, XT, YT, uw, ul)
    heads = []
    for k, (_, lo, hi) in enumerate(units, 1):
        heads.append(string_unit(d, unit, XT, g(k * P + YT), uw, ul, lo, hi))
    for k in range(len(units) - 1):              # unit k+1's high head to unit k+2's low head
        d.rect(M[3], XT, heads[k][1] - 0.2, XT + uw, heads[k + 1][0] + 0.2, units[k][2])
    d.rect(M[3], XT, heads[-1][1] - 0.2, XT + uw, H, units[-1][2])     # tap 9 to the top edge

    # ---- XSN in pitch 0, under the dummy: its gate track clears the dummy's low head by 0.5 um of Metal1
    y0 = g(YT - 2.0 - wf)
    row, straps, yg = strapped_switch(d, XT, y0, "n", wf, ng, lsw, gate, vrefn, sn, "t")
    xs = g((row.x0 + row.x1) / 2 - 0.2)          # VREFN's Metal3 left of xs, SN's right of xs + 0.4
    xv_src, xv_drn = g((XT + xs) / 2), g((xs + 0.4 + row.x1) / 2)
    for y in straps[vrefn]:
        d.via(2, xv_src, y, nx=2, net=vrefn)
    for y in straps[sn]:
        d.via(2, xv_drn, y, nx=2, net=sn)
    d.rect(M[3], XT, 0.0, xs, max(straps[vrefn]) + 0.2, vrefn)
    d.rect(M[3], xs + 0.4, min(straps[sn]) - 0.2, XT + uw, P, sn)
    d.rect(M[3], XT, P, XT + uw, heads[0][0] + 0.2, sn)        # as the slice's LO column, to unit 1's low head

    # ---- substrate tie and VSS: beside XSN and the dummy, under the slice's VSS line
    xa, xb = fr["pins"]["VSS"]
    xm = g((xa + xb) / 2)
    tap(d, xa + 0.1, y0, xb - 0.1, ydh + 0.6, "p", vss)
    d.rect(M[3], xa, y0, xb, H, vss)
    for y in (y0 + 1.0, g((y0 + yg) / 2), ydh - 1.0):
        d.stack(xm, y, 1, 3, net=vss, ny=2)
    for yh in (ydl, ydh):                         # the dummy's heads (and so its body) on VSS
        d.rect(M[1], XT + uw - 0.1, yh - 0.15, xm + 0.13, yh + 0.15, vss)

    # ---- PDB: XSN's gate track to the slice's PDB line, which runs from the top edge down to it
    pa, pb = fr["pins"]["PDB"]
    xp = g((pa + pb) / 2)
    d.rect(M[2], row.x1, yg - 0.12, xp + 0.145, yg + 0.12, gate)
    d.via(2, xp, yg, net=gate)
    d.rect(M[3], pa, yg - 0.145, pb, H, gate)

    # ---- labels and outline
    d.label(3, (XT + xs) / 2, 0.15, vrefn, (XT, 0.0, xs, 0.3))
    d.label(3, XT + uw / 2, H - 0.15, units[-1][2], (XT, H - 0.3, XT + uw, H))
    d.label(3, xm, H - 0.15, vss, (xa, H - 0.3, xb, H))
    d.label(3, xp, H - 0.15, gate, (pa, H - 0.3, pb, H))
    d.cell.add(gdstk.rectangle((0, 0), (W, H), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    return d, H


def main():
    if os.path.exists(OUT_GDS):
        os.remove(OUT_GDS)      # a failed build leaves no stale layout behind
    d, H = build()
    write_cell(d, "gf_ladder_lo", OUT_GDS)
    plot_cell(OUT_GDS, "gf_ladder_lo", OUT_PNG, f"gf_ladder_lo, {W:.1f} x {H:.1f} um, on its side (VREFN and XSN "
              f"left, tap 9 right; generated by layout/gf_ladder_lo.py from {OUT_GDS})", sideways=True)
    print(f"gf_ladder_lo: {W:.2f} x {H:.2f} um = {W * H:.0f} um2 -> {OUT_GDS}")


if __name__ == "__main__":
    main()
