# KLayout script (run with `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pcells.py`
# from the project's root): draws the kit's PCells that the slice uses (the preamp's rppd loads, the tap's rppd
# unit and cap_cmim) at the sizes of the X lines in ip/*.spice, into build/layout/gf_pcells.gds (generated).
# Each variant is one cell named MODEL_w<w>_l<l>, which layout/gf_slice.py reads and places.
import os
import sys

kp = os.environ["KLAYOUT_PATH"]
sys.path.append(kp + "/python")
sys.path.append(kp + "/python/pycell4klayout-api/source/python")
sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401
from netlist import read_subckts  # noqa: E402


def um(v):
    return "%gu" % round(v * 1e6, 4)


def cell_name(model, w, l):
    return "%s_w%g_l%g" % (model, round(w * 1e6, 4), round(l * 1e6, 4))


variants = {}
for f in ("ip/gf_preamp.spice", "ip/gf_tap.spice", "ip/gf_ladder_lo.spice", "ip/gf_ladder_hi.spice", "ip/gf_bias.spice"):
    for sub in read_subckts(f).values():
        for x in sub["x"].values():
            if x["model"] == "rppd":
                variants[cell_name("rppd", x["p"]["w"], x["p"]["l"])] = (
                    "rppd", {"w": um(x["p"]["w"]), "l": um(x["p"]["l"]), "b": "0"})
            elif x["model"] == "cap_cmim":
                variants[cell_name("cmim", x["p"]["w"], x["p"]["l"])] = (
                    "cmim", {"w": um(x["p"]["w"]), "l": um(x["p"]["l"])})

lib = pya.Library.library_by_name("SG13_dev")
ly = pya.Layout()
ly.dbu = 0.001
out = []
for name, (pcell, params) in sorted(variants.items()):
    cid = ly.add_pcell_variant(lib, lib.layout().pcell_declaration(pcell).id(), params)
    # turn the PCell variant into a plain cell of the given name
    top = ly.create_cell(name)
    top.insert(pya.CellInstArray(cid, pya.Trans()))
    top.flatten(True)
    out.append(name)
# drop the library proxies left after flattening
for c in list(ly.each_cell()):
    if c.name not in out:
        ly.delete_cell(c.cell_index())
os.makedirs("build/layout", exist_ok=True)
ly.write("build/layout/gf_pcells.gds")
print("pcells:", " ".join(out))
