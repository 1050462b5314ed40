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


def step_response(tr, err, t_step, span, tail_us=SETTLED_TAIL_US):
    """Phase error after a reference step, from the settled offset before it.

    tr, err are the ref edges and errors of phase_errors. The offset is the mean error over the last
    tail_us before t_step; the response is every edge in (t_step, t_step + span], as
    (time after the step, error minus that offset)."""
    tr = np.asarray(tr, dtype=float)
    err = np.asarray(err, dtype=float)
    if tr.shape != err.shape or tr.ndim != 1 or not np.all(np.isfinite(tr)) or not np.all(np.isfinite(err)):
        raise ValueError("step response: edge times and errors must be finite and of one length")
    before = (tr > t_step - tail_us * 1e-6) & (tr <= t_step)
    after = (tr > t_step) & (tr <= t_step + span)
    if before.sum() < 10:
        raise ValueError("step response: too few edges before the step for a settled offset")
    if after.sum() < 10 or tr[after][-1] < t_step + 0.9 * span:
        raise ValueError("step response: the run ends before the span after the step")
    offset = float(np.mean(err[before]))
    return tr[after] - t_step, err[after] - offset, offset


def response_difference(ta, ea, tb, eb, step, span):
    """Largest difference of two step responses over span, as a percentage of the step.

    Each response is (time after the step, error from its own offset). Both are put on one grid of
    reference periods from the later of their first edges, so the figure does not depend on which
    is given first."""
    curves = []
    for t, e in ((ta, ea), (tb, eb)):
        t = np.asarray(t, dtype=float)
        e = np.asarray(e, dtype=float)
        if t.ndim != 1 or t.shape != e.shape or len(t) < 10:
            raise ValueError("response difference: each response needs at least 10 points of time and error")
        if not np.all(np.isfinite(t)) or not np.all(np.isfinite(e)) or np.any(np.diff(t) <= 0):
            raise ValueError("response difference: times must rise and every value be finite")
        if t[0] < 0 or t[0] > 0.05 * span or t[-1] < 0.9 * span:
            raise ValueError(f"response difference: a response covers {t[0] * 1e6:.3f}-{t[-1] * 1e6:.3f} us, not the span")
        curves.append((t, e))
    if not step or not np.isfinite(step):
        raise ValueError("response difference: the step must be a non-zero number")
    period = min(float(np.median(np.diff(t))) for t, _ in curves)
    start = max(curves[0][0][0], curves[1][0][0])
    stop = min(curves[0][0][-1], curves[1][0][-1], span)
    grid = np.arange(start, stop, period)
    a = np.interp(grid, *curves[0])
    b = np.interp(grid, *curves[1])
    return float(np.max(np.abs(a - b)) / abs(step) * 100)


if __name__ == "__main__":
    t, vs = read_wrdata(sys.argv[1])
    level = float(sys.argv[2]) if len(sys.argv) > 2 else 0.9
    tr, err = phase_errors(t, vs[0], vs[1], level)
    fig = lock_figures(tr, err, t[-1])
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
