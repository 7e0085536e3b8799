#!/usr/bin/env python3
"""Icarus runs of the dpram_seq bench."""
import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
RESULT = re.compile(r"^seqbench: checks (\d+) failures (\d+) unknown_outputs (\d+)\s*$", re.M)
WATCH = re.compile(r"^seqbench: retention watch: nets (\d+), CLKA edges (\d+), CLKB edges (\d+), "
                   r"changes (\d+)\s*$", re.M)
FLOP_CELL = re.compile(r"^sky130_fd_sc_hd__(df|edf|sdf|dl|sdl)")
PORT_CLOCKS = ["CLKA_PORT", "CLKB_PORT"]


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

    # the retention watch must have watched something while both clocks ran
    watch = WATCH.findall(text)
    if len(watch) != 1:
        raise BenchError(f"expected one retention watch line, found {len(watch)}")
    nets, edges_a, edges_b, _ = (int(x) for x in watch[0])
    if nets == 0 or edges_a == 0 or edges_b == 0:
        raise BenchError(f"the retention watch saw {nets} nets, {edges_a} CLKA and {edges_b} CLKB edges")
    return checks, failures, unknown


def rtl_watch_nets(text):
    """The clock nets of every flop in the RTL (posedge of each always_ff) and the port clocks."""
    clocks = []
    for name in re.findall(r"always_ff\s*@\(\s*posedge\s+([A-Za-z_]\w*)", text):
        if name not in clocks:
            clocks.append(name)
    if not clocks:
        raise BenchError("no always_ff with a posedge clock in the RTL")
    return clocks + PORT_CLOCKS


def gate_watch_nets(text):
    """Every net of the gate netlist but its inputs; BenchError unless every flop's clock is among them."""
    inputs = set(re.findall(r"^\s*input\s+(?:\[[^]]*\]\s*)?(\\\S+|\w+)\s*;", text, re.M))
    wires = re.findall(r"^\s*wire\s+(?:\[[^]]*\]\s*)?(\\\S+|\w+)\s*;", text, re.M)
    nets = [w for w in dict.fromkeys(wires) if w not in inputs]

    # flop clock pins
    clocks = []
    for cell, body in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\((.*?)\);", text, re.M | re.S):
        if FLOP_CELL.match(cell):
            pin = re.search(r"\.(?:CLK|GATE|GATE_N|CLK_N)\(\s*(\\\S+|\w+)\s*\)", body)
            if not pin:
                raise BenchError(f"a {cell} has no clock connection")
            clocks.append(pin.group(1))
    if not clocks:
        raise BenchError("no flop in the gate netlist")
    missing = [c for c in clocks if c not in nets]
    if missing:
        raise BenchError(f"flop clocks not watched (inputs of the netlist?): {sorted(set(missing))}")
    for port in PORT_CLOCKS:
        if port not in nets:
            raise BenchError(f"port clock {port} not in the gate netlist")
    return nets


def write_watch(path, nets):
    """The bench's include: one watcher a net, named as in the design."""
    lines = ["// nets watched in retention: written by tests/seq/run_seqbench.py",
             f"localparam int WATCH_NETS = {len(nets)};"]
    for net in nets:
        ref = f"dut.{net} " if net.startswith("\\") else f"dut.{net}"
        label = net.lstrip("\\")
        lines.append(f'always @({ref}) watch_change("{label}");')
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def run(cmd, timeout):
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    if p.returncode != 0:
        raise BenchError(f"{cmd[0]} exited {p.returncode}:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    return p.stdout


def one_run(name, sources, defines, build, timeout, watch):
    # write the watch list beside the run
    inc = os.path.join(build, f"seqbench_{name}")
    os.makedirs(inc, exist_ok=True)
    write_watch(os.path.join(inc, "seq_watch.svh"), watch)

    vvp = os.path.join(build, f"seqbench_{name}.vvp")
    cmd = ["iverilog", "-g2012", "-I", inc, "-o", vvp] + [f"-D{d}" for d in defines] + sources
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
    # The gates' enable paths are 0.4-0.5 ns long at 0.1 ns a cell, so a CLKB edge that close after
    # the wake flag may or may not be caught: the model's window of doubt is widened to match.
    runs = [("rtl_wake1", [a.rtl] + bench, ["WAKE_CYCLES=1"], "rtl"),
            ("rtl_wake3", [a.rtl] + bench, ["WAKE_CYCLES=3"], "rtl"),
            ("gates", kit + [a.gates] + bench,
             ["GATES", "FUNCTIONAL", "UNIT_DELAY=#0.1", "SEQ_GUARD=0.6"], "gates")]

    total_f = total_u = 0
    try:
        for f in [a.rtl, a.gates] + bench + kit:
            if not os.path.isfile(f):
                raise BenchError(f"missing input {f}")
        os.makedirs(a.build, exist_ok=True)
        with open(a.rtl) as f:
            rtl_watch = rtl_watch_nets(f.read())
        with open(a.gates) as f:
            gate_watch = gate_watch_nets(f.read())
        for name, sources, defines, kind in runs:
            watch = rtl_watch if kind == "rtl" else gate_watch
            checks, fails, unknown = one_run(name, sources, defines, a.build, a.timeout, watch)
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
