#!/usr/bin/env python3
"""Static phase error and reference spur of bench spe, from the files its deck writes in $SIGNOFF_DIR.

At each lock point the loop runs closed for the last NLOCK reference cycles of spe_lock_<v>.txt (v(cl)
high). In each cycle the skew is fb's rising edge less ref's at the PFD's pins
(positive: fb lags ref), and the charge the pump puts into the filter in that cycle, over ICP, is what
the skew still lacks to the settled offset. A loop as slow as this one moves by a fraction of a ps in
those cycles, so the settled offset is taken as skew - charge/ICP, averaged over the last two cycles;
spe_ps is its largest magnitude over the three lock points.
The spur is the fundamental of vctrl over the last cycle through the Kvco measured at that lock point,
as narrow-band FM: 20*log10(Kvco*V1/(2*fref)).
"""
import os
import sys

import numpy as np

FREF = 156.25e6
T = 1 / FREF
F0 = 5.0e9
L_COIL = 1e-9
AMP = 0.45
DVK = 0.05                       # the Kvco runs' two levels, 25 mV either side
VCS = ("0.4", "0.85", "1.3")
NLOCK = 4                        # closed cycles of a lock run, the last ones before its end
STOP_STEP = 0.3e-9               # v(cl) rises at the first point after the stop, up to a step late
ICP = 200e-6
TK_END = 1.4e-9                  # Kvco transients' stop time
K_CYCLES = 5                     # 5 GHz cycles at the end of a Kvco run that are read
INTEG = np.trapezoid if hasattr(np, "trapezoid") else np.trapz


class PostError(Exception):
    pass


def load(path, signals):
    """Time and the given number of signals from a wrdata file (time, value pairs)."""
    if not os.path.exists(path):
        raise PostError(f"no {path}")
    try:
        d = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise PostError(f"{path}: {e}") from None
    if d.shape[0] < 2 or d.shape[1] < 2 * signals:
        raise PostError(f"{path}: {d.shape[1]} columns, {2 * signals} expected")
    if not np.all(np.isfinite(d)):
        raise PostError(f"{path}: a value is not a number")
    return d[:, 0], [d[:, 2 * k + 1] for k in range(signals)]


def rising_edges(t, v):
    """Rising crossings of a clock half way between its rails (not its overshoots), interpolated."""
    lo, hi = np.percentile(v, 10), np.percentile(v, 90)
    if hi - lo < 0.5:
        raise PostError(f"clock swings only {hi - lo:.3f} V")
    h = (lo + hi) / 2
    idx = np.nonzero((v[:-1] < h) & (v[1:] >= h))[0]
    return t[idx] + (h - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def skew_in(t0, ref_edges, fb_edges):
    """fb's edge less ref's, for the ref edge inside [t0, t0 + T]."""
    inside = ref_edges[(ref_edges >= t0) & (ref_edges < t0 + T)]
    if inside.size != 1:
        raise PostError(f"{inside.size} ref edges in the cycle from {t0 * 1e9:.3f} ns")
    fb = fb_edges[np.argmin(abs(fb_edges - inside[0]))]
    if abs(fb - inside[0]) > T / 4:
        raise PostError(f"no fb edge near ref's at {inside[0] * 1e9:.3f} ns")
    return fb - inside[0]


def charge(t, i, t0):
    """Integral of i over [t0, t0 + T]."""
    tt = np.linspace(t0, t0 + T, 20001)
    return INTEG(np.interp(tt, t, i), tt)


def fundamental(t, y, t0):
    """Magnitude of the fref component of y over [t0, t0 + T]."""
    tt = np.linspace(t0, t0 + T, 20001)
    yy = np.interp(tt, t, y)
    return abs(2 / T * INTEG(yy * np.exp(-2j * np.pi * FREF * tt), tt))


def c_eff(t, i_tp):
    """Large-signal tank capacitance of the varactor from the 5 GHz fundamental of its current."""
    if t[-1] < TK_END - 0.05e-9:
        raise PostError(f"a Kvco run stops at {t[-1] * 1e9:.3f} ns")
    w = 2 * np.pi * F0
    span = K_CYCLES / F0
    t0 = t[-1] - span
    tt = np.linspace(t0, t0 + span, 20001)
    ii = np.interp(tt, t, i_tp)
    a = 2 / span * INTEG(ii * np.cos(w * tt), tt)   # in quadrature with the drive sin(wt)
    return abs(a) / (2 * AMP * w)


def kvco(folder, index):
    """Kvco in Hz/V at lock point index (1, 2, 3) from the two Kvco runs."""
    c_tank = 1 / ((2 * np.pi * F0) ** 2 * L_COIL)
    c = []
    for side in (0, 1):
        t, (i_tp,) = load(os.path.join(folder, f"spe_k{side}_{index}.txt"), 1)
        c.append(c_eff(t, i_tp))
    return -(F0 / 2) * (c[1] - c[0]) / DVK / c_tank


def one_lock(folder, vc, gain):
    t, (ipump, vctrl, ref, fb, _, closed, _, _) = load(os.path.join(folder, f"spe_lock_{vc}.txt"), 8)
    on = np.nonzero(closed > 0.5)[0]
    if on.size == 0:
        raise PostError(f"the loop never closed at vctrl {vc}")
    t_close = t[on[0]]
    if t[-1] < t_close + NLOCK * T - STOP_STEP:
        raise PostError(f"the lock run at vctrl {vc} stops {NLOCK * T - (t[-1] - t_close):.3e} s short")
    ref_edges, fb_edges = rising_edges(t, ref), rising_edges(t, fb)
    starts = [t[-1] - (NLOCK - k) * T for k in range(NLOCK)]
    skews = [skew_in(t0, ref_edges, fb_edges) for t0 in starts]
    offsets = [s - charge(t, ipump, t0) / ICP for s, t0 in zip(skews, starts)]
    v1 = fundamental(t, vctrl, starts[-1])
    level = np.interp(np.linspace(starts[-1], starts[-1] + T, 20001), t, vctrl).mean()
    spur = 20 * np.log10(max(abs(gain) * v1 / (2 * FREF), 1e-30))
    return {"spe": (offsets[-1] + offsets[-2]) / 2, "settle": offsets[-1] - offsets[-2],
            "hold": skews[-1] - skews[0], "spur": spur, "level": level}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = {vc: one_lock(folder, vc, kvco(folder, k + 1)) for k, vc in enumerate(VCS)}
    except PostError as e:
        print(f"spe_post: {e}", file=sys.stderr)
        return 1
    for vc, r in results.items():
        tag = vc.replace(".", "p")
        print(f"spe_{tag}_ps = {r['spe'] * 1e12:.3f}")
        print(f"lock_{tag}_v = {r['level']:.4f}")
        print(f"spur_{tag}_dbc = {r['spur']:.1f}")
    print(f"spe_settle_ps = {max(abs(r['settle']) for r in results.values()) * 1e12:.3f}")
    print(f"spe_hold_ps = {max(abs(r['hold']) for r in results.values()) * 1e12:.3f}")
    print(f"spe_ps = {max(abs(r['spe']) for r in results.values()) * 1e12:.3f}")
    print(f"spur_dbc = {max(r['spur'] for r in results.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
