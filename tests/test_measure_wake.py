"""Wake bench post script tests."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "measure_wake.py")
STROBES = os.path.join(CASES, "wake_strobes_case.txt")


def run(*waves):
    return subprocess.run([sys.executable, SCRIPT, STROBES, *waves, "--vdd", "1.8"],
                          capture_output=True, text=True)


def figures(*names):
    r = run(*(os.path.join(CASES, n) for n in names))
    assert r.returncode == 0, r.stderr
    return dict((k.strip(), float(v)) for k, v in (line.split("=") for line in r.stdout.splitlines()))


def test_known_answer_a_late_ignores_the_early_glitch():
    f = figures("wake_wave_a_late.txt")
    assert f["t_wake_a_ns"] == pytest.approx(30.0, abs=0.15)
    assert f["t_wake_b_ns"] == pytest.approx(20.0, abs=0.15)
    assert f["t_wake_ns"] == pytest.approx(30.0, abs=0.15)
    assert f["vvdd_release_pct"] == pytest.approx(94.44, abs=0.05)
    assert f["i_wake_peak_ma"] == pytest.approx(5.0, rel=1e-3)
    assert f["i_supply_peak_ma"] == pytest.approx(5.0, rel=1e-3)


def test_start_dip_of_sleep_is_not_t0_and_rush_is_before_ready():
    # SLEEP dips through VDD/2 for 0.2 ns at the start with a 20 mA spike (the deck's uic start),
    # then falls at 10.05 ns; the rush peaks at 5 mA at 15 ns, a read at 9 mA at 50 ns (READY_A
    # rises at 35.05 ns)
    f = figures("wake_wave_start_dip.txt")
    assert f["t_wake_a_ns"] == pytest.approx(30.0, abs=0.15)
    assert f["t_wake_b_ns"] == pytest.approx(20.0, abs=0.15)
    assert f["i_wake_peak_ma"] == pytest.approx(5.0, rel=1e-3)
    assert f["i_supply_peak_ma"] == pytest.approx(9.0, rel=1e-3)


def test_sleep_high_at_the_end_fails(tmp_path):
    src = open(os.path.join(CASES, "wake_wave_a_late.txt")).read().splitlines()
    last = src[-1].split()
    last[0], last[1] = "7.000000e-08", "1.800000e+00"
    bad = tmp_path / "high.txt"
    bad.write_text("\n".join(src + [" ".join(last)]) + "\n")
    r = run(str(bad))
    assert r.returncode != 0 and "t_wake_ns" not in r.stdout


def test_first_read_is_interpolated_between_coarse_samples():
    # DOUTA's last bad sample is at 40 ns and the next at 42 ns: the falling bit 0 crosses 0.3 VDD
    # at 41.4 ns, the rising bits cross 0.7 VDD at 41.25 ns; t0 is 10.05 ns
    f = figures("wake_wave_coarse.txt")
    assert f["t_wake_a_ns"] == pytest.approx(31.35, abs=0.01)
    assert f["t_wake_b_ns"] == pytest.approx(20.0, abs=0.15)


def test_known_answer_b_late():
    f = figures("wake_wave_b_late.txt")
    assert f["t_wake_a_ns"] == pytest.approx(20.0, abs=0.15)
    assert f["t_wake_b_ns"] == pytest.approx(30.0, abs=0.15)
    assert f["t_wake_ns"] == pytest.approx(30.0, abs=0.15)


@pytest.mark.parametrize("order", [("wake_wave_a_late.txt", "wake_wave_b_late.txt"),
                                   ("wake_wave_b_late.txt", "wake_wave_a_late.txt")])
def test_worst_over_runs_in_both_orders(order):
    f = figures(*order)
    assert f["t_wake_a_ns"] == pytest.approx(30.0, abs=0.15)
    assert f["t_wake_b_ns"] == pytest.approx(30.0, abs=0.15)


@pytest.mark.parametrize("order", [("wake_wave_a_late.txt", "wake_wave_start_dip.txt"),
                                   ("wake_wave_start_dip.txt", "wake_wave_a_late.txt")])
def test_supply_peak_worst_over_runs_in_both_orders(order):
    f = figures(*order)
    assert f["i_supply_peak_ma"] == pytest.approx(9.0, rel=1e-3)
    assert f["i_wake_peak_ma"] == pytest.approx(5.0, rel=1e-3)


def test_word_wrong_at_the_end_fails(tmp_path):
    bad = tmp_path / "strobes.txt"
    bad.write_text("48.000 A b875 A\n48.000 B 0e97 B\n")
    r = subprocess.run([sys.executable, SCRIPT, str(bad), os.path.join(CASES, "wake_wave_a_late.txt"),
                        "--vdd", "1.8"], capture_output=True, text=True)
    assert r.returncode != 0 and "t_wake_ns" not in r.stdout


def test_missing_wave_fails(tmp_path):
    r = run(str(tmp_path / "none.txt"))
    assert r.returncode != 0 and "t_wake_ns" not in r.stdout


def test_garbled_wave_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(sleep)\n0 1.8\n1e-9 ?\n")
    r = run(str(bad))
    assert r.returncode != 0 and "t_wake_ns" not in r.stdout
