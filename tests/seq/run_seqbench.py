#!/usr/bin/env python3
"""Icarus runs of the dpram_seq bench."""
import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
RESULT = re.compile(r"^seqbench: checks (\d+) failures (\d+) unknown_outputs (\d+)\s*$", re.M)


class BenchError(Exception):
    pass


def parse_result(text):
    """(checks, failures, unknown_outputs) from one simulation's output; BenchError if absent."""
    found = RESULT.findall(text)
    if len(found) != 1:
        raise BenchError(f"expected one result line, found {len(found)}")
    checks, failures, unknown = (int(x) for x in found[0])
    if checks == 0:
        raise BenchError("the bench made no checks")
    if "TIMEOUT" in text:
        raise BenchError("the bench timed out")
    return checks, failures, unknown


def run(cmd, timeout):
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    if p.returncode != 0:
        raise BenchError(f"{cmd[0]} exited {p.returncode}:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    return p.stdout


def one_run(name, sources, defines, build, timeout):
    vvp = os.path.join(build, f"seqbench_{name}.vvp")
    cmd = ["iverilog", "-g2012", "-o", vvp] + [f"-D{d}" for d in defines] + sources
    run(cmd, timeout)
    out = run(["vvp", "-n", vvp], timeout)
    with open(os.path.join(build, f"seqbench_{name}.log"), "w") as f:
        f.write(out)
    for line in out.splitlines():
        if line.startswith("FAIL"):
            print(f"  {name}: {line}")
    return parse_result(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rtl", required=True)
    ap.add_argument("--gates", required=True)
    ap.add_argument("--kit-verilog", required=True, help="the kit's sky130_fd_sc_hd verilog folder")
    ap.add_argument("--build", required=True)
    ap.add_argument("--timeout", type=int, default=300, help="seconds a step")
    a = ap.parse_args(argv)

    # RTL at two wake settings, then the gates
    bench = [os.path.join(HERE, "dpram_seq_ref.sv"), os.path.join(HERE, "tb_dpram_seq.sv")]
    kit = [os.path.join(a.kit_verilog, "primitives.v"),
           os.path.join(a.kit_verilog, "sky130_fd_sc_hd.v")]
    runs = [("rtl_wake1", [a.rtl] + bench, ["WAKE_CYCLES=1"]),
            ("rtl_wake3", [a.rtl] + bench, ["WAKE_CYCLES=3"]),
            ("gates", kit + [a.gates] + bench, ["GATES", "FUNCTIONAL", "UNIT_DELAY=#0.1"])]

    total_f = total_u = 0
    try:
        for f in [a.rtl, a.gates] + bench + kit:
            if not os.path.isfile(f):
                raise BenchError(f"missing input {f}")
        os.makedirs(a.build, exist_ok=True)
        for name, sources, defines in runs:
            checks, fails, unknown = one_run(name, sources, defines, a.build, a.timeout)
            print(f"{name}: checks {checks}, failures {fails}, unknown outputs {unknown}")
            total_f += fails
            total_u += unknown
    except (BenchError, OSError, subprocess.TimeoutExpired) as e:
        print(f"seqbench: could not run: {e}", file=sys.stderr)
        return 2

    print(f"failures = {total_f}")
    print(f"unknown_outputs = {total_u}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
