"""Cycle program tests."""
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gen_stimulus  # noqa: E402
import stimulus  # noqa: E402
from stimulus import N, PERIOD, STROBE, Program, ProgramError, expected_reads  # noqa: E402

PRESET = [0x1000 + r for r in range(N)]


def words(strobes):
    return [(label, word) for _, _, word, label in strobes]


# memory model

def test_read_after_write_returns_the_written_word():
    p = Program(6, [0.0])
    p.write("A", 2, 3, 0xBEEF)
    p.read("B", 3, 3)
    p.read("B", 1, 3)
    strobes = expected_reads(p, list(PRESET))
    assert words(strobes) == [("B1r3", 0x1003), ("B3r3", 0xBEEF)]
    assert strobes[1][0] == pytest.approx(PERIOD * 4 + STROBE)


def test_strobe_follows_port_b_offset():
    p = Program(4, [0.0, 1.0])
    p.read("B", 1, 0)
    p.read("B", 2, 0)
    times = [t for t, _, _, _ in expected_reads(p, list(PRESET))]
    assert times == pytest.approx([20.0 + 1.0 + STROBE, 30.0 + STROBE])


def test_ignored_write_changes_nothing():
    p = Program(6, [0.0])
    p.write("A", 2, 5, 0x0F0F, ignored=True)
    p.read("A", 3, 5)
    assert words(expected_reads(p, list(PRESET))) == [("A3r5", 0x1005)]


def test_later_write_wins_in_either_order_of_entry():
    for order in ((2, 4), (4, 2)):
        p = Program(8, [0.0])
        for k in order:
            p.write("A" if k == 2 else "B", k, 7, 0x2000 + k)
        p.read("A", 5, 7)
        assert words(expected_reads(p, list(PRESET))) == [("A5r7", 0x2004)]


def test_writes_take_effect_in_edge_order_not_cycle_order():
    # B's edge in cycle 2 is 1 ns late, so A's write in cycle 2 lands first and B's word stays
    p = Program(6, [0.0, 0.0, 1.0])
    p.write("B", 2, 1, 0xBBBB)
    p.write("A", 2, 2, 0xAAAA)
    p.write("A", 1, 1, 0x1111)
    p.read("A", 4, 1)
    p.read("B", 4, 2)
    assert words(expected_reads(p, list(PRESET))) == [("A4r1", 0xBBBB), ("B4r2", 0xAAAA)]


def test_unchecked_collision_gives_no_strobe():
    p = Program(4, [0.0])
    p.write("A", 1, 4, 0xCAFE)
    p.read("B", 1, 4, check=False)
    assert expected_reads(p, list(PRESET)) == []


def test_ignored_write_drives_we_and_din():
    p = Program(4, [0.0])
    p.write("A", 2, 0, 0x0001, ignored=True)
    lines = "\n".join(stimulus.sources(p))
    wea = re.search(r"VWEA WEA_SRC 0 PWL\(([^)]*)\)", lines).group(1)
    din0 = re.search(r"VDINA0 DINA0_SRC 0 PWL\(([^)]*)\)", lines).group(1)
    assert "20.3000n 0 20.4000n {vdd}" in wea.replace("\n+ ", " ")
    assert "20.4000n {vdd}" in din0.replace("\n+ ", " ")


def test_back_to_back_accesses_keep_cs_high_in_any_order_of_entry():
    # an access entered after the one that follows it must not release CS under it
    def csa(order):
        p = Program(6, [0.0])
        for k in order:
            p.read("A", k, k)
        lines = "\n".join(stimulus.sources(p))
        return re.search(r"VCSA CSA_SRC 0 PWL\(([^)]*)\)", lines).group(1).replace("\n+ ", " ")
    assert csa([4, 3]) == csa([3, 4])
    assert csa([3, 4]).strip() == "0.0000n 0 30.3000n 0 30.4000n {vdd} 50.3000n {vdd} 50.4000n 0"


def test_we_at_pins_leads_only_its_fall():
    p = Program(6, [0.0])
    p.write("A", 2, 1, 0x0001)
    p.we_at_pins = True
    lines = "\n".join(stimulus.sources(p)).replace("\n+ ", " ")
    wea = re.search(r"VWEA WEA_SRC 0 PWL\(([^)]*)\)", lines).group(1)
    cs = re.search(r"VCSA CSA_SRC 0 PWL\(([^)]*)\)", lines).group(1)
    clka = re.search(r"VCLKA CLKA_SRC 0 PWL\(([^)]*)\)", lines).group(1)

    # WE falls 48 ps early and rises on time; other inputs and the clock keep their edges
    assert "20.3000n 0 20.4000n {vdd}" in wea
    assert "30.2520n {vdd} 30.3520n 0" in wea
    assert "30.3000n {vdd} 30.4000n 0" in cs
    assert "10.0000n 0 10.1000n {vdd}" in clka
    assert "XBCLKA CLKA_SRC VSS VSS VDDT VDDT CLKA sky130_fd_sc_hd__buf_2" in lines

    p.we_at_pins = False
    assert "CLKA sky130_fd_sc_hd__buf_4" in "\n".join(stimulus.sources(p))


def test_we_delay_control_alters_both_we_sources_more_when_hotter():
    lines = stimulus.we_delay_control()
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert [line.split()[1] for line in lines if line.startswith("alter")] == ["vwea", "vweb"]
    (warm, td_warm), (hot, td_hot) = stimulus.WE_TD
    assert warm < hot and 0 < td_warm < td_hot
    assert f"if $temp > {hot:g}" in lines and f"  let we_td = {td_hot:.4g}" in lines


def test_only_the_macro_bench_times_we_at_the_pins():
    assert gen_stimulus.macro_program().we_at_pins
    assert not gen_stimulus.access_program().we_at_pins
    assert not gen_stimulus.power_program()[0].we_at_pins


# programs the datasheet leaves undefined or the bench can't drive

@pytest.mark.parametrize("build", [
    lambda p: (p.write("A", 1, 4, 1), p.read("B", 1, 4)),
    lambda p: (p.read("B", 1, 4), p.write("A", 1, 4, 1)),
    lambda p: (p.write("A", 1, 4, 1), p.write("B", 1, 4, 2)),
    lambda p: (p.read("A", 1, 4), p.write("A", 1, 5, 1)),
    lambda p: p.read("B", 2, 0),
    lambda p: p.read("A", 9, 0),
    lambda p: p.read("A", 1, N),
    lambda p: p.write("A", 1, 0, 1 << N),
    lambda p: p.write("A", 1, 0, None),
], ids=["read-after-write", "write-after-read", "two-writes", "two-ops-a-port",
        "clkb-stopped", "cycle-range", "row-range", "word-range", "no-word"])
def test_undefined_program_fails(build):
    p = Program(6, [0.0], clkb_stopped=[2])
    build(p)
    with pytest.raises(ProgramError):
        expected_reads(p, list(PRESET))


def test_ignored_write_beside_a_read_of_its_row_is_allowed():
    p = Program(4, [0.0])
    p.write("A", 1, 4, 0xFFFF, ignored=True)
    p.read("B", 1, 4)
    assert words(expected_reads(p, list(PRESET))) == [("B1r4", 0x1004)]


# the macro program's cases

@pytest.fixture(scope="module")
def macro():
    p = gen_stimulus.macro_program()
    events = sorted(p.ops, key=lambda o: (p.edge(o[0], o[1]), not o[2].startswith("w")))
    return p, events


def last_write_cycle(p, port):
    return max(k for q, k, op, _, _ in p.ops if q == port and op == "w" and k < gen_stimulus.SLEEP_EDGE)


def test_macro_checks_enough_bits(macro):
    p, _ = macro
    strobes = expected_reads(p, list(gen_stimulus.MACRO_PRESET))
    assert 16 * len(strobes) >= 768
    assert p.cycles == gen_stimulus.MACRO_CYCLES


def test_macro_reads_the_preset_on_both_ports_before_its_row_is_written(macro):
    p, _ = macro
    first_write = {}
    for _, k, op, r, _ in p.ops:
        if op == "w":
            first_write[r] = min(k, first_write.get(r, k))
    for port in "AB":
        rows = {r for q, k, op, r, _ in p.ops if q == port and op == "r" and k < first_write[r]}
        assert rows == set(range(N)), port


def test_macro_each_port_writes_every_row_with_distinct_words(macro):
    p, _ = macro
    for port in "AB":
        written = {r: w for q, k, op, r, w in p.ops if q == port and op == "w" and k < gen_stimulus.SLEEP_EDGE}
        assert set(written) == set(range(N))
        assert len(set(written.values())) == N


def test_macro_words_tell_every_pair_of_data_bits_apart():
    for table in (gen_stimulus.WORD_A, gen_stimulus.WORD_B):
        for i in range(N):
            for j in range(i + 1, N):
                assert any(((w >> i) ^ (w >> j)) & 1 for w in table), (i, j)


def test_macro_reads_every_row_after_all_of_each_ports_writes(macro):
    p, events = macro
    for port in "AB":
        done = last_write_cycle(p, port)
        for row in range(N):
            # the row's own word must still be there: no write of it between the pass and the read
            own = [k for q, k, op, r, _ in p.ops if q == port and op == "w" and r == row and k <= done][0]
            later_writes = sorted(k for _, k, op, r, _ in p.ops if op == "w" and r == row and k > own)
            limit = later_writes[0] if later_writes else p.cycles
            assert any(op == "r" and r == row and done < k < limit for _, k, op, r, _ in p.ops), (port, row)


def test_macro_steps_clkb_while_a_writes(macro):
    p, _ = macro
    a_writes = {k for q, k, op, _, _ in p.ops if q == "A" and op == "w"}
    seen = {}
    for q, k, op, _, _ in p.ops:
        if q == "B" and op == "r" and k in a_writes:
            off = p.clkb_offsets[k % len(p.clkb_offsets)]
            seen[off] = seen.get(off, 0) + 1
    assert sorted(seen) == [-1.0, -0.6, -0.3, 0.0, 0.3, 0.6, 1.0]
    assert min(seen.values()) >= 2


def test_macro_collisions(macro):
    p, _ = macro
    ops = {(q, k): (op, r) for q, k, op, r, _ in p.ops}
    found = []
    for (q, k), (op, r) in ops.items():
        if op == "r-":
            other = ops[("B" if q == "A" else "A", k)]
            assert other == ("w", r)
            found.append((q, p.clkb_offsets[k % len(p.clkb_offsets)]))
    assert sorted(found) == sorted([("B", -1.0), ("B", 0.0), ("A", 0.3), ("A", -0.3)])


def test_macro_sleep_entry_writes(macro):
    p, _ = macro
    e0 = gen_stimulus.SLEEP_EDGE
    assert (e0 - 1, 1) in p.sleep
    ops = {(q, k): (op, r, w) for q, k, op, r, w in p.ops}
    assert ops[("A", e0)][0] == "w"
    op, row, word = ops[("A", e0 + 1)]
    assert op == "w-"
    # port B idle and stopped from a cycle before SLEEP rises until after w0
    assert all(not (q == "B" and k >= e0 - 2 and k <= e0 + 5) for q, k, _, _, _ in p.ops)
    assert set(range(e0 - 2, e0 + 6)) <= p.clkb_stopped
    # the e1 row must read its old word, which differs from the e1 word in every bit
    strobes = expected_reads(p, list(gen_stimulus.MACRO_PRESET))
    after = [w for t, _, w, label in strobes if label.endswith(f"r{row}") and t > p.edge("A", e0 + 5)]
    assert after and all(w == word ^ 0xFFFF for w in after)


def test_macro_reads_every_row_on_both_ports_in_one_cycle_after_the_wake(macro):
    p, _ = macro
    w0 = gen_stimulus.SLEEP_EDGE + 5
    reads = {(q, k): r for q, k, op, r, _ in p.ops if op == "r" and k > w0}
    same = {r for (q, k), r in reads.items() if q == "A" and reads.get(("B", k)) == r}
    assert same == set(range(N))


def test_macro_reset_pulse_lies_in_retention(macro):
    p, _ = macro
    e2 = p.edge("A", gen_stimulus.SLEEP_EDGE + 2)
    (low, high), = p.rst_pulses
    assert e2 < low < high < e2 + PERIOD


def test_power_checks_every_read():
    p, preset = gen_stimulus.power_program()
    reads = [o for o in p.ops if o[2].startswith("r")]
    assert len(reads) == 8 and all(o[0] == "B" and o[2] == "r" for o in reads)
    strobes = expected_reads(p, list(preset))
    assert len(strobes) == len(reads)
    # B reads the row A wrote the cycle before, unless A writes it again
    writes = {k: r for q, k, op, r, _ in p.ops if op == "w"}
    for _, k, _, row, _ in reads:
        if k - 1 in writes and writes[k - 1] != writes[k]:
            assert row == writes[k - 1]
    assert sum(row == writes.get(k - 1) for _, k, _, row, _ in reads) >= 6


# decks against their stimuli

@pytest.mark.parametrize("bench, cycles", [("macro", gen_stimulus.MACRO_CYCLES),
                                           ("power", gen_stimulus.POWER_CYCLES)])
def test_deck_stops_where_its_stimulus_ends(bench, cycles):
    deck = open(os.path.join(ROOT, "benches", f"{bench}.sp")).read()
    stop = re.search(r"^tran\s+\S+\s+(\d+(?:\.\d+)?)n\b", deck, re.M)
    assert stop, "no tran line"
    assert float(stop.group(1)) == pytest.approx(PERIOD * (cycles + 1))


# retention bench

def _level(edges, t):
    """A clock's level at t (ns) from its rising edges, each high for half a period."""
    return any(e <= t < e + PERIOD / 2 for e in edges)


def test_retention_windows_see_the_clocks_they_name():
    clka, clkb, t_wake = gen_stimulus.retention_edges()
    g = gen_stimulus

    # reset released by CLKA edges before the stopped window, with no edge in it
    assert g.RET_RST_RELEASE < clka[0]
    assert len([t for t in clka if t < g.RET_STOPPED[0]]) == g.RET_RELEASE_EDGES >= 2
    assert not [t for t in clka + clkb if g.RET_STOPPED[0] - PERIOD < t < g.RET_STOPPED[1]]

    # running window: whole periods of both clocks, SLEEP still high
    lo, hi = g.RET_RUNNING
    span = hi - lo
    assert span > 0 and span % PERIOD == pytest.approx(0.0)
    for edges in (clka, clkb):
        inside = [t for t in edges if lo <= t < hi]
        assert len(inside) == round(span / PERIOD)
        assert _level(edges, lo) == _level(edges, hi)
    assert hi < t_wake

    # SLEEP falls while CLKA is high, after an edge that clocks nothing
    assert g.RET_WAKE_EDGE in clka
    assert t_wake == pytest.approx(g.RET_WAKE_EDGE + stimulus.LAUNCH)
    assert _level(clka, t_wake)

    # two CLKB edges after w0 release port B before the clocks stop; the idle window follows
    w0 = g.RET_WAKE_EDGE + PERIOD
    assert len([t for t in clkb if w0 < t]) >= 2 and len([t for t in clka if w0 < t]) >= 2
    assert max(clka + clkb) + PERIOD / 2 <= g.RET_CLOCKS_STOP < g.RET_IDLE[0] < g.RET_IDLE[1]


def test_retention_stimulus_and_deck_agree():
    stim = open(os.path.join(ROOT, "benches", "retention_stim.sp")).read()
    deck = open(os.path.join(ROOT, "benches", "retention.sp")).read()
    g = gen_stimulus

    # windows in s, in the order stopped, running, idle
    ends = {}
    for what in ("from", "to"):
        m = re.search(rf"^compose win_{what} values (.+)$", stim, re.M)
        assert m, f"no win_{what}"
        ends[what] = [float(v) for v in m.group(1).split()]
    windows = list(zip(ends["from"], ends["to"]))
    assert windows == [pytest.approx((a * 1e-9, b * 1e-9)) for a, b in
                       (g.RET_STOPPED, g.RET_RUNNING, g.RET_IDLE)]

    # the deck runs past the last window and names the three figures in that order
    stop = re.search(r"^tran\s+\S+\s+(\d+(?:\.\d+)?)n\b", deck, re.M)
    assert stop and float(stop.group(1)) >= g.RET_IDLE[1]
    assert re.search(r"set names = \( i_ret_stopped_na i_ret_na i_idle_na \)", deck)

    # SLEEP starts high and falls once; RST_N starts low and rises once
    sleep = re.search(r"^VSLEEP SLEEP_SRC 0 PWL\(\n\+ (.*?)\)", stim, re.M | re.S).group(1).split()
    assert sleep[:2] == ["0.0000n", "{vdd}"] and sleep[-1] == "0" and sleep.count("0") == 1
    rst = re.search(r"^VRST_N RST_N_SRC 0 PWL\(\n\+ (.*?)\)", stim, re.M | re.S).group(1).split()
    assert rst[:2] == ["0.0000n", "0"] and rst[-1] == "{vdd}"
