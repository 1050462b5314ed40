"""The numbers bench loop's ten-cycle run prints when it places ref, and the step's timing."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import loop  # noqa: E402

LINE = "ten_plan 6.4012e-09 8.7210e-09 2.1523e-08 2.1103e-08 7.4780e-09 7.3910e-09"


def test_plan_is_read_in_order():
    fb_period, fb_last, t_fb, t_ref, ref_last, src_last = loop.ten_plan("noise\n" + LINE + "\nmore\n")
    assert fb_period == pytest.approx(6.4012e-9) and fb_last == pytest.approx(8.721e-9)
    assert t_fb == pytest.approx(21.523e-9) and t_ref == pytest.approx(21.103e-9)
    assert ref_last - src_last == pytest.approx(87e-12)


@pytest.mark.parametrize("log", ["", "ten_plan 6.4e-09 8.7e-09 2.1e-08", "ten_plan nan 1 2 3 4 5",
                                 "ten_plan six 8.7e-09 2.1e-08 2.1e-08 7.4e-09 7.3e-09"])
def test_missing_or_garbled_plan_fails(log):
    with pytest.raises((loop.SimFailed, ValueError)):
        loop.ten_plan(log)


def test_step_falls_while_ref_is_low():
    t = loop.step_time()
    phase_in_cycle = (t / loop.PERIOD) % 1
    assert phase_in_cycle == pytest.approx(0.75, abs=1e-6)
    assert loop.STEP_AT_US * 1e-6 < t < loop.STEP_AT_US * 1e-6 + loop.PERIOD


def test_tight_numerics_halve_the_bounds_and_cut_the_charge_tolerance():
    normal, tight = loop.numerics(""), loop.numerics("tight")
    assert tight["finest"] == pytest.approx(normal["finest"] / 2)
    assert tight["fine"] == pytest.approx(normal["fine"] / 2)
    assert tight["medium"] == pytest.approx(normal["medium"] / 2)
    assert tight["edge_ps"] == pytest.approx(normal["edge_ps"] / 2)
    assert normal["chgtol"] == pytest.approx(1e-15) and tight["chgtol"] == pytest.approx(3e-16)
    assert "chgtol=1e-15" in loop.options_line(normal) and "chgtol=3e-16" in loop.options_line(tight)
    assert "bypass=1" in loop.options_line(normal) and "bypass=0" in loop.options_line(tight)


def test_loose_numerics_end_before_the_close_and_restore_the_normal_ones():
    start, run = loop.loose_options(loop.numerics(""))
    assert "chgtol=1e-14" in start and "reltol=0.01" in start
    lines = run.splitlines()
    assert lines[0] == "stop when time > 2.4500e-06" and lines[1] == "run" and lines[-1] == "resume"
    # the stop must be deleted, or the resumed run stops again at once
    assert "delete all" in lines and lines.index("delete all") < lines.index("resume")
    assert "option chgtol=1e-15 reltol=0.001" in lines
    assert loop.LOOSE_US * 1e-6 < 2.516e-6


def test_tight_run_keeps_its_numerics_throughout():
    tight = loop.numerics("tight")
    assert loop.loose_options(tight) == (loop.options_line(tight), "run")


def pwl_corners(text):
    values = [float(x) for x in text.replace("+", " ").replace(")", " ").split("pwl(")[1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_reference_edges_move_by_the_step_after_the_swap():
    t_swap = loop.step_time()
    times, levels = pwl_corners(loop.reference(1.8, t_swap, t_swap + 20 * loop.PERIOD, 100e-12))
    assert np.all(np.diff(times) > 0)
    mid = times[:-1] + np.diff(times) / 2
    rising = mid[(levels[:-1] == 0) & (levels[1:] == 1.8)]
    phase = rising - np.round(rising / loop.PERIOD) * loop.PERIOD
    assert np.allclose(phase[rising < t_swap], 20e-12, atol=1e-15)
    assert np.allclose(phase[rising > t_swap], 120e-12, atol=1e-15)
    assert np.sum(rising > t_swap) >= 20
    assert np.allclose(np.diff(times)[(levels[:-1] == 0) & (levels[1:] == 1.8)], 40e-12, atol=1e-15)


def test_reference_without_a_step_is_one_pulse():
    assert "pulse(0 1.8 0 40p 40p" in loop.reference(1.8)


def test_numerics_come_from_the_environment(monkeypatch):
    monkeypatch.setenv("LEITCLOCK_NUMERICS", "tight")
    assert loop.numerics() is loop.NUMERICS["tight"]
    monkeypatch.delenv("LEITCLOCK_NUMERICS")
    assert loop.numerics() is loop.NUMERICS[""]


@pytest.mark.parametrize("name", ["Tight", "fine", "nokit"])
def test_unknown_numerics_fail(name):
    with pytest.raises(loop.SimFailed):
        loop.numerics(name)


def test_stepcap_card_carries_the_bounds_and_the_hold_threshold():
    card = loop.stepcap_card(4.5e-6, 1.8, loop.numerics("tight"))
    fields = dict(item.split("=") for item in card.split()[3:])
    assert float(fields["finest"]) == pytest.approx(2.5e-12) and float(fields["fine"]) == pytest.approx(5e-12)
    assert float(fields["medium"]) == pytest.approx(50e-12) and float(fields["fb_drive"]) > float(fields["ref_drive"])
    assert float(fields["held"]) == pytest.approx(0.9) and float(fields["t_swap"]) == pytest.approx(4.5e-6)
    assert float(fields["step"]) == pytest.approx(loop.STEP_PS * 1e-12)
