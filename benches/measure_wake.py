"""Post script of the wake bench: sleep release to first correct read, over every CLKB phase.

Usage: python3 benches/measure_wake.py STROBES WAVE [WAVE ...] [--vdd V]
  STROBES  the wake bench's reads (check_reads.py format); each port reads one word throughout
  WAVE     one wrdata file per CLKB phase: time, sleep, ready_a, ready_b, xdut.vvdd, i(vvdd),
           douta0..15, doutb0..15 (one time column, with names)
For each run: t0 is SLEEP's pin falling through VDD/2 for the last time (the deck's start from uic
can dip the pin through VDD/2 for picoseconds at t = 0; SLEEP must then stay low to the end); a
port's first correct read is the earliest time from which all 16 DOUT bits hold the expected word
(above 0.7 VDD or below 0.3 VDD) to the end of the run. Prints t_wake_ns (the later port, worst
run), t_wake_a_ns, t_wake_b_ns, vvdd_release_pct (the lowest VVDD, in % of VDD, at any READY rising
through VDD/2), i_wake_peak_ma (the macro's highest supply current from t0 to the first READY
rising: the header's rush while the periphery powers up, before any read; design review DR13) and
i_supply_peak_ma (the highest from t0 to the end, the first reads included). Fails, printing no
figure, on a missing or garbled file, a port whose word is wrong at the end, or a missing edge.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from check_reads import CheckError, read_strobes, read_wave, split_vdd, value_at  # noqa: E402
from measure_access import column, crossings  # noqa: E402

BITS = 16


def expected_words(strobes):
    words = {}
    for _, port, word, label in strobes:
        if words.setdefault(port, word) != word:
            raise CheckError(f"{label}: the wake bench reads one word a port, got {word:04x}")
    if set(words) != {"A", "B"}:
        raise CheckError("the wake bench needs reads on both ports")
    return words


def first_correct(times, wave, port, word, vdd):
    """Earliest sample time from which the port's DOUT equals word to the end of the run."""
    cols = [column(wave, f"dout{port.lower()}{i}") for i in range(BITS)]
    last_bad = None
    for n in range(len(times)):
        for i, col in enumerate(cols):
            v = col[n]
            ok = v > 0.7 * vdd if (word >> i) & 1 else v < 0.3 * vdd
            if not ok:
                last_bad = n
                break
    if last_bad == len(times) - 1:
        raise CheckError(f"DOUT{port} does not hold {word:04x} at the end of the run")
    return times[0] if last_bad is None else times[last_bad + 1]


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
        print(__doc__, file=sys.stderr)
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
