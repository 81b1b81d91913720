"""Reader of the X lines of the project's SPICE subcircuits (ip/*.spice), shared by the gdstk script and
the KLayout PCell script: device sizes of the layout come from these files."""
import re


# ----------------------------------------------------------------------------------------------------------
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale suffix ('0.5u' -> 5e-07); ValueError on anything else."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def read_subckts(path):
    """{subckt: {'ports': [...], 'x': {name: {'nets': [...], 'model': str, 'p': {key: value in SI}}}}}"""
    out, cur = {}, None
    lines = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        t = line.split()
        if t[0].lower() == ".subckt":
            cur = out.setdefault(t[1], {"ports": t[2:], "x": {}})
        elif t[0].lower() == ".ends":
            cur = None
        elif cur is not None and t[0][0] in "xX":
            nets = [a for a in t[1:] if "=" not in a]
            p = {}
            for a in t[1:]:
                if "=" in a:
                    k, v = a.split("=", 1)
                    p[k.lower()] = spice_number(v)
            cur["x"][t[0].upper()] = {"nets": nets[:-1], "model": nets[-1], "p": p}
    return out
