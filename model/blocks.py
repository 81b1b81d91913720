"""Runs the model's block simulations (model/decks.py) at one corner and seed and returns its Params.

The three runs follow one another: the replica and noise decks need the core's operating point, zero crossings and
draws.  Every figure a run should give is checked; a missing one raises ExtractError.
"""

import math
import os
import sys

import numpy as np

from . import decks
from .converter import Params
from .extract import ExtractError, draws, preamp_dc, ramp_delays, run_ngspice, run_ngspice_retry, values, wake_tau

N = decks.N
K_B = 1.380649e-23

# Latch noise, an estimate (not simulated: the latch is dynamic, and .noise at an operating point says nothing of a
# decision). During the integration phase the input pair's drain noise 4 k T gamma gm and the signal gm v_in both
# integrate on the nodes XPS/XNS; at the end of integration (the nodes have fallen by DV_INT, t_int = C_X DV_INT / I_D)
# the input-referred variance is 4 k T gamma / (gm t_int) = 4 k T gamma / ((gm/ID) C_X DV_INT), whatever I_D.
GAMMA = 1.0        # short-channel excess noise factor taken as 1
GM_ID_LATCH = 6.0  # input pair at the start of evaluation (sizing/tables/nmos_*_vds0.6.csv, L=0.2, VGS about 0.8: 5.4 to 7)
C_X = 15e-15       # XPS/XNS: the pair's drains, the cross pair's sources, two reset PMOS and wiring (extraction: 12 to 16 fF)
DV_INT = 0.4       # XPS/XNS fall about one PMOS threshold before the cross pair takes over


def latch_noise_sigma(temp_c):
    return math.sqrt(4 * K_B * (temp_c + 273.15) * GAMMA / (GM_ID_LATCH * C_X * DV_INT))


def corner_env():
    def need(name):
        v = os.environ.get(name)
        if v is None or not v.strip():
            raise ExtractError(f"environment variable {name} is not set")
        return v
    return {
        "dir": need("SIGNOFF_DIR"), "header": need("SIGNOFF_HEADER"), "netlist": need("SIGNOFF_NETLIST"),
        "vdd": float(need("SIGNOFF_VDD")), "temp": float(need("SIGNOFF_TEMP")),
        "corner": os.environ.get("SIGNOFF_CORNER", "?"), "seed": int(os.environ.get("SIGNOFF_SEED", "0") or 0),
    }


def include_file(value, workdir, name):
    """The path to .include: the value if it names a file, else its text written to a file in the work folder."""
    v = value.strip()
    if "\n" not in v and os.path.isfile(v):
        return os.path.abspath(v)
    p = os.path.join(workdir, name)
    with open(p, "w") as f:
        f.write(value if value.endswith("\n") else value + "\n")
    return p


def _core_op(root, env, who, transients):
    wd = os.path.abspath(env["dir"])
    os.makedirs(wd, exist_ok=True)
    header = include_file(env["header"], wd, "model_header.inc")
    netlist = include_file(env["netlist"], wd, "model_netlist.inc")
    with open(netlist) as f:
        devs = decks.slice_devices(f.read())
    out = run_ngspice_retry("core", lambda c: decks.core_deck(root, header, netlist, devs, env["vdd"], transients, c),
                            wd, who)
    v = values(out)
    miss = [n for n in [f"tap{j}" for j in decks.TAPS] + ["vbn", "vbp", "pdb"] if n not in v]
    if miss:
        raise ExtractError(f"core: values missing from the operating point: {miss}")
    # the operating point must be the powered one: PDB high, the bias on and the ladder spanning 0.4 V a side
    if v["pdb"] < 0.9 * env["vdd"] or v["vbn"] < 0.2 or v["tap24"] - v["tap9"] < 0.2:
        raise ExtractError(f"core: the operating point is not the powered state (PDB {v['pdb']:.3g} V, "
                           f"VBN {v['vbn']:.3g} V, tap24 - tap9 {v['tap24'] - v['tap9']:.3g} V)")
    core_draws = draws(out, "xcore.xs")
    n_expect = N * sum(len(decks.MOS_PARAMS) if kind in ("nmos", "pmos") else
                       len(decks.RPPD_PARAMS) if kind == "rppd" else 0 for _, kind in devs)
    if len(core_draws) != n_expect:
        raise ExtractError(f"core: {len(core_draws)} mismatch draws read back, {n_expect} expected")
    zc, gain, cm = preamp_dc(os.path.join(wd, "dc.txt"))
    return wd, header, netlist, devs, v, core_draws, zc, gain, cm


def _latches(root, env, who, wd, header, netlist, devs, v, core_draws, zc, wiring):
    """Each latch's offset referred to Vd, from the copies of the slices (replica deck), and the copies' zero
    crossings' error against the core's."""
    taps = {j: v[f"tap{j}"] for j in decks.TAPS}
    out_r = run_ngspice_retry("replica", lambda c: decks.replica_deck(header, netlist, devs, taps, v["vbn"], v["vbp"],
                                                                     zc, core_draws, env["vdd"], wiring, c), wd, who)
    vr = values(out_r)
    miss = [k for k in range(1, N + 1) if f"blo{k}" not in vr or f"bhi{k}" not in vr]
    if miss:
        raise ExtractError(f"replica: bisection results missing for comparators {miss}")
    t_rep = np.array([0.5 * (vr[f"blo{k}"] + vr[f"bhi{k}"]) for k in range(1, N + 1)])
    for k in range(1, N + 1):
        lo, hi = zc[k - 1] + decks.REP_WIN[0], zc[k - 1] + decks.REP_WIN[1]
        if min(abs(vr[f"blo{k}"] - lo), abs(vr[f"bhi{k}"] - hi)) < 1e-9:
            raise ExtractError(f"replica {k}: its threshold lies at the edge of the window "
                               f"[{lo * 1e3:.2f}, {hi * 1e3:.2f}] mV: the latch's offset is outside it")
    from measure.wrdata import read_wrdata
    from .extract import zero_crossings
    rep = read_wrdata(os.path.join(wd, "repdc.txt"))
    zc_rep = []
    for k in range(1, N + 1):
        vo = rep[f"v(xr{k}.op1)"] - rep[f"v(xr{k}.on1)"]
        zx = [z for z, d in zero_crossings(rep.scale, vo) if d > 0]
        if len(zx) != 1:
            raise ExtractError(f"replica {k}: {len(zx)} zero crossings of its preamplifier in the check sweep")
        zc_rep.append(zc[k - 1] + zx[0])
    zc_rep = np.array(zc_rep)
    return t_rep - zc_rep, zc_rep - zc


def predict_levels(root, env, who="thresholds"):
    """The model's transition levels alone (zero crossings plus latch offsets), from the core's operating point and
    .dc and the slice copies: for benches/thresholds.py's start window."""
    wd, header, netlist, devs, v, core_draws, zc, gain, cm = _core_op(root, env, who, transients=False)
    vos, _ = _latches(root, env, who, wd, header, netlist, devs, v, core_draws, zc, decks.core_wiring(root))
    return zc + vos


def extract(root, env, who="model"):
    """All three block runs in env['dir']; returns (Params, info) where info holds what the bench prints besides."""
    wd, header, netlist, devs, v, core_draws, zc, gain, cm = _core_op(root, env, who, transients=True)
    vdd = env["vdd"]
    wiring = decks.core_wiring(root)
    taps = {j: v[f"tap{j}"] for j in decks.TAPS}
    tau_w, e0, _ = wake_tau(os.path.join(wd, "wake.txt"), [taps[j] for j in decks.TAPS])
    from measure.wrdata import read_wrdata
    w = read_wrdata(os.path.join(wd, "wake.txt"))
    t_sleep = {j: float(np.interp(decks.T_WAKE_PD, w.scale, w[f"v(xcore.tap{j})"])) for j in decks.TAPS}
    wake_err = np.array([(t_sleep[wiring[k][0]] - t_sleep[wiring[k][2]]) - (taps[wiring[k][0]] - taps[wiring[k][2]])
                         for k in range(1, N + 1)])
    tau_in, dl = ramp_delays(os.path.join(wd, "ramps.txt"), zc)
    segs, _ = decks.ramp_segments()
    slopes = np.array([s for *_, s in segs])

    # 2. the latches: copies of each slice outside the core
    vos_latch_in, zc_rep_err = _latches(root, env, who, wd, header, netlist, devs, v, core_draws, zc, wiring)

    # 3. noise (an estimate)
    out_n = run_ngspice("noise", decks.noise_deck(header, netlist, devs, taps, v["vbn"], v["vbp"], zc, core_draws,
                                         wiring),
                        wd, who)
    vn = values(out_n)
    miss = [n for n in [f"onoise{k}" for k in decks.NOISE_K] + ["rppd_check"] if n not in vn]
    if miss:
        raise ExtractError(f"noise: values missing: {miss}")
    kt_c = math.sqrt(K_B * (env["temp"] + 273.15) / 1e-12)
    if not 0.9 * kt_c < vn["rppd_check"] < 1.1 * kt_c:
        raise ExtractError(f"noise: the rppd check gave {vn['rppd_check']:.3g} V rms on 1 pF, against sqrt(kT/C) = "
                           f"{kt_c:.3g} V: the kit's rppd does not make its thermal noise here")
    pre = np.interp(np.arange(1, N + 1), decks.NOISE_K,
                    [vn[f"onoise{k}"] / gain[k - 1] for k in decks.NOISE_K])
    lat = latch_noise_sigma(env["temp"]) / gain
    sigma = np.sqrt(pre ** 2 + lat ** 2)

    p = Params(corner=env["corner"], seed=env["seed"], vdd=vdd, taps=taps, wiring=wiring, zc=zc, gain=gain,
               vos_latch_in=vos_latch_in, tau_in=tau_in, slopes=slopes, delays=dl, sigma_noise=sigma,
               tau_wake=tau_w, wake_err=wake_err)
    info = {"cm": cm, "zc_rep_err": zc_rep_err, "noise_pre": pre, "noise_latch": lat, "rppd_check": vn["rppd_check"],
            "kt_c": kt_c, "wake_e0": e0, "vbn": v["vbn"], "vbp": v["vbp"], "draws": core_draws}
    return p, info


def bench_main(main, name):
    """Run a model bench's main(): a failed simulation, a missing figure or a file that cannot be read ends it with
    exit 1 and the reason on stderr, never a figure."""
    from measure import MeasureError
    try:
        sys.exit(main())
    except (ExtractError, MeasureError, OSError, ValueError) as e:
        print(f"{name}: error: {e}", file=sys.stderr)
        sys.exit(1)
