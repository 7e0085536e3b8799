"""Error model tests"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import equations as eq  # noqa: E402
import runs  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


# split of a floating pair
def test_pair_split_without_coupling_is_q_over_c():
    assert eq.pair_split(1e-14, 30e-15, 30e-15, 0.0) == pytest.approx(1 / 3, rel=1e-9)


def test_pair_split_with_coupling():
    # 1e-14 C x 30 fF / (30 x 30 + 10 x 60) fF^2 = 0.2 V
    assert eq.pair_split(1e-14, 30e-15, 30e-15, 10e-15) == pytest.approx(0.2, rel=1e-9)


def test_pair_split_heavier_other_line_splits_more():
    light = eq.pair_split(1e-14, 30e-15, 20e-15, 10e-15)
    heavy = eq.pair_split(1e-14, 30e-15, 60e-15, 10e-15)
    assert heavy > light


def test_pair_split_rejects_bad_capacitance():
    with pytest.raises(eq.ModelError):
        eq.pair_split(1e-14, 0.0, 30e-15, 1e-15)
    with pytest.raises(eq.ModelError):
        eq.pair_split(float("nan"), 30e-15, 30e-15, 1e-15)


# charge from the wordline's waveform
def test_read_charge_full_wordline():
    t = np.linspace(0, 2e-9, 201)
    q = eq.read_charge(t, np.full_like(t, 1.8), 0.5e-9, 1.5e-9, [0.0, 1.8], [100e-6, 100e-6])
    assert q == pytest.approx(100e-6 * 1e-9, rel=1e-6)


def test_read_charge_ramp_is_half_the_step():
    # a current linear in V_WL under a linear ramp gives half of the full wordline's charge
    t = np.linspace(0, 1e-9, 1001)
    q = eq.read_charge(t, 1.8 * t / 1e-9, 0.0, 1e-9, [0.0, 1.8], [0.0, 100e-6])
    assert q == pytest.approx(50e-6 * 1e-9, rel=1e-3)


def test_read_charge_rejects_sae_before_edge():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(eq.ModelError):
        eq.read_charge(t, t * 0 + 1.8, 0.8e-9, 0.2e-9, [0.0, 1.8], [0.0, 1e-4])


def test_cell_current_table_must_rise():
    with pytest.raises(eq.ModelError):
        eq.cell_current(1.0, [0.0, 1.8, 1.0], [0.0, 1e-4, 5e-5])


# sense amplifier's need and the error rate
def test_sense_need_is_mean_plus_six_sigma():
    assert eq.sense_need(-1e-3, 1e-3, 0.0) == pytest.approx(1e-3 + eq.Z_TARGET * 1e-3)
    assert eq.Z_TARGET == pytest.approx(5.998, abs=1e-3)


def test_ber_at_six_sigma():
    ber = eq.bit_error_rate(1e-3 + 6e-3, 1e-3, 0.6e-3, 0.8e-3)
    # sigma 1 mV (0.6 and 0.8 in quadrature): Q(6)
    assert ber == pytest.approx(9.87e-10, rel=1e-2)


def test_ber_offset_sign_does_not_matter_and_small_split_fails():
    assert eq.bit_error_rate(5e-3, 2e-3, 1e-3, 0.0) == eq.bit_error_rate(5e-3, -2e-3, 1e-3, 0.0)
    assert eq.bit_error_rate(1e-3, 2e-3, 1e-3, 0.0) > 0.5


def test_ber_rejects_zero_sigma():
    with pytest.raises(eq.ModelError):
        eq.bit_error_rate(0.1, 0.0, 0.0, 0.0)


# worst picks, in both orders
def test_split_error_picks_worst_case_either_order():
    assert eq.split_error_pct({"A0": 0.11, "B1": 0.10}, {"A0": 0.10, "B1": 0.10}) == (pytest.approx(10.0), "A0")
    assert eq.split_error_pct({"A0": 0.10, "B1": 0.11}, {"A0": 0.10, "B1": 0.10}) == (pytest.approx(10.0), "B1")


def test_split_error_counts_a_low_model():
    err, where = eq.split_error_pct({"A0": 0.09, "B1": 0.105}, {"A0": 0.10, "B1": 0.10})
    assert (err, where) == (pytest.approx(10.0), "A0")


def test_split_error_needs_the_same_cases():
    with pytest.raises(eq.ModelError):
        eq.split_error_pct({"A0": 0.1}, {"A0": 0.1, "B0": 0.1})
    with pytest.raises(eq.ModelError):
        eq.split_error_pct({"A0": 0.1}, {"A0": 0.0})


def test_worst_picks_smallest_either_order():
    assert eq.worst({"A0": 0.2, "B0": 0.1}) == (0.1, "B0")
    assert eq.worst({"A0": 0.1, "B0": 0.2}) == (0.1, "A0")


# the bench's own parsing
def test_first_rise_ignores_falling_crossing():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([1.8, 0.0, 0.0, 1.8, 1.8])
    assert bench.first_rise(t, v, 0.9, 0.0, 4.0) == pytest.approx(2.5)
    assert bench.first_rise(t, v, 0.9, 0.0, 2.0) is None


def test_pair_caps_from_ac_currents():
    caps = {"b0_bla_bla": -40e-15, "b0_blba_blba": -45e-15, "b0_bla_blba": 7e-15, "b0_blba_bla": 7e-15}
    c1, c2, cc = bench.pair_caps(caps, "A", 0)
    assert (c1, c2, cc) == (pytest.approx(33e-15), pytest.approx(38e-15), pytest.approx(7e-15))
    c1, c2, cc = bench.pair_caps({k.replace("b0", "b1"): v for k, v in caps.items()}, "A", 1)
    assert (c1, c2) == (pytest.approx(38e-15), pytest.approx(33e-15))


# the case logs' sixteen reads: A and B together, bits 0 0 1 1 repeated
CASE_READS = [("AB"[i % 2], 30e-9 + 10e-9 * (i // 2), (i // 2) % 2) for i in range(16)]


def test_parse_transient_case():
    splits, errors = runs.parse_transient(open(case("model_transient.log")).read(), CASE_READS)
    means = bench.by_case(splits)
    assert errors == 0
    assert means == {"A0": pytest.approx(0.225), "B0": pytest.approx(0.237),
                     "A1": pytest.approx(0.213), "B1": pytest.approx(0.207)}


def test_parse_transient_missing_read_fails():
    with pytest.raises(runs.RunError):
        runs.parse_transient(open(case("model_transient_short.log")).read(), CASE_READS)


def test_parse_offset():
    assert runs.parse_offset(open(case("model_offset.log")).read(), 1.8) == pytest.approx(2.5e-3)
    with pytest.raises(runs.RunError):
        runs.parse_offset(open(case("model_offset_one_way.log")).read(), 1.8)
    with pytest.raises(runs.RunError):
        runs.parse_offset("", 1.8)


def test_parse_noise_missing_or_zero_fails():
    assert runs.parse_noise("noise_in_total=3.9e-4\n") == pytest.approx(3.9e-4)
    with pytest.raises(runs.RunError):
        runs.parse_noise("")
    with pytest.raises(runs.RunError):
        runs.parse_noise("noise_in_total=0\n")


def test_tables_and_netlist_garbled_or_missing_fail():
    with pytest.raises(runs.RunError):
        runs.read_table(case("model_table_garbled.txt"), 3)
    with pytest.raises(runs.RunError):
        runs.read_table(case("no_such_file.txt"), 3)
    with pytest.raises(runs.RunError):
        runs.net_caps(case("model_caps_garbled.sp"))


def test_read_list_matches_stimulus_generator():
    reads = runs.read_list()
    assert reads and {p for p, _, _ in reads} == {"A", "B"} and {b for _, _, b in reads} == {0, 1}
    assert runs.stop_ns() * 1e-9 > max(e for _, e, _ in reads)


def test_column_bitline_caps_on_slice_nets():
    for line in runs.column_bitline_caps():
        name, a, b, value = line.split()
        assert a in ("BLA", "BLBA", "BLB", "BLBB") and not b.endswith("0")


def test_bench_fails_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(runs.RunError):
        bench.main()
