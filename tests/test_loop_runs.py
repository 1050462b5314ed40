"""The numbers bench loop's ten-cycle run prints when it places ref, and the step's timing."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import loop  # noqa: E402

LINE = "ten_plan 2 6.4012e-09 4.5123e-08 4.4703e-08 3.4230e-08 3.3910e-08"


def test_plan_is_read_in_order():
    periods, fb_period, t_fb, t_ref, ref_last, src_last = loop.ten_plan("noise\n" + LINE + "\nmore\n")
    assert periods == 2 and fb_period == pytest.approx(6.4012e-9)
    assert t_fb == pytest.approx(45.123e-9) and t_ref == pytest.approx(44.703e-9)
    assert ref_last - src_last == pytest.approx(320e-12)


@pytest.mark.parametrize("log", ["", "ten_plan 2 6.4e-09 4.5e-08", "ten_plan 2 nan 1 2 3 4",
                                 "ten_plan two 6.4e-09 4.5e-08 4.4e-08 3.4e-08 3.3e-08"])
def test_missing_or_garbled_plan_fails(log):
    with pytest.raises((loop.SimFailed, ValueError)):
        loop.ten_plan(log)


def test_step_falls_while_both_reference_trains_are_low():
    t = loop.step_time()
    phase_in_cycle = (t / loop.PERIOD) % 1
    assert phase_in_cycle == pytest.approx(0.75, abs=1e-6)
    assert loop.STEP_AT_US * 1e-6 < t < loop.STEP_AT_US * 1e-6 + loop.PERIOD
