"""measure.wrdata: real ngspice 45 output (tests/cases/measure/wrdata_probe.cir)
in both layouts, with and without names, and garbled files."""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.wrdata import parse_wrdata, read_wrdata

CASES = Path(__file__).parent / "cases" / "measure"


@pytest.mark.parametrize("name,kw", [
    ("wrdata_pairs.txt", dict(nvec=2)),
    ("wrdata_pairs.txt", dict(singlescale=False)),
    ("wrdata_single.txt", dict(nvec=2)),
    ("wrdata_single.txt", dict(singlescale=True)),
    ("wrdata_pairs_names.txt", {}),
    ("wrdata_single_names.txt", {}),
])
def test_layouts_agree(name, kw):
    ref = read_wrdata(CASES / "wrdata_pairs.txt", nvec=2)
    d = read_wrdata(CASES / name, **kw)
    assert len(d) == 62 and d.nvec == 2
    assert np.array_equal(d.t, ref.t)
    assert np.array_equal(d.values, ref.values)
    # the probe: v(a) ramps 1 V in 1 ns; v(b) lags through 1 kohm, 1 pF
    assert d.t[-1] == pytest.approx(5e-9)
    assert d[0][-1] == pytest.approx(1.0)
    assert 0.9 < d[1][-1] < 1.0


def test_header_names():
    d = read_wrdata(CASES / "wrdata_single_names.txt")
    assert d.singlescale and d.names == ["v(a)", "v(b)"]
    assert np.array_equal(d["v(b)"], d[1])
    d = read_wrdata(CASES / "wrdata_pairs_names.txt")
    assert not d.singlescale and d.names == ["v(a)", "v(b)"]
    with pytest.raises(MeasureError, match=r"no vector 'v\(c\)'"):
        d["v(c)"]


def test_names_given():
    d = read_wrdata(CASES / "wrdata_pairs.txt", names=["inp", "out"])
    assert np.array_equal(d["out"], d[1])


def test_one_vector_either_layout():
    d = parse_wrdata("0 1\n1 2\n2 3\n", nvec=1)
    assert list(d.t) == [0, 1, 2] and list(d[0]) == [1, 2, 3]


@pytest.mark.parametrize("name,kw,msg", [
    ("wrdata_empty.txt", dict(nvec=2), "empty file"),
    ("wrdata_nan.txt", dict(nvec=2), "line 2: NaN"),
    ("wrdata_ragged.txt", dict(nvec=2), "line 2: ragged row, 3 columns"),
    ("wrdata_scale_mismatch.txt", dict(nvec=2), "scale column 3 differs"),
    ("wrdata_two_records.txt", dict(nvec=1), "line 3: blank line inside the data"),
    ("wrdata_pairs.txt", dict(nvec=4), "4 columns fit neither 4"),
    ("wrdata_pairs.txt", dict(nvec=3), "columns 3, 5, .. repeat the scale"),
    ("wrdata_single.txt", dict(singlescale=False), "odd"),
    ("wrdata_pairs.txt", {}, "no header; give nvec or singlescale"),
])
def test_garbled_files(name, kw, msg):
    with pytest.raises(MeasureError, match=msg):
        read_wrdata(CASES / name, **kw)


@pytest.mark.parametrize("text,msg", [
    ("", "empty file"),
    ("\n\n", "empty file"),
    ("time v(a)\n", "header only"),
    ("0 1\n1 x\n", "non-numeric token 'x'"),
    ("0 1\n1 inf\n", "NaN or infinite"),
    ("0 1\n1 -nan\n", "NaN or infinite"),
    ("time v(a) v(b)\n0 1\n", "header has 3 names but the rows have 2"),
])
def test_garbled_text(text, msg):
    with pytest.raises(MeasureError, match=msg):
        parse_wrdata(text, nvec=1)


def test_trailing_blank_lines_ok():
    d = parse_wrdata("0 1\n1 2\n\n\n", nvec=1)
    assert len(d) == 2
