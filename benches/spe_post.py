#!/usr/bin/env python3
"""Static phase error and reference spur of bench spe, from the files its deck writes in $SIGNOFF_DIR.

At each held vctrl the net charge into vctrl over the 7th reference cycle is interpolated to zero over
the skew between fb and ref at the PFD's pins; that skew is the static phase error (positive: fb lags
ref). spe_ps is the largest magnitude over the three vctrl. The spur is the fundamental of the pump's
current at that skew, through the filter's impedance and the oscillator's gain at that vctrl, as
narrow-band FM: 20*log10(Kvco*V1/(2*fref)).
"""
import os
import re
import sys

import numpy as np

FREF = 156.25e6
T = 1 / FREF
F0 = 5.0e9
L_COIL = 1e-9
AMP = 0.45
DVK = (-0.025, 0.025)
VCS = ("0.4", "0.85", "1.3")
T_END = 49.2e-9                  # pump transients' stop time
TK_END = 2.4e-9                  # Kvco transients' stop time
T0 = 1e-9 + 7 * T - T / 2        # the 7th whole cycle, edges in its middle
ICP_MIN, ICP_MAX = 150e-6, 260e-6
INTEG = np.trapezoid if hasattr(np, "trapezoid") else np.trapz


class PostError(Exception):
    pass


def load(path, t_end, signals):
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
    if d[-1, 0] < t_end - 0.05e-9:
        raise PostError(f"{path} stops at {d[-1, 0] * 1e9:.3f} ns: a transient failed")
    return d[:, 0], [d[:, 2 * k + 1] for k in range(signals)]


def one_cycle(t, y, t0):
    """Integral and complex fundamental of y over [t0, t0 + T]."""
    tt = np.linspace(t0, t0 + T, 20001)
    yy = np.interp(tt, t, y)
    q = INTEG(yy, tt)
    w = 2 * np.pi * FREF
    c1 = 2 / T * INTEG(yy * np.exp(-1j * w * tt), tt)
    return q, c1


def rising_edge(t, v, t0):
    """Rising half-swing crossing of v nearest the middle of [t0, t0 + T]."""
    inside = (t >= t0) & (t <= t0 + T)
    if not np.any(inside):
        raise PostError("no samples in the cycle")
    lo, hi = v[inside].min(), v[inside].max()
    if hi - lo < 0.5:
        raise PostError(f"clock swings only {hi - lo:.3f} V")
    h = (lo + hi) / 2
    idx = np.nonzero((v[:-1] < h) & (v[1:] >= h) & inside[1:] & inside[:-1])[0]
    if idx.size == 0:
        raise PostError("no rising edge in the cycle")
    edges = t[idx] + (h - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    return edges[np.argmin(abs(edges - (t0 + T / 2)))]


def c_eff(t, i_tp):
    """Large-signal tank capacitance of the varactor from the 5 GHz fundamental of its current."""
    w = 2 * np.pi * F0
    t0 = t[-1] - 10 / F0
    tt = np.linspace(t0, t0 + 10 / F0, 20001)
    ii = np.interp(tt, t, i_tp)
    a = 2 / (10 / F0) * INTEG(ii * np.cos(w * tt), tt)   # in quadrature with the drive sin(wt)
    return abs(a) / (2 * AMP * w)


def zero_skew(skews, charges):
    """Skew at which the charge is zero, and the charge slope, from two (skew, charge) points."""
    (s0, s1), (q0, q1) = skews, charges
    if s1 == s0:
        raise PostError("both runs have the same skew at the PFD")
    slope = (q1 - q0) / (s1 - s0)
    if slope == 0:
        raise PostError("no charge response to the skew")
    return s0 - q0 / slope, slope


def impedance(log):
    zr = re.search(r"zlf_re_ohm = (\S+)", log)
    zi = re.search(r"zlf_im_ohm = (\S+)", log)
    if not (zr and zi):
        raise PostError("the filter's impedance was not printed by the deck")
    try:
        return abs(complex(float(zr.group(1)), float(zi.group(1))))
    except ValueError:
        raise PostError("the filter's impedance is not a number") from None


def one_vctrl(folder, vc, zmag):
    c_tank = 1 / ((2 * np.pi * F0) ** 2 * L_COIL)
    skews, qs, q6s, skew6s, c1s, cs = [], [], [], [], [], []
    for tag in ("m", "p"):
        t, (ivc, vref, vfb) = load(os.path.join(folder, f"spe_{vc}_{tag}.txt"), T_END, 3)
        tk, (itp,) = load(os.path.join(folder, f"spe_{vc}_k{tag}.txt"), TK_END, 1)
        # i(vc) runs from vctrl through the holding source: the charge into vctrl is +i(vc)
        q, c1 = one_cycle(t, ivc, T0)
        q6, _ = one_cycle(t, ivc, T0 - T)
        skews.append(rising_edge(t, vfb, T0) - rising_edge(t, vref, T0))
        skew6s.append(rising_edge(t, vfb, T0 - T) - rising_edge(t, vref, T0 - T))
        qs.append(q)
        q6s.append(q6)
        c1s.append(c1)
        cs.append(c_eff(tk, itp))
    spe, slope = zero_skew(skews, qs)
    if not 0.5 * ICP_MIN < slope < 2 * ICP_MAX:
        raise PostError(f"charge slope {slope * 1e6:.1f} uA at vctrl {vc}: not the pump's current")
    spe6, _ = zero_skew(skew6s, q6s)
    frac = (spe - skews[0]) / (skews[1] - skews[0])
    c1 = c1s[0] + frac * (c1s[1] - c1s[0])
    kvco = -(F0 / 2) * (cs[1] - cs[0]) / (DVK[1] - DVK[0]) / c_tank
    v1 = abs(c1) * zmag
    spur = 20 * np.log10(max(abs(kvco) * v1 / (2 * FREF), 1e-30))
    return {"spe": spe, "slope": slope, "kvco": kvco, "spur": spur, "settle": abs(spe6 - spe)}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    log_path = os.path.join(folder, "run.log")
    try:
        if not os.path.exists(log_path):
            raise PostError(f"no {log_path}")
        zmag = impedance(open(log_path).read())
        results = {vc: one_vctrl(folder, vc, zmag) for vc in VCS}
    except PostError as e:
        print(f"spe_post: {e}", file=sys.stderr)
        return 1
    for vc, r in results.items():
        tag = vc.replace(".", "p")
        print(f"spe_{tag}_ps = {r['spe'] * 1e12:.3f}")
        print(f"qslope_{tag}_ua = {r['slope'] * 1e6:.1f}")
        print(f"kvco_{tag}_mhz_per_v = {r['kvco'] / 1e6:.1f}")
        print(f"spur_{tag}_dbc = {r['spur']:.1f}")
    print(f"spe_settle_ps = {max(r['settle'] for r in results.values()) * 1e12:.3f}")
    print(f"spe_ps = {max(abs(r['spe']) for r in results.values()) * 1e12:.3f}")
    print(f"spur_dbc = {max(r['spur'] for r in results.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
