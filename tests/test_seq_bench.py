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


def test_parse_known_answer():
    out = "-- 1.1 ns: power-up reset\nFAIL 3.0 ns: x\nseqbench: checks 120 failures 7 unknown_outputs 2\n"
    assert rs.parse_result(out) == (120, 7, 2)


@pytest.mark.parametrize("text", [
    "",                                                         # simulation printed nothing
    "seqbench: checks 12 failures x unknown_outputs 0\n",       # garbled
    "seqbench: checks 0 failures 0 unknown_outputs 0\n",        # nothing was checked
    "seqbench: checks 9 failures 0 unknown_outputs 0\n" * 2,    # two results
    "seqbench: TIMEOUT\nseqbench: checks 9 failures 0 unknown_outputs 0\n",
])
def test_parse_rejects(text):
    with pytest.raises(rs.BenchError):
        rs.parse_result(text)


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
    ok = rs.one_run("rtl", [RTL] + BENCH, ["WAKE_CYCLES=1"], str(tmp_path), 120)
    assert ok[1] == 0 and ok[2] == 0 and ok[0] > 10000
    # The second review's bug: synchroniser flops not cleared by the wake flag keep a 1 through a
    # sleep with CLKB stopped and release port B at w0.
    bad = _mutant(tmp_path, "assign sync_clr_n = wake_a && RST_N;", "assign sync_clr_n = RST_N;")
    checks, fails, _ = rs.one_run("stale", [bad] + BENCH, ["WAKE_CYCLES=1"], str(tmp_path), 120)
    assert fails > 0


def test_unknown_output_is_counted(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog/vvp not found"
    bad = _mutant(tmp_path, "always_ff @(posedge CLKB or negedge sync_clr_n)\n    if (!sync_clr_n) {rel_b, sync_q1} <= 2'b00;\n    else ",
                  "always_ff @(posedge CLKB)\n    ")
    _, _, unknown = rs.one_run("x", [bad] + BENCH, ["WAKE_CYCLES=1"], str(tmp_path), 120)
    assert unknown > 0
