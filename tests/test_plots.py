"""docs/plots.py: a plot is made from the inputs it has, refuses missing or inconsistent ones, and says so."""

import importlib.util
import os

import numpy as np
import pytest

pytest.importorskip("matplotlib")

HERE = os.path.dirname(os.path.abspath(__file__))
spec = importlib.util.spec_from_file_location("plots", os.path.join(HERE, "..", "docs", "plots.py"))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

from measure.ramp import dnl_inl, ideal_transitions  # noqa: E402


def thresholds(run, dnl_error=0.0):
    rng = np.random.default_rng(3)
    for corner, n in plots.runs_of("dnl"):
        t = ideal_transitions() + rng.normal(0, 0.004, 15)
        lin = dnl_inl(t)
        d = run / "spec" / "thresholds" / f"{corner}_sample_{n}"
        d.mkdir(parents=True)
        (d / "command.log").write_text("".join(f"t{k} = {x:.6f}\n" for k, x in enumerate(t, 1))
                                       + f"dnl_max_lsb = {lin.dnl_max_lsb + dnl_error:.4f}\n"
                                       + f"inl_max_lsb = {lin.inl_max_lsb:.4f}\n")


def datasheet(tmp_path):
    p = tmp_path / "datasheet.md"
    p.write_text(f"x\n{plots.BEGIN}\nold\n{plots.END}\ny\n")
    return p


def test_partial_run_writes_what_it_can_and_fails(tmp_path, capsys):
    run = tmp_path / "run" / "gimlet_flash"
    thresholds(run)
    out = tmp_path / "out"
    ds = datasheet(tmp_path)
    rc = plots.main(["--run", str(run), "--commit", "abc1234", "--out", str(out), "--datasheet", str(ds)])
    assert rc == 1
    assert (out / "plot_linearity.png").is_file()
    assert (out / "plot_linearity.png").stat().st_size < 60_000
    for name in ("plot_ramp_tt.png", "plot_sine_spectrum.png", "plot_wake_tt.png", "plot_model_match.png"):
        assert not (out / name).exists()
    err = capsys.readouterr().err
    assert "spectrum: error" in err and "FAILED" in err
    text = ds.read_text()
    assert "![" in text and "(plot_linearity.png)" in text and "abc1234" in text
    assert "(plot_ramp_tt.png)" not in text and "not made from the run" in text
    assert text.startswith("x\n") and text.endswith("y\n")


def test_a_log_that_disagrees_with_its_own_levels_is_refused(tmp_path):
    run = tmp_path / "run" / "gimlet_flash"
    thresholds(run, dnl_error=0.01)
    with pytest.raises(plots.PlotError, match="dnl_max_lsb"):
        plots.plot_linearity(plots.Ctx(run, str(run), "abc1234"), tmp_path / "x.png")


def test_model_record_must_be_whole(tmp_path):
    p = tmp_path / "model_sine128.txt"
    p.write_text("# header\n" + "7\n" * 127)
    with pytest.raises(plots.PlotError, match="127 codes"):
        plots.read_codes(p, 128)
    p.write_text("# header\n" + "7\n" * 127 + "x\n")
    with pytest.raises(plots.PlotError, match="not an integer"):
        plots.read_codes(p, 128)


def test_commit_is_required_and_checked(tmp_path):
    run = tmp_path / "run" / "gimlet_flash"
    (run / "spec").mkdir(parents=True)
    assert plots.main(["--run", str(run), "--commit", "HEAD", "--datasheet", ""]) == 2
