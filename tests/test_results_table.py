"""docs/results_table.py: the results table and the run figures, on a synthetic run folder."""

import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
spec = importlib.util.spec_from_file_location("results_table", os.path.join(HERE, "..", "docs", "results_table.py"))
rt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rt)

DNL = [("tt sample 1", 0.10), ("tt sample 2", 0.30), ("ss_cold sample 1", 0.45), ("ff_hot sample 1", 0.20)]


def run_tree(tmp_path, gf_rows=None, slice_rows=None):
    """build/signoff/{gimlet_flash,gf_slice,gf_bias,gf_clkbuf,gf_ladder,gf_core}/spec/values.csv under tmp_path; returns the
    gimlet_flash folder."""
    gf_rows = gf_rows if gf_rows is not None else (
        [("dnl", w, v) for w, v in DNL] + [("codes", "tt", 16), ("codes", "ss_cold", 15)]
        + [("enob_tran", "tt", 3.86), ("enob_tran", "ss_cold", 3.84)])
    slice_rows = slice_rows if slice_rows is not None else [("slice_decide", "tt sample 1", 0)]
    ladder_rows = [("switch_r", "tt", 19.5), ("switch_r", "ss_cold", 22.6)]
    bias_rows = [("vbp_settle", "tt", 15.1), ("vbp_settle", "ss_cold", 16.9)]
    clkbuf_rows = [("clkbuf_delay", "tt", 0.093), ("clkbuf_delay", "ss_cold", 0.139)]
    core_rows = [("clk_skew", "tt", 2.14), ("clk_skew", "ff_hot", 2.26)]
    for name, rows in (("gimlet_flash", gf_rows), ("gf_slice", slice_rows), ("gf_bias", bias_rows),
                       ("gf_clkbuf", clkbuf_rows), ("gf_ladder", ladder_rows), ("gf_core", core_rows)):
        d = tmp_path / "build" / "signoff" / name / "spec"
        d.mkdir(parents=True)
        (d / "values.csv").write_text("row,where,value,unit,netlist\n"
                                      + "".join(f"{r},{w},{v},x,schematic\n" for r, w, v in rows))
    return tmp_path / "build" / "signoff" / "gimlet_flash"


def row_line(block, name):
    hits = [ln for ln in block.splitlines() if ln.startswith(f"| {name} |")]
    assert len(hits) == 1, name
    return [c.strip() for c in hits[0].strip("|").split("|")]


def test_typical_is_tt_or_the_mean_of_tt_samples():
    assert rt.typical([(3.0, "ss_cold"), (2.0, "tt")]) == 2.0
    assert rt.typical([(v, w) for w, v in DNL]) == pytest.approx(0.2)
    assert rt.typical([(1.0, "ff_hot")]) is None


def test_worst_margin_and_columns(tmp_path):
    block = rt.table("abc1234", run_tree(tmp_path), pending=set())
    assert block.startswith(rt.BEGIN) and block.endswith(rt.END)
    assert "Run: `.ci/run` at commit abc1234." in block
    dnl = row_line(block, "dnl")
    assert dnl[3] == "0.2"                              # typical: mean of the tt samples
    assert dnl[4] == "0.45 (ss_cold sample 1)"          # worst
    assert dnl[5] == "0.05"                             # margin to 0.5
    assert dnl[6] == "0.1 to 0.45 (4 runs)"
    assert dnl[7] == rt.VIEW_CORE
    codes = row_line(block, "codes")                    # a row past its limit: negative margin
    assert codes[3] == "16" and codes[4] == "15 (ss_cold)" and codes[5] == "-1"
    skew = row_line(block, "clk_skew")                  # the drawn core's own configuration
    assert skew[4] == "2.26 (ff_hot)" and skew[7] == rt.VIEWS["skew"]


def test_unmeasured_rows_name_their_reason(tmp_path):
    block = rt.table("abc1234", run_tree(tmp_path), pending={"gimlet_flash:spec:power"})
    assert "not measured (on `signoff/pending`)" in row_line(block, "power")[4]
    assert row_line(block, "enob")[4] == "not measured (not in this run)"
    assert row_line(block, "enob_stretch (stretch)")[4] == "not measured (stretch row, not in this run)"


def test_new_benches_have_views():
    for bench in ("model", "model_ramp", "logic", "flow"):
        assert bench in rt.VIEWS
    assert rt.VIEWS["logic"] == "RTL (Icarus Verilog)"


def test_both_files_get_the_same_table_and_the_datasheet_its_figures(tmp_path):
    run = run_tree(tmp_path)
    log = run / "spec" / "sine" / "tt"
    log.mkdir(parents=True)
    (log / "run.log").write_text("analog_power_mw = 1.0\nanalog_power_mw = 4.48055\n")   # the last line counts
    readme = tmp_path / "README.md"
    sheet = tmp_path / "datasheet.md"
    readme.write_text(f"head\n{rt.BEGIN}\nold\n{rt.END}\ntail\n")
    sheet.write_text(f"a\n{rt.BEGIN}\nold\n{rt.END}\nb\n{rt.FIG_BEGIN}\nold\n{rt.FIG_END}\nc\n")
    rt.write("abc1234", run, [readme, sheet], pending=set())
    r, s = readme.read_text(), sheet.read_text()
    table = r[r.index(rt.BEGIN):r.index(rt.END)]
    assert table in s and r.startswith("head\n") and r.endswith("tail\n")
    figs = s[s.index(rt.FIG_BEGIN):s.index(rt.FIG_END)]
    assert "| 4.481 mW | tt | `sine/tt/run.log`: `analog_power_mw` |" in figs
    assert "not measured in this run" in figs            # every other figure's log is absent
    assert rt.FIG_BEGIN not in r


def test_garbled_figure_or_missing_markers_write_nothing(tmp_path):
    run = run_tree(tmp_path)
    log = run / "spec" / "sine" / "tt"
    log.mkdir(parents=True)
    (log / "run.log").write_text("analog_power_mw = nan\n")
    readme = tmp_path / "README.md"
    sheet = tmp_path / "datasheet.md"
    readme.write_text(f"{rt.BEGIN}\nold\n{rt.END}\n")
    sheet.write_text(f"{rt.BEGIN}\nold\n{rt.END}\n{rt.FIG_BEGIN}\nold\n{rt.FIG_END}\n")
    with pytest.raises(rt.TableError, match="analog_power_mw"):
        rt.write("abc1234", run, [readme, sheet], pending=set())
    assert readme.read_text() == f"{rt.BEGIN}\nold\n{rt.END}\n"          # nothing written
    (log / "run.log").write_text("analog_power_mw = 4.5\n")
    sheet.write_text("no markers\n")
    with pytest.raises(rt.TableError, match="marker"):
        rt.write("abc1234", run, [readme, sheet], pending=set())
    assert readme.read_text() == f"{rt.BEGIN}\nold\n{rt.END}\n"


def test_missing_or_garbled_values(tmp_path):
    with pytest.raises(rt.TableError, match="signoff run"):
        rt.table("abc1234", tmp_path / "build" / "signoff" / "gimlet_flash", pending=set())
    run = run_tree(tmp_path, gf_rows=[("dnl", "tt sample 1", "n/a")])
    with pytest.raises(rt.TableError, match="unreadable value"):
        rt.table("abc1234", run, pending=set())


def test_a_row_the_report_marks_as_an_error_says_why(tmp_path):
    run = run_tree(tmp_path, gf_rows=[("codes", "tt", 16)])
    (run / "report.json").write_text(
        '{"checks": {"spec": {"items": [{"name": "dnl", "status": "error", "text": "3 of 24 runs gave no value: '
        'at ss_cold sample 4, the command exited with 1"}, {"name": "codes", "status": "pass", "text": "ok"}]}}}')
    block = rt.table("abc1234", run, pending={"gimlet_flash:spec:dnl"})
    assert row_line(block, "dnl")[4] == ("not measured (3 of 24 runs gave no value; "
                                         "`build/signoff/gimlet_flash/report.json`)")
    assert row_line(block, "inl")[4] == "not measured (not in this run)"
