"""Known-answer tests of the phase error and lock test in model/phase.py."""
import os
import sys
import warnings

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import phase  # noqa: E402

FREF = 156.25e6
T = 1 / FREF
VDD = 1.8


def clock(t, first_edge, period=T, edge=40e-12):
    """Square wave whose rising edges cross half supply at first_edge + k*period."""
    ph = np.mod(t - first_edge + edge / 2, period)
    return VDD * (np.clip(ph / edge, 0, 1) - np.clip((ph - period / 2) / edge, 0, 1))


def timebase(cycles, step=2e-12):
    return np.arange(0, cycles * T, step)


def write_wrdata(path, t, signals):
    cols = []
    for s in signals:
        cols += [t, s]
    np.savetxt(path, np.column_stack(cols))


# ---- edges and phase errors ----

def test_rising_edge_times():
    t = timebase(4)
    edges = phase.rising(t, clock(t, 1e-9), VDD / 2)
    assert np.allclose(edges, 1e-9 + T * np.arange(len(edges)), atol=1e-15)
    assert len(edges) == 4


def test_rising_ignores_falling_edges_and_counts_double_rate():
    t = timebase(4)
    assert len(phase.rising(t, clock(t, 1e-9, period=T / 2), VDD / 2)) == 8


@pytest.mark.parametrize("skew", [30e-12, -30e-12, 250e-12])
def test_error_is_fb_minus_ref(skew):
    t = timebase(20)
    tr, err = phase.phase_errors(t, clock(t, 1e-9), clock(t, 1e-9 + skew), VDD / 2)
    assert len(err) >= 18
    assert np.allclose(err, skew, atol=1e-14)
    assert np.allclose(np.diff(tr), T, atol=1e-14)


def test_swapped_inputs_swap_the_sign():
    t = timebase(10)
    ref, fb = clock(t, 1e-9), clock(t, 1e-9 + 40e-12)
    _, err_a = phase.phase_errors(t, ref, fb, VDD / 2)
    _, err_b = phase.phase_errors(t, fb, ref, VDD / 2)
    assert np.allclose(err_a, 40e-12, atol=1e-14) and np.allclose(err_b, -40e-12, atol=1e-14)


def test_errors_near_half_a_period_are_dropped():
    t = timebase(20)
    _, err = phase.phase_errors(t, clock(t, 1e-9), clock(t, 1e-9 + 0.5 * T + 0.2e-9), VDD / 2)
    assert np.all(np.abs(err) < T / 2)
    assert np.allclose(err, -0.5 * T + 0.2e-9, atol=1e-14)


def test_too_few_edges_fail():
    t = timebase(2)
    with pytest.raises(ValueError):
        phase.phase_errors(t, clock(t, 1e-9), np.zeros_like(t), VDD / 2)


# ---- lock figures ----

def error_sequence(n, offset, settle_edges=0, first=200e-12, ripple=0.0):
    """Errors that start at `first`, jump to offset +- ripple after settle_edges reference cycles."""
    tr = 1e-9 + T * np.arange(n)
    err = np.full(n, offset) + ripple * np.where(np.arange(n) % 2, 1.0, -1.0)
    err[:settle_edges] = first
    return tr, err


def test_lock_time_offset_and_tail():
    tr, err = error_sequence(1000, -12e-12, settle_edges=200, ripple=5e-12)
    fig = phase.lock_figures(tr, err, tr[-1] + T / 2)
    assert fig["locked"] == 1
    assert fig["offset_ps"] == pytest.approx(-12.0, abs=0.05)
    assert fig["lock_us"] == pytest.approx(tr[200] * 1e6, rel=1e-9)
    assert fig["tail_dev_ps"] == pytest.approx(5.0, abs=0.05)


def test_lock_time_counts_from_the_start_given():
    tr, err = error_sequence(1000, 3e-12, settle_edges=100)
    fig = phase.lock_figures(tr, err, tr[-1] + T / 2, t_start=tr[50])
    assert fig["lock_us"] == pytest.approx((tr[100] - tr[50]) * 1e6, rel=1e-9)


def test_a_late_excursion_means_not_locked():
    tr, err = error_sequence(1000, 0.0)
    err[-5] = 25e-12
    fig = phase.lock_figures(tr, err, tr[-1] + T / 2)
    assert fig["locked"] == 0


def test_an_offset_beyond_the_window_still_locks():
    tr, err = error_sequence(1000, 60e-12, settle_edges=100, first=-300e-12)
    fig = phase.lock_figures(tr, err, tr[-1] + T / 2)
    assert fig["locked"] == 1 and fig["offset_ps"] == pytest.approx(60.0, abs=0.05)


@pytest.mark.parametrize("order", [(15e-12, -18e-12), (-18e-12, 15e-12)])
def test_worst_tail_deviation_in_both_orders(order):
    tr, err = error_sequence(1000, 0.0)
    err[-100] += order[0]
    err[-50] += order[1]
    fig = phase.lock_figures(tr, err, tr[-1] + T / 2)
    assert fig["tail_dev_ps"] == pytest.approx(18.0, abs=0.1)


def test_a_run_shorter_than_the_tail_is_not_locked():
    tr, err = error_sequence(50, 0.0)
    assert phase.lock_figures(tr, err, tr[-1] + T / 2)["locked"] == 0


def test_too_few_edges_in_the_tail_fail():
    tr = 1e-9 + 0.12e-6 * np.arange(40)
    with pytest.raises(ValueError):
        phase.lock_figures(tr, np.zeros_like(tr), tr[-1] + 0.06e-6)


# ---- files ----

def test_read_wrdata_round_trip(tmp_path):
    t = timebase(3, step=10e-12)
    a, b = clock(t, 1e-9), clock(t, 1.1e-9)
    write_wrdata(tmp_path / "w.txt", t, [a, b])
    tt, vs = phase.read_wrdata(tmp_path / "w.txt")
    assert np.allclose(tt, t) and np.allclose(vs[0], a) and np.allclose(vs[1], b)


def test_read_wrdata_rejects_one_vector(tmp_path):
    t = timebase(3, step=10e-12)
    write_wrdata(tmp_path / "w.txt", t, [clock(t, 1e-9)])
    with pytest.raises(ValueError):
        phase.read_wrdata(tmp_path / "w.txt")


def test_read_wrdata_rejects_text(tmp_path):
    t = timebase(3, step=10e-12)
    write_wrdata(tmp_path / "w.txt", t, [clock(t, 1e-9), clock(t, 1e-9)])
    with open(tmp_path / "w.txt", "a") as f:
        f.write("doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(ValueError):
        phase.read_wrdata(tmp_path / "w.txt")


def test_read_wrdata_rejects_empty_and_missing(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with warnings.catch_warnings(), pytest.raises(ValueError):
        warnings.simplefilter("ignore")
        phase.read_wrdata(tmp_path / "empty.txt")
    with pytest.raises(OSError):
        phase.read_wrdata(tmp_path / "none.txt")


def test_read_wrdata_rejects_nan(tmp_path):
    t = timebase(3, step=10e-12)
    a = clock(t, 1e-9)
    b = a.copy()
    b[100] = np.nan
    write_wrdata(tmp_path / "w.txt", t, [a, b])
    with pytest.raises(ValueError):
        phase.read_wrdata(tmp_path / "w.txt")
