"""Known-answer tests of benches/spe_post.py on synthetic deck output."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "spe_post.py")

FREF = 156.25e6
T = 1 / FREF
F0 = 5.0e9
C_TANK = 1 / ((2 * np.pi * F0) ** 2 * 1e-9)
ICP = 200e-6
VDD = 1.8
STEP = 4e-12
T_CLOSE = 5.65e-9 + 3 * T               # the deck closes the loop after four open cycles
NLOCK = 4
PATH = 110e-12                           # the ref pin's edge after the ideal clock's


def clock(t, edges, rise=40e-12):
    """A square wave whose rising edges cross half supply at the given times, falling half a period later."""
    v = np.zeros_like(t)
    for e in edges:
        v += np.clip((t - e) / rise + 0.5, 0, 1) - np.clip((t - e - T / 2) / rise + 0.5, 0, 1)
    return VDD * v


def write_pairs(path, t, signals):
    cols = []
    for s in signals:
        cols += [t, s]
    np.savetxt(path, np.column_stack(cols), fmt="%.12e")


def lock_file(path, skew, charge, level=0.85, ripple=0.0, t_end=None, close=T_CLOSE):
    """A lock run whose closed cycles have the given skew (s) and pump charge (C) each."""
    t_end = close + NLOCK * T if t_end is None else t_end
    t = np.arange(0, t_end + STEP / 2, STEP)
    ref_edges = [1e-9 + PATH + k * T for k in range(int(t_end / T) + 2)]
    ipump = np.full_like(t, charge / T)
    vctrl = level + ripple * np.cos(2 * np.pi * FREF * t)
    closed = (t >= close).astype(float)
    write_pairs(path, t, [ipump, vctrl, clock(t, ref_edges), clock(t, [e + skew for e in ref_edges]),
                          np.zeros_like(t), closed, np.zeros_like(t), np.full_like(t, level)])


def kvco_files(folder, index, kvco, tk_end=1.4e-9):
    """The varactor's 5 GHz current in a lock point's two Kvco runs: C steps by -Kvco * 50 mV * 2 C / F0."""
    tk = np.arange(0, tk_end + 0.25e-12, 0.5e-12)
    w0 = 2 * np.pi * F0
    dc = kvco * 0.05 * C_TANK / (F0 / 2)
    for side, c in ((0, C_TANK + dc / 2), (1, C_TANK - dc / 2)):
        write_pairs(os.path.join(folder, f"spe_k{side}_{index}.txt"), tk, [c * 2 * 0.45 * w0 * np.cos(w0 * tk)])


def make_run(folder, points=None, kvco=200e6):
    """points: {vctrl: (skew, charge, ripple)}; the three lock points default to zero offset."""
    os.makedirs(folder, exist_ok=True)
    points = points or {}
    for k, vc in enumerate(("0.4", "0.85", "1.3")):
        skew, charge, ripple = points.get(vc, (0.0, 0.0, 0.0))
        lock_file(os.path.join(folder, f"spe_lock_{vc}.txt"), skew, charge, float(vc), ripple)
        kvco_files(folder, k + 1, kvco)


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    p = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in p.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return p.returncode, figures, p.stderr


def expected_spur(ripple, kvco):
    return 20 * np.log10(kvco * ripple / (2 * FREF))


def test_offset_is_skew_less_charge_over_icp(tmp_path):
    # 3 ps of skew, and 0.8 fC still going into the filter: the settled offset is 3 - 4 = -1 ps
    make_run(tmp_path, {"0.85": (3e-12, 0.8e-15, 1e-3)})
    rc, fig, err = run(tmp_path)
    assert rc == 0, err
    assert fig["spe_0p85_ps"] == pytest.approx(-1.0, abs=0.05)
    assert fig["spe_ps"] == pytest.approx(1.0, abs=0.05)
    assert fig["lock_0p85_v"] == pytest.approx(0.85, abs=1e-4)
    assert fig["spur_0p85_dbc"] == pytest.approx(expected_spur(1e-3, 200e6), abs=0.1)
    assert fig["spe_settle_ps"] == pytest.approx(0.0, abs=0.05)
    assert fig["spe_hold_ps"] == pytest.approx(0.0, abs=0.05)


def test_sign_follows_fb_lagging(tmp_path):
    make_run(tmp_path / "lag", {"0.4": (9e-12, 0.0, 0.0)})
    make_run(tmp_path / "lead", {"0.4": (-9e-12, 0.0, 0.0)})
    assert run(tmp_path / "lag")[1]["spe_0p4_ps"] == pytest.approx(9.0, abs=0.05)
    assert run(tmp_path / "lead")[1]["spe_0p4_ps"] == pytest.approx(-9.0, abs=0.05)


def test_charge_into_the_filter_means_fb_must_lag_less(tmp_path):
    make_run(tmp_path / "up", {"1.3": (0.0, 1e-15, 0.0)})
    make_run(tmp_path / "down", {"1.3": (0.0, -1e-15, 0.0)})
    assert run(tmp_path / "up")[1]["spe_1p3_ps"] == pytest.approx(-5.0, abs=0.05)
    assert run(tmp_path / "down")[1]["spe_1p3_ps"] == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("order", [(7e-12, -12e-12, 3e-12), (-7e-12, 12e-12, -3e-12), (3e-12, 7e-12, -12e-12)])
def test_worst_magnitude_in_any_order(tmp_path, order):
    make_run(tmp_path, {vc: (s, 0.0, 0.0) for vc, s in zip(("0.4", "0.85", "1.3"), order)})
    rc, fig, err = run(tmp_path)
    assert rc == 0, err
    assert fig["spe_ps"] == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("ripples", [(0.5e-3, 2e-3), (2e-3, 0.5e-3)])
def test_worst_spur_in_both_orders(tmp_path, ripples):
    make_run(tmp_path, {"0.4": (0.0, 0.0, ripples[0]), "1.3": (0.0, 0.0, ripples[1])})
    rc, fig, err = run(tmp_path)
    assert rc == 0, err
    assert fig["spur_dbc"] == pytest.approx(expected_spur(2e-3, 200e6), abs=0.1)


def test_spur_follows_the_measured_gain(tmp_path):
    make_run(tmp_path, {"0.85": (0.0, 0.0, 1e-3)}, kvco=100e6)
    rc, fig, err = run(tmp_path)
    assert rc == 0, err
    assert fig["spur_0p85_dbc"] == pytest.approx(expected_spur(1e-3, 100e6), abs=0.1)


def test_a_loop_that_drifts_shows_in_hold(tmp_path):
    make_run(tmp_path)
    t_end = T_CLOSE + NLOCK * T
    t = np.arange(0, t_end + STEP / 2, STEP)
    ref_edges = np.array([1e-9 + PATH + k * T for k in range(int(t_end / T) + 2)])
    drift = np.where(ref_edges > T_CLOSE, (ref_edges - T_CLOSE) / T * 1e-12, 0.0)   # 1 ps a cycle
    write_pairs(tmp_path / "spe_lock_0.85.txt", t,
                [np.zeros_like(t), np.full_like(t, 0.85), clock(t, ref_edges), clock(t, ref_edges + drift),
                 np.zeros_like(t), (t >= T_CLOSE).astype(float), np.zeros_like(t), np.full_like(t, 0.85)])
    rc, fig, err = run(tmp_path)
    assert rc == 0, err
    assert fig["spe_hold_ps"] == pytest.approx(3.0, abs=0.1)
    assert fig["spe_settle_ps"] == pytest.approx(1.0, abs=0.1)


def test_missing_file_fails(tmp_path):
    make_run(tmp_path)
    os.remove(tmp_path / "spe_k1_3.txt")
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "spe_ps" not in fig


def test_missing_lock_run_fails(tmp_path):
    make_run(tmp_path)
    os.remove(tmp_path / "spe_lock_0.4.txt")
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "spe_ps" not in fig


def test_lock_run_that_stops_short_fails(tmp_path):
    make_run(tmp_path)
    lock_file(tmp_path / "spe_lock_0.85.txt", 0.0, 0.0, 0.85, t_end=T_CLOSE + 2.5 * T)
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "short" in err


def test_loop_that_never_closed_fails(tmp_path):
    make_run(tmp_path)
    lock_file(tmp_path / "spe_lock_1.3.txt", 0.0, 0.0, 1.3, t_end=T_CLOSE + NLOCK * T, close=1.0)
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "never closed" in err


def test_truncated_kvco_transient_fails(tmp_path):
    make_run(tmp_path)
    kvco_files(tmp_path, 2, 200e6, tk_end=1.0e-9)
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "stops at" in err


def test_garbled_file_fails(tmp_path):
    make_run(tmp_path)
    with open(tmp_path / "spe_lock_0.4.txt", "a") as f:
        f.write("Error: simulation aborted\n")
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "spe_ps" not in fig


def test_missing_column_fails(tmp_path):
    make_run(tmp_path)
    d = np.loadtxt(tmp_path / "spe_lock_0.4.txt")
    np.savetxt(tmp_path / "spe_lock_0.4.txt", d[:, :14])
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "columns" in err


def test_flat_clock_fails(tmp_path):
    make_run(tmp_path)
    d = np.loadtxt(tmp_path / "spe_lock_0.85.txt")
    d[:, 7] = 0.0                                     # fb never moves
    np.savetxt(tmp_path / "spe_lock_0.85.txt", d)
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "swings" in err
