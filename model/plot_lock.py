#!/usr/bin/env python3
"""Generates doc/lock_transient.png from the settling run of bench loop (model/loop.py) at one corner.

Usage: plot_lock.py SETTLE_TXT OUT_PNG [CORNER]. SETTLE_TXT is the wrdata file (ref, fb, vctrl) that the
settling run leaves in its run folder.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import phase  # noqa: E402


def main(src, out, corner="tt"):
    t, (ref, fb, vc) = phase.read_wrdata(src)
    level = 0.5 * float(np.max(ref))
    tr, err = phase.phase_errors(t, ref, fb, level)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, dpi=90)
    a1.plot(tr * 1e6, err * 1e12, ".", ms=1.5)
    a1.set_ylabel("fb - ref at PFD (ps)")
    a1.set_ylim(-150, 150)
    a1.grid(alpha=0.3)
    a2.plot(t[::20] * 1e6, vc[::20], lw=0.8)
    a2.set_ylabel("vctrl (V)")
    a2.set_xlabel("time (us)")
    a2.grid(alpha=0.3)
    fig.suptitle(f"pll_ctrl starts the bias, presets vctrl and closes the loop; ref steps 100 ps later\n"
                 f"(bench loop, settling run, {corner})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(*sys.argv[1:4])
