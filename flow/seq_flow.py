#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
THREADS = 2

CONFIG = """\
export DESIGN_NAME = rotlyn_seq
export DESIGN_NICKNAME = rotlyn_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = {root}/rtl/rotlyn_seq.sv
export SDC_FILE = {flow}/rotlyn_seq.sdc
export SEQ_SDC = {flow}/rotlyn_seq.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = {flow}/post_cts.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = {flow}/make_tracks.tcl
export FASTROUTE_TCL = {flow}/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = {flow}/pre_route.tcl
"""

CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message):
    print(f"seq_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{' '.join(map(str, command))} exited {done.returncode}, see {log}")


def read_slacks(log):
    if not log.is_file():
        fail(f"{log} is missing")
    text = log.read_text(errors="replace")
    setup = re.search(r"^check_setup begin$(.*?)^check_setup end$", text, re.M | re.S)
    if not setup:
        fail(f"no check_setup report in {log}")
    if setup.group(1).strip():
        fail(f"check_setup in {log} is not clean:\n{setup.group(1).strip()}")
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} (\S+)$", text, re.M)
        if len(found) != 1:
            fail(f"{name} not read from {log}")
        try:
            value = float(found[0])
        except ValueError:
            fail(f"{name} in {log} is {found[0]!r}")
        # an unconstrained design reports a huge slack, never a figure
        if not math.isfinite(value) or abs(value) > 1e6:
            fail(f"{name} in {log} is {value}, no path was timed")
        figures[name] = value
    return figures


def worst(slacks):
    names = {name for figures in slacks.values() for name in figures}
    return {name: min(figures[name] for figures in slacks.values()) for name in sorted(names)}


def read_route_violations(metrics):
    if not metrics.is_file():
        fail(f"{metrics} is missing")
    try:
        data = json.loads(metrics.read_text())
    except ValueError:
        fail(f"{metrics} is not JSON")
    key = "detailedroute__route__drc_errors"
    if not isinstance(data, dict) or not isinstance(data.get(key), int):
        fail(f"{key} is not a count in {metrics}")
    return data[key]


def main():
    if len(sys.argv) > 1:
        out = Path(sys.argv[1]).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        fail("give a run folder, or run under signoff")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the flow scripts")
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2"

    work = out / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    config = out / "config.mk"
    config.write_text(CONFIG.format(root=ROOT, flow=FLOW))

    env = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()

    # stock flow up to routing
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
            f"NUM_CORES={THREADS}", "route"]
    run(make, out / "flow.log", env)
    results = work / "results" / "ihp-sg13g2" / "rotlyn_seq" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "rotlyn_seq" / "base"
    routed = results / "5_route.odb"
    if not routed.is_file():
        fail(f"{routed} is missing")
    violations = read_route_violations(logs / "5_2_route.json")

    # timing, one corner to a session
    slacks = {}
    for corner, lib in CORNER_LIBS.items():
        log = out / f"timing_{corner}.log"
        corner_env = dict(env,
                          ROUTED_ODB=str(routed),
                          CORNER_LIBS=str(platform / "lib" / lib),
                          SEQ_SDC=str(FLOW / "rotlyn_seq.sdc"),
                          RCX_RULES=str(platform / "rcx_patterns.rules"),
                          SPEF_OUT=str(out / f"rotlyn_seq_{corner}.spef"))
        run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
             str(FLOW / "timing.tcl")], log, corner_env)
        slacks[corner] = read_slacks(log)
        for name, value in slacks[corner].items():
            print(f"{corner}: {name} {value:.4f}", file=sys.stderr)

    least = worst(slacks)
    print(f"flow wall time {time.monotonic() - start:.0f} s", file=sys.stderr)
    print(f"setup_slack_ns = {least['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {least['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
