"""Sequencer bench runner tests."""
import importlib.util
import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location(
    "run_seqbench", os.path.join(ROOT, "tests", "seq", "run_seqbench.py"))
rs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rs)

BENCH = [os.path.join(ROOT, "tests", "seq", f) for f in ("dpram_seq_ref.sv", "tb_dpram_seq.sv")]
RTL = os.path.join(ROOT, "rtl", "dpram_seq.sv")


WATCHED = "seqbench: retention watch: nets 5, CLKA edges 300, CLKB edges 200, changes 0\n"


def test_parse_known_answer():
    out = ("-- 1.1 ns: power-up reset\nFAIL 3.0 ns: x\n" + WATCHED +
           "seqbench: checks 120 failures 7 unknown_outputs 2\n")
    assert rs.parse_result(out) == (120, 7, 2)


@pytest.mark.parametrize("text", [
    "",                                                         # simulation printed nothing
    WATCHED + "seqbench: checks 12 failures x unknown_outputs 0\n",      # garbled
    WATCHED + "seqbench: checks 0 failures 0 unknown_outputs 0\n",       # nothing was checked
    WATCHED + "seqbench: checks 9 failures 0 unknown_outputs 0\n" * 2,   # two results
    WATCHED + "seqbench: TIMEOUT\nseqbench: checks 9 failures 0 unknown_outputs 0\n",
    "seqbench: checks 9 failures 0 unknown_outputs 0\n",                 # no retention watch
    WATCHED.replace("nets 5", "nets 0") + "seqbench: checks 9 failures 0 unknown_outputs 0\n",
    WATCHED.replace("CLKB edges 200", "CLKB edges 0") + "seqbench: checks 9 failures 0 unknown_outputs 0\n",
])
def test_parse_rejects(text):
    with pytest.raises(rs.BenchError):
        rs.parse_result(text)


GATES = """module top(CLKA, RST_N, Q, CLKA_PORT, CLKB_PORT);
  input CLKA;
  wire CLKA;
  input RST_N;
  wire RST_N;
  output [1:0] Q;
  wire [1:0] Q;
  output CLKA_PORT;
  wire CLKA_PORT;
  output CLKB_PORT;
  wire CLKB_PORT;
  wire gclk;
  wire _3_;
  sky130_fd_sc_hd__or2_1 u_g (
    .A(CLKA),
    .B(_3_),
    .X(gclk)
  );
  sky130_fd_sc_hd__dfrtp_1 _7_ (
    .CLK(gclk),
    .D(_3_),
    .RESET_B(RST_N),
    .Q(Q[0])
  );
endmodule
"""


def test_gate_watch_known_answer():
    # every net but the inputs, the flop's gated clock among them
    assert rs.gate_watch_nets(GATES) == ["Q", "CLKA_PORT", "CLKB_PORT", "gclk", "_3_"]


@pytest.mark.parametrize("old,new", [
    (".CLK(gclk)", ".CLK(CLKA)"),                        # a flop straight on an input clock
    ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__buf_2"),   # no flop at all
    ("    .CLK(gclk),\n", ""),                           # a flop with no clock pin
    ("  output CLKB_PORT;\n  wire CLKB_PORT;\n", ""),    # a port clock missing
])
def test_gate_watch_rejects(old, new):
    assert old in GATES
    with pytest.raises(rs.BenchError):
        rs.gate_watch_nets(GATES.replace(old, new))


def test_rtl_watch_known_answer_and_missing():
    text = ("always_ff @(posedge b_clk or negedge r)\n  x <= 1;\n"
            "always_ff @( posedge a_clk)\n  y <= 1;\nalways_ff @(posedge b_clk)\n  z <= 1;\n")
    assert rs.rtl_watch_nets(text) == ["b_clk", "a_clk", "CLKA_PORT", "CLKB_PORT"]
    with pytest.raises(rs.BenchError):
        rs.rtl_watch_nets("always @(posedge CLKA) x <= 1;\n")


def test_watch_file(tmp_path):
    p = tmp_path / "w.svh"
    rs.write_watch(str(p), ["gclk", "\\a[0]"])
    lines = p.read_text().splitlines()
    assert "localparam int WATCH_NETS = 2;" in lines
    assert 'always @(dut.gclk) watch_change("gclk");' in lines
    assert 'always @(dut.\\a[0] ) watch_change("a[0]");' in lines


def test_missing_input_fails(tmp_path, capsys):
    rc = rs.main(["--rtl", str(tmp_path / "absent.sv"), "--gates", str(tmp_path / "absent.v"),
                  "--kit-verilog", str(tmp_path), "--build", str(tmp_path / "b")])
    assert rc != 0
    assert "failures =" not in capsys.readouterr().out


def _mutant(tmp_path, old, new):
    src = open(RTL).read()
    assert old in src
    p = tmp_path / "dpram_seq.sv"
    p.write_text(src.replace(old, new))
    return str(p)


def test_rtl_passes_and_stale_synchroniser_is_caught(tmp_path):
    # Needs Icarus; a missing simulator fails the test rather than skipping it.
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog/vvp not found"
    watch = rs.rtl_watch_nets(open(RTL).read())
    ok = rs.one_run("rtl", [RTL] + BENCH, ["WAKE_CYCLES=1"], str(tmp_path), 120, watch)
    assert ok[1] == 0 and ok[2] == 0 and ok[0] > 10000
    # The second review's bug: synchroniser flops not cleared by the wake flag keep a 1 through a
    # sleep with CLKB stopped and release port B at w0.
    bad = _mutant(tmp_path, "assign sync_clr_n = wake_a && RST_N;", "assign sync_clr_n = RST_N;")
    checks, fails, _ = rs.one_run("stale", [bad] + BENCH, ["WAKE_CYCLES=1"], str(tmp_path), 120, watch)
    assert fails > 0


def test_clock_in_retention_is_caught(tmp_path):
    # State flops whose clock runs in retention: the retention watch must fail them.
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog/vvp not found"
    bad = _mutant(tmp_path, "assign state_clk_off = !rst_a_n || (off && SLEEP) || (rdy_a && !SLEEP);",
                  "assign state_clk_off = !rst_a_n || (rdy_a && !SLEEP);")
    watch = rs.rtl_watch_nets(open(bad).read())
    _, fails, _ = rs.one_run("clocked", [bad] + BENCH, ["WAKE_CYCLES=1"], str(tmp_path), 120, watch)
    assert fails > 0
    log = (tmp_path / "seqbench_clocked.log").read_text()
    assert "state_clk changed in retention" in log


def test_unknown_output_is_counted(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog/vvp not found"
    bad = _mutant(tmp_path, "always_ff @(posedge sync_clk or negedge sync_clr_n)\n    if (!sync_clr_n) {rel_b, sync_q1} <= 2'b00;\n    else ",
                  "always_ff @(posedge sync_clk)\n    ")
    watch = rs.rtl_watch_nets(open(bad).read())
    _, _, unknown = rs.one_run("x", [bad] + BENCH, ["WAKE_CYCLES=1"], str(tmp_path), 120, watch)
    assert unknown > 0
