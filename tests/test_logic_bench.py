"""benches/logic.py: its reading of the simulators' output, its window arithmetic and its failures
when it cannot run; and the synchroniser window's derivation against the kit's Liberty."""
import importlib.util
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "logic.py")

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

KEYS = ["failures", "checks", "tb_done"]


def test_parse_reads_figures_among_other_lines():
    text = ("MISMATCH 27000 ps 3 ns after a rising edge: d=0010 expected 3\n"
            "failures = 2\nchecks = -1\ntb_done = 1\n"
            "logic_tb.sv:355: $finish called at 434868000 (1ps)\n")
    assert logic.parse_figures(text, KEYS, "tb_done") == {"failures": 2, "checks": -1, "tb_done": 1}


@pytest.mark.parametrize("text, says", [
    ("failures = 0\ntb_done = 1\n", "missing figures: checks"),
    ("failures = 0\nchecks = 3\n", "missing figures: tb_done"),
    ("failures = 0\nchecks = 3\nfailures = 0\ntb_done = 1\n", "printed twice"),
    ("failures = x\nchecks = 3\ntb_done = 1\n", "unparsed figure line"),
    ("failures = 1.5\nchecks = 3\ntb_done = 1\n", "unparsed figure line"),
    ("tb_done = 1\nfailures = 0\nchecks = 3\n", "did not finish"),
    ("failures = 0\nchecks = 3\ntb_done = 0\n", "did not finish"),
])
def test_parse_refuses_incomplete_output(text, says):
    with pytest.raises(logic.BenchError, match=says):
        logic.parse_figures(text, KEYS, "tb_done")


def test_farthest_from_24():
    assert logic.farthest(24, 24) == 24
    assert logic.farthest(24, 25) == 25
    assert logic.farthest(23, 24) == 23
    assert logic.farthest(23, 25) == 25      # a tie: the greater
    assert logic.farthest(22, 65) == 65


def test_phase_count():
    """Phases strictly inside (after, period - before): 1001 .. 2599 ps in 1 ps steps."""
    assert logic.expected_phases((1400, 1000), 1, 4000) == 1599
    assert logic.expected_phases((1400, 1000), 10, 4000) == 159   # 1010 .. 2590
    assert logic.SYNC_WINDOW_PS == (logic.T_REC_PS + logic.T_SKEW_PS,
                                    logic.T_REM_PS + logic.T_SKEW_PS)


def run_script(env):
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)


def test_fails_without_work_folder():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = run_script(env)
    assert r.returncode == 1 and "SIGNOFF_DIR" in r.stderr and r.stdout == ""


def test_fails_without_icarus(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path))
    r = run_script(env)
    assert r.returncode == 1 and "iverilog is not on PATH" in r.stderr and r.stdout == ""


# ---- the window's flop arcs, read again from the kit's Liberty ----
LIBDIR = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"),
                      "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
LIBS = ["sg13g2_stdcell_slow_1p08V_125C.lib", "sg13g2_stdcell_fast_1p32V_m40C.lib"]
CELLS = ["sg13g2_dfrbpq_1", "sg13g2_dfrbp_1"]
ARC = re.compile(r'related_pin : "CLK";\s*sdf_edges : both_edges;\s*timing_type : '
                 r'(recovery_rising|removal_rising);\s*rise_constraint \(\w+\) \{\s*'
                 r'index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^;]*)\);')


def arcs_ps(lib, cell, max_slew_ns=0.52):
    """Worst recovery_rising and removal_rising of RESET_B against CLK, in ps, over the table
    entries whose slews (both pins) are at most max_slew_ns."""
    with open(os.path.join(LIBDIR, lib)) as f:
        text = f.read()
    start = text.index(f"cell ({cell})")
    body = text[start:text.index("\n  cell (", start + 10)]
    worst = {}
    for m in ARC.finditer(body):
        i1 = [float(x) for x in m.group(2).split(",")]
        i2 = [float(x) for x in m.group(3).split(",")]
        rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(4))]
        worst[m.group(1)] = 1000 * max(rows[a][b] for a in range(len(i1)) for b in range(len(i2))
                                       if i1[a] <= max_slew_ns and i2[b] <= max_slew_ns)
    assert set(worst) == {"recovery_rising", "removal_rising"}, (lib, cell, worst)
    return worst


@pytest.fixture(scope="module")
def worst_arcs():
    if not os.path.isdir(LIBDIR):
        pytest.fail(f"no Liberty folder {LIBDIR} (PDK_ROOT)")
    arcs = [arcs_ps(lib, cell) for lib in LIBS for cell in CELLS]
    return (max(a["recovery_rising"] for a in arcs), max(a["removal_rising"] for a in arcs))


def test_recovery_is_the_libraries_rounded_up(worst_arcs):
    rec, _ = worst_arcs
    assert rec == pytest.approx(399.1, abs=0.1)
    assert rec <= logic.T_REC_PS < rec + 5


def test_removal_is_negative_and_clamped_to_the_edge(worst_arcs):
    _, rem = worst_arcs
    assert rem == pytest.approx(-20.2, abs=0.1)
    assert rem < 0 and logic.T_REM_PS == 0
