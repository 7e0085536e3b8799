"""Datasheet plot script tests."""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "doc", "plots", "make_plots.py")
SIGNOFF = os.path.join(CASES, "signoff_case")
DPRAM = os.path.join(SIGNOFF, "dpram", "spec", "values.csv")
SLICE = os.path.join(SIGNOFF, "slice", "spec", "values.csv")
EXTRA = os.path.join(SIGNOFF, "extra", "spec", "values.csv")
sys.path.insert(0, os.path.dirname(SCRIPT))
import make_plots  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def table(*sources):
    args = ["table"]
    for label, path in sources:
        args += ["--source", label, path]
    r = run(*args)
    assert r.returncode == 0, r.stderr
    rows = {}
    for line in r.stdout.splitlines()[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        rows[cells[0]] = cells
    return rows


def failed(r):
    assert r.returncode != 0
    assert r.stdout == ""
    lines = r.stderr.strip().splitlines()
    assert lines[-1].startswith("make_plots: ")
    return lines[-1]


def is_png(path):
    with open(path, "rb") as f:
        return f.read(8) == b"\x89PNG\r\n\x1a\n"


# electrical table
def test_table_known_answer():
    rows = table(("case run", DPRAM), ("case run", SLICE))
    # cells: label, condition, min, typ, max, unit, limit, netlist, run
    assert rows["Read access time"][2:7] == ["1.250 (ff)", "1.750", "2.500 (ss)", "ns", "≤ 5"]
    assert rows["Split at SAE, port A, smallest"][2:5] == ["200.0 (ss)", "250.0", "285.0 (ff)"]
    assert rows["Split at SAE, largest"][2:5] == ["240.0 (ss)", "290.0", "320.0 (ff)"]
    assert rows["Sense amplifier offset, sigma"][2:5] == ["5.00 (ss)", "5.50", "6.00 (ff)"]
    assert rows["Bits read wrong, whole macro"][2:5] == ["0 (all corners)", "0", "0 (all corners)"]
    assert rows["Bits checked, whole macro"][2:5] == ["1536 (all corners)", "1536", "1536 (all corners)"]
    assert rows["Retention current"][2:7] == ["–", "–", "18.00", "nA", "≤ 500 (stretch 200) at ff"]
    assert rows["Retention current"][1].endswith("at ff_1v98_70")
    assert rows["Idle current, awake"][4:6] == ["10.40", "uA"]
    assert rows["Array virtual ground in retention"][4] == "200.5"
    assert rows["VVDD at READY's rise"][2:5] == ["99.50", "–", "–"]
    assert rows["Active power"][2:5] == ["–", "1.500", "–"]
    assert rows["Slice area"][3] == "1041.9" and rows["Slice area"][7] == "drawn"
    assert rows["Read access time"][7:] == ["schematic", "case run"]


def test_table_takes_the_worst_sample_of_each_corner():
    # read noise margin: tt 300 first of its samples, ss 380 last, ff 250 in the middle;
    # hold noise margin: tt 600 first, ss 540 last, ff 620 last
    rows = table(("case run", DPRAM), ("case run", SLICE))
    assert rows["Read noise margin"][2:5] == ["250 (ff)", "300", "380 (ss)"]
    assert rows["Hold noise margin in retention"][2:5] == ["540 (ss)", "600", "620 (ff)"]


def test_table_leaves_the_model_rows_pending():
    rows = table(("case run", DPRAM), ("case run", SLICE))
    for label in ("Model: split at SAE against the extracted slice", "Model: bit-error rate"):
        assert rows[label][2:5] == ["pending (model)"] * 3
        assert rows[label][7] == "model"


def test_table_first_source_gives_a_corner():
    # the extra run adds tt and repeats ss with 99 ns, which the first run's 42 ns overrides
    rows = table(("case run", DPRAM), ("case run", SLICE), ("extra run", EXTRA))
    assert rows["Wake time, SLEEP fall to the later port's first correct read"][2:5] == [
        "35.00 (tt)", "35.00", "42.00 (ss)"]
    assert rows["Wake time, port A"][2:5] == ["25.00 (tt)", "25.00", "32.00 (ss)"]
    assert rows["Header rush current"][2:5] == ["3.80 (ss)", "5.00", "5.00 (tt)"]
    assert rows["Active power"][2:5] == ["1.200 (ss)", "1.500", "1.500 (tt)"]
    assert rows["Active power"][8] == "case run (tt); extra run (ss)"
    # the extra run holds the model's bit-error rate, with no unit
    assert rows["Model: bit-error rate"][2:] == [
        "–", "–", "2.50e-12", "–", "≤ 1e-09 at ss", "model", "extra run"]


@pytest.mark.parametrize("worse, expected", [("low", 5.0), ("high", 10.0)])
def test_worst_of_samples_in_both_orders(worse, expected):
    values = [("rnm", "tt_1v80_27", 1, 10.0, "mV", "schematic"),
              ("rnm", "tt_1v80_27", 2, 5.0, "mV", "schematic")]
    for order in (values, values[::-1]):
        assert make_plots.per_corner(order, "rnm", worse)["tt_1v80_27"][0] == expected


def test_spread_in_both_orders():
    by_corner = {"ss_1v62_m20": 2.5, "tt_1v80_27": 1.75, "ff_1v98_70": 1.25}
    for items in (by_corner.items(), list(by_corner.items())[::-1]):
        low, typ, high = make_plots.spread(dict(items), "tt_1v80_27", "high")
        assert (low, typ, high) == ((1.25, "ff_1v98_70"), (1.75, "tt_1v80_27"), (2.5, "ss_1v62_m20"))


def test_lone_corner_goes_to_its_worse_side():
    assert make_plots.spread({"ff_1v98_70": 18.0}, "tt_1v80_27", "high") == (
        None, None, (18.0, "ff_1v98_70"))
    assert make_plots.spread({"ss_1v62_m20": 99.5}, "tt_1v80_27", "low") == (
        (99.5, "ss_1v62_m20"), None, None)
    assert make_plots.spread({"tt_1v80_27": 1.5}, "tt_1v80_27", "high") == (
        None, (1.5, "tt_1v80_27"), None)


def test_where_field_is_read():
    values = make_plots.read_values(DPRAM)
    assert ("sense_offset_sigma", "ff_1v98_70", None, 6.0, "mV", "schematic") in values
    assert ("read_noise_margin", "ss_1v62_m20", 3, 380.0, "mV", "schematic") in values


def test_table_fails_on_a_missing_values_file():
    line = failed(run("table", "--source", "run", os.path.join(CASES, "no_such_values.csv")))
    assert "no such file" in line


def test_table_fails_on_an_empty_values_file():
    assert "empty" in failed(run("table", "--source", "run", os.path.join(CASES, "empty_case.csv")))


def test_table_fails_on_a_garbled_value():
    line = failed(run("table", "--source", "run", os.path.join(SIGNOFF, "values_garbled.csv")))
    assert ":6:" in line and "1.7.5" in line


def test_table_fails_on_a_missing_bench_figure():
    # the extra run has wakeup at ss but no wake run folder there
    r = run("table", "--source", "extra", EXTRA, "--source", "case", DPRAM, "--source", "case", SLICE)
    assert "t_wake_a_ns" in failed(r)


def test_table_fails_when_no_run_gives_a_row():
    assert "no run gives" in failed(run("table", "--source", "slice only", SLICE))


# shmoo
def test_shmoo_known_answer():
    points = make_plots.read_shmoo(os.path.join(CASES, "shmoo_case.csv"))
    assert len(points) == 50
    assert points[("ss_1v62_m20", 1.62, "A")] == {
        "split_mv": 190.0, "need_mv": 40.0, "margin_mv": 150.0, "ber": 1e-15, "ber_log10": -15.0,
        "split_error_pct": 3.0}
    assert points[("ff_1v98_70", 1.98, "B")]["ber_log10"] == -320.0


def test_shmoo_plot(tmp_path):
    out = tmp_path / "split_ber_vs_supply.png"
    r = run("shmoo", os.path.join(CASES, "shmoo_case.csv"), "--out", str(out))
    assert r.returncode == 0, r.stderr
    assert is_png(out) and out.stat().st_size < 100_000


def test_shmoo_fails_on_a_garbled_line(tmp_path):
    out = tmp_path / "shmoo.png"
    line = failed(run("shmoo", os.path.join(CASES, "shmoo_garbled.csv"), "--out", str(out)))
    assert ":8:" in line and "n/a" in line
    assert not out.exists()


def test_shmoo_fails_on_a_missing_file(tmp_path):
    out = tmp_path / "shmoo.png"
    assert "no such file" in failed(run("shmoo", os.path.join(CASES, "no_shmoo.csv"), "--out", str(out)))
    assert not out.exists()


# wake
def wake_folder(tmp_path, *waves, post=True):
    for phase, name in enumerate(waves):
        shutil.copy(os.path.join(CASES, name), tmp_path / f"wake_ph{phase}.txt")
    shutil.copy(os.path.join(CASES, "wake_run_case.sp"), tmp_path / "run.sp")
    if post:
        shutil.copy(os.path.join(CASES, "wake_post_case.log"), tmp_path / "post.log")
    return str(tmp_path)


@pytest.mark.parametrize("waves, latest", [
    (("wake_wave_a_late.txt", "wake_wave_ready_b_later.txt"), 1),
    (("wake_wave_ready_b_later.txt", "wake_wave_a_late.txt"), 0),
])
def test_wake_picks_the_latest_ready_b(tmp_path, waves, latest):
    runs, vdd = make_plots.wake_runs(wake_folder(tmp_path, *waves))
    assert vdd == 1.8
    assert runs[0]["t0"] == pytest.approx(10.05e-9, abs=1e-11)
    assert make_plots.latest_phase(runs) == latest
    assert runs[latest]["ready_b"] == pytest.approx(55.05e-9, abs=1e-11)


def test_wake_event_times(tmp_path):
    # SLEEP falls at 10.05 ns; VVDD steps from 1.70 to 1.75 V over 40.0-40.1 ns, so it passes
    # 0.95 VDD (1.71 V) at 40.02 ns; READY_A rises at 35.05 ns, READY_B at 45.05 and 55.05 ns
    runs, vdd = make_plots.wake_runs(wake_folder(tmp_path, "wake_wave_a_late.txt",
                                                 "wake_wave_ready_b_later.txt"))
    lines = make_plots.wake_events(runs, vdd).splitlines()
    assert lines[2] == "| wake_ph0.txt | 29.97 | 25.00 | 35.00 |"
    assert lines[3] == "| wake_ph1.txt | 29.97 | 25.00 | 45.00 |"


def test_wake_plot(tmp_path):
    folder = wake_folder(tmp_path, "wake_wave_a_late.txt", "wake_wave_b_late.txt")
    out = tmp_path / "wake.png"
    r = run("wake", folder, "--out", str(out))
    assert r.returncode == 0, r.stderr
    assert is_png(out) and out.stat().st_size < 100_000


def test_wake_fails_without_post_log(tmp_path):
    folder = wake_folder(tmp_path, "wake_wave_a_late.txt", post=False)
    assert "post.log" in failed(run("wake", folder, "--out", str(tmp_path / "wake.png")))


def test_wake_fails_without_waveforms(tmp_path):
    folder = wake_folder(tmp_path)
    assert "wake_ph" in failed(run("wake", folder, "--out", str(tmp_path / "wake.png")))


# retention against temperature
def test_retention_known_answer():
    folder = os.path.join(CASES, "retention_case", "ff_1v98_70_temp_27.0")
    assert make_plots.retention_point(folder) == (27.0, 12.25, 12.0, ("ff", "1.98"), 200.5, 50.25)


def test_retention_plot(tmp_path):
    folders = sorted(os.path.join(CASES, "retention_case", d)
                     for d in os.listdir(os.path.join(CASES, "retention_case")))
    out = tmp_path / "retention.png"
    r = run("retention", *folders, "--out", str(out))
    assert r.returncode == 0, r.stderr
    assert is_png(out) and out.stat().st_size < 100_000


def test_retention_fails_on_a_run_without_its_figure(tmp_path):
    good = os.path.join(CASES, "retention_case", "ff_1v98_70_temp_27.0")
    bad = os.path.join(CASES, "retention_garbled", "ff_1v98_70_temp_50.0")
    out = tmp_path / "retention.png"
    assert "not a number" in failed(run("retention", good, bad, "--out", str(out)))
    assert not out.exists()


def test_retention_fails_on_a_missing_run(tmp_path):
    out = tmp_path / "retention.png"
    r = run("retention", os.path.join(CASES, "retention_case", "no_such_run"), "--out", str(out))
    assert "no such file" in failed(r)
