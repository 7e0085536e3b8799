"""Access bench post script."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from check_reads import CheckError, read_strobes, read_wave, split_vdd, value_at  # noqa: E402

USAGE = "usage: python3 benches/measure_access.py STROBES WAVE [--vdd V]"
STROBE_NS = 8.0
BITS = 16
PAIRS = {"A": ("bla", "blba"), "B": ("blb", "blbb")}


def crossings(times, values, level, t_from, t_to, rising):
    """Times where values cross level in the given direction within [t_from, t_to]."""
    out = []
    for i in range(1, len(times)):
        t0, t1 = times[i - 1], times[i]
        if t1 < t_from or t0 > t_to:
            continue
        v0, v1 = values[i - 1], values[i]
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if t_from <= t <= t_to:
                out.append(t)
    return out


def column(wave, name):
    col = wave.get(f"v({name})") or wave.get(name)
    if col is None:
        raise CheckError(f"no column for {name}")
    return col


def clock_edge(wave, port, t_strobe, label, vdd):
    t_edge = t_strobe - STROBE_NS * 1e-9
    up = crossings(wave["time"], column(wave, f"clk{port.lower()}"), vdd / 2,
                   t_edge - 0.5e-9, t_edge + 1.0e-9, True)
    if not up:
        raise CheckError(f"{label}: no rising clock edge near {t_edge * 1e9:.2f} ns")
    return up[0]


def access_times(wave, strobes, vdd):
    """Worst clock-to-DOUT time a port, over the bits that change in each read."""
    times = wave["time"]
    half = vdd / 2
    worst = {"A": None, "B": None}
    for t_strobe, port, word, label in strobes:
        t0 = clock_edge(wave, port, t_strobe, label, vdd)
        latest = None
        for i in range(BITS):
            want = (word >> i) & 1
            col = column(wave, f"dout{port.lower()}{i}")
            v_end = value_at(times, col, t_strobe)
            if (v_end > half) != bool(want):
                raise CheckError(f"{label}: DOUT{port}{i} is {v_end:.3f} V at the strobe, expected {want}")
            if (value_at(times, col, t0) > half) == bool(want):
                continue
            cr = crossings(times, col, half, t0, t_strobe, bool(want))
            if not cr:
                raise CheckError(f"{label}: DOUT{port}{i} changed but never crossed VDD/2")
            latest = max(latest or cr[-1], cr[-1])
        if latest is None:
            raise CheckError(f"{label}: no DOUT bit changed, nothing to time")
        dt = latest - t0
        worst[port] = dt if worst[port] is None else max(worst[port], dt)
    return worst


def split_at_sae(wave, strobes, vdd):
    """Smallest and largest |BL - BLB| and lowest and highest (BL + BLB)/2 a port, at SAE's rising
    50% crossing of each read."""
    times = wave["time"]
    split = {"A": None, "B": None}
    largest = {"A": None, "B": None}
    common = {"A": None, "B": None}
    common_max = {"A": None, "B": None}
    for t_strobe, port, _word, label in strobes:
        t0 = clock_edge(wave, port, t_strobe, label, vdd)
        fire = crossings(times, column(wave, f"xdut.sae{port.lower()}"), vdd / 2, t0, t_strobe, True)
        if not fire:
            raise CheckError(f"{label}: SAE{port} never rose through VDD/2")
        t_sae = fire[0]
        true_name, comp_name = PAIRS[port]
        for c in range(BITS):
            bl = value_at(times, column(wave, f"xdut.{true_name}{c}"), t_sae)
            blb = value_at(times, column(wave, f"xdut.{comp_name}{c}"), t_sae)
            s, cm = abs(bl - blb), (bl + blb) / 2
            split[port] = s if split[port] is None else min(split[port], s)
            largest[port] = s if largest[port] is None else max(largest[port], s)
            common[port] = cm if common[port] is None else min(common[port], cm)
            common_max[port] = cm if common_max[port] is None else max(common_max[port], cm)
    return split, largest, common, common_max


def main(argv):
    args, vdd = split_vdd(argv)
    if len(args) != 2 or vdd is None:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        vdd = float(vdd)
        wave, strobes = read_wave(args[1]), read_strobes(args[0])
        worst = access_times(wave, strobes, vdd)
        split, largest, common, common_max = split_at_sae(wave, strobes, vdd)
    except (OSError, CheckError, ValueError) as e:
        print(f"measure_access: {e}", file=sys.stderr)
        return 1
    if None in worst.values() or None in split.values():
        print("measure_access: both ports must have timed reads", file=sys.stderr)
        return 1
    print(f"t_access_a_ns = {worst['A'] * 1e9:.4f}")
    print(f"t_access_b_ns = {worst['B'] * 1e9:.4f}")
    print(f"t_access_ns = {max(worst.values()) * 1e9:.4f}")
    print(f"split_at_sae_a_mv = {split['A'] * 1e3:.1f}")
    print(f"split_at_sae_b_mv = {split['B'] * 1e3:.1f}")
    print(f"split_at_sae_mv = {min(split.values()) * 1e3:.1f}")
    print(f"split_at_sae_max_mv = {max(largest.values()) * 1e3:.1f}")
    print(f"cm_at_sae_mv = {min(common.values()) * 1e3:.1f}")
    print(f"cm_at_sae_max_mv = {max(common_max.values()) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
