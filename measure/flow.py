"""Runs the sequencer through the stock OpenROAD flow and prints its violations and worst slacks."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib"}
STAGE = "sky130hd/seq/base"
TIMING = ("setup_slack_ns", "hold_slack_ns", "antenna_nets", "unrouted_nets", "registers", "clocked_registers")


class FlowError(Exception):
    pass


def drc_count(text):
    """Violations in the detailed router's report, one 'violation type' block each."""
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0 and text.strip():
        raise FlowError("the router's DRC report has text but no violation in a known form")
    return count


def timing(text):
    """The figures that the timing script printed for one corner."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        if name in TIMING:
            try:
                found[name] = float(value)
            except ValueError:
                raise FlowError(f"{name} reads {value!r}, not a number") from None
    missing = [name for name in TIMING if name not in found]
    if missing:
        raise FlowError(f"the timing run printed no {', '.join(missing)}")
    if found["registers"] < 1 or found["clocked_registers"] != found["registers"]:
        raise FlowError(f"PHI1 clocks {found['clocked_registers']:.0f} of {found['registers']:.0f} registers")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if not math.isfinite(found[name]) or abs(found[name]) > 1e6:
            raise FlowError(f"{name} is {found[name]:g}, so no path was timed")
    return found


def figures(drc_text, timings):
    """violations, slack_slow_ns and slack_fast_ns from the DRC report and each corner's timing text."""
    results = {name: timing(text) for name, text in timings.items()}
    violations = drc_count(drc_text)
    violations += max(result["antenna_nets"] for result in results.values())
    violations += max(result["unrouted_nets"] for result in results.values())
    found = {"violations": violations}
    for corner in CORNERS:
        if corner not in results:
            raise FlowError(f"no timing run at the {corner} corner")
        found[f"slack_{corner}_ns"] = min(results[corner]["setup_slack_ns"], results[corner]["hold_slack_ns"])
    return found


def run(command, log, environment):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        raise FlowError(f"{command[0]} stopped with status {status}, see {log}")


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    work = os.path.join(folder, "orfs")
    results = os.path.join(work, "results", STAGE)
    os.makedirs(folder, exist_ok=True)

    environment = dict(os.environ, PDK_ROOT=pdk_root, FLOW_HOME=flow_home, TMPDIR="/tmp")
    try:
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/seq.mk", f"PROJECT_ROOT={ROOT}", f"WORK_HOME={work}",
             os.path.join(work, "logs", STAGE, "6_report.log")], os.path.join(folder, "flow.log"), environment)

        with open(os.path.join(work, "reports", STAGE, "5_route_drc.rpt")) as report:
            drc_text = report.read()

        timings = {}
        for corner, library in CORNERS.items():
            log = os.path.join(folder, f"sta_{corner}.log")
            run(["openroad", "-exit", "-no_init", "-threads", "1", os.path.join(ROOT, "flow", "sta.tcl")], log,
                dict(environment, SEQUENCER_LIB=os.path.join(pdk_root, LIBRARY, library),
                     SEQUENCER_ODB=os.path.join(results, "6_final.odb"),
                     SEQUENCER_SPEF=os.path.join(results, "6_final.spef"),
                     SEQUENCER_SDC=os.path.join(ROOT, "flow", "seq.sdc")))
            with open(log) as text:
                timings[corner] = text.read()

        found = figures(drc_text, timings)
    except (OSError, FlowError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
