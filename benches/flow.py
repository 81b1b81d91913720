#!/usr/bin/env python3
"""flow: the routed back end's figures, read off the reports of `make flow` (flow/flow.mk).

A command bench with no corners: the back end's flow judges its own slow and fast library corners, and the
reports are a build product that `make flow` leaves in build/flow/ before sign-off. Prints (bare names;
signoff adds "flow."):

    route_violations   detailed-routing violations (the router's last count, its DRC report and its metric,
                       the largest of the three) plus antenna violations (nets; check_antennas after routing)
    setup_slack_ns     worst setup slack over the slow and fast corners (flow/sta_corner.tcl: the committed
                       SDC with its 5 % derate, parasitics extracted afresh, max RC at slow and min RC at fast)
    hold_slack_ns      worst hold slack over both corners
    backend_power_mw   the back end's power at typical, 250 MHz (flow/power_typ.tcl)
    informational: setup/hold slack at each corner, PD's bound, clock insertion delay at each corner, cell
    count and area (without fill), die area, DRC and antenna counts, power's vectorless bound

Exits 1, with a message on stderr, when a report is missing, cannot be parsed, or is older than the RTL, the
SDC or the flow's configuration: a figure that was not read is never printed as a number.
"""

import json
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ORFS = ("ihp-sg13g2", "gf_backend", "base")
SOURCES = ["rtl/gf_backend.sv", "flow/gf_backend.sdc", "flow/config.mk"]
CORNERS = ("slow", "fast")


class FlowReportError(Exception):
    """A report that is missing, stale or unreadable; the message names it."""



def newest_source(root=ROOT):
    """The newest mtime among the flow's inputs (each must exist)."""
    times = []
    for rel in SOURCES:
        p = os.path.join(root, rel)
        if not os.path.exists(p):
            raise FlowReportError(f"{rel}: missing")
        times.append(os.path.getmtime(p))
    return max(times)


def read_text(path, not_before):
    """A report's text, refusing one that is missing or older than not_before (an mtime)."""
    if not os.path.isfile(path):
        raise FlowReportError(f"{path}: missing (run `make flow`)")
    if os.path.getmtime(path) < not_before:
        raise FlowReportError(f"{path}: older than the RTL, SDC or flow configuration (run `make flow`)")
    with open(path) as f:
        return f.read()


def read_figures(path, not_before, names):
    """'name = number' lines of one of the flow's own reports; every name asked for must be there."""
    text = read_text(path, not_before)
    found = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if m:
            found[m.group(1)] = m.group(2)
    out = {}
    for n in names:
        if n not in found:
            raise FlowReportError(f"{path}: no '{n} = ...' line")
        try:
            out[n] = float(found[n])
        except ValueError:
            out[n] = math.nan
        if not math.isfinite(out[n]):
            raise FlowReportError(f"{path}: {n} = {found[n]!r} is not a number")
    return out


def last_int(pattern, text, what):
    hits = re.findall(pattern, text)
    if not hits:
        raise FlowReportError(f"{what}: no line matches {pattern!r}")
    return int(hits[-1])


def route_violations(work, not_before):
    """Detailed-route and antenna violations: (drc, antenna_nets, antenna_pins)."""
    log = read_text(os.path.join(work, "logs", *ORFS, "5_2_route.log"), not_before)
    drc_log = last_int(r"Number of violations = (\d+)", log, "5_2_route.log")
    if "Complete detail routing" not in log:
        raise FlowReportError("5_2_route.log: detailed routing did not complete")
    rpt = read_text(os.path.join(work, "reports", *ORFS, "5_route_drc.rpt"), not_before)
    drc_rpt = len(re.findall(r"^\s*violation type", rpt, flags=re.M))
    metrics = json.loads(read_text(os.path.join(work, "logs", *ORFS, "5_2_route.json"), not_before))
    try:
        drc_metric = int(metrics["detailedroute__route__drc_errors"])
        ant_metric = int(metrics["detailedroute__antenna__violating__nets"])
    except (KeyError, TypeError, ValueError) as e:
        raise FlowReportError(f"5_2_route.json: no usable routing metric ({e})") from None
    # check_antennas after routing (its report file stays empty when it finds nothing; the log counts).
    read_text(os.path.join(work, "reports", *ORFS, "drt_antennas.log"), not_before)
    ant_nets = last_int(r"\[INFO ANT-0002\] Found (\d+) net violations", log, "5_2_route.log")
    ant_pins = last_int(r"\[INFO ANT-0001\] Found (\d+) pin violations", log, "5_2_route.log")
    return max(drc_log, drc_rpt, drc_metric), max(ant_nets, ant_metric), ant_pins


def design_size(work, not_before):
    metrics = json.loads(read_text(os.path.join(work, "logs", *ORFS, "6_report.json"), not_before))
    try:
        return (int(metrics["finish__design__instance__count__stdcell"]),
                float(metrics["finish__design__instance__area__stdcell"]),
                float(metrics["finish__design__die__area"]))
    except (KeyError, TypeError, ValueError) as e:
        raise FlowReportError(f"6_report.json: no usable size metric ({e})") from None


def figures(root=ROOT):
    """Every figure of the bench, as an ordered list of (name, value, format)."""
    work = os.path.join(root, "build", "flow")
    not_before = newest_source(root)
    odb = os.path.join(work, "results", *ORFS, "6_final.odb")  # binary: only its presence and age are checked
    if not os.path.isfile(odb):
        raise FlowReportError(f"{odb}: missing (run `make flow`)")
    if os.path.getmtime(odb) < not_before:
        raise FlowReportError(f"{odb}: older than the RTL, SDC or flow configuration (run `make flow`)")
    routed = max(not_before, os.path.getmtime(odb))  # the STA and power reports must follow the layout

    drc, ant_nets, ant_pins = route_violations(work, not_before)
    sta = {}
    for c in CORNERS:
        sta[c] = read_figures(os.path.join(work, "reports", f"sta_{c}.txt"), routed,
                              ["setup_slack_ns", "hold_slack_ns", "pd_bound_slack_ns", "clock_latency_min_ns",
                               "clock_latency_max_ns", "max_slew_violations", "max_cap_violations",
                               "max_fanout_violations", "unannotated_drivers"])
        if sta[c]["unannotated_drivers"] != 0:
            raise FlowReportError(f"sta_{c}.txt: {sta[c]['unannotated_drivers']:.0f} drivers without parasitics")
    power = read_figures(os.path.join(work, "reports", "power_typ.txt"), routed,
                         ["backend_power_mw", "vectorless_bound_mw"])
    cells, area, die = design_size(work, not_before)

    out = [
        ("route_violations", drc + ant_nets, "{:.0f}"),
        ("setup_slack_ns", min(sta[c]["setup_slack_ns"] for c in CORNERS), "{:.4f}"),
        ("hold_slack_ns", min(sta[c]["hold_slack_ns"] for c in CORNERS), "{:.4f}"),
        ("backend_power_mw", power["backend_power_mw"], "{:.4f}"),
    ]
    for c in CORNERS:
        out.append((f"setup_slack_{c}_ns", sta[c]["setup_slack_ns"], "{:.4f}"))
        out.append((f"hold_slack_{c}_ns", sta[c]["hold_slack_ns"], "{:.4f}"))
    for c in CORNERS:
        out.append((f"pd_bound_slack_{c}_ns", sta[c]["pd_bound_slack_ns"], "{:.4f}"))
        out.append((f"clock_latency_{c}_ns", sta[c]["clock_latency_max_ns"], "{:.4f}"))
    out += [
        ("drc_violations", drc, "{:.0f}"),
        ("antenna_violations", ant_nets, "{:.0f}"),
        ("antenna_pin_violations", ant_pins, "{:.0f}"),
        ("electrical_violations", sum(sta[c][k] for c in CORNERS for k in
                                      ("max_slew_violations", "max_cap_violations", "max_fanout_violations")),
         "{:.0f}"),
        ("cells", cells, "{:.0f}"),
        ("area_um2", area, "{:.1f}"),
        ("die_area_um2", die, "{:.1f}"),
        ("backend_power_vectorless_bound_mw", power["vectorless_bound_mw"], "{:.4f}"),
    ]
    return out


def main():
    try:
        out = figures()
    except (FlowReportError, OSError, json.JSONDecodeError) as e:
        print(f"flow: error: {e}", file=sys.stderr)
        return 1
    for name, value, fmt in out:
        print(f"{name} = {fmt.format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
