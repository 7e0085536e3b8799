"""Post script of the access bench: read access time, clock edge to valid output.

Usage: python3 benches/measure_access.py STROBES WAVE [--vdd V]
  STROBES  as for check_reads.py; each read's clock edge is its strobe time less 8 ns (STROBE)
  WAVE     wrdata of time, CLKA, CLKB, DOUTA0..15, DOUTB0..15 (one time column, with names)
For each read, t0 is the port's clock pin crossing VDD/2 upwards near its edge, and the access time is
the latest last crossing of VDD/2, towards the expected bit, of any DOUT bit that changes in that read.
Prints "t_access_ns = worst over all reads" and "t_access_a_ns", "t_access_b_ns". Fails (non-zero,
no figure) on a missing or garbled file, a wrong bit at the strobe, or a read in which no bit changes.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from check_reads import CheckError, read_strobes, read_wave, split_vdd, value_at  # noqa: E402

STROBE_NS = 8.0
BITS = 16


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


def access_times(wave, strobes, vdd):
    times = wave["time"]
    half = vdd / 2
    worst = {"A": None, "B": None}
    for t_strobe, port, word, label in strobes:
        t_edge = t_strobe - STROBE_NS * 1e-9
        clk = column(wave, f"clk{port.lower()}")
        up = crossings(times, clk, half, t_edge - 0.5e-9, t_edge + 1.0e-9, True)
        if not up:
            raise CheckError(f"{label}: no rising clock edge near {t_edge * 1e9:.2f} ns")
        t0 = up[0]
        latest = None
        for i in range(BITS):
            want = (word >> i) & 1
            col = column(wave, f"dout{port.lower()}{i}")
            v_end = value_at(times, col, t_strobe)
            if (v_end > half) != bool(want):
                raise CheckError(f"{label}: DOUT{port}{i} is {v_end:.3f} V at the strobe, expected {want}")
            if (value_at(times, col, t0) > half) == bool(want):
                continue                       # this bit did not change in this read
            cr = crossings(times, col, half, t0, t_strobe, bool(want))
            if not cr:
                raise CheckError(f"{label}: DOUT{port}{i} changed but never crossed VDD/2")
            latest = max(latest or cr[-1], cr[-1])
        if latest is None:
            raise CheckError(f"{label}: no DOUT bit changed, nothing to time")
        dt = latest - t0
        worst[port] = dt if worst[port] is None else max(worst[port], dt)
    return worst


def main(argv):
    args, vdd = split_vdd(argv)
    if len(args) != 2 or vdd is None:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        worst = access_times(read_wave(args[1]), read_strobes(args[0]), float(vdd))
    except (OSError, CheckError, ValueError) as e:
        print(f"measure_access: {e}", file=sys.stderr)
        return 1
    timed = [v for v in worst.values() if v is not None]
    if len(timed) != 2:
        print("measure_access: both ports must have timed reads", file=sys.stderr)
        return 1
    print(f"t_access_a_ns = {worst['A'] * 1e9:.4f}")
    print(f"t_access_b_ns = {worst['B'] * 1e9:.4f}")
    print(f"t_access_ns = {max(timed) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
