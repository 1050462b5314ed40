"""The settling run's step bound (model/stepcap.va): fine around ref's and fb's edges, coarse between."""
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import pllmodel  # noqa: E402

FREF = 156.25e6
T = 1 / FREF


def steps(tmp_path, phi, t_swap=1.0, step=0.0, cycles=6, since=2 * T):
    """(position in the period in s, step after it in s) for a run with the bound alone."""
    osdi = pllmodel.compile_osdi(modules=("stepcap",))[0]
    deck = f"""stepcap test
Vphi phi 0 {phi}
V1 a 0 sin(0 1 10meg)
R1 a 0 1k
Nsc phi sc
.model sc stepcap t_swap={t_swap} step={step}
.tran 5p {cycles * T} 0 1n
.control
pre_osdi {osdi}
run
wrdata out.txt v(a)
.endc
.end
"""
    (tmp_path / "t.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    t = np.loadtxt(tmp_path / "out.txt")[:, 0]
    keep = t[:-1] > since                 # past the start's small steps
    return (t[:-1] % T)[keep], np.diff(t)[keep]


def fine_between(pos, dt, lo, hi):
    inside = (pos > lo) & (pos < hi)
    return inside.any() and dt[inside].max() <= 50.1e-12


def test_fine_from_fb_before_ref_to_two_ns_after_ref(tmp_path):
    # phi = +0.9 rad: fb's edge 0.92 ns before ref's (20 ps), so 50 ps from 5.18 to 2.02 ns of the period
    pos, dt = steps(tmp_path, 0.9)
    assert fine_between(pos, dt, 5.6e-9, T) and fine_between(pos, dt, 0.0, 1.9e-9)
    coarse = (pos > 2.3e-9) & (pos < 4.8e-9)
    assert dt[coarse].max() > 300e-12


def test_fb_after_ref_moves_the_span_later(tmp_path):
    # phi = -0.9 rad: fb 0.92 ns after ref, so fine to 2.94 ns; the other sign would stop at 2.02 ns
    pos, dt = steps(tmp_path, -0.9)
    assert fine_between(pos, dt, 0.0, 2.85e-9)
    assert dt[(pos > 3.2e-9) & (pos < 5.5e-9)].max() > 300e-12


def test_reference_step_moves_the_span(tmp_path):
    # from t_swap every ref edge comes 1 ns later: with fb on ref's old edge the span reaches 3 ns
    pos, dt = steps(tmp_path, -2 * np.pi * FREF * 20e-12, t_swap=2.5 * T, step=1e-9, cycles=7,
                    since=3 * T)
    assert fine_between(pos, dt, 0.0, 2.9e-9)
