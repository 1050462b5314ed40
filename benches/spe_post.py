#!/usr/bin/env python3
"""Figures of bench spe from the files its deck wrote in $SIGNOFF_DIR (see benches/spe.sp).

spe_ps: the largest |static phase error| over vctrl 0.4, 0.85 and 1.3 V, each the ref-to-fb offset at which
the net charge into vctrl over one reference cycle is zero (linear between fb at -20 and +20 ps); the
per-vctrl figures keep their sign: positive means fb lags ref (the pump's down side delivers more charge).
The cycle integrated is the 7th, centred on its edges (files spe_VC_m/p.txt); spe_settle_ps is how far the
6th cycle's answer lies from it (the switch nodes' recovery, see the deck). The oscillator's gain comes from the
deck's short 5 GHz transients (files spe_VC_km/kp.txt). The slope of charge against delay must be near Icp.
spur_dbc: the highest reference spur over the same three vctrl: the fundamental of the pump's current at that offset,
through the filter's impedance at 156.25 MHz, and the oscillator's gain measured at that vctrl:
20*log10(Kvco*V1/(2*fref)) (narrow-band FM, one sideband).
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
DLY = (-20e-12, 20e-12)
DVK = (-0.025, 0.025)
VCS = ("0.4", "0.85", "1.3")
T_END = 49.2e-9                                            # the deck's pump transient stop time
TK_END = 4e-9                                              # the deck's Kvco transient stop time
ICP_MIN, ICP_MAX = 150e-6, 260e-6                          # Icp over the corners (bench pump: 167-237 uA)
INTEG = np.trapezoid if hasattr(np, "trapezoid") else np.trapz


def load(path, t_end):
    """Time and the one current a wrdata file holds; fails if the transient stopped early."""
    d = np.loadtxt(path)
    if d[-1, 0] < t_end - 0.05e-9:
        raise RuntimeError(f"{path} stops at {d[-1, 0] * 1e9:.3f} ns: a transient failed")
    return d[:, 0], d[:, 1]


def one_cycle(t, y, t0):
    """Integral and fundamental (complex amplitude) of y over [t0, t0 + T]."""
    tt = np.linspace(t0, t0 + T, 20001)
    yy = np.interp(tt, t, y)
    q = INTEG(yy, tt)
    w = 2 * np.pi * FREF
    c1 = 2 / T * INTEG(yy * np.exp(-1j * w * tt), tt)
    return q, c1


def c_eff(t, i_tp, t0):
    """Large-signal tank capacitance of the varactor from the 5 GHz fundamental of its current."""
    w = 2 * np.pi * F0
    tt = np.linspace(t0, t0 + 10 / F0, 20001)
    ii = np.interp(tt, t, i_tp)
    integ = np.trapezoid if hasattr(np, "trapezoid") else np.trapz
    a = 2 / (10 / F0) * integ(ii * np.cos(w * tt), tt)     # quadrature with the drive sin(wt)
    return abs(a) / (2 * AMP * w)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    log = open(os.path.join(folder, "run.log")).read() if os.path.exists(os.path.join(folder, "run.log")) else ""
    zr = re.search(r"zlf_re_ohm = (\S+)", log)
    zi = re.search(r"zlf_im_ohm = (\S+)", log)
    if not (zr and zi):
        print("spe_post: the filter's impedance was not printed by the deck", file=sys.stderr)
        return 1
    zmag = abs(complex(float(zr.group(1)), float(zi.group(1))))
    t0 = 1e-9 + 7 * T - T / 2                              # the 7th whole cycle, edges in its middle
    c_tank = 1 / ((2 * np.pi * F0) ** 2 * L_COIL)
    worst_spe, worst_spur, worst_settle = 0.0, -1e9, 0.0
    for vc in VCS:
        qs, q6s, c1s, cs = [], [], [], []
        for tag in ("m", "p"):
            paths = [os.path.join(folder, f"spe_{vc}_{tag}.txt"), os.path.join(folder, f"spe_{vc}_k{tag}.txt")]
            for path in paths:
                if not os.path.exists(path):
                    print(f"spe_post: no {path}", file=sys.stderr)
                    return 1
            try:
                t, ivc = load(paths[0], T_END)
                tk, itp = load(paths[1], TK_END)
            except RuntimeError as e:
                print(f"spe_post: {e}", file=sys.stderr)
                return 1
            # i(vc) runs from vctrl through the holding source to ground: the charge delivered into
            # vctrl (pump, filter switch and varactor leakage) is +i(vc)
            q, c1 = one_cycle(t, ivc, t0)
            q6, _ = one_cycle(t, ivc, t0 - T)
            qs.append(q)
            q6s.append(q6)
            c1s.append(c1)
            cs.append(c_eff(tk, itp, tk[-1] - 10 / F0))
        slope = (qs[1] - qs[0]) / (DLY[1] - DLY[0])      # charge per second of fb delay
        if slope == 0:
            print(f"spe_post: no charge response at vctrl {vc}", file=sys.stderr)
            return 1
        if not 0.5 * ICP_MIN < slope < 2 * ICP_MAX:
            print(f"spe_post: charge slope {slope * 1e6:.1f} uA at vctrl {vc}: not the pump's current", file=sys.stderr)
            return 1
        x = -qs[0] / slope                                # from the -20 ps point to the zero
        spe = DLY[0] + x
        slope6 = (q6s[1] - q6s[0]) / (DLY[1] - DLY[0])
        spe6 = DLY[0] - q6s[0] / slope6
        worst_settle = max(worst_settle, abs(spe6 - spe))
        frac = x / (DLY[1] - DLY[0])
        c1 = c1s[0] + frac * (c1s[1] - c1s[0])
        kvco = -(F0 / 2) * (cs[1] - cs[0]) / (DVK[1] - DVK[0]) / c_tank
        v1 = abs(c1) * zmag
        spur = 20 * np.log10(max(abs(kvco) * v1 / (2 * FREF), 1e-30))
        tag = vc.replace(".", "p")
        print(f"spe_{tag}_ps = {spe * 1e12:.3f}")
        print(f"qslope_{tag}_ua = {slope * 1e6:.1f}")
        print(f"kvco_{tag}_mhz_per_v = {kvco / 1e6:.1f}")
        print(f"spur_{tag}_dbc = {spur:.1f}")
        worst_spe = max(worst_spe, abs(spe))
        worst_spur = max(worst_spur, spur)
    print(f"spe_settle_ps = {worst_settle * 1e12:.3f}")
    print(f"spe_ps = {worst_spe * 1e12:.3f}")
    print(f"spur_dbc = {worst_spur:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
