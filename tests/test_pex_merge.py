"""layout/pex_merge.py: parallel fingers merged into m-instances, on a test netlist in Magic's form
(tests/cases/pex/fingers.spice); and, where ngspice and the kit are here, the same operating-point currents and
1 GHz admittances from the fingers and from the merged instances (mismatch off in both)."""

import importlib.util
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASE = os.path.join(HERE, "cases", "pex", "fingers.spice")
spec = importlib.util.spec_from_file_location("pex_merge", os.path.join(HERE, "..", "layout", "pex_merge.py"))
pm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pm)


def devices(lines):
    return {ln.split()[0]: ln.split() for ln in lines if ln[:1] in "xX"}


def params(words):
    return dict(w.split("=", 1) for w in words if "=" in w)


def test_groups_and_counts():
    out, (before, after, dropped) = pm.merge(open(CASE).readlines())
    assert (before, after, dropped) == (10, 4, 1)
    devs = devices(out)
    assert sorted(devs) == ["X0", "X10", "X4", "X6", "X8"]
    assert params(devs["X0"])["m"] == "4"
    assert params(devs["X6"])["m"] == "2"
    assert "m" not in params(devs["X8"])            # extracted areas: not merged with the as = 0 dummies
    assert "X9" not in devs                          # all four terminals on VDD
    assert sum(1 for ln in out if ln.startswith("Cw")) == 2


def test_areas_are_means_on_the_right_terminal():
    out, _ = pm.merge(open(CASE).readlines())
    p = params(devices(out)["X4"])
    nets = devices(out)["X4"][1:5]
    assert nets == ["S", "B", "VSS", "VSS"]          # drain S, source VSS for both fingers
    # finger X4: drain S ad 0.76p, source as 1.36p; finger X5 drawn the other way: drain S is its as 0.76p,
    # source VSS its ad 0.76p
    assert pm.value(p["ad"]) == pytest.approx(0.76e-12)
    assert pm.value(p["as"]) == pytest.approx((1.36e-12 + 0.76e-12) / 2)
    assert pm.value(p["ps"]) == pytest.approx((8.68e-6 + 4.38e-6) / 2)


def test_refuses_multiplied_devices():
    lines = ["X0 D G S B sg13_lv_nmos w=1u l=0.13u m=2\n"]
    with pytest.raises(SystemExit):
        pm.merge(lines)


def test_values():
    assert pm.value("0.95p") == pytest.approx(0.95e-12)
    assert pm.value("0.20856m") == pytest.approx(0.20856e-3)
    assert pm.value("5.38e-06") == pytest.approx(5.38e-6)
    with pytest.raises(ValueError):
        pm.value("abc")


KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice")

DECK = """* pex_merge equivalence: {which}
.lib {kit}/models/cornerMOSlv.lib mos_tt
.lib {kit}/models/cornerRES.lib res_typ
.include cell.spice
VDD VDD 0 1.2
VA A 0 0.7 ac 1
VB B 0 0.6
VY Y 0 0.5 ac 1
X1 VDD 0 A B Y cell
.control
op
print i(VDD) i(VA) i(VB) i(VY) v(x1.s)
ac lin 1 1e9 1e9
print i(VA) i(VY)
.endc
.end
"""


def run(tmp_path, which, lines):
    d = tmp_path / which
    d.mkdir()
    text = "".join(re.sub(r"(sg13_lv_[np]mos .*)", r"\1 mm_ok=0", ln.rstrip("\n")) + "\n" for ln in lines)
    (d / "cell.spice").write_text(text)
    (d / "deck.sp").write_text(DECK.format(which=which, kit=KIT))
    shutil.copy(os.path.join(KIT, ".spiceinit"), d / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True, env=env, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    vals = {}
    for m in re.finditer(r"^(\S+)\s*=\s*([-+0-9.eE]+)(?:,\s*([-+0-9.eE]+))?", p.stdout, re.M):
        vals.setdefault(m.group(1), []).append(complex(float(m.group(2)), float(m.group(3) or 0)))
    assert len(vals) >= 5, p.stdout
    return vals


@pytest.mark.skipif(shutil.which("ngspice") is None or not os.path.isdir(KIT),
                    reason="needs ngspice and the IHP SG13G2 kit under PDK_ROOT")
def test_same_currents_and_admittances(tmp_path):
    lines = open(CASE).readlines()
    merged, _ = pm.merge(lines)
    a = run(tmp_path, "fingers", lines)
    b = run(tmp_path, "merged", merged)
    assert set(a) == set(b)
    for k in a:
        for x, y in zip(a[k], b[k]):
            assert abs(x - y) <= 1e-6 * abs(x) + 1e-15, (k, x, y)
