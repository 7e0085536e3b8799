#!/usr/bin/env python3
"""OpenROAD flow of dpram_seq."""
import argparse
import json
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))


class FlowError(Exception):
    pass


def read_metrics(logs_dir):
    """(setup_ws, hold_ws, route_violations) from an ORFS log folder."""
    def load(name):
        path = os.path.join(logs_dir, name)
        try:
            with open(path) as f:
                return json.load(f)
        except (OSError, ValueError) as e:
            raise FlowError(f"cannot read {path}: {e}")

    def number(d, key, src):
        if key not in d:
            raise FlowError(f"{key} missing from {src}")
        v = d[key]
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise FlowError(f"{key} in {src} is {v!r}, not a number")
        return v

    fin = load("6_report.json")
    route = load("5_2_route.json")
    setup = number(fin, "finish__timing__setup__ws", "6_report.json")
    hold = number(fin, "finish__timing__hold__ws", "6_report.json")
    drc = number(route, "detailedroute__route__drc_errors", "5_2_route.json")
    ant = number(route, "detailedroute__antenna__violating__nets", "5_2_route.json")
    return float(setup), float(hold), int(drc) + int(ant)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", required=True, help="gate netlist from rtl/ (build/seq/dpram_seq.v)")
    ap.add_argument("--build", required=True, help="build folder (build/seq)")
    ap.add_argument("--cores", default="2")
    a = ap.parse_args(argv)

    flow_home = os.environ.get("FLOW_HOME")
    work = os.path.join(os.path.abspath(a.build), "flow")
    try:
        if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
            raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
        if not os.path.isfile(a.netlist):
            raise FlowError(f"missing netlist {a.netlist}")
        os.makedirs(work, exist_ok=True)

        # run the flow to finish
        cmd = ["make", "-f", os.path.join(flow_home, "Makefile"),
               f"DESIGN_CONFIG={os.path.join(HERE, 'seq', 'config.mk')}",
               f"WORK_HOME={work}", f"SEQ_NETLIST={os.path.abspath(a.netlist)}",
               f"SEQ_FLOW_DIR={os.path.join(HERE, 'seq')}", f"NUM_CORES={a.cores}", "finish"]
        with open(os.path.join(work, "run.log"), "w") as log:
            rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT).returncode
        if rc != 0:
            raise FlowError(f"the flow exited {rc}; see {work}/run.log")

        setup, hold, viol = read_metrics(os.path.join(work, "logs", "sky130hd", "dpram_seq", "base"))
    except FlowError as e:
        print(f"seqflow: {e}", file=sys.stderr)
        return 2

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {viol}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
