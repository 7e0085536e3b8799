"""Wake bench post script."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from check_reads import CheckError, read_strobes, read_wave, split_vdd, value_at  # noqa: E402
from measure_access import column, crossings  # noqa: E402

BITS = 16
USAGE = "usage: measure_wake.py STROBES WAVE [WAVE ...] --vdd V"


def expected_words(strobes):
    words = {}
    for _, port, word, label in strobes:
        if words.setdefault(port, word) != word:
            raise CheckError(f"{label}: the wake bench reads one word a port, got {word:04x}")
    if set(words) != {"A", "B"}:
        raise CheckError("the wake bench needs reads on both ports")
    return words


def first_correct(times, wave, port, word, vdd):
    """Time from which the port's DOUT holds word to the end of the run, interpolated between the
    last sample with a bad bit and the next."""
    cols = [column(wave, f"dout{port.lower()}{i}") for i in range(BITS)]
    levels = [0.7 * vdd if (word >> i) & 1 else 0.3 * vdd for i in range(BITS)]

    def good(i, v):
        return v > levels[i] if (word >> i) & 1 else v < levels[i]

    # find the last sample with a bad bit
    last_bad = None
    for n in range(len(times) - 1, -1, -1):
        if not all(good(i, col[n]) for i, col in enumerate(cols)):
            last_bad = n
            break
    if last_bad is None:
        return times[0]
    if last_bad == len(times) - 1:
        raise CheckError(f"DOUT{port} does not hold {word:04x} at the end of the run")

    # take the latest crossing into the valid band of the bits bad there
    n = last_bad
    t = times[n]
    for i, col in enumerate(cols):
        if not good(i, col[n]):
            frac = (levels[i] - col[n]) / (col[n + 1] - col[n])
            t = max(t, times[n] + frac * (times[n + 1] - times[n]))
    return t


def measure_run(wave, words, vdd):
    times = wave["time"]
    half = vdd / 2
    falls = crossings(times, column(wave, "sleep"), half, times[0], times[-1], False)
    if not falls:
        raise CheckError("SLEEP never falls")
    t0 = falls[-1]
    if column(wave, "sleep")[-1] >= half:
        raise CheckError("SLEEP is high at the end of the run")
    out = {"ready": []}
    for port in "AB":
        out[port] = first_correct(times, wave, port, words[port], vdd) - t0
        if out[port] <= 0:
            raise CheckError(f"DOUT{port} was already correct before SLEEP fell")
        rise = crossings(times, column(wave, f"ready_{port.lower()}"), half, t0, times[-1], True)
        if not rise:
            raise CheckError(f"READY_{port} never rises")
        out[f"vvdd_{port}"] = value_at(times, column(wave, "xdut.vvdd"), rise[0]) / vdd * 100
        out["ready"].append(rise[0])
    cur = column(wave, "i(vvdd)")
    t_ready = min(out["ready"])
    out["ipeak"] = max(-c for t, c in zip(times, cur) if t0 <= t <= t_ready)
    out["isupply"] = max(-c for t, c in zip(times, cur) if t >= t0)
    return out


def main(argv):
    args, vdd = split_vdd(argv)
    if len(args) < 2 or vdd is None:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        vdd = float(vdd)
        words = expected_words(read_strobes(args[0]))
        runs = [measure_run(read_wave(path), words, vdd) for path in args[1:]]
    except (OSError, CheckError, ValueError) as e:
        print(f"measure_wake: {e}", file=sys.stderr)
        return 1
    ta = max(r["A"] for r in runs)
    tb = max(r["B"] for r in runs)
    print(f"t_wake_a_ns = {ta * 1e9:.3f}")
    print(f"t_wake_b_ns = {tb * 1e9:.3f}")
    print(f"t_wake_ns = {max(ta, tb) * 1e9:.3f}")
    print(f"vvdd_release_pct = {min(min(r['vvdd_A'], r['vvdd_B']) for r in runs):.2f}")
    print(f"i_wake_peak_ma = {max(r['ipeak'] for r in runs) * 1e3:.3f}")
    print(f"i_supply_peak_ma = {max(r['isupply'] for r in runs) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
