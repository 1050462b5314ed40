"""The settling run's step bound (model/stepcap.va): fine around ref's and fb's edges, medium on the
pump's tail, coarse between and while the PFD is held."""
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
CARD = "finest=2p ref_drive=0.2n fb_drive=0.4n fine=5p medium=40p pre=0.1n span=1n post=2n coarse=1n held=0.9"


def steps(tmp_path, phi, t_swap=1.0, step=0.0, cycles=6, since=2 * T, hold="0", card=CARD):
    """(position in the period in s, step after it in s) for a run with the bound alone."""
    osdi = pllmodel.compile_osdi(modules=("stepcap",))[0]
    deck = f"""stepcap test
Vphi phi 0 {phi}
Vhold hold 0 {hold}
V1 a 0 sin(0 1 10meg)
R1 a 0 1k
Nsc phi hold sc
.model sc stepcap t_swap={t_swap} step={step} {card}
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


def largest(pos, dt, lo, hi):
    inside = (pos > lo) & (pos < hi)
    assert inside.any(), f"no time point between {lo * 1e9:.2f} and {hi * 1e9:.2f} ns"
    return dt[inside].max()


def test_fine_from_fb_before_ref_then_medium_then_coarse(tmp_path):
    # phi = +0.9 rad: fb's edge 0.92 ns before ref's (20 ps), so fine from 5.38 ns of the period to
    # 1.02 ns, medium to 2.02 ns, coarse from there to the next fine span
    pos, dt = steps(tmp_path, 0.9)
    assert largest(pos, dt, 5.45e-9, T) <= 5.1e-12
    assert largest(pos, dt, 0.0, 0.95e-9) <= 5.1e-12
    assert 10e-12 < largest(pos, dt, 1.1e-9, 1.95e-9) <= 40.1e-12
    assert largest(pos, dt, 2.3e-9, 4.8e-9) > 300e-12


def test_finest_through_each_driver_chain(tmp_path):
    # phi = +0.9 rad: fb's source edge at 5.48 ns of the period, ref's at 20 ps; finest from 0.1 ns
    # before each to 0.4 ns (fb) and 0.2 ns (ref) after it, fine between and after
    pos, dt = steps(tmp_path, 0.9)
    assert largest(pos, dt, 5.42e-9, 5.85e-9) <= 2.05e-12
    assert largest(pos, dt, 6.34e-9, T) <= 2.05e-12 and largest(pos, dt, 0.0, 0.2e-9) <= 2.05e-12
    assert 2.05e-12 < largest(pos, dt, 5.95e-9, 6.28e-9) <= 5.1e-12
    assert 2.05e-12 < largest(pos, dt, 0.3e-9, 0.95e-9) <= 5.1e-12


def test_fb_after_ref_moves_the_span_later(tmp_path):
    # phi = -0.9 rad: fb 0.92 ns after ref, so fine to 1.94 ns and medium to 2.94 ns; with the sign
    # swapped the fine span would end at 1.02 ns
    pos, dt = steps(tmp_path, -0.9)
    assert largest(pos, dt, 0.0, 1.85e-9) <= 5.1e-12
    assert 10e-12 < largest(pos, dt, 2.05e-9, 2.85e-9) <= 40.1e-12
    assert largest(pos, dt, 3.3e-9, 5.5e-9) > 300e-12


def test_reference_step_moves_the_span(tmp_path):
    # from t_swap every ref edge comes 1 ns later: with fb on ref's old edge the fine span reaches 2 ns
    pos, dt = steps(tmp_path, -2 * np.pi * FREF * 20e-12, t_swap=2.5 * T, step=1e-9, cycles=7, since=3 * T)
    assert largest(pos, dt, 0.0, 1.95e-9) <= 5.1e-12


def test_held_pfd_keeps_the_coarse_step(tmp_path):
    pos, dt = steps(tmp_path, 0.9, hold="1.8")
    assert dt.min() > 50e-12
    assert largest(pos, dt, 0.0, 1.0e-9) > 300e-12


@pytest.mark.parametrize("hold", ["0.85", "0.95"])
def test_hold_threshold(tmp_path, hold):
    pos, dt = steps(tmp_path, 0.9, hold=hold)
    fine = largest(pos, dt, 0.0, 0.95e-9) <= 5.1e-12
    assert fine == (hold == "0.85")
