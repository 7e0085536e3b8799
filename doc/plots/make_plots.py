"""Datasheet plots and electrical table."""
import argparse
import csv
import glob
import io
import json
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIMITS = os.path.join(ROOT, "signoff", "dpram.limits.toml")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SHMOO_HEADER = ["corner", "vdd", "port", "split_mv", "need_mv", "margin_mv", "ber", "ber_log10", "split_error_pct"]
BER_TARGET_LOG10 = -9
NETLISTS = {"schematic": "schematic", "layout": "extracted", "model": "model"}
FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S*)\s*$")
WHERE = re.compile(r"^([A-Za-z0-9_.\-]+?)(?: sample (\d+)|, sigma of (\d+) samples)?$")
DASH = "–"


class InputError(Exception):
    pass


# one datasheet row: label, condition, source, unit, format, the worse side, scale
class Row:
    def __init__(self, label, condition, source, unit, fmt, worse, scale=1.0):
        self.label, self.condition, self.source = label, condition, source
        self.unit, self.fmt, self.worse, self.scale = unit, fmt, worse, scale


# Sources: ("spec", ROW) reads values.csv; ("bench", BENCH, FIGURE, ROW) reads the bench's run
# folders at ROW's corners, with ROW's netlist; ("report", FIGURE, ROW) reads report.json beside
# the spec folder that holds ROW; ("model", ROW) is a values.csv row that may not exist yet.
ROWS = [
    Row("Bits read wrong, whole macro", "macro bench: write, read, sleep, wake, read back",
        ("spec", "function"), "bits", "{:.0f}", "high"),
    Row("Bits checked, whole macro", "the same run",
        ("spec", "function_coverage"), "bits", "{:.0f}", "low"),
    Row("Read access time", "CLK rise to the last DOUT bit through VDD/2, both ports",
        ("spec", "read_access"), "ns", "{:.3f}", "high"),
    Row("Split at SAE, port A, smallest", "access bench, over reads and columns",
        ("bench", "access", "split_at_sae_a_mv", "read_access"), "mV", "{:.1f}", "low"),
    Row("Split at SAE, port B, smallest", "access bench, over reads and columns",
        ("bench", "access", "split_at_sae_b_mv", "read_access"), "mV", "{:.1f}", "low"),
    Row("Split at SAE, largest", "access bench, both ports",
        ("bench", "access", "split_at_sae_max_mv", "read_access"), "mV", "{:.1f}", "high"),
    Row("Sense amplifier offset, sigma", "30 mismatch samples, fixed seed",
        ("spec", "sense_offset_sigma"), "mV", "{:.2f}", "high"),
    Row("Read noise margin", "both wordlines of a row open, worst of 20 samples",
        ("spec", "read_noise_margin"), "mV", "{:.0f}", "low"),
    Row("Hold noise margin in retention", "clamp engaged, worst of 20 samples",
        ("spec", "hold_noise_margin"), "mV", "{:.0f}", "low"),
    Row("Retention current", "SLEEP and RST_N high, both clocks at 100 MHz",
        ("spec", "retention_current"), "nA", "{:.2f}", "high"),
    Row("Retention current, clocks stopped", "both clocks stopped low",
        ("bench", "retention", "i_ret_stopped_na", "retention_current"), "nA", "{:.2f}", "high"),
    Row("Array virtual ground in retention", "VGND against VSS",
        ("bench", "retention", "vgnd_ret_mv", "retention_current"), "mV", "{:.1f}", "high"),
    Row("Idle current, awake", "clocks stopped, no access",
        ("bench", "retention", "i_idle_na", "retention_current"), "uA", "{:.2f}", "high", 1e-3),
    Row("Wake time, SLEEP fall to the later port's first correct read", "worst of four CLKB phases",
        ("spec", "wakeup"), "ns", "{:.2f}", "high"),
    Row("Wake time, port A", "SLEEP fall to port A's first correct read",
        ("bench", "wake", "t_wake_a_ns", "wakeup"), "ns", "{:.2f}", "high"),
    Row("VVDD at READY's rise", "lowest of both ports and four phases, % of VDD",
        ("bench", "wake", "vvdd_release_pct", "wakeup"), "%", "{:.2f}", "low"),
    Row("Header rush current", "peak supply current from SLEEP's fall to the first READY",
        ("bench", "wake", "i_wake_peak_ma", "wakeup"), "mA", "{:.2f}", "high"),
    Row("Active power", "A writes and B reads random data, both at 100 MHz",
        ("spec", "active_power"), "mW", "{:.3f}", "high"),
    Row("VVDD droop, lowest point", "same traffic, VDD less the lowest VVDD",
        ("bench", "power", "vvdd_droop_mv", "active_power"), "mV", "{:.1f}", "high"),
    Row("VVDD droop, mean", "same traffic, VDD less the mean VVDD",
        ("bench", "power", "vvdd_mean_droop_mv", "active_power"), "mV", "{:.1f}", "high"),
    Row("Slice area", "one drawn column, of which the macro holds 16 (periphery not drawn)",
        ("report", "dpram_slice.area_um2", "slice_function"), "um2", "{:.1f}", "high"),
    Row("Model: split at SAE against the extracted slice", "worst port",
        ("model", "model_agreement"), "%", "{:.2f}", "high"),
    Row("Model: bit-error rate", "1.62 V, slow corner",
        ("model", "model_ber"), "", "{:.2e}", "high"),
]


def fail(message):
    print(f"make_plots: {message}", file=sys.stderr)
    sys.exit(1)


def progress(message):
    print(f"make_plots: {message}", file=sys.stderr)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not a finite number")
    return value


def read_text(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    with open(path) as f:
        text = f.read()
    if not text.strip():
        raise InputError(f"{path}: empty file")
    return text


def read_csv(path, header, may_be_empty=()):
    lines = read_text(path).splitlines()
    rows = list(csv.reader(lines))
    if rows[0] != header:
        raise InputError(f"{path}:1: header is not {','.join(header)}")
    out = []
    for n, fields in enumerate(rows[1:], 2):
        if not fields:
            continue
        empty = [name for name, f in zip(header, fields) if not f.strip() and name not in may_be_empty]
        if len(fields) != len(header) or empty:
            raise InputError(f"{path}:{n}: cannot read line {lines[n - 1]!r}")
        out.append((n, dict(zip(header, fields))))
    if not out:
        raise InputError(f"{path}: no data lines")
    return out


# values.csv
def read_values(path):
    """The rows of a values.csv: (row, corner, sample or None, value, unit, netlist)."""
    values = []
    for n, fields in read_csv(path, VALUES_HEADER, may_be_empty=("unit",)):
        match = WHERE.match(fields["where"])
        if not match:
            raise InputError(f"{path}:{n}: cannot read where {fields['where']!r}")
        sample = int(match.group(2)) if match.group(2) else None
        value = number(fields["value"], f"{path}:{n}")
        values.append((fields["row"], match.group(1), sample, value, fields["unit"],
                       fields["netlist"]))
    return values


def worst(values, worse):
    return min(values) if worse == "low" else max(values)


def per_corner(values, row, worse):
    """One figure a corner for a values.csv row: the worst of its samples where it has any."""
    found = {}
    for name, corner, sample, value, _unit, netlist in values:
        if name == row:
            found.setdefault(corner, []).append((sample, value, netlist))
    out = {}
    for corner, entries in found.items():
        samples = [e for e in entries if e[0] is not None]
        if samples and len(samples) != len(entries):
            raise InputError(f"{row} at {corner}: samples mixed with a plain value")
        if not samples and len(entries) > 1:
            raise InputError(f"{row} at {corner}: {len(entries)} values for one corner")
        out[corner] = (worst([e[1] for e in entries], worse), entries[0][2])
    return out


def spread(by_corner, typical, worse):
    """Min, typ and max cells of a row as (value, corner) or None."""
    if not by_corner:
        return None, None, None
    typ = (by_corner[typical], typical) if typical in by_corner else None
    if len(by_corner) == 1:
        corner, value = next(iter(by_corner.items()))
        if corner == typical:
            return None, typ, None
        return ((value, corner), None, None) if worse == "low" else (None, None, (value, corner))
    low = min(by_corner.items(), key=lambda item: item[1])
    high = max(by_corner.items(), key=lambda item: item[1])
    if low[1] == high[1]:
        return (low[1], None), typ, (high[1], None)
    return (low[1], low[0]), typ, (high[1], high[0])


# name = number lines of a log
def read_figures(path):
    figures = {}
    for n, line in enumerate(read_text(path).splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = (match.group(2), f"{path}:{n}")
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise InputError(f"{path}: no {name}")
    text, where = figures[name]
    return number(text, where)


def bench_figure(spec_dir, bench, corner, name):
    run = os.path.join(spec_dir, bench, corner)
    for log in ("post.log", "run.log"):
        path = os.path.join(run, log)
        if os.path.isfile(path):
            figures = read_figures(path)
            if name in figures:
                return figure(figures, name, path)
    raise InputError(f"{run}: no {name} in post.log or run.log")


def read_limits(path):
    data = tomllib.loads(read_text(path))
    limits = {}
    for spec in data.get("spec", []):
        limits[spec["name"]] = spec
    order = [c["name"] for c in data.get("corner", [])]
    typical = [c["name"] for c in data.get("corner", []) if c.get("process") == "tt"]
    if len(typical) != 1:
        raise InputError(f"{path}: no single typical corner")
    return limits, typical[0], order


def limit_text(limits, row):
    spec = limits.get(row)
    if spec is None:
        return DASH
    text = f"≤ {spec['max']:g}" if "max" in spec else f"≥ {spec['min']:g}"
    for other in limits.values():
        if other.get("stretch") and other["figure"] == spec["figure"] and other is not spec:
            text += f" (stretch {other['max']:g})"

    # a row judged at one corner holds only there
    if len(spec.get("corners", [])) == 1:
        text += f" at {short(spec['corners'][0])}"
    return text


def short(corner):
    return corner.split("_")[0]


def cell(entry, row, mark):
    if entry is None:
        return DASH
    text = row.fmt.format(entry[0] * row.scale)
    if not mark:
        return text
    return f"{text} ({short(entry[1]) if entry[1] else 'all corners'})"


def row_data(row, sources):
    """Per-corner figures of one datasheet row, with the netlists and runs they came from."""
    kind = row.source[0]
    by_corner, netlists, runs = {}, set(), []
    for label, path, values in sources:
        spec_dir = os.path.dirname(path)
        linked = per_corner(values, row.source[-1], row.worse)
        used = [corner for corner in linked if corner not in by_corner]
        if kind == "report":
            used = used[:1] if "" not in by_corner else []
        for corner in used:
            value, netlist = linked[corner]
            if kind == "bench":
                value = bench_figure(spec_dir, row.source[1], corner, row.source[2])
            elif kind == "report":
                corner, value, netlist = "", report_figure(spec_dir, row.source[1]), "drawn"
            by_corner[corner] = value
            netlists.add(netlist)
        if used:
            runs.append((label, used))
    return by_corner, netlists, runs


def report_figure(spec_dir, name):
    path = os.path.join(os.path.dirname(spec_dir), "report.json")
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as e:
        raise InputError(f"{path}: {e}") from None
    value = data.get("figures", {}).get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"{path}: no {name}")
    return float(value)


def run_text(runs, order):
    merged = {}
    for label, corners in runs:
        merged.setdefault(label, []).extend(corners)
    if len(merged) == 1:
        return next(iter(merged))
    rank = {corner: n for n, corner in enumerate(order)}
    parts = []
    for label, corners in merged.items():
        corners = sorted(corners, key=lambda c: rank.get(c, len(rank)))
        parts.append(f"{label} ({', '.join(short(c) for c in corners)})")
    return "; ".join(parts)


def electrical_table(sources, limits, typical, order):
    head = ["Figure", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Netlist", "Run"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in ROWS:
        by_corner, netlists, runs = row_data(row, sources)
        kind = row.source[0]
        if not by_corner and kind == "model":
            cells = ["pending (model)"] * 3 + [row.unit or DASH, limit_text(limits, row.source[1]),
                                               "model", DASH]
            lines.append("| " + " | ".join([row.label, row.condition] + cells) + " |")
            continue
        if not by_corner:
            raise InputError(f"no run gives {row.label.lower()} ({'/'.join(row.source[1:])})")
        condition = row.condition
        if kind == "report":
            low, typ, high = None, (by_corner[""], ""), None
        else:
            low, typ, high = spread(by_corner, typical, row.worse)
            if len(by_corner) == 1:
                condition += f", at {next(iter(by_corner))}"
        mark = len(by_corner) > 1
        netlist = ", ".join(sorted(NETLISTS.get(n, n) for n in netlists))
        limit = limit_text(limits, row.source[1]) if kind in ("spec", "model") else DASH
        cells = [cell(low, row, mark), cell(typ, row, False), cell(high, row, mark),
                 row.unit or DASH, limit, netlist, run_text(runs, order)]
        lines.append("| " + " | ".join([row.label, condition] + cells) + " |")
    return "\n".join(lines)


# shmoo.csv
def read_shmoo(path):
    points = {}
    for n, fields in read_csv(path, SHMOO_HEADER):
        where = f"{path}:{n}"
        if fields["port"] not in ("A", "B"):
            raise InputError(f"{where}: port {fields['port']!r} is not A or B")
        key = (fields["corner"], number(fields["vdd"], where), fields["port"])
        if key in points:
            raise InputError(f"{where}: a second line for {key[0]} at {key[1]:g} V, port {key[2]}")
        point = {name: number(fields[name], where) for name in SHMOO_HEADER[3:]}
        if not 0 <= point["ber"] <= 1 or point["ber_log10"] > 0:
            raise InputError(f"{where}: ber {point['ber']:g} (log10 {point['ber_log10']:g}) lies outside 0 to 1")
        points[key] = point
    return points


# wrdata files
def read_wave(path):
    lines = read_text(path).splitlines()
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise InputError(f"{path}:1: first line must name the columns, starting with time")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != len(names):
            raise InputError(f"{path}:{n}: {len(parts)} values for {len(names)} columns")
        rows.append([number(p, f"{path}:{n}") for p in parts])
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two time points")
    data = np.array(rows)
    return {name: data[:, i] for i, name in enumerate(names)}


def column(wave, name, path):
    for key in (f"v({name})", name):
        if key in wave:
            return wave[key]
    raise InputError(f"{path}: no column {name}")


def crossings(times, values, level, rising):
    out = []
    for i in range(1, len(times)):
        v0, v1 = values[i - 1], values[i]
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            out.append(times[i - 1] + (level - v0) * (times[i] - times[i - 1]) / (v1 - v0))
    return out


def run_vdd(run_dir):
    path = os.path.join(run_dir, "run.sp")
    for n, line in enumerate(read_text(path).splitlines(), 1):
        match = re.match(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            return number(match.group(1), f"{path}:{n}")
    raise InputError(f"{path}: no .param vdd")


def wake_runs(run_dir):
    """Each phase's waveform with its SLEEP fall (t0) and READY_B rise, in phase order."""
    paths = glob.glob(os.path.join(run_dir, "wake_ph*.txt"))
    if not paths:
        raise InputError(f"{run_dir}: no wake_ph*.txt")
    paths.sort(key=lambda p: int(re.sub(r"\D", "", os.path.basename(p)) or 0))
    vdd = run_vdd(run_dir)
    runs = []
    for path in paths:
        wave = read_wave(path)
        times = wave["time"]
        falls = crossings(times, column(wave, "sleep", path), vdd / 2, False)
        if not falls:
            raise InputError(f"{path}: SLEEP never falls")
        t0 = falls[-1]
        rises = [t for t in crossings(times, column(wave, "ready_b", path), vdd / 2, True) if t > t0]
        if not rises:
            raise InputError(f"{path}: READY_B never rises after SLEEP falls")
        runs.append({"path": path, "wave": wave, "t0": t0, "ready_b": rises[0]})
    return runs, vdd


def wake_events(runs, vdd):
    """Markdown table of each phase's VVDD and READY times after SLEEP's fall."""
    lines = ["| Run | VVDD at 95 % of VDD (ns) | READY_A (ns) | READY_B (ns) |", "|---|---|---|---|"]
    for run in runs:
        wave, path, t0 = run["wave"], run["path"], run["t0"]
        times = wave["time"]
        cells = []
        for name, level in (("xdut.vvdd", 0.95 * vdd), ("ready_a", vdd / 2)):
            rises = [t for t in crossings(times, column(wave, name, path), level, True) if t > t0]
            if not rises:
                raise InputError(f"{path}: {name.upper()} never rises through {level:.3f} V")
            cells.append(f"{(rises[0] - t0) * 1e9:.2f}")
        cells.append(f"{(run['ready_b'] - t0) * 1e9:.2f}")
        lines.append(f"| {os.path.basename(path)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def latest_phase(runs):
    return max(range(len(runs)), key=lambda i: runs[i]["ready_b"] - runs[i]["t0"])


# retention runs
def retention_point(run_dir):
    path = os.path.join(run_dir, "run.log")
    text = read_text(path)
    temps = {number(t, path) for t in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if len(temps) != 1:
        raise InputError(f"{path}: {len(temps)} analysis temperatures, expected one")
    circuit = set(re.findall(r"^Circuit: \* run at (\w+), ([\d.]+) v", text,
                             re.IGNORECASE | re.MULTILINE))
    if len(circuit) != 1:
        raise InputError(f"{path}: no single 'Circuit: * run at' line naming the corner")
    figures = read_figures(path)
    return (temps.pop(), figure(figures, "i_ret_na", path), figure(figures, "i_ret_stopped_na", path),
            circuit.pop(), figure(figures, "vgnd_ret_mv", path), figure(figures, "vvdd_ret_mv", path))


# plots
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(fig, out):
    from PIL import Image
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)

    # store with a 256-colour palette, which keeps a plot near a third of its RGBA size
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=100)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(256).save(out, optimize=True)
    progress(f"wrote {out} ({os.path.getsize(out) / 1024:.0f} kB)")


def plot_shmoo(points, out):
    plt = pyplot()
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6), layout="constrained")
    corners = list(dict.fromkeys(key[0] for key in points))
    for index, corner in enumerate(corners):
        color = f"C{index}"
        for port, style, marker in (("A", "-", "o"), ("B", "--", "s")):
            keys = sorted(k for k in points if k[0] == corner and k[2] == port)
            if not keys:
                continue
            vdd = [k[1] for k in keys]
            top.plot(vdd, [points[k]["split_mv"] for k in keys], style, marker=marker, ms=3, color=color,
                     label=f"{corner} {port}")
            top.plot(vdd, [points[k]["need_mv"] for k in keys], ":", color=color, lw=0.8)
            bottom.plot(vdd, [points[k]["ber_log10"] for k in keys], style, marker=marker, ms=3, color=color)
    bottom.axhline(BER_TARGET_LOG10, color="k", lw=0.8, ls="-.")
    top.set_ylabel("split at SAE (mV); dotted: split needed")
    top.legend(ncol=2, fontsize=6)
    bottom.set_ylabel("log10 of the bit-error rate (model)")
    bottom.set_xlabel("VDD (V)")
    bottom.set_title("dash-dot: 1e-9", fontsize=7)
    fig.suptitle("Split at SAE and bit-error rate against supply (model)", fontsize=9)
    save(fig, out)
    plt.close(fig)


def plot_wake(run_dir, out):
    runs, vdd = wake_runs(run_dir)
    post = os.path.join(run_dir, "post.log")
    figures = read_figures(post)
    t_wake = {port: figure(figures, f"t_wake_{port.lower()}_ns", post) for port in "AB"}
    events = wake_events(runs, vdd)
    index = latest_phase(runs)
    run = runs[index]
    path, t0 = run["path"], run["t0"]

    # keep 5 ns before SLEEP's fall, clear of the uic start's spike
    keep = run["wave"]["time"] >= t0 - 5e-9
    wave = {name: values[keep] for name, values in run["wave"].items()}
    t = (wave["time"] - t0) * 1e9

    plt = pyplot()
    fig, axes = plt.subplots(5, 1, sharex=True, figsize=(6.4, 7.0), layout="constrained",
                             gridspec_kw={"height_ratios": [1.2, 1, 1, 1, 1]})
    pins, vvdd, current, douta, doutb = axes
    for name, label in (("sleep", "SLEEP"), ("ready_a", "READY_A"), ("ready_b", "READY_B")):
        pins.plot(t, column(wave, name, path), label=label)
    pins.legend(loc="center right", fontsize=6)
    pins.set_ylabel("V")
    vvdd.plot(t, column(wave, "xdut.vvdd", path), color="C3")
    vvdd.axhline(0.95 * vdd, color="grey", ls=":", lw=0.8)
    vvdd.text(t[0], 0.95 * vdd, " 0.95 VDD", fontsize=6, va="top")
    vvdd.set_ylabel("VVDD (V)")
    current.plot(t, -column(wave, "i(vvdd)", path) * 1e3, color="C4")
    current.set_ylabel("supply (mA)")
    for ax, port in ((douta, "a"), (doutb, "b")):
        for bit in range(16):
            ax.plot(t, column(wave, f"dout{port}{bit}", path), lw=0.6)
        ax.set_ylabel(f"DOUT{port.upper()} (V)")
    for ax in axes:
        for port, style in (("A", "--"), ("B", "-.")):
            ax.axvline(t_wake[port], color="k", ls=style, lw=0.8)
    pins.text(t_wake["A"], vdd * 1.05, f" A {t_wake['A']:.1f} ns", fontsize=6, va="bottom")
    pins.text(t_wake["B"], vdd * 1.05, f" B {t_wake['B']:.1f} ns", fontsize=6, va="bottom")
    pins.set_ylim(-0.1 * vdd, 1.3 * vdd)
    doutb.set_xlabel("time from SLEEP's fall (ns)")
    doutb.set_xlim(t[0], t[-1])
    fig.suptitle(f"Wake at {vdd:g} V: {os.path.basename(path)}, the latest READY_B of {len(runs)} "
                 "CLKB phases; dashed: first correct read, worst phase", fontsize=8)
    save(fig, out)
    plt.close(fig)
    print(events)


def plot_retention(run_dirs, limits, out):
    points = sorted(retention_point(d) for d in run_dirs)
    temps = [p[0] for p in points]
    if len(set(temps)) != len(temps):
        raise InputError("two retention runs at one temperature")
    corners = {p[3] for p in points}
    if len(corners) != 1:
        raise InputError("the retention runs are at more than one process or supply")
    process, vdd = corners.pop()
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(5.0, 3.4), layout="constrained")
    ax.semilogy(temps, [p[1] for p in points], "o-", ms=4, label="both clocks at 100 MHz")
    ax.semilogy(temps, [p[2] for p in points], "s--", ms=3, label="both clocks stopped")
    for temp, running, *_rest in points:
        ax.annotate(f"{running:.1f}", (temp, running), textcoords="offset points", xytext=(0, 6),
                    ha="center", fontsize=6)
    spec = limits.get("retention_current")
    if spec and "max" in spec:
        ax.axhline(spec["max"], color="C3", lw=1, label=f"limit {spec['max']:g} nA")
    stretch = limits.get("retention_current_stretch")
    if stretch and "max" in stretch:
        ax.axhline(stretch["max"], color="C3", lw=1, ls=":", label=f"stretch {stretch['max']:g} nA")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("retention current (nA)")
    ax.legend(fontsize=6)
    ax.set_title(f"Retention current, {process}, {vdd} V", fontsize=9)
    save(fig, out)
    plt.close(fig)
    print("| Temperature (C) | Clocks at 100 MHz (nA) | Clocks stopped (nA) | VGND (mV) | VVDD (mV) |")
    print("|---|---|---|---|---|")
    for temp, running, stopped, _corner, vgnd, vvdd in points:
        print(f"| {temp:g} | {running:.2f} | {stopped:.2f} | {vgnd:.1f} | {vvdd:.1f} |")


def main(argv):
    parser = argparse.ArgumentParser(prog="make_plots.py", description=__doc__)
    parser.add_argument("--limits", default=LIMITS, help="locked limits (default: %(default)s)")
    sub = parser.add_subparsers(dest="command", required=True)
    table = sub.add_parser("table", help="print the electrical table in markdown")
    table.add_argument("--source", nargs=2, action="append", required=True,
                       metavar=("RUN", "VALUES_CSV"),
                       help="a run's name and its values.csv; the first that has a corner gives it")
    shmoo = sub.add_parser("shmoo", help="split at SAE and BER against supply")
    shmoo.add_argument("csv")
    shmoo.add_argument("--out", required=True)
    wake = sub.add_parser("wake", help="the wake bench's waveform")
    wake.add_argument("run_dir")
    wake.add_argument("--out", required=True)
    retention = sub.add_parser("retention", help="retention current against temperature")
    retention.add_argument("run_dirs", nargs="+")
    retention.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        limits, typical, order = read_limits(args.limits)
        if args.command == "table":
            sources = []
            for label, path in args.source:
                progress(f"reading {path}")
                sources.append((label, path, read_values(path)))
            print(electrical_table(sources, limits, typical, order))
        elif args.command == "shmoo":
            plot_shmoo(read_shmoo(args.csv), args.out)
        elif args.command == "wake":
            plot_wake(args.run_dir, args.out)
        else:
            plot_retention(args.run_dirs, limits, args.out)
    except (InputError, tomllib.TOMLDecodeError) as e:
        fail(str(e))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
