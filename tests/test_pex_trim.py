"""layout/pex_trim.py: the shorted dummies out of Magic's netlist of gf_slice, on a test netlist in Magic's form
(tests/cases/pex/dummies.spice); garbled inputs that it must refuse; and, with ngspice and the IHP kit (needed, as
for `make layout`), a dummy's capacitor against the mean of its small-signal capacitance from .ac runs."""

import importlib.util
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASE = os.path.join(HERE, "cases", "pex", "dummies.spice")
spec = importlib.util.spec_from_file_location("pex_trim", os.path.join(HERE, "..", "layout", "pex_trim.py"))
pt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pt)


def case_lines():
    with open(CASE) as f:
        return f.readlines()


def stub(seen):
    """A stand-in for the ngspice runs: 1 fF, 2 fF, ... for the cases in order; records the cases."""
    def caps(cases):
        seen.extend(cases)
        return [(k + 1) * 1e-15 for k in range(len(cases))]
    return caps


def test_dummies_dropped_and_kept_as_capacitors():
    seen = []
    out, s = pt.trim(case_lines(), stub(seen))
    names = [ln.split()[0] for ln in out if ln[:1] in "XxCcRr"]
    assert names == ["X0", "Cdummy_X1", "X3", "X4", "X5", "Cdummy_X6", "Cdummy_X7", "X8", "Cw0", "Cw1", "Rfloat0"]
    caps = {ln.split()[0]: ln.split()[1:] for ln in out if ln.startswith("Cdummy_")}
    assert caps["Cdummy_X1"] == ["xpa_sa", "VSS", "1e-15"]
    assert caps["Cdummy_X6"] == ["xl_t", "VSS", "2e-15"]
    assert caps["Cdummy_X7"] == ["xpa_sa", "VSS", "3e-15"]
    assert not any("X2 " in ln for ln in out if not ln.startswith("*"))   # all four on VDD: nothing in its place
    assert s == dict(cell="gf_slice", mos=7, dropped=4, capacitors=3, cap_total=pytest.approx(6e-15))
    # each capacitor from its own line, over its net's range
    assert [(w[0], lo, hi, vb) for w, lo, hi, vb in seen] == [
        ("X1", *pt.RANGES["xpa_sa"], 0.0), ("X6", *pt.RANGES["xl_t"], 0.0), ("X7", *pt.RANGES["xpa_sa"], 0.0)]
    assert "as=0" in seen[2][0] and "w=5u" in seen[2][0]                 # the continuation line joined


def test_every_other_line_as_magic_wrote_it():
    lines = case_lines()
    out, _ = pt.trim(lines, stub([]))
    dropped = {"X1", "X2", "X6", "X7"}
    kept_in = []
    skip = False
    for ln in lines:
        if ln.startswith("+"):
            if not skip:
                kept_in.append(ln)
            continue
        skip = ln.split()[0] in dropped if ln.strip() else False
        if not skip:
            kept_in.append(ln)
    kept_out = [ln for ln in out if not ln.startswith("Cdummy_") and not re.match(r"\* X\d+ \(", ln)]
    assert kept_out == kept_in


GARBLED = {
    "not Magic's": ("* gf_slice, extracted by Magic", "* gf_slice, written by hand"),
    "three nets": ("X0 op1 INP xpa_sa VSS sg13_lv_nmos", "X0 op1 INP sg13_lv_nmos"),
    "unknown element": ("Cw1 xl_t VSS 3.4e-16", "M9 xl_t VSS VSS VSS nmos"),
    "unknown model": ("X4 op1 VDD VSS rppd", "X4 op1 VDD VSS rppd_x"),
    "capacitor value": ("Cw1 xl_t VSS 3.4e-16", "Cw1 xl_t VSS 3.4x-16"),
    "drain is source, gate apart": ("X8 xl_t CLK VSS VSS", "X8 xl_t CLK xl_t VSS"),
    "dummy on an unknown net": ("X6 xl_t xl_t xl_t VSS", "X6 xl_q xl_q xl_q VSS"),
    "no .ends": (".ends gf_slice", "* end"),
    "parameters before the model": ("X3 xl_t xl_t VSS VSS sg13_lv_nmos ad=0.38p", "X3 xl_t xl_t VSS VSS ad=0.38p sg13_lv_nmos"),
    "a second element of one name": ("X8 xl_t CLK", "X0 xl_t CLK"),
}


@pytest.mark.parametrize("what", sorted(GARBLED))
def test_garbled_input_fails(what):
    old, new = GARBLED[what]
    text = "".join(case_lines())
    assert old in text, what
    with pytest.raises(SystemExit, match="pex_trim"):
        pt.trim(text.replace(old, new, 1).splitlines(keepends=True), stub([]))


def test_values():
    assert pt.spice_number("0.95p") == pytest.approx(0.95e-12)
    assert pt.spice_number("0.20856m") == pytest.approx(0.20856e-3)
    assert pt.spice_number("3.4e-16") == pytest.approx(3.4e-16)
    assert pt.spice_number("1e15") == pytest.approx(1e15)
    with pytest.raises(ValueError):
        pt.spice_number("3.4x-16")


KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice")

AC_DECK = """* pex_trim check: small-signal C of one dummy over its range, tt, mismatch off
.lib {kit}/models/cornerMOSlv.lib mos_tt
.temp 27
XD n n n 0 {params}
VN n 0 dc {v0} ac 1
.control
foreach v {points}
  alter vn dc = $v
  ac lin 1 1e8 1e8
  let c = -imag(i(vn)) / (2 * pi * 1e8)
  print c
end
.endc
.end
"""


def needs_kit():
    if shutil.which("ngspice") is None or not os.path.isdir(KIT):
        pytest.fail("needs ngspice and the IHP SG13G2 kit under PDK_ROOT (as `make layout` does)")


def test_capacitor_is_the_mean_of_the_small_signal_c(tmp_path):
    """The charge over the range (pex_trim's ngspice ramp) against the trapezoid mean of .ac's C at 13 points."""
    needs_kit()
    lines = case_lines()
    logical, _, dummies = pt.read(lines)
    cases = pt.dummy_cases(logical, dummies)
    caps = pt.capacitances(cases)
    for (words, lo, hi, _), c in zip(cases, caps):
        pts = [lo + (hi - lo) * k / 12 for k in range(13)]
        params = " ".join(words[5:])
        (tmp_path / "deck.sp").write_text(AC_DECK.format(kit=KIT, params=params, v0=lo,
                                                         points=" ".join(f"{v:.6g}" for v in pts)))
        with open(os.path.join(KIT, ".spiceinit")) as f:
            (tmp_path / ".spiceinit").write_text(f.read() + "\nset num_threads=1\n")
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                           env=dict(os.environ, PDK="ihp-sg13g2"), timeout=120)
        assert p.returncode == 0, p.stdout[-1500:] + p.stderr[-1500:]
        cv = [float(x) for x in re.findall(r"^c = (\S+)", p.stdout, re.M)]
        assert len(cv) == 13, p.stdout[-1500:]
        mean = (sum(cv) - (cv[0] + cv[-1]) / 2) / 12
        assert c == pytest.approx(mean, rel=3e-3), (words[0], c, mean)
        assert 1e-15 < c < 20e-15


def test_main_writes_the_netlist(tmp_path):
    needs_kit()
    out = tmp_path / "pex.spice"
    pt.main(["pex_trim.py", CASE, str(out)])
    text = out.read_text()
    assert text.startswith("* gf_slice: written by layout/pex_trim.py")
    assert len(re.findall(r"^Cdummy_X\d+ ", text, re.M)) == 3
    assert not re.search(r"^X[1267] ", text, re.M)
