"""The three locked corners of Gimlet-Flash and the kit's library sections.

Shared by techsweep.py and latchsweep.py so that both sweep the same
corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ff_hot (1.32 V, 85 C).
"""
import os
import shutil

CORNERS = {
    "tt":      dict(mos="mos_tt", res="res_typ", cap="cap_typ", vdd=1.20, temp=27.0),
    "ss_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", vdd=1.08, temp=-20.0),
    "ff_hot":  dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", vdd=1.32, temp=85.0),
}


def pdk_models():
    """Directory of the kit's ngspice model files."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")


def lib_lines(corner, mismatch=False):
    """The .lib lines of a corner; mismatch=True takes the kit's mos_*_mismatch section."""
    c = CORNERS[corner]
    m = pdk_models()
    mos = c["mos"] + ("_mismatch" if mismatch else "")
    return "\n".join([
        f".lib {m}/cornerMOSlv.lib {mos}",
        f".lib {m}/cornerRES.lib {c['res']}",
        f".lib {m}/cornerCAP.lib {c['cap']}",
        f".temp {c['temp']}",
    ])


def prepare_rundir(path):
    """Make a run folder with the kit's .spiceinit (loads PSP103 OSDI) and one thread a run."""
    os.makedirs(path, exist_ok=True)
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    src = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    dst = os.path.join(path, ".spiceinit")
    shutil.copyfile(src, dst)
    with open(dst, "a") as f:
        f.write("\nset num_threads=1\n")
    return path


def ngspice_env():
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    return env
