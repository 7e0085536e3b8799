"""Error model shmoo"""
import csv
import json
import os
import sys

CORNERS = ["tt_1v80_27", "ss_1v62_m20", "ff_1v98_70", "sf_1v62_m20", "fs_1v62_70"]
SUPPLIES = [1.62, 1.71, 1.80, 1.89, 1.98]
FIELDS = ["corner", "vdd", "port", "split_mv", "need_mv", "margin_mv", "ber", "ber_log10", "split_error_pct"]
BER_FLOOR = 1e-300


class ShmooError(RuntimeError):
    pass


def find_runs(folder):
    """model.json of every run below folder, by (corner, vdd) as each run records it."""
    found = {}
    for dirpath, _, files in os.walk(folder):
        if "model.json" not in files:
            continue
        with open(os.path.join(dirpath, "model.json")) as f:
            try:
                result = json.load(f)
            except json.JSONDecodeError as e:
                raise ShmooError(f"{dirpath}/model.json: {e}")
        corner = next((c for c in CORNERS if os.path.basename(dirpath).startswith(c)), None)
        if corner is None:
            raise ShmooError(f"{dirpath}: no corner in its name")
        found[(corner, round(float(result["vdd"]), 2))] = result
    return found


def rows(found):
    """One row a corner, supply and port: the port's smaller split, its margin and its BER."""
    out = []
    for corner in CORNERS:
        for vdd in SUPPLIES:
            if (corner, vdd) not in found:
                raise ShmooError(f"no run at {corner}, {vdd} V")
            r = found[(corner, vdd)]
            for port in "AB":
                keys = [k for k in r["model_split_v"] if k[0] == port]
                if not keys:
                    raise ShmooError(f"{corner}, {vdd} V: no split for port {port}")
                key = min(keys, key=lambda k: r["model_split_v"][k])
                ber = max(r["ber"][k] for k in keys)
                out.append({"corner": corner, "vdd": f"{vdd:.2f}", "port": port,
                            "split_mv": f"{r['model_split_v'][key] * 1e3:.1f}",
                            "need_mv": f"{r['need_v'] * 1e3:.1f}",
                            "margin_mv": f"{r['margin_v'][key] * 1e3:.1f}",
                            "ber": f"{max(ber, BER_FLOOR):.2e}",
                            "ber_log10": f"{max(r['ber_log10'][k] for k in keys):.2f}",
                            "split_error_pct": f"{r['split_error_pct']:.2f}"})
    return out


def main(folder, csv_path):
    table = rows(find_runs(folder))
    os.makedirs(os.path.dirname(csv_path) or ".", exist_ok=True)
    with open(csv_path, "w", newline="") as f:
        w = csv.DictWriter(f, FIELDS)
        w.writeheader()
        w.writerows(table)
    print("| corner | VDD (V) | port | split (mV) | need (mV) | margin (mV) | BER | log10 BER | model against transient (%) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for r in table:
        print("| " + " | ".join(r[k] for k in FIELDS) + " |")
    print(f"shmoo: BER below {BER_FLOOR:g} is given at that floor; its log10 is exact")
    print(f"shmoo: {len(table)} rows written to {csv_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: shmoo.py RUN_FOLDER CSV")
    try:
        main(sys.argv[1], sys.argv[2])
    except (ShmooError, KeyError, ValueError, OSError) as e:
        print(f"shmoo: ERROR {e}")
        sys.exit(1)
