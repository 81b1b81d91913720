#!/usr/bin/env python3
"""The slice's simulated netlist: Magic's extraction without its shorted dummies.

Usage: python3 layout/pex_trim.py MAGIC.spice OUT.spice     (make layout: build/layout/gf_slice_pex.spice)
       python3 layout/pex_trim.py --corners MAGIC.spice     (each dummy's capacitor at tt, ss_cold and ff_hot)

Reads the flat netlist that `signoff extract` writes from the drawn slice (one MOS a finger, C-only wiring) and
writes it again without the shorted dummies, the MOS with drain, gate and source on one net: the devices that the
sign-off's LVS drops (its netgen netlist of gf_slice has none of the ten, and nothing else is dropped). Each is a
PSP103 evaluation in every step of a transient and carries no current; what it does carry is charge, which is kept:

* A dummy whose net is its bulk's (the PMOS dummies with all four terminals on VDD) holds no charge between two
  nets: it is dropped with nothing in its place.
* A dummy on a net other than its bulk (the NMOS dummies on the preamplifier's SA, TA, TB and the latch's tail T,
  bulk VSS) holds its two junctions and its gate-to-bulk charge between that net and the bulk. It becomes one
  capacitor between the two, in its place in the netlist: the charge that the device itself (its line as Magic wrote
  it, with the kit's wrapper, mismatch off) takes over the net's voltage range at tt, over that range
  (C = dQ / dV, one ngspice transient of a slow ramp on each). For the latch's tail, which swings over the whole
  range each cycle, that is the charge the node moves a cycle; for the preamplifier's sources, which stay near their
  bias, it is the mean of C(V) over the fifteen slices' biases and the full input swing.
  Why a fixed capacitor is close enough (`--corners` prints these figures; docs/design-notes.md, "CI cost"): C(V)
  of these dummies is nearly all reverse-biased junction plus gate-to-bulk in depletion. Over the corners (mos_ss
  at -20 C, mos_ff at 85 C) each capacitor moves by -4.6 to +5.0 % (the eight together by -2.6 and +3.3 %, about
  1.8 fF a slice); over the net's range at tt, C(V) lies within +-4.7 % of it on SA and +-0.3 % on TA and TB, and
  on the latch's tail, where C(V) runs from +14 to -10 % of it, the node swings over the whole range every cycle,
  so the charge it moves is the dummy's. A node's capacitance moves by those fractions times the dummies' share
  of it, and each dummy's net keeps its other fingers' junctions and gates and its wiring; the whole-core benches
  with and without the dummies agree to their printed digits at tt (design notes).

Every other line (devices in their order, wiring capacitors, Magic's floating-substrate resistors, comments) is
written as Magic wrote it. The script stops, naming the line, on anything it does not know: an element other than
a subcircuit call (X), a wiring capacitor (C) or a resistor (R); a subcircuit of a model it does not know; a MOS
with its drain and source on one net and its gate on another (not a dummy by the rule above, and not a device that
the schematic has); a dummy on a net with no voltage range below; a missing header, .subckt or .ends.
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.dont_write_bytecode = True     # no __pycache__ in layout/
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from netlist import spice_number  # noqa: E402  (the layout scripts' reader of SPICE numbers)

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
OTHER_MODELS = ("rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim")

# Voltage range (to VSS, volts) of each net that a dummy sits on, at tt. Probes of the whole core at tt, mismatch off
# (plain ngspice op with PD low at Vd = -0.4, 0 and +0.4 V; a three-cycle transient at Vd = 0), Magic's netlist:
RANGES = {
    # preamplifier pair A's source: 0.24 V (comparator 1 at Vd = -0.4 V) to 0.55 V (comparator 15 at +0.4 V)
    "xpa_sa": (0.25, 0.55),
    # tails' sources above the power-down switches: 21 to 25 mV at every corner, every comparator (18 mV of drop)
    "xpa_ta": (0.01, 0.03),
    "xpa_tb": (0.01, 0.03),
    # latch tail: about -30 mV in evaluation, 0.64 to 0.85 V at the end of the 2 ns reset (comparators 8 and 15)
    "xl_t": (0.0, 0.75),
}
BULK_V = {"VSS": 0.0}       # a dummy's bulk: VSS only (a PMOS dummy on a signal net would need VDD's corner value)

# the corners of signoff/gimlet_flash.limits.toml, as far as a MOS's charge goes (process and temperature)
CORNERS = {"tt": ("mos_tt", 27), "ss_cold": ("mos_ss", -20), "ff_hot": ("mos_ff", 85)}
T0, T_RAMP = 0.1e-9, 1e-9   # the ramp lo -> hi starts at T0 and lasts T_RAMP (1 V/ns: junction leakage is 1e-6 of it)


class TrimError(SystemExit):
    """Stops the script with a message (a non-zero exit from the command line)."""


def fail(msg):
    raise TrimError(f"pex_trim: {msg}")


def logical_lines(lines):
    """[(first line number, [physical lines], joined text)]: continuation lines (+) joined to their element."""
    out = []
    for n, line in enumerate(lines, 1):
        if line.startswith("+"):
            if not out or out[-1][2].lstrip().startswith("*"):
                fail(f"line {n}: a continuation line with no element before it")
            out[-1][1].append(line)
            out[-1] = (out[-1][0], out[-1][1], out[-1][2] + " " + line[1:].strip())
        else:
            out.append((n, [line], line.strip()))
    return out


def parse_mos(n, words):
    """(d, g, s, b, model) of an X line that calls a MOS model; None for another known model; stops on others."""
    pos = [w for w in words[1:] if "=" not in w]
    if not pos:
        fail(f"line {n}: {words[0]} calls no subcircuit")
    model = pos[-1]
    if model in OTHER_MODELS:
        return None
    if model not in MOS_MODELS:
        fail(f"line {n}: {words[0]} calls {model}, a model this script does not know")
    if len(pos) != 5:
        fail(f"line {n}: MOS {words[0]} has {len(pos) - 1} nets, 4 expected")
    if any(not re.fullmatch(r"[A-Za-z_]\w*=\S+", w) for w in words[1:] if "=" in w) or \
            [i for i, w in enumerate(words) if "=" in w][:1] != [6]:
        fail(f"line {n}: MOS {words[0]}: its parameters are not name=value after the model")
    return (*pos[:4], model)


def read(lines):
    """The netlist's parts: (logical lines, subckt name, [(index, name, net, bulk, model)] of the dummies)."""
    if not lines or not re.fullmatch(r"\* (\S+), extracted by Magic", lines[0].strip()):
        fail("the first line is not '* CELL, extracted by Magic': not Magic's extraction from signoff extract")
    cell = lines[0].split()[1].rstrip(",")
    logical = logical_lines(lines)
    dummies = []
    names = set()
    state = "before"
    for i, (n, _, text) in enumerate(logical):
        if not text or text.startswith("*"):
            continue
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if state != "before" or len(words) < 2 or words[1] != cell:
                fail(f"line {n}: a .subckt that is not the one subcircuit {cell}")
            state = "in"
            continue
        if head == ".ends":
            if state != "in":
                fail(f"line {n}: .ends outside the subcircuit")
            state = "after"
            continue
        if state != "in":
            fail(f"line {n}: {words[0]} outside .subckt {cell} ... .ends")
        if words[0] in names:
            fail(f"line {n}: a second element named {words[0]}")
        names.add(words[0])
        kind = head[0]
        if kind == "x":
            dev = parse_mos(n, words)
            if dev is None:
                continue
            d, g, s, b, model = dev
            if d == g == s:
                dummies.append((i, words[0], d, b, model))
            elif d == s:
                fail(f"line {n}: MOS {words[0]} has drain and source on {d} and its gate on {g}: not a shorted "
                     f"dummy, and no device of the schematic")
        elif kind in "cr":
            if len(words) != 4 or "=" in text:
                fail(f"line {n}: {words[0]} is not 'NAME NET NET VALUE'")
            try:
                spice_number(words[3])
            except ValueError:
                fail(f"line {n}: {words[0]} has the value {words[3]!r}")
        else:
            fail(f"line {n}: element {words[0]} of a kind this script does not know")
    if state != "after":
        fail(f"no complete .subckt {cell} ... .ends")
    return logical, cell, dummies


def charge_deck(cases, corner):
    """ngspice deck: one copy of each dummy line (words) on its own net, its bulk on its own source; the net ramps
    lo -> hi and the source's current is integrated over the ramp. cases: [(words, lo, hi, bulk_v)]."""
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    lib, temp = CORNERS[corner]
    out = [f"* pex_trim: charge of shorted dummies over their nets' ranges, {corner}, mismatch off",
           f".lib {kit}/cornerMOSlv.lib {lib}", f".lib {kit}/cornerMOShv.lib {lib}", f".temp {temp}"]
    ctl = []
    for k, (words, lo, hi, vb) in enumerate(cases):
        d, g, s, b, *_ = [w for w in words[1:] if "=" not in w]
        params = [w for w in words[1:] if "=" in w]
        model = [w for w in words[1:] if "=" not in w][4]
        out += [f"XD{k} n{k} n{k} n{k} b{k} {model} " + " ".join(params),
                f"VN{k} n{k} 0 PWL(0 {lo:.6g} {T0:.6g} {lo:.6g} {T0 + T_RAMP:.6g} {hi:.6g})",
                f"VB{k} b{k} 0 {vb:.6g}"]
        ctl += [f"meas tran q{k} integ i(VN{k}) from={T0:.6g} to={T0 + T_RAMP:.6g}", f'echo "q{k} = $&q{k}"']
    out += [".options method=gear reltol=1e-5", ".control", f"tran 1p {T0 + T_RAMP + 0.1e-9:.6g} 0 1p"] + ctl
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def ngspice(deck):
    """ngspice's output of a deck run in a scratch folder with the kit's start-up file (its PSP103 model)."""
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice")
    init = os.path.join(kit, ".spiceinit")
    if not os.path.isfile(init):
        fail(f"no IHP SG13G2 kit under PDK_ROOT ({init} missing)")
    if shutil.which("ngspice") is None:
        fail("no ngspice on PATH")
    with tempfile.TemporaryDirectory(prefix="pex_trim.") as wd:
        with open(init) as f, open(os.path.join(wd, ".spiceinit"), "w") as g:
            g.write(f.read() + "\nset num_threads=1\n")
        with open(os.path.join(wd, "deck.sp"), "w") as f:
            f.write(deck)
        env = dict(os.environ, PDK="ihp-sg13g2")
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=wd, capture_output=True, text=True, env=env,
                           timeout=300)
    if p.returncode != 0 or re.search(r"^\s*error", p.stdout + p.stderr, re.M | re.I):
        fail(f"ngspice failed on the dummies' charge deck:\n{(p.stdout + p.stderr)[-2000:]}")
    return p.stdout


def capacitances(cases, corner="tt"):
    """C = dQ/dV over (lo, hi) of each case [(words, lo, hi, bulk_v)], farads."""
    if not cases:
        return []
    out = ngspice(charge_deck(cases, corner))
    caps = []
    for k, (_, lo, hi, _) in enumerate(cases):
        m = re.search(rf"^q{k} = (\S+)$", out, re.M)
        if not m:
            fail(f"ngspice printed no charge for case {k}:\n{out[-1500:]}")
        c = -float(m.group(1)) / (hi - lo)       # the source's current flows into the device through its - side
        if not 1e-18 < c < 1e-12:
            fail(f"case {k}: {c:.3g} F from its charge, outside 1 aF .. 1 pF")
        caps.append(c)
    return caps


def dummy_cases(logical, dummies, window=None):
    """[(words, lo, hi, bulk_v)] for the dummies that need a capacitor (net not the bulk); window(lo, hi) may map
    a net's range to another (the --corners report's end points)."""
    cases = []
    for i, name, net, bulk, _ in dummies:
        if net == bulk:
            continue
        if net not in RANGES:
            fail(f"dummy {name} sits on {net}, which has no voltage range in RANGES: add it, with its reason")
        if bulk not in BULK_V:
            fail(f"dummy {name} has its bulk on {bulk}; only {sorted(BULK_V)} are known")
        lo, hi = RANGES[net]
        if window:
            lo, hi = window(lo, hi)
        cases.append((logical[i][2].split(), lo, hi, BULK_V[bulk]))
    return cases


def trim(lines, caps=None):
    """The netlist's lines without the shorted dummies, each that sits between two nets replaced by its capacitor;
    and a summary dict. caps: a function from cases to farads (capacitances(), or a stand-in in tests)."""
    logical, cell, dummies = read(lines)
    cases = dummy_cases(logical, dummies)
    values = (caps or capacitances)(cases)
    if len(values) != len(cases):
        fail(f"{len(values)} capacitances for {len(cases)} dummies")
    by_index = {}
    k = 0
    for i, name, net, bulk, model in dummies:
        if net == bulk:
            by_index[i] = [f"* {name} ({model}, all four terminals on {net}): shorted dummy, dropped\n"]
            continue
        lo, hi = RANGES[net]
        c = values[k]
        k += 1
        by_index[i] = [f"* {name} ({model} on {net}, bulk {bulk}): shorted dummy, dropped; its charge over "
                       f"{lo:g} .. {hi:g} V at tt kept as a capacitor\n",
                       f"Cdummy_{name} {net} {bulk} {c:.5g}\n"]
    out = []
    for i, (_, physical, _) in enumerate(logical):
        out += by_index.get(i, physical)
    n_mos = sum(1 for _, _, t in logical if t[:1] in "xX" and any(m in t.split() for m in MOS_MODELS))
    summary = dict(cell=cell, mos=n_mos, dropped=len(dummies), capacitors=len(cases), cap_total=sum(values))
    return out, summary


def report(lines):
    """Each dummy's capacitor at the three corners, and C(V) at its range's two ends at tt (10 mV windows)."""
    logical, _, dummies = read(lines)
    names = [d[1] for d in dummies if d[2] != d[3]]
    cols = {c: capacitances(dummy_cases(logical, dummies), c) for c in CORNERS}
    ends = {e: capacitances(dummy_cases(logical, dummies, lambda lo, hi, e=e: (
        (lo, lo + 0.01) if e == "lo" else (hi - 0.01, hi)))) for e in ("lo", "hi")}
    nets = {d[1]: d[2] for d in dummies}
    print("dummy  net     range V      tt fF  ss_cold fF  ff_hot fF  C(lo) tt  C(hi) tt")
    for k, name in enumerate(names):
        lo, hi = RANGES[nets[name]]
        print(f"{name:6s} {nets[name]:7s} {lo:.2f}..{hi:.2f}  {cols['tt'][k] * 1e15:8.3f}  "
              f"{cols['ss_cold'][k] * 1e15:8.3f}  {cols['ff_hot'][k] * 1e15:8.3f}  "
              f"{ends['lo'][k] * 1e15:8.3f}  {ends['hi'][k] * 1e15:8.3f}")
    tot = {c: sum(v) * 1e15 for c, v in cols.items()}
    print(f"total: tt {tot['tt']:.2f} fF, ss_cold {tot['ss_cold']:.2f} fF, ff_hot {tot['ff_hot']:.2f} fF")


def main(argv):
    if len(argv) == 3 and argv[1] == "--corners":
        with open(argv[2]) as f:
            report(f.readlines())
        return
    if len(argv) != 3:
        raise SystemExit(__doc__)
    with open(argv[1]) as f:
        lines = f.readlines()
    out, s = trim(lines)
    text = (f"* {s['cell']}: written by layout/pex_trim.py from {argv[1]} (Magic's extraction): {s['dropped']} "
            f"shorted dummies of {s['mos']} MOS dropped, {s['capacitors']} kept as capacitors "
            f"({s['cap_total'] * 1e15:.2f} fF)\n")
    with open(argv[2] + ".tmp", "w") as f:
        f.write(text)
        f.writelines(out)
    os.replace(argv[2] + ".tmp", argv[2])
    print(f"pex_trim: {s['cell']}: {s['mos']} MOS, {s['dropped']} shorted dummies dropped, {s['capacitors']} "
          f"capacitors ({s['cap_total'] * 1e15:.2f} fF) -> {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
