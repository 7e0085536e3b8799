"""Slice read bench tests: its program and its check in ngspice."""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gen_stimulus  # noqa: E402
from stimulus import N, expected_reads  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CHECK = os.path.join(ROOT, "benches", "sliceread_check.sp")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


# program

def program_reads():
    p = gen_stimulus.slice_program()
    return p, expected_reads(p, [0] * N)


def test_every_cell_is_read_through_both_ports_after_each_pattern():
    p, strobes = program_reads()
    assert len(strobes) == 64
    first_inverse_write = min(k for port, k, op, _, _ in p.ops if op == "w" and k >= 16)
    for phase in (lambda k: k < first_inverse_write, lambda k: k > first_inverse_write):
        for port in "AB":
            rows = sorted(row for q, k, op, row, _ in p.ops if q == port and op == "r" and phase(k))
            assert rows == list(range(N)), port


def test_each_port_writes_half_of_each_pattern_in_the_same_cycles():
    p, _ = program_reads()
    writes = {}
    for port, k, op, row, word in p.ops:
        if op == "w":
            writes.setdefault(k, {})[port] = (row, word)
    assert len(writes) == 16
    assert all(set(w) == {"A", "B"} for w in writes.values())
    rows_a = [w["A"][0] for _, w in sorted(writes.items())]
    assert rows_a[:8] == list(range(8)) and rows_a[8:] == list(range(8, 16))
    for port in "AB":
        assert {w[port][1] for w in writes.values()} == {0, 1}


def test_both_patterns_are_inverse_and_both_ports_see_both_bits():
    _, strobes = program_reads()
    for _, _, word, label in strobes[:32]:
        assert word == gen_stimulus.SLICE_PATTERN[int(label.split("r")[1])], label
    bits = [word for _, _, word, _ in strobes]
    assert bits[:32].count(1) == 16 and bits[32:].count(1) == 16
    first = {(port, int(label.split("r")[1])): w for _, port, w, label in strobes[:32]}
    second = {(port, int(label.split("r")[1])): w for _, port, w, label in strobes[32:]}
    assert all(second[key] == 1 - first[key] for key in first)


def test_same_row_reads_and_opposite_bits_elsewhere():
    p, strobes = program_reads()
    reads = {}
    for port, k, op, row, _ in p.ops:
        if op == "r":
            reads.setdefault(k, {})[port] = row
    same = [k for k, r in reads.items() if r["A"] == r["B"]]
    assert len(same) == 16
    by_cycle = {}
    for t, port, word, _ in strobes:
        by_cycle.setdefault(round(t, 3), {})[port] = word
    differ = [w for k, w in by_cycle.items() if len(set(w.values())) == 2]
    assert len(differ) == 16


def test_reads_file_matches_the_program():
    _, strobes = program_reads()
    text = open(os.path.join(ROOT, "benches", "sliceread_reads.sp")).read()
    edge = re.search(r"compose read_edge values (.*)", text).group(1).split()
    bit = re.search(r"compose read_bit values (.*)", text).group(1).split()
    port = re.search(r"compose read_port values (.*)", text).group(1).split()
    assert [float(e) * 1e9 + 8.0 for e in edge] == pytest.approx([t for t, _, _, _ in strobes])
    assert [int(b) for b in bit] == [w for _, _, w, _ in strobes]
    assert port == ["0" if q == "A" else "1" for _, q, _, _ in strobes]


# check, on ngspice with known waves

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


def run_check(tmp_path, reads="sliceread_reads_case.sp", **params):
    lines = ["* slice read check test", f".include {os.path.join(CASES, 'sliceread_waves.sp')}"]
    lines += [f".param {k}={v}" for k, v in params.items()]
    lines += [".control", "tran 10p 30n", ".endc"]
    if reads:
        lines.append(f".include {os.path.join(CASES, reads)}")
    lines += [f".include {CHECK}", ".end"]
    deck = tmp_path / "check.sp"
    deck.write_text("\n".join(lines) + "\n")
    r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    print(r.stdout[-2000:])
    return r.returncode, dict(FIGURE.findall(r.stdout))


@needs_ngspice
def test_known_answer(tmp_path):
    rc, fig = run_check(tmp_path)
    assert rc == 0
    assert float(fig["bit_errors"]) == 0
    assert float(fig["bits_checked"]) == 4
    assert float(fig["split_a_mv"]) == pytest.approx(150, abs=1)
    assert float(fig["split_b_mv"]) == pytest.approx(250, abs=1)


@needs_ngspice
def test_smallest_split_in_either_order(tmp_path):
    rc, fig = run_check(tmp_path, ca0=0.15, ta1=0.2, tb0=0.25, cb1=0.3)
    assert rc == 0
    assert float(fig["split_a_mv"]) == pytest.approx(150, abs=1)
    assert float(fig["split_b_mv"]) == pytest.approx(250, abs=1)


@needs_ngspice
def test_pair_leaning_the_wrong_way_is_a_negative_split(tmp_path):
    rc, fig = run_check(tmp_path, ta1=0, ca1=0.1)
    assert rc == 0
    assert float(fig["split_a_mv"]) == pytest.approx(-100, abs=1)


@needs_ngspice
def test_wrong_and_mid_rail_bits_are_errors(tmp_path):
    rc, fig = run_check(tmp_path, da1=1.8, db0=0.9)
    assert rc == 0
    assert float(fig["bit_errors"]) == 2
    assert float(fig["bits_checked"]) == 4


@needs_ngspice
def test_sae_that_never_fires_voids_the_run(tmp_path):
    rc, fig = run_check(tmp_path, saeb_hi=0.5)
    assert rc != 0
    assert not fig


@pytest.mark.parametrize("reads", [None, "sliceread_reads_garbled.sp", "sliceread_reads_late.sp"])
@needs_ngspice
def test_missing_garbled_or_late_read_list_voids_the_run(tmp_path, reads):
    rc, fig = run_check(tmp_path, reads=reads)
    assert rc != 0
    assert not fig
