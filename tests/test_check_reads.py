"""Read checker tests."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import check_reads  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
STROBES = os.path.join(CASES, "reads_strobes.txt")
WAVE = os.path.join(CASES, "reads_wave.txt")


def run(*args, env_vdd="1.8"):
    env = dict(os.environ)
    env.pop("SIGNOFF_VDD", None)
    if env_vdd is not None:
        env["SIGNOFF_VDD"] = env_vdd
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "check_reads.py"), *args],
                          capture_output=True, text=True, env=env)


def test_known_answer_clean():
    r = run(STROBES, WAVE)
    assert r.returncode == 0, r.stderr
    assert "bit_errors = 0" in r.stdout
    assert "bits_checked = 32" in r.stdout


def test_one_word_wrong_counts_its_bits():
    # expect 0x00fe instead of 0x00ff at A: exactly one bit differs; expect 0x0001 at B: one bit.
    wave = check_reads.read_wave(WAVE)
    strobes = [(2e-9, "A", 0x00FE, "a"), (4e-9, "B", 0x0001, "b")]
    errors, checked, misses = check_reads.count_errors(wave, strobes, 1.8)
    assert (errors, checked) == (2, 32)
    assert len(misses) == 2


def test_strobe_before_the_data_settles_is_an_error():
    # at 1.2 ns DOUTA still holds 0xff00 (the old word): 16 bits differ from 0x00ff; a swapped
    # strobe edge (reading before the change) must show up.
    wave = check_reads.read_wave(WAVE)
    errors, _, _ = check_reads.count_errors(wave, [(1.2e-9, "A", 0x00FF, "early")], 1.8)
    assert errors == 16


def test_mid_rail_is_wrong_whatever_was_expected():
    # halfway through the 1.0-1.5 ns edge every changing bit sits at 0.9 V: wrong either way
    wave = check_reads.read_wave(WAVE)
    e1, _, _ = check_reads.count_errors(wave, [(1.25e-9, "A", 0x00FF, "mid")], 1.8)
    e2, _, _ = check_reads.count_errors(wave, [(1.25e-9, "A", 0xFF00, "mid")], 1.8)
    assert e1 == 16 and e2 == 16


def test_vdd_scales_the_thresholds():
    # read with a supply twice as high, 1.8 V is only half of it: all ones become mid-rail errors
    wave = check_reads.read_wave(WAVE)
    errors, _, _ = check_reads.count_errors(wave, [(2e-9, "A", 0x00FF, "x")], 3.6)
    assert errors == 8


def test_missing_wave_fails_without_a_figure(tmp_path):
    r = run(STROBES, str(tmp_path / "none.txt"))
    assert r.returncode != 0
    assert "bit_errors" not in r.stdout


def test_garbled_wave_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(douta0)\n0 1.8\n1e-9 nan-ish\n")
    r = run(STROBES, str(bad))
    assert r.returncode != 0 and "bit_errors" not in r.stdout


def test_missing_column_fails(tmp_path):
    bad = tmp_path / "short.txt"
    bad.write_text("time v(douta0)\n0 1.8\n5e-9 1.8\n")
    r = run(STROBES, str(bad))
    assert r.returncode != 0 and "bit_errors" not in r.stdout


def test_strobe_after_the_run_fails(tmp_path):
    late = tmp_path / "late.txt"
    late.write_text("9.000 A 00ff late\n")
    r = run(str(late), WAVE)
    assert r.returncode != 0 and "bit_errors" not in r.stdout


def test_garbled_strobe_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("2.0 C 00ff x\n")
    r = run(str(bad), WAVE)
    assert r.returncode != 0


def test_no_vdd_fails():
    r = run(STROBES, WAVE, env_vdd=None)
    assert r.returncode != 0 and "bit_errors" not in r.stdout


def test_vdd_option_without_a_value_fails():
    r = run(STROBES, WAVE, "--vdd", env_vdd=None)
    assert r.returncode == 2
    assert "bit_errors" not in r.stdout


def test_split_vdd_takes_the_option_over_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert check_reads.split_vdd(["a", "--vdd", "1.62", "b"]) == (["a", "b"], "1.62")
    assert check_reads.split_vdd(["a", "b"]) == (["a", "b"], "1.8")


def b_only_wave(tmp_path):
    # the power bench saves DOUTB alone
    rows = [line.split() for line in open(WAVE)]
    keep = [0] + [i for i, name in enumerate(rows[0]) if name.startswith("v(doutb")]
    path = tmp_path / "b_only.txt"
    path.write_text("".join(" ".join(r[i] for i in keep) + "\n" for r in rows))
    return str(path)


def test_port_b_wave_alone_checks_port_b(tmp_path):
    strobes = tmp_path / "b.txt"
    strobes.write_text("4.000 B 8001 B0r1\n4.500 B 8001 B1r1\n")
    r = run(str(strobes), b_only_wave(tmp_path))
    assert r.returncode == 0, r.stderr
    assert "bit_errors = 0" in r.stdout and "bits_checked = 32" in r.stdout


def test_port_a_strobe_on_a_port_b_wave_fails(tmp_path):
    r = run(STROBES, b_only_wave(tmp_path))
    assert r.returncode != 0 and "bit_errors" not in r.stdout
