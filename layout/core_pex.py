"""The extracted core's netlist that signoff/gimlet_flash.toml simulates (its `extracted` key): hierarchical, so that
the model's decks still find gf_slice by name and read each slice's draws as @n.xcore.xs<k>.<device>.

    layout/core_pex.py FLAT OUT CHILD=NETLIST ...

FLAT is Magic's flat extraction of the drawn core (`signoff extract`, capacitance only, the schematic's net names:
slice 3's net xl/t is xs3_xl_t), each CHILD=NETLIST a drawn block's own extraction (gf_slice's without its shorted
dummies, layout/pex_trim.py; the others Magic's as the sign-off simulates them). OUT holds:
  * each block's extracted subcircuit as it stands;
  * gf_core: the X lines of ip/gf_core.spice (the blocks called as in the schematic) and the top level's own wiring:
    for every pair of the core's nets, the capacitance of the flat extraction less what the blocks' own extractions
    hold between the same two nets (block-internal nets named as in the flat one: instance_net; an unnamed net,
    net_<x>_<y>, moved by the instance's origin in the drawing).
What cannot be written at the top level is counted and printed, not hidden: a capacitance between a core net and a
block's inner net (a subcircuit's inner node is out of reach in SPICE) goes to VSS from the core net's side, and a
negative difference (the neighbour of a block shielding its own wires) is dropped. The script stops (and leaves no
OUT) if the devices of FLAT and of the blocks differ in model or count (sizes are not compared: the dropped dummies' are not
written), or if OUT's capacitance is off FLAT's
by more than 5 %.
Generated file; never committed.
"""
import collections
import os
import re
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gdstk  # noqa: E402

CORE_SPICE = "ip/gf_core.spice"
CORE_GDS = "build/layout/gf_core.gds"
TOL = 0.05


def subckt_text(path, name):
    lines, on = [], False
    for ln in open(path):
        if ln.lower().startswith(".subckt " + name.lower() + " "):
            on = True
        if on:
            lines.append(ln.rstrip("\n"))
            if ln.lower().startswith(".ends"):
                return lines
    raise SystemExit(f"core_pex: no subcircuit {name} in {path}")


def caps(lines, skip_dummy=True):
    out = collections.defaultdict(float)
    for ln in lines:
        if ln[:1] in "Cc" and not (skip_dummy and ln.startswith("Cdummy")):
            t = ln.split()
            a, b = sorted((t[1].lower(), t[2].lower()))
            out[(a, b)] += float(t[3])
    return out


def devices(lines):
    """model -> count of the MOS, resistors and capacitors of a subcircuit (shorted dummies that pex_trim.py dropped
    are counted back from its comment lines, which give no size)."""
    out = collections.Counter()
    for ln in lines:
        t = ln.split()
        if ln[:1] in "Xx" and not ln.lower().startswith(".subckt"):
            out[[x for x in t[1:] if "=" not in x][-1]] += 1
        m = re.match(r"\* (X\d+) \((\S+) .*shorted dummy, dropped", ln)
        if m:
            out[m.group(2).rstrip(",")] += 1
    return out


def fmt(v):
    s = f"{v:.4f}".rstrip("0").rstrip(".")
    return s.replace(".", "_").replace("-", "m")


def origins():
    """Each instance's origin in the drawn core, by the X line's order of the same block (slices bottom to top)."""
    lib = gdstk.read_gds(CORE_GDS)
    top = [c for c in lib.top_level() if c.name == "gf_core"][0]
    out = collections.defaultdict(list)
    for r in top.references:
        out[r.cell.name].append((round(r.origin[0], 4), round(r.origin[1], 4)))
    for k in out:
        out[k].sort(key=lambda o: (o[1], o[0]))
    return out


def moved(name, ox, oy, known):
    """An unnamed net of a block (net_<x>_<y>..., its point in the block's um with '_' for the decimal point) as the
    flat extraction names it, or None."""
    toks = name.split("_")[1:]
    for nx in (1, 2):
        for ny in (1, 2):
            if len(toks) < nx + ny:
                continue
            x, y, tail = ".".join(toks[:nx]), ".".join(toks[nx:nx + ny]), toks[nx + ny:]
            try:
                cand = "_".join(["net_" + fmt(float(x) + ox) + "_" + fmt(float(y) + oy)] + tail)
            except ValueError:
                continue
            if cand in known:
                return cand
    return None


def main():
    flat_path, out_path = sys.argv[1], sys.argv[2]
    kids = dict(a.split("=", 1) for a in sys.argv[3:])
    if os.path.exists(out_path):
        os.remove(out_path)
    flat = subckt_text(flat_path, "gf_core")
    fcaps = caps(flat)
    fnets = {n for k in fcaps for n in k}
    sub = {k: subckt_text(p, k) for k, p in kids.items()}
    core_ports, inst = None, []
    for ln in open(CORE_SPICE):
        t = ln.split()
        if ln.lower().startswith(".subckt gf_core "):
            core_ports = t[2:]
        elif ln[:1] == "X" and core_ports is not None:
            inst.append((t[0].lower(), [n.lower() for n in t[1:-1]], t[-1]))
    org = origins()
    used = collections.Counter()
    kid_caps = collections.defaultdict(float)
    dev = collections.Counter()
    for name, conn, cell in inst:
        ports = [p.lower() for p in sub[cell][0].split()[2:]]
        m = dict(zip(ports, conn))
        ox, oy = org[cell][used[cell]]
        used[cell] += 1
        for (a, b), v in caps(sub[cell]).items():
            def net(n):
                if n in m:
                    return m[n]
                if n.startswith("net_"):
                    return moved(n, ox, oy, fnets) or f"{name}_{n}"
                return f"{name}_{n}"
            kid_caps[tuple(sorted((net(a), net(b))))] += v
        dev.update(devices(sub[cell]))
    fd, kd = devices(flat), dev
    if fd != kd:
        raise SystemExit(f"core_pex: devices differ between the flat core and its blocks: flat {dict(fd)}, "
                         f"blocks {dict(kd)}")

    core_nets = {n.lower() for n in core_ports}
    for _, conn, _ in inst:
        core_nets.update(conn)
    top = collections.defaultdict(float)
    lost = collections.defaultdict(float)
    for k in set(fcaps) | set(kid_caps):
        r = fcaps.get(k, 0.0) - kid_caps.get(k, 0.0)
        a, b = k
        ina, inb = a in core_nets, b in core_nets
        if r <= 0:
            lost["shielded (negative, dropped)"] += r
        elif ina and inb:
            top[k] += r
        elif ina or inb:
            keep = a if ina else b
            top[tuple(sorted((keep, "vss")))] += r
            lost["core net to a block's inner net (to VSS)"] += r
        else:
            lost["between blocks' inner nets (dropped)"] += r
    total_flat = sum(fcaps.values())
    total_out = sum(sum(caps(s).values()) for s in [sub[c] for _, _, c in inst]) + sum(top.values())
    ratio = total_out / total_flat
    if abs(ratio - 1) > TOL:
        raise SystemExit(f"core_pex: the netlist holds {total_out * 1e12:.3f} pF against the flat extraction's "
                         f"{total_flat * 1e12:.3f} pF ({ratio:.3f}): over {TOL:.0%}")
    with open(out_path + ".tmp", "w") as f:
        f.write(f"* gf_core, extracted, hierarchical: written by layout/core_pex.py from {flat_path} (Magic's flat "
                "extraction) and the blocks' own extractions\n")
        f.write(f"* capacitance: {total_out * 1e12:.3f} pF here, {total_flat * 1e12:.3f} pF flat ({ratio:.4f}); "
                f"top level's own {sum(top.values()) * 1e12:.3f} pF\n")
        for what, v in sorted(lost.items()):
            f.write(f"* {what}: {v * 1e15:.1f} fF\n")
        f.write(f"* devices: {sum(fd.values())} in both (shorted dummies dropped from gf_slice's copy counted back)\n")
        for cell in kids:
            f.write("\n".join(sub[cell]) + "\n")
        f.write(".subckt gf_core " + " ".join(core_ports) + "\n")
        for ln in open(CORE_SPICE):
            if ln[:1] == "X":
                f.write(ln)
        for i, ((a, b), v) in enumerate(sorted(top.items())):
            f.write(f"Ctop{i} {a} {b} {v:.6g}\n")
        f.write(".ends gf_core\n")
    os.replace(out_path + ".tmp", out_path)
    print(f"core_pex: {out_path}: {total_out * 1e12:.3f} pF against {total_flat * 1e12:.3f} pF flat ({ratio:.4f}); "
          + "; ".join(f"{w}: {v * 1e15:.1f} fF" for w, v in sorted(lost.items())))


if __name__ == "__main__":
    main()
