"""benches/flow.py: the routed back end's figures from the flow's reports, on a synthetic report tree."""

import importlib.util
import json
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
spec = importlib.util.spec_from_file_location("flow_bench", os.path.join(HERE, "..", "benches", "flow.py"))
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ORFS = os.path.join("ihp-sg13g2", "gf_backend", "base")
STA = {
    "slow": {"setup_slack_ns": 0.17, "hold_slack_ns": 0.28},
    "fast": {"setup_slack_ns": 0.66, "hold_slack_ns": 0.12},
}
ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 21.
[INFO DRT-0198] Complete detail routing.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
[INFO ANT-0002] Found {ant} net violations.
[INFO ANT-0001] Found {ant} pin violations.
"""


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def tree(root, drc=0, ant=0, drc_rpt=0):
    """A project root with the flow's inputs (old) and every report the bench reads (new)."""
    for rel in flow.SOURCES:
        write(os.path.join(root, rel), "source\n")
        os.utime(os.path.join(root, rel), (1e9, 1e9))
    w = os.path.join(root, "build", "flow")
    write(os.path.join(w, "results", ORFS, "6_final.odb"), "odb")
    write(os.path.join(w, "logs", ORFS, "5_2_route.log"), ROUTE_LOG.format(drc=drc, ant=ant))
    write(os.path.join(w, "reports", ORFS, "5_route_drc.rpt"),
          "violation type: Short\n\tsrcs: a b\n" * drc_rpt)
    write(os.path.join(w, "reports", ORFS, "drt_antennas.log"), "")
    write(os.path.join(w, "logs", ORFS, "5_2_route.json"),
          json.dumps({"detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": ant}))
    write(os.path.join(w, "logs", ORFS, "6_report.json"),
          json.dumps({"finish__design__instance__count__stdcell": 284, "finish__design__instance__area__stdcell":
                      3750.4, "finish__design__die__area": 22500.0}))
    for c, s in STA.items():
        write(os.path.join(w, "reports", f"sta_{c}.txt"),
              f"# sta\ncorner = {c}\nsetup_slack_ns = {s['setup_slack_ns']}\nhold_slack_ns = {s['hold_slack_ns']}\n"
              "pd_bound_slack_ns = 0.2\nclock_latency_min_ns = 0.3\nclock_latency_max_ns = 0.37\n"
              "max_slew_violations = 0\nmax_cap_violations = 0\nmax_fanout_violations = 0\n"
              "unannotated_drivers = 0\n")
    write(os.path.join(w, "reports", "power_typ.txt"),
          "# power\nbackend_power_mw = 1.1066\nvectorless_bound_mw = 2.49\n")
    return w


def as_dict(out):
    return {name: value for name, value, _ in out}


def test_figures_read_and_combined(tmp_path):
    tree(str(tmp_path))
    f = as_dict(flow.figures(str(tmp_path)))
    assert f["route_violations"] == 0
    assert f["setup_slack_ns"] == pytest.approx(0.17)   # worst of slow 0.17 and fast 0.66
    assert f["hold_slack_ns"] == pytest.approx(0.12)    # worst of slow 0.28 and fast 0.12
    assert f["backend_power_mw"] == pytest.approx(1.1066)
    assert f["cells"] == 284 and f["area_um2"] == pytest.approx(3750.4)


def test_route_violations_add_drc_and_antennas(tmp_path):
    tree(str(tmp_path), drc=3, ant=2, drc_rpt=4)
    f = as_dict(flow.figures(str(tmp_path)))
    assert f["drc_violations"] == 4       # the largest of the router's log, report and metric
    assert f["antenna_violations"] == 2
    assert f["route_violations"] == 6


@pytest.mark.parametrize("rel", [
    os.path.join("reports", "sta_fast.txt"),
    os.path.join("reports", "power_typ.txt"),
    os.path.join("logs", ORFS, "5_2_route.log"),
    os.path.join("results", ORFS, "6_final.odb"),
])
def test_missing_report_fails(tmp_path, rel):
    w = tree(str(tmp_path))
    os.remove(os.path.join(w, rel))
    with pytest.raises(flow.FlowReportError, match="missing"):
        flow.figures(str(tmp_path))


def test_report_older_than_the_layout_fails(tmp_path):
    w = tree(str(tmp_path))
    os.utime(os.path.join(w, "reports", "power_typ.txt"), (1.5e9, 1.5e9))
    with pytest.raises(flow.FlowReportError, match="older"):
        flow.figures(str(tmp_path))


def test_layout_older_than_the_rtl_fails(tmp_path):
    tree(str(tmp_path))
    os.utime(os.path.join(str(tmp_path), "rtl", "gf_backend.sv"))  # the RTL edited after the flow ran
    os.utime(os.path.join(str(tmp_path), "build", "flow", "results", ORFS, "6_final.odb"), (1.5e9, 1.5e9))
    with pytest.raises(flow.FlowReportError, match="older"):
        flow.figures(str(tmp_path))


def test_unparsed_slack_fails(tmp_path):
    w = tree(str(tmp_path))
    p = os.path.join(w, "reports", "sta_slow.txt")
    with open(p) as f:
        text = f.read().replace("setup_slack_ns = 0.17", "setup_slack_ns = INF")
    write(p, text)
    with pytest.raises(flow.FlowReportError, match="not a number"):
        flow.figures(str(tmp_path))


def test_unfinished_routing_fails(tmp_path):
    w = tree(str(tmp_path))
    write(os.path.join(w, "logs", ORFS, "5_2_route.log"), "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowReportError, match="did not complete"):
        flow.figures(str(tmp_path))
