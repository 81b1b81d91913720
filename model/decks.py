"""The block simulations that give the model its parameters (architecture.md, section 5: model/).

Three ngspice runs, each at the corner and seed that the sign-off tool gives (its header and cells):

``core``     the whole gf_core with the fixture of every whole-converter bench (benches/gf_fixture.inc,
             the same files in the same order as the ramp, sine and wake decks, so that a seed gives the
             same mismatch draws: benches.md, "Same seed"), CLK stopped low throughout:
               op      PD low, Vd = 0: the tap voltages 9..24, VBN, VBP, and every device's mismatch draw
                       in the fifteen slices (delvto, factuo, w, l of each MOS; nsmm_rsh, nsmm_w, nsmm_l of
                       each rppd), read back from the devices;
               dc      a sweep of Vd (2 mV steps) with PD low: each preamplifier's differential output,
                       whose zero crossing and slope are its threshold zc_k and gain g_k;
               tran 1  the wake with the clock stopped: from the operating point with PD high (a sleep long
                       enough for the string's taps to have relaxed) PD falls at 1 ns; the taps' return to
                       their final values gives the ladder's time constant;
               tran 2  fast ramps of Vd at 0.1 and 0.3 mV/ps, up and down, PD low: the delay from the
                       source's Vd to the input pins (the 200 ohm source and the input capacitance) and from
                       the pins to each preamplifier's zero crossing (its slope-dependent delay).
``replica``  fifteen copies of gf_slice outside the core, each given the mismatch draws that the core's
             slice k drew (written into its devices with ``alter``), its bias lines and reference taps at
             the core's operating point, and the clock through a gf_clkbuf as in the core; each with its own
             input through 100 ohm legs.  A .dc sweep checks that each copy's preamplifier crosses zero where
             the core's slice k did; then a bisection of clocked single decisions (each from the operating
             point with CLK low) finds where each copy's latch flips: its threshold minus its preamplifier's
             zero crossing is the latch's offset referred to the input.
``noise``    one copy of slice k (k = 1, 8, 15) with its draws, at its zero crossing, CLK low: ``.noise`` of
             the preamplifier's differential output, referred to Vd; and a lone rppd on 1 pF, whose
             integrated noise must be sqrt(kT/C), to show that the kit's rppd makes noise (tools.md).
             Sparse 1.3, not KLU (KLU breaks .noise).

Nothing here comes from the clocked threshold search of the whole core (benches/thresholds.py) or from the ramp
(DR8).
"""

import re

N = 15
TAPS = list(range(9, 25))
MOS_PARAMS = ("delvto", "factuo", "w", "l")
RPPD_PARAMS = ("nsmm_rsh", "nsmm_w", "nsmm_l")

# dc sweep of Vd: the full scale and 1 LSB beyond each end (every zero crossing at least 20 mV inside)
DC_LO, DC_HI, DC_STEP = -0.42, 0.42, 10e-3  # a cubic through four points gives zc within 0.1 uV of 2 mV steps

# tran 1 (wake, CLK stopped)
T_WAKE_PD = 1e-9          # PD falls (mid-point) here
T_WAKE_STOP = 30e-9
TMAX_WAKE = 0.5e-9

# tran 2 (fast ramps, CLK stopped, PD low): ramps of Vd at the source, from -VR to +VR and back
VR = 0.50
SLOPES = (0.1e9, 0.3e9)   # V/s: 0.1 and 0.3 mV/ps
T_HOLD = 0.6e-9           # flat part before and between the ramps
TMAX_RAMP = 50e-12      # delays within 0.4 ps of a 25 ps ceiling (tt, seed 1)


def ramp_segments():
    """[(t_start, t_end, v_start, v_end, slope)] of tran 2's Vd at the source, and its stop time."""
    segs = []
    t = T_HOLD
    v = -VR
    for s in SLOPES:
        for sign in (1, -1):
            dt = 2 * VR / s
            segs.append((t, t + dt, v, -v, sign * s))
            t += dt + T_HOLD
            v = -v
    return segs, t


def ramp_pwl():
    segs, t_end = ramp_segments()
    pts = [(0.0, -VR)]
    for t0, t1, v0, v1, _ in segs:
        pts += [(t0, v0), (t1, v1)]
    return " ".join(f"{{rampt0 + {t:.6e}}} {v:.6g}" for t, v in pts), t_end


def slice_devices(netlist_text):
    """(name, kind) of every device of subckt gf_slice in the cells' netlist (the extracted one once the slice is
    drawn): kind is 'nmos', 'pmos', 'rppd' or 'cap'."""
    m = re.search(r"^\.subckt\s+gf_slice\b.*?$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise ValueError("no subckt gf_slice in the cells' netlist")
    devs = []
    lines = m.group(1).splitlines()
    # join continuation lines
    joined = []
    for ln in lines:
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:]
        else:
            joined.append(ln)
    for ln in joined:
        tok = ln.split()
        if not tok or not tok[0].lower().startswith("x"):
            continue
        model = [t for t in tok[1:] if "=" not in t][-1].lower()
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cap"}.get(model)
        if kind is None:
            raise ValueError(f"gf_slice: device {tok[0]} of unknown model {model}")
        devs.append((tok[0].lower(), kind))
    if not devs:
        raise ValueError("subckt gf_slice has no devices")
    return devs


def core_wiring(root):
    """{k: (lo, hi, rn)} tap numbers of each slice, read from the XS<k> lines of ip/gf_core.spice (the netlist the
    benches simulate), so that a copy of slice k gets the taps that slice k is wired to."""
    text = open(f"{root}/ip/gf_core.spice").read()
    wiring = {}
    for m in re.finditer(r"^XS(\d+)\s+(.*?)\s+gf_slice\s*$", text, re.M | re.I):
        nets = m.group(2).split()
        if len(nets) != 13:
            raise ValueError(f"gf_core: slice XS{m.group(1)} has {len(nets)} nets before gf_slice, 13 expected")
        taps = []
        for net in nets[4:7]:
            t = re.fullmatch(r"TAP(\d+)", net, re.I)
            if not t:
                raise ValueError(f"gf_core: slice XS{m.group(1)} takes {net} where a tap is expected")
            taps.append(int(t.group(1)))
        wiring[int(m.group(1))] = tuple(taps)
    if sorted(wiring) != list(range(1, N + 1)):
        raise ValueError(f"gf_core: slices {sorted(wiring)} found, 1..{N} expected")
    return wiring


def draw_refs(prefix, devs):
    """ngspice references of every mismatch draw of one slice instance (prefix 'xcore.xs3' or 'xr3')."""
    refs = []
    for name, kind in devs:
        if kind in ("nmos", "pmos"):
            inner = f"nsg13_lv_{kind}"
            refs += [(name, p, f"@n.{prefix}.{name}.{inner}[{p}]") for p in MOS_PARAMS]
        elif kind == "rppd":
            refs += [(name, p, f"@n.{prefix}.{name}.nr1[{p}]") for p in RPPD_PARAMS]
    return refs


FIXTURE = """\
.param iref = 50u
.model gf_backend_lib d_cosim simulation="{root}/build/rtl/gf_backend_cosim.so" delay=10p
.include {header}
.include {netlist}
.include {root}/benches/gf_backend.inc
.include {root}/benches/gf_fixture.inc
"""


def core_deck(root, header, netlist, devs, vdd, transients=True, ceiling=1.0):
    """ceiling scales the transients' step ceilings (below 1 for a run again after "Timestep too small")."""
    pwl, t_ramp_end = ramp_pwl()
    draws = []
    for k in range(1, N + 1):
        draws += [r for _, _, r in draw_refs(f"xcore.xs{k}", devs)]
    outs = " ".join(f"v(xcore.xs{k}.op1) v(xcore.xs{k}.on1)" for k in range(1, N + 1))
    taps = " ".join(f"v(xcore.tap{j})" for j in TAPS)
    lines = [
        "* model: block parameters of the whole core (op, .dc of Vd, wake and fast ramps with CLK stopped)",
        "* written by model/decks.py (core_deck); the same fixture as every whole-converter bench",
        FIXTURE.format(root=root, header=header, netlist=netlist).rstrip(),
        "* op and .dc: PD low in its DC value and in its PWL (pdv0 = 0), so that ngspice's fall-back when Newton, gmin",
        "* and source stepping fail (a transient op from the PWL's value at time 0) finds the same powered state; seen",
        "* at ss_cold seed 7, where PD came out high and every tap at 33 mV. tran 1 (pdv0 = VDD) has PD high at its",
        "* start and falling at 1 ns; tran 2 PD low throughout",
        ".param pdv0 = 0",
        ".param rampt0 = 1",
        "VCLK CLK 0 0",
        f"VPD  PD  0 DC 0 PWL(0 {{pdv0}} {T_WAKE_PD - 25e-12:.6e} {{pdv0}} {T_WAKE_PD + 25e-12:.6e} 0)",
        "VCM  CM  0 {vcm}",
        f"VD   VDI 0 DC 0 PWL({pwl})",
        "EP   INPS CM VDI 0 0.5",
        "EN   INNS CM VDI 0 -0.5",
        ".control",
        "op",
        *[f'echo "tap{j} = $&v(xcore.tap{j})"' for j in TAPS],
        'echo "vbn = $&v(xcore.vbn)"',
        'echo "vbp = $&v(xcore.vbp)"',
        'echo "pdb = $&v(xcore.pdb)"',
    ]
    for i in range(0, len(draws), 6):
        lines.append("print " + " ".join(draws[i:i + 6]))
    lines += [
        f"dc VD {DC_LO} {DC_HI} {DC_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata dc.txt {outs}",
    ]
    if not transients:   # the operating point and the .dc alone (benches/thresholds.py's start window)
        return "\n".join(lines + [".endc", ".end"]) + "\n"
    lines += [
        f"alterparam pdv0 = {vdd:.6g}",
        "reset",
        f"save {taps} v(xcore.vbn) v(xcore.vbp) v(pd)",
        f"tran 50p {T_WAKE_STOP:.6e} 0 {TMAX_WAKE * ceiling:.4g}",
        f"wrdata wake.txt {taps} v(xcore.vbn) v(xcore.vbp) v(pd)",
        "alterparam pdv0 = 0",
        "alterparam rampt0 = 0",
        "reset",
        f"save v(inps) v(inns) v(inp) v(inn) {outs}",
        f"tran 5p {t_ramp_end:.6e} 0 {TMAX_RAMP * ceiling:.4g}",
        f"wrdata ramps.txt v(inps) v(inns) v(inp) v(inn) {outs}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# replica: clocked single decisions, each from the operating point with CLK low
T_REP_EDGE = 0.2e-9       # the bench clock's only rising edge (start of its 50 ps ramp)
T_REP_READ = 1.25e-9      # Q read here (CLKI to Q at most 0.63 ns extracted at ss_cold, CLK to CLKI about 0.15 ns)
T_REP_STOP = 1.3e-9
REP_ITER = 5              # bisection steps: the 20 mV window below halves to 0.63 mV (level within 0.31 mV)
REP_WIN = (-0.010, 0.010) # window about the core's preamp zero crossing (V of Vd): the latch's offset over the gain (its
                          # common part -0.1 to -0.8 mV once the CLK coupling is symmetric, sd about 1 mV a latch)
TMAX_REP = 50e-12         # step ceiling of each clocked decision
REP_SWEEP = (-0.003, 0.003, 0.5e-3)  # .dc of the common offset VSW: each copy's own zero crossing


def slice_copy(k, wiring, taps, inputs):
    """Netlist lines of a copy of slice k outside the core: its three taps as ideal sources at the core's operating
    point, ``inputs`` (lines that drive INPS<k> and INNS<k>), the 100 ohm legs, and the slice on the shared VBN, VBP,
    CLKI, PDI and PDB."""
    lo, hi, rn = (taps[j] for j in wiring[k])
    return ([f"VLO{k} LO{k} 0 {lo:.9g}", f"VHI{k} HI{k} 0 {hi:.9g}", f"VRN{k} RN{k} 0 {rn:.9g}"] + inputs
            + [f"RSP{k} INPS{k} INP{k} 100", f"RSN{k} INNS{k} INN{k} 100",
               f"XR{k} VDD 0 INP{k} INN{k} LO{k} HI{k} RN{k} VBN VBP CLKI PDI PDB Q{k} gf_slice"])


def replica_deck(header, netlist, devs, taps, vbn, vbp, zc, core_draws, vdd, wiring, ceiling=1.0):
    """Fifteen copies of gf_slice with the core's slice-k draws, bias and taps (see the module docstring).

    taps: {j: V} from the core's operating point; zc: the core's zero crossings (V of Vd); core_draws: {(k, dev,
    param): value}."""
    lines = [
        "* model: the fifteen slices' latches, each a copy of the core's slice k outside the core",
        "* written by model/decks.py (replica_deck): slice k's mismatch draws, its taps, VBN and VBP from the core's",
        "* operating point; CLK through gf_clkbuf; each copy's own input through 100 ohm legs",
        f".include {header}",
        f".include {netlist}",
        f"VVDD VDD 0 {{vdd}}",
        f"VVBN VBN 0 {vbn:.9g}",
        f"VVBP VBP 0 {vbp:.9g}",
        "VPDX PDX 0 0",
        f"VCLK CLK 0 PULSE(0 {{vdd}} {T_REP_EDGE:.6e} 50p 50p 1n 4n 1)",
        "XCB VDD 0 CLK PDX CLKI PDI PDB gf_clkbuf",
        "XCWCLKI CLKI 0 cparasitic c=60f",
        "VCM CM 0 {vcm}",
        "VSW SW 0 0",
    ]
    for k in range(1, N + 1):
        lines += slice_copy(k, wiring, taps, [f"VOF{k} OF{k} 0 {zc[k - 1]:.9g}",
                                              f"BP{k} INPS{k} 0 V = v(CM) + (v(SW) + v(OF{k})) / 2",
                                              f"BN{k} INNS{k} 0 V = v(CM) - (v(SW) + v(OF{k})) / 2"])
    lines += [".control"]
    # the core's draws into each copy
    for k in range(1, N + 1):
        for name, p, ref in draw_refs(f"xr{k}", devs):
            v = core_draws.get((k, name, p))
            if v is None:
                raise ValueError(f"no draw of slice {k} device {name} parameter {p} from the core")
            lines.append(f"alter {ref} = {v:.12g}")
    # check: each copy's preamp crosses zero where the core's did
    outs = " ".join(f"v(xr{k}.op1) v(xr{k}.on1)" for k in range(1, N + 1))
    lines += [f"dc VSW {REP_SWEEP[0]} {REP_SWEEP[1]} {REP_SWEEP[2]}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata repdc.txt {outs}"]
    for k in range(1, N + 1):
        lines += [f"set blo{k} = {zc[k - 1] + REP_WIN[0]:.9g}", f"set bhi{k} = {zc[k - 1] + REP_WIN[1]:.9g}"]
    lines += ["save " + " ".join(f"v(q{k})" for k in range(1, N + 1))]
    for it in range(REP_ITER):
        for k in range(1, N + 1):
            lines += [f"let bm{k} = ($blo{k} + $bhi{k}) / 2", f"set vm{k} = \"$&bm{k}\"", f"alter vof{k} dc = $vm{k}"]
        lines += [f"tran 5p {T_REP_STOP:.6e} 0 {TMAX_REP * ceiling:.4g}"]
        for k in range(1, N + 1):
            lines += [f"meas tran dq{k} find v(q{k}) at={T_REP_READ:.6e}",
                      f'echo "it{it}_q{k} = $&dq{k}"',
                      f"if dq{k} > {vdd / 2:.6g}", f"set bhi{k} = $vm{k}", "else", f"set blo{k} = $vm{k}", "end"]
    for k in range(1, N + 1):
        lines += [f'echo "blo{k} = $blo{k}"', f'echo "bhi{k} = $bhi{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


NOISE_K = (1, 8, 15)      # comparators whose preamplifier noise is simulated (the ends and the middle)


def noise_deck(header, netlist, devs, taps, vbn, vbp, zc, core_draws, wiring):
    """Copies of slices 1, 8 and 15 with the core's draws, each at its own zero crossing, CLK low, and a lone rppd on
    1 pF: .noise of each preamplifier's differential output referred to its Vd source, and of the rppd's node."""
    lines = [
        "* model: the preamplifiers' noise (copies of slices 1, 8, 15 with the core's draws) and an rppd noise check",
        "* written by model/decks.py (noise_deck); Sparse 1.3, since KLU breaks .noise",
        f".include {header}",
        f".include {netlist}",
        ".options sparse",
        "VVDD VDD 0 {vdd}",
        f"VVBN VBN 0 {vbn:.9g}",
        f"VVBP VBP 0 {vbp:.9g}",
        "VPDX PDX 0 0",
        "VCLK CLK 0 0",
        "XCB VDD 0 CLK PDX CLKI PDI PDB gf_clkbuf",
        "VCM CM 0 {vcm}",
    ]
    for k in NOISE_K:
        lines += slice_copy(k, wiring, taps, [f"VD{k} VDI{k} 0 DC {zc[k - 1]:.9g} AC 1",
                                              f"EP{k} INPS{k} CM VDI{k} 0 0.5",
                                              f"EN{k} INNS{k} CM VDI{k} 0 -0.5"])
    lines += ["* rppd noise check: one 0.5 x 29 um unit (a preamp load) on 1 pF; sqrt(kT/C) if it makes noise",
              "XRCHK NCHK 0 0 rppd w=0.5u l=29u b=0", "CCHK NCHK 0 1p", "VCHK VCI 0 DC 0 AC 1",
              "RCHK VCI NCHK 1e12"]
    lines = [ln for ln in lines if ln]
    lines += [".control"]
    for k in NOISE_K:
        for name, p, ref in draw_refs(f"xr{k}", devs):
            lines.append(f"alter {ref} = {core_draws[(k, name, p)]:.12g}")
    for k in NOISE_K:
        lines += [f"noise v(xr{k}.op1, xr{k}.on1) VD{k} dec 20 1e5 1e11",
                  f'echo "onoise{k} = $&onoise_total"', f'echo "inoise{k} = $&inoise_total"']
    lines += ["noise v(NCHK) VCHK dec 20 1e3 1e12",
              'echo "rppd_check = $&onoise_total"', ".endc", ".end"]
    return "\n".join(lines) + "\n"
