"""Access bench post script tests."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure_access  # noqa: E402
from check_reads import CheckError, read_strobes, read_wave  # noqa: E402

STROBES = os.path.join(CASES, "access_strobes_case.txt")


def figures(wave_name):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure_access.py"), STROBES,
                        os.path.join(CASES, wave_name), "--vdd", "1.8"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return dict((k.strip(), float(v)) for k, v in (line.split("=") for line in r.stdout.splitlines()))


def test_known_answer_port_a_slow():
    f = figures("access_wave_a_slow.txt")
    assert f["t_access_a_ns"] == pytest.approx(2.0, abs=0.01)
    assert f["t_access_b_ns"] == pytest.approx(1.0, abs=0.01)
    assert f["t_access_ns"] == pytest.approx(2.0, abs=0.01)


def test_known_answer_port_b_slow_picks_b():
    f = figures("access_wave_b_slow.txt")
    assert f["t_access_a_ns"] == pytest.approx(1.0, abs=0.01)
    assert f["t_access_b_ns"] == pytest.approx(2.0, abs=0.01)
    assert f["t_access_ns"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("wave_name, split_a, split_b", [
    ("access_wave_a_slow.txt", 150.0, 180.0),     # port A holds the smallest split
    ("access_wave_b_slow.txt", 180.0, 150.0),     # port B does
])
def test_split_known_answer(wave_name, split_a, split_b):
    f = figures(wave_name)
    assert f["split_at_sae_a_mv"] == pytest.approx(split_a, abs=0.5)
    assert f["split_at_sae_b_mv"] == pytest.approx(split_b, abs=0.5)
    assert f["split_at_sae_mv"] == pytest.approx(150.0, abs=0.5)
    assert f["split_at_sae_max_mv"] == pytest.approx(250.0, abs=0.5)
    assert f["cm_at_sae_mv"] == pytest.approx(1675.0, abs=0.5)
    assert f["cm_at_sae_max_mv"] == pytest.approx(1725.0, abs=0.5)


def test_split_without_sae_rise_fails():
    wave = read_wave(os.path.join(CASES, "access_wave_a_slow.txt"))
    wave["v(xdut.saea)"] = [0.0] * len(wave["time"])
    with pytest.raises(CheckError):
        measure_access.split_at_sae(wave, read_strobes(STROBES), 1.8)


def test_split_missing_bitline_fails():
    wave = read_wave(os.path.join(CASES, "access_wave_a_slow.txt"))
    del wave["v(xdut.blbb7)"]
    with pytest.raises(CheckError):
        measure_access.split_at_sae(wave, read_strobes(STROBES), 1.8)


def test_missing_sae_column_fails(tmp_path):
    lines = open(os.path.join(CASES, "access_wave_b_slow.txt")).read().splitlines()
    drop = lines[0].split().index("v(xdut.saeb)")
    cut = tmp_path / "no_saeb.txt"
    cut.write_text("\n".join(" ".join(w for i, w in enumerate(line.split()) if i != drop) for line in lines) + "\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure_access.py"), STROBES,
                        str(cut), "--vdd", "1.8"], capture_output=True, text=True)
    assert r.returncode != 0 and "=" not in r.stdout


def test_wrong_bit_fails():
    wave = read_wave(os.path.join(CASES, "access_wave_a_slow.txt"))
    with pytest.raises(CheckError):
        measure_access.access_times(wave, [(9e-9, "A", 0x0001, "bad")], 1.8)


def test_read_with_no_change_fails():
    wave = read_wave(os.path.join(CASES, "access_wave_a_slow.txt"))
    for i in range(16):
        wave[f"v(douta{i})"] = [0.0] * len(wave["time"])   # DOUTA already 0 before the edge
    with pytest.raises(CheckError):
        measure_access.access_times(wave, [(9e-9, "A", 0x0000, "no-change")], 1.8)


def test_missing_file_fails(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure_access.py"), STROBES,
                        str(tmp_path / "none.txt"), "--vdd", "1.8"], capture_output=True, text=True)
    assert r.returncode != 0 and "t_access_ns" not in r.stdout


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(clka)\n0 0\n1e-9 x\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure_access.py"), STROBES,
                        str(bad), "--vdd", "1.8"], capture_output=True, text=True)
    assert r.returncode != 0 and "t_access_ns" not in r.stdout
