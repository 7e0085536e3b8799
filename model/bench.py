"""Error model bench"""
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import equations as eq  # noqa: E402
import runs  # noqa: E402

ROWS = (1, 6, 9, 14)
SAE_WINDOW = 8e-9      # s after the clock edge
BER_FLOOR = 1e-300     # below this the rate is printed at the floor, and its log10 exactly


def env(name):
    value = os.environ.get(name, "")
    if not value:
        raise runs.RunError(f"{name} is not set")
    return value


def first_rise(t, v, level, start, stop):
    """First rising crossing of level within [start, stop], interpolated."""
    idx = np.nonzero((t >= start) & (t <= stop))[0]
    for i in idx[1:]:
        if v[i - 1] < level <= v[i]:
            return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
    return None


def pair_caps(caps, port, bit):
    """Ground and coupling capacitance of the falling and the other line, from the ac currents."""
    fall, other = runs.LINES[port][bit], runs.LINES[port][1 - bit]
    f, o = fall.lower(), other.lower()
    c_ff = abs(caps[f"b{bit}_{f}_{f}"])
    c_oo = abs(caps[f"b{bit}_{o}_{o}"])
    c_c = 0.5 * (abs(caps[f"b{bit}_{f}_{o}"]) + abs(caps[f"b{bit}_{o}_{f}"]))
    return c_ff - c_c, c_oo - c_c, c_c


def model_splits(timer_rows, vdd, cells, caps):
    """The model's split at SAE of each read: charge from the wordline waveform and the cell's
    current, over the pair's capacitance. The transient is not read here."""
    t = np.array([r[0] for r in timer_rows])
    sae = {p: np.array([r[1 + i] for r in timer_rows]) for i, p in enumerate(runs.PORTS)}
    wl = {}
    for i, p in enumerate(runs.PORTS):
        for j, row in enumerate(ROWS):
            wl[(p, row)] = np.array([r[3 + 4 * i + j] for r in timer_rows])
    out, times = [], []
    for port, edge, bit in runs.read_list():
        t_sae = first_rise(t, sae[port], vdd / 2, edge, edge + SAE_WINDOW)
        if t_sae is None:
            raise runs.RunError(f"timer run: no SAE on port {port} after {edge * 1e9:.1f} ns")
        at_sae = {row: np.interp(t_sae, t, wl[(port, row)]) for row in ROWS}
        on = [row for row in ROWS if at_sae[row] > vdd / 2]
        if len(on) != 1:
            raise runs.RunError(f"timer run: {len(on)} wordlines of port {port} on at SAE, {edge * 1e9:.1f} ns")
        w = wl[(port, on[0])]
        t_wl = first_rise(t, w, vdd / 2, edge, t_sae)
        if t_wl is None:
            raise runs.RunError(f"timer run: wordline of port {port} did not rise before SAE")
        q = eq.read_charge(t, w, edge, t_sae, cells[bit]["vwl"], cells[bit][port])
        out.append((port, bit, eq.pair_split(q, *pair_caps(caps, port, bit))))
        times.append((port, t_sae - t_wl))
    return out, times


def by_case(splits):
    """Mean split for each port and stored bit."""
    cases = {}
    for port, bit, split in splits:
        cases.setdefault(f"{port}{bit}", []).append(split)
    return {k: float(np.mean(v)) for k, v in cases.items()}


def main():
    workdir = env("SIGNOFF_DIR")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    samples = int(os.environ.get("MODEL_OFFSET_SAMPLES", "30"))
    vcm = vdd - 0.045
    stdcells = runs.std_cells(workdir)
    caps_wire = runs.net_caps(netlist)

    def run(name, text):
        path = os.path.join(workdir, f"{name}.sp")
        with open(path, "w") as f:
            f.write(text)
        print(f"model: running {name}", flush=True)
        return runs.run_ngspice(path, os.path.join(workdir, f"{name}.log"))

    # cell current and bitline capacitance
    run("cell", runs.cell_deck(header, vdd))
    cells = runs.parse_cell(workdir)
    caps = runs.parse_caps(run("bitline", runs.bitline_deck(header, netlist, vdd)))

    # wordline and SAE waveforms of the timer
    run("timer", runs.column_deck(header, netlist, stdcells, vdd, caps_wire))
    timer_rows = runs.read_table(os.path.join(workdir, "timer.txt"), 11)
    splits, times = model_splits(timer_rows, vdd, cells, caps)
    model = by_case(splits)

    # sense amplifier: noise estimate and offset samples
    noise = runs.parse_noise(run("noise", runs.noise_deck(header, vdd, vcm)))
    if samples < 2:
        raise runs.RunError("at least two offset samples are needed for a sigma")
    offsets = []
    for seed in range(1, samples + 1):
        hdr = runs.mismatch_header(header, workdir, seed)
        offsets.append(runs.parse_offset(run(f"offset_{seed}", runs.offset_deck(hdr, stdcells, vdd, vcm)), vdd))
    mu, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))

    # margins and error rates, worst port and bit
    need = eq.sense_need(mu, sigma, noise)
    margins = {k: v - need for k, v in model.items()}
    bers = {k: eq.bit_error_rate(v, mu, sigma, noise) for k, v in model.items()}
    margin, margin_case = eq.worst(margins)
    ber_log10s = {k: eq.ber_log10(v, mu, sigma, noise) for k, v in model.items()}
    ber_case = max(ber_log10s, key=lambda k: (ber_log10s[k], k))
    ber_log10 = ber_log10s[ber_case]

    result = {"vdd": vdd, "model_split_v": model, "need_v": need, "margin_v": margins,
              "ber": bers, "ber_log10": ber_log10s, "offset_mean_v": mu, "offset_sigma_v": sigma, "offsets_v": offsets,
              "noise_rms_v": noise, "noise_is_estimate": True,
              "wl_to_sae_s": {p: float(np.mean([d for q, d in times if q == p])) for p in runs.PORTS},
              "caps_f": caps, "cell_current_a": {str(b): max(cells[b]["A"]) for b in (0, 1)}}

    # the extracted slice's transient, and the model against it
    tran, errors = runs.parse_transient(run("transient", runs.column_deck(header, netlist, stdcells, vdd)))
    if errors:
        raise runs.RunError(f"transient read {errors:.0f} bits wrong")
    measured = by_case(tran)
    err, err_case = eq.split_error_pct(model, measured)
    result |= {"transient_split_v": measured, "split_error_pct": err, "split_error_case": err_case}

    with open(os.path.join(workdir, "model.json"), "w") as f:
        json.dump(result, f, indent=1)

    for key in sorted(model):
        print(f"model: port {key[0]} bit {key[1]}: split {model[key] * 1e3:.1f} mV (model), "
              f"{measured[key] * 1e3:.1f} mV (extracted transient)")
    print(f"model: offset mean {mu * 1e3:.2f} mV, sigma {sigma * 1e3:.2f} mV over {samples} samples; "
          f"noise {noise * 1e6:.0f} uV rms (estimate from .noise)")
    for port in runs.PORTS:
        print(f"split_{port.lower()}_mv = {min(model[port + '0'], model[port + '1']) * 1e3:.2f}")
    print(f"split_min_mv = {min(model.values()) * 1e3:.2f}")
    print(f"offset_sigma_mv = {sigma * 1e3:.3f}")
    print(f"noise_estimate_uv = {noise * 1e6:.1f}")
    print(f"need_mv = {need * 1e3:.2f}")
    print(f"margin_mv = {margin * 1e3:.2f}")
    if bers[ber_case] < BER_FLOOR:
        print(f"model: bit-error rate below {BER_FLOOR:g}, printed at that floor; log10 {ber_log10:.1f}")
    print(f"ber = {max(bers[ber_case], BER_FLOOR):.3e}")
    print(f"ber_log10 = {ber_log10:.2f}")
    print(f"model: worst case {err_case}")
    print(f"split_error_pct = {err:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (runs.RunError, eq.ModelError, OSError, KeyError, ValueError) as e:
        print(f"model: ERROR {e}", flush=True)
        sys.exit(1)
