"""Phase error at the PFD, and the lock test of the plan, from a transient written by ngspice's wrdata.

The phase error of a reference cycle is t(fb rising) - t(ref rising) at the PFD's inputs, taken at half
the supply, for the fb edge nearest each ref edge. Lock (design review, finding DR-6): the error stays
within +-20 ps of its own settled mean to the end of the run; the settled mean (the static phase error
of the run) is reported apart.

Used by model/loop.py; run alone on a wrdata file of (ref, fb, ...) it prints the lock figures.
"""
import sys

import numpy as np

LOCK_WINDOW_PS = 20.0      # the plan's lock window about the settled mean
SETTLED_TAIL_US = 1.0      # the settled mean is taken over the last microsecond of the run


def read_wrdata(path):
    """wrdata writes one (time, value) column pair a vector; all share one time axis here."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 4 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected at least two vectors, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not a number")
    t = data[:, 0]
    return t, [data[:, 2 * k + 1] for k in range(data.shape[1] // 2)]


def rising(t, v, level):
    """Times at which v rises through level, interpolated linearly between samples."""
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(t, ref, fb, level):
    """(time of each ref edge, fb edge minus ref edge) for every ref edge with an fb edge within half a period."""
    return edge_errors(rising(t, ref, level), rising(t, fb, level))


def edge_errors(tr, tf):
    """The same from edge times: the nearest fb edge to each ref edge, kept within half a period."""
    tr, tf = np.asarray(tr, dtype=float), np.asarray(tf, dtype=float)
    if len(tr) < 3 or len(tf) < 3:
        raise ValueError(f"too few edges: {len(tr)} ref, {len(tf)} fb")
    period = np.median(np.diff(tr))
    j = np.clip(np.searchsorted(tf, tr), 1, len(tf) - 1)
    near = np.where(np.abs(tf[j] - tr) < np.abs(tf[j - 1] - tr), tf[j], tf[j - 1])
    err = near - tr
    keep = np.abs(err) < period / 2
    return tr[keep], err[keep]


def lock_figures(tr, err, t_end, t_start=0.0):
    """locked (0/1), settled offset in ps, lock time in us after t_start, peak deviation after lock in ps."""
    tail = tr > (t_end - SETTLED_TAIL_US * 1e-6)
    if tail.sum() < 10:
        raise ValueError("the run is too short for a settled mean")
    mean = float(np.mean(err[tail]))
    dev = np.abs(err - mean) * 1e12
    outside = np.nonzero(dev > LOCK_WINDOW_PS)[0]
    t_lock = tr[outside[-1] + 1] if len(outside) and outside[-1] + 1 < len(tr) else (tr[0] if not len(outside) else t_end)
    # Locked: inside the window from some edge on to the end, and held for at least the settled tail.
    locked = int(t_lock <= t_end - SETTLED_TAIL_US * 1e-6)
    return {"locked": locked, "offset_ps": mean * 1e12, "lock_us": (t_lock - t_start) * 1e6,
            "tail_dev_ps": float(dev[tail].max())}


if __name__ == "__main__":
    t, vs = read_wrdata(sys.argv[1])
    level = float(sys.argv[2]) if len(sys.argv) > 2 else 0.9
    tr, err = phase_errors(t, vs[0], vs[1], level)
    fig = lock_figures(tr, err, t[-1])
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
