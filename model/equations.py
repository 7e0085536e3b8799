"""Read error model"""
import numpy as np
from scipy.stats import norm

BER_TARGET = 1e-9
Z_TARGET = norm.isf(BER_TARGET)   # 6.0 sigma for one error in 1e9 reads


class ModelError(ValueError):
    pass


def _finite(name, *values):
    for v in values:
        if not np.all(np.isfinite(v)):
            raise ModelError(f"{name}: not a finite number")


def cell_current(vwl, table_v, table_i):
    """I_cell(V_WL) from the cell run's table; below its first point, its first current."""
    table_v, table_i = np.asarray(table_v, float), np.asarray(table_i, float)
    _finite("cell current table", table_v, table_i)
    if len(table_v) < 2 or np.any(np.diff(table_v) <= 0):
        raise ModelError("cell current table: wordline voltages must rise")
    if np.max(vwl) > table_v[-1] + 0.05:
        raise ModelError(f"wordline at {np.max(vwl):.3f} V, above the table's {table_v[-1]:.3f} V")
    return np.interp(vwl, table_v, table_i)


def read_charge(t, vwl, t_start, t_sae, table_v, table_i):
    """Q = integral of I_cell(V_WL(t)) dt from the clock edge to SAE."""
    t, vwl = np.asarray(t, float), np.asarray(vwl, float)
    _finite("wordline waveform", t, vwl)
    if not t[0] <= t_start < t_sae <= t[-1]:
        raise ModelError("SAE or the clock edge lies outside the wordline waveform")
    keep = (t > t_start) & (t < t_sae)
    ts = np.concatenate(([t_start], t[keep], [t_sae]))
    vs = np.interp(ts, t, vwl)
    current = cell_current(vs, table_v, table_i)
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(ts)))


def pair_split(charge, c_ground_fall, c_ground_other, c_couple):
    """Split of a floating pair when charge leaves one line: the other line follows through the
    coupling, so split = Q C2 / (C1 C2 + Cc (C1 + C2))."""
    _finite("pair", charge, c_ground_fall, c_ground_other, c_couple)
    if min(c_ground_fall, c_ground_other) <= 0 or c_couple < 0:
        raise ModelError("pair capacitances must be positive")
    det = c_ground_fall * c_ground_other + c_couple * (c_ground_fall + c_ground_other)
    return charge * c_ground_other / det


def sense_need(offset_mean, offset_sigma, noise_rms, z=Z_TARGET):
    """Split that the sense amplifier needs for the target error rate: |mean| + z sigma."""
    _finite("sense amplifier", offset_mean, offset_sigma, noise_rms)
    if offset_sigma < 0 or noise_rms < 0:
        raise ModelError("sigma and noise must not be negative")
    return abs(offset_mean) + z * np.hypot(offset_sigma, noise_rms)


def _z(split, offset_mean, offset_sigma, noise_rms):
    """(split - |mean|) / sqrt(sigma^2 + noise^2), the read's distance from a wrong decision."""
    _finite("read", split, offset_mean, offset_sigma, noise_rms)
    sigma = np.hypot(offset_sigma, noise_rms)
    if sigma <= 0:
        raise ModelError("total sigma must be positive")
    return (split - abs(offset_mean)) / sigma


def bit_error_rate(split, offset_mean, offset_sigma, noise_rms):
    """Probability that a read decides wrong, on the bit whose polarity the mean offset opposes:
    Q((split - |mean|) / sqrt(sigma^2 + noise^2))."""
    return float(norm.sf(_z(split, offset_mean, offset_sigma, noise_rms)))


def ber_log10(split, offset_mean, offset_sigma, noise_rms):
    """log10 of bit_error_rate, exact where the rate itself underflows."""
    return float(norm.logsf(_z(split, offset_mean, offset_sigma, noise_rms)) / np.log(10))


def split_error_pct(model, transient):
    """Worst |model - transient| / transient in percent over the keys that both give."""
    if not model or set(model) != set(transient):
        raise ModelError(f"model and transient give different cases: {sorted(model)} and {sorted(transient)}")
    worst, where = -1.0, None
    for key in sorted(model):
        if not transient[key] > 0:
            raise ModelError(f"{key}: transient split {transient[key]} is not positive")
        err = 100.0 * abs(model[key] - transient[key]) / transient[key]
        if err > worst:
            worst, where = err, key
    return worst, where


def worst(values):
    """Smallest value and its key (the worst split, margin or largest error rate's inverse)."""
    if not values:
        raise ModelError("nothing to pick from")
    key = min(values, key=lambda k: (values[k], str(k)))
    return values[key], key
