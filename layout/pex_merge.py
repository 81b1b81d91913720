#!/usr/bin/env python3
"""The slice's simulation netlist: Magic's extraction with its parallel MOS fingers merged.

Usage: python3 layout/pex_merge.py MAGIC.spice OUT.spice

Reads the flat netlist that `signoff extract` writes from the drawn slice (one device a finger, C-only wiring) and
writes the same circuit with fewer device instances, so that each transient step evaluates fewer PSP103 models:

* Fingers in parallel (the same model, w, l and nets, drain and source taken either way round) become one
  instance with m = their count and the mean of their junction areas and perimeters. That is exact: PSP103's
  JUNCAP2 currents and charges are linear in area and perimeter, and `mult` scales every current and charge. The
  kit's wrapper scales the mismatch of an m-instance as 1/sqrt(m w l) (sg13g2_moslv_mod_mismatch.lib), the
  statistics of m independent fingers in parallel; an m-instance takes one draw where the fingers took m.
* A finger whose as is 0 keeps the wrapper's own junction formula (as = 0 makes it compute as and ad from w and
  ng), so it is merged only with fingers that also have as = 0 and the same ad, pd and ps.
* A MOS with all four terminals on one net is dropped: it carries no current and its charges sit between a
  net and itself.

Resistors, capacitors and every wiring element are copied as they are, in their order. Devices keep the name of
the first finger of their group, in the order of the first finger.
"""
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AREA_KEYS = ("ad", "as", "pd", "ps")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    """A SPICE number with its scale suffix."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def number(x):
    return f"{x:.6g}"


def join_continuations(lines):
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] = out[-1].rstrip("\n") + " " + line[1:].strip() + "\n"
        else:
            out.append(line)
    return out


def parse_mos(line):
    """(name, [d, g, s, b], model, {param: text}) of an X line that calls a MOS model, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xX":
        return None
    pos = [w for w in words[1:] if "=" not in w]
    if len(pos) != 5 or pos[4] not in MOS_MODELS:
        return None
    params = {}
    for w in words[1:]:
        if "=" in w:
            k, v = w.split("=", 1)
            params[k.lower()] = v
    return words[0], pos[:4], pos[4], params


def merge(lines):
    """The netlist's lines with parallel fingers merged and shorted MOS dropped; and (before, after, dropped)."""
    lines = join_continuations(lines)
    groups = {}          # key -> index into slots
    slots = []           # each: [name, nets, model, list of the fingers' params]
    keep = []            # output order: ("line", text) or ("mos", slot index)
    before = dropped = 0
    for line in lines:
        dev = parse_mos(line)
        if dev is None:
            keep.append(("line", line))
            continue
        before += 1
        name, (d, g, s, b), model, params = dev
        if d == g == s == b:
            dropped += 1
            continue
        if any(k in params for k in ("m", "mult", "nf")) or params.get("ng", "1") != "1":
            raise SystemExit(f"pex_merge: {name} already has m, nf or ng > 1; this script merges single fingers only")
        if d > s:                                   # one orientation for drain and source
            d, s = s, d
            params = {SWAP.get(k, k): v for k, v in params.items()}
        zero_as = value(params.get("as", "0")) <= 1e-50
        fixed = tuple(sorted((k, v) for k, v in params.items() if not (k in AREA_KEYS and not zero_as)))
        key = (model, d, g, s, b, zero_as, fixed)
        if key in groups:
            slots[groups[key]][3].append(params)
        else:
            groups[key] = len(slots)
            slots.append([name, (d, g, s, b), model, [params]])
            keep.append(("mos", len(slots) - 1))
    out = []
    for kind, item in keep:
        if kind == "line":
            out.append(item)
            continue
        name, nets, model, plist = slots[item]
        params = dict(plist[0])
        if len(plist) > 1:
            if not value(params.get("as", "0")) <= 1e-50:
                for k in AREA_KEYS:
                    params[k] = number(sum(value(p.get(k, "0")) for p in plist) / len(plist))
            params["m"] = str(len(plist))
        order = [k for k in plist[0] if k in params] + [k for k in params if k not in plist[0]]
        out.append(" ".join([name, *nets, model] + [f"{k}={params[k]}" for k in order]) + "\n")
    return out, (before, len(slots), dropped)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    with open(argv[1]) as f:
        lines = f.readlines()
    out, (before, after, dropped) = merge(lines)
    with open(argv[2], "w") as f:
        f.write(f"* written by layout/pex_merge.py from {argv[1]}: {before} MOS fingers -> {after} instances "
                f"({dropped} with all terminals on one net dropped)\n")
        f.writelines(out)
    print(f"pex_merge: {before} MOS fingers -> {after} instances ({dropped} dropped) -> {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
