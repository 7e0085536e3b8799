"""Bit errors at the read strobes of a whole-macro bench."""
import bisect
import os
import sys

BITS = 16
USAGE = "usage: python3 benches/check_reads.py STROBES WAVE [--vdd V]"


class CheckError(Exception):
    pass


def read_strobes(path):
    strobes = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            parts = line.split()
            if len(parts) != 4 or parts[1] not in ("A", "B"):
                raise CheckError(f"{path}:{n}: cannot read strobe line {line!r}")
            try:
                strobes.append((float(parts[0]) * 1e-9, parts[1], int(parts[2], 16), parts[3]))
            except ValueError as e:
                raise CheckError(f"{path}:{n}: {e}") from e
    if not strobes:
        raise CheckError(f"{path}: no strobes")
    return strobes


def read_wave(path):
    with open(path) as f:
        header = f.readline().split()
        if not header or header[0].lower() != "time":
            raise CheckError(f"{path}: first line must name the columns, starting with time")
        names = [h.lower() for h in header]
        cols = [[] for _ in names]
        for n, line in enumerate(f, 2):
            parts = line.split()
            if len(parts) != len(names):
                raise CheckError(f"{path}:{n}: {len(parts)} values for {len(names)} columns")
            try:
                vals = [float(p) for p in parts]
            except ValueError as e:
                raise CheckError(f"{path}:{n}: {e}") from e
            for c, v in zip(cols, vals):
                c.append(v)
    if len(cols[0]) < 2:
        raise CheckError(f"{path}: fewer than two time points")
    return dict(zip(names, cols))


def value_at(times, values, t):
    i = bisect.bisect_left(times, t)
    if i == 0:
        return values[0]
    if i >= len(times):
        return values[-1]
    t0, t1 = times[i - 1], times[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)


def count_errors(wave, strobes, vdd):
    times = wave["time"]
    errors = checked = 0
    misses = []
    for t, port, word, label in strobes:
        if t < times[0] or t > times[-1]:
            raise CheckError(f"strobe {label} at {t * 1e9:.2f} ns lies outside the run "
                             f"({times[0] * 1e9:.2f} to {times[-1] * 1e9:.2f} ns)")
        got = 0
        bad = 0
        for i in range(BITS):
            name = f"v(dout{port.lower()}{i})"
            col = wave.get(name) or wave.get(f"dout{port.lower()}{i}")
            if col is None:
                raise CheckError(f"no column for DOUT{port}{i}")
            v = value_at(times, col, t)
            want = (word >> i) & 1
            if v > 0.7 * vdd:
                got |= 1 << i
                bad += want != 1
            elif v < 0.3 * vdd:
                bad += want != 0
            else:
                bad += 1
        checked += BITS
        errors += bad
        if bad:
            misses.append(f"{label}: read {got:04x}, expected {word:04x}, {bad} bits wrong")
    return errors, checked, misses


def split_vdd(argv):
    """The arguments without --vdd V, and V (else $SIGNOFF_VDD, else None)."""
    args = list(argv)
    vdd = os.environ.get("SIGNOFF_VDD")
    if "--vdd" in args:
        i = args.index("--vdd")
        if i + 1 >= len(args):
            return args[:i], None
        vdd = args[i + 1]
        del args[i:i + 2]
    return args, vdd


def main(argv):
    args, vdd = split_vdd(argv)
    if len(args) != 2 or vdd is None:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        vdd = float(vdd)
        strobes = read_strobes(args[0])
        wave = read_wave(args[1])
        errors, checked, misses = count_errors(wave, strobes, vdd)
    except (OSError, CheckError, ValueError) as e:
        print(f"check_reads: {e}", file=sys.stderr)
        return 1
    for m in misses:
        print(f"miss {m}")
    print(f"bit_errors = {errors}")
    print(f"bits_checked = {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
