"""Known-answer tests of the phase-step response and the model's agreement figure in model/phase.py."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import phase  # noqa: E402

T = 1 / 156.25e6
STEP = 100e-12
SPAN = 4e-6


def settled_run(offset, response, t_step=3e-6, first=5e-9):
    """Ref edges every T and errors: offset before t_step, offset + response(time after) from then on."""
    tr = first + T * np.arange(int((t_step + SPAN + 0.2e-6) / T))
    after = tr > t_step
    err = np.full(tr.shape, offset)
    err[after] += response(tr[after] - t_step)
    return tr, err


def damped(tau, scale=1.0):
    return lambda t: -STEP * scale * np.exp(-t / tau) * np.cos(2 * np.pi * 0.5e6 * t)


# ---- step response ----

def test_response_is_taken_from_its_own_offset():
    tr, err = settled_run(-34e-12, damped(0.5e-6))
    t, e, offset = phase.step_response(tr, err, 3e-6, SPAN)
    assert offset == pytest.approx(-34e-12, abs=1e-18)
    assert e[0] == pytest.approx(-STEP * np.exp(-t[0] / 0.5e-6) * np.cos(2 * np.pi * 0.5e6 * t[0]), abs=1e-18)
    assert 0 < t[0] <= T and t[-1] == pytest.approx(SPAN, abs=T)


def test_response_keeps_the_sign_of_the_step():
    tr, err = settled_run(10e-12, lambda t: STEP * np.exp(-t / 1e-6))
    _, e, _ = phase.step_response(tr, err, 3e-6, SPAN)
    assert e[0] > 0.9 * STEP


def test_response_needs_the_whole_span():
    tr, err = settled_run(0.0, damped(0.5e-6))
    keep = tr < 3e-6 + 2e-6
    with pytest.raises(ValueError):
        phase.step_response(tr[keep], err[keep], 3e-6, SPAN)


def test_response_needs_a_settled_tail():
    tr, err = settled_run(0.0, damped(0.5e-6))
    keep = tr > 2.99e-6
    with pytest.raises(ValueError):
        phase.step_response(tr[keep], err[keep], 3e-6, SPAN)


def test_response_rejects_garbled_errors():
    tr, err = settled_run(0.0, damped(0.5e-6))
    err[100] = np.nan
    with pytest.raises(ValueError):
        phase.step_response(tr, err, 3e-6, SPAN)
    with pytest.raises(ValueError):
        phase.step_response(tr, err[:-1], 3e-6, SPAN)


# ---- model against transistors ----

def responses(first, second):
    a = phase.step_response(*settled_run(-20e-12, first), 3e-6, SPAN)
    b = phase.step_response(*settled_run(5e-12, second, first=2e-9), 3e-6, SPAN)
    return a[:2], b[:2]


def test_equal_responses_agree_whatever_their_offsets():
    (ta, ea), (tb, eb) = responses(damped(0.5e-6), damped(0.5e-6))
    assert phase.response_difference(ta, ea, tb, eb, STEP, SPAN) < 1.0


def test_difference_is_the_largest_gap_as_a_share_of_the_step():
    # 1.3 times the response: the gap is 30 % of the step at the first edges
    (ta, ea), (tb, eb) = responses(damped(0.5e-6), damped(0.5e-6, 1.3))
    assert phase.response_difference(ta, ea, tb, eb, STEP, SPAN) == pytest.approx(30.0, abs=1.0)


def test_difference_is_the_same_in_both_orders():
    (ta, ea), (tb, eb) = responses(damped(0.4e-6), damped(0.7e-6, 1.1))
    ab = phase.response_difference(ta, ea, tb, eb, STEP, SPAN)
    ba = phase.response_difference(tb, eb, ta, ea, STEP, SPAN)
    assert ab == pytest.approx(ba, rel=1e-9)
    assert 10 < ab < 60


def test_a_slower_response_is_caught_late_in_the_span():
    # equal at the step, apart later: a response twice as slow is far off by 1 us
    (ta, ea), (tb, eb) = responses(lambda t: -STEP * np.exp(-t / 0.5e-6), lambda t: -STEP * np.exp(-t / 1e-6))
    expected = max(np.exp(-t / 1e-6) - np.exp(-t / 0.5e-6) for t in np.linspace(0, 4e-6, 4001)) * 100
    assert phase.response_difference(ta, ea, tb, eb, STEP, SPAN) == pytest.approx(expected, abs=0.5)


def test_a_response_of_the_wrong_sign_is_far_off():
    (ta, ea), (tb, eb) = responses(damped(0.5e-6), damped(0.5e-6, -1.0))
    assert phase.response_difference(ta, ea, tb, eb, STEP, SPAN) > 180


@pytest.mark.parametrize("garble", ["short", "nan", "unsorted", "length", "late"])
def test_difference_rejects_garbled_responses(garble):
    (ta, ea), (tb, eb) = responses(damped(0.5e-6), damped(0.5e-6))
    if garble == "short":
        tb, eb = tb[tb < 1e-6], eb[tb < 1e-6]
    elif garble == "nan":
        eb = eb.copy()
        eb[50] = np.nan
    elif garble == "unsorted":
        tb = tb[::-1]
    elif garble == "length":
        eb = eb[:-3]
    elif garble == "late":
        tb = tb + 1e-6
    with pytest.raises(ValueError):
        phase.response_difference(ta, ea, tb, eb, STEP, SPAN)


def test_difference_rejects_a_zero_step():
    (ta, ea), (tb, eb) = responses(damped(0.5e-6), damped(0.5e-6))
    with pytest.raises(ValueError):
        phase.response_difference(ta, ea, tb, eb, 0.0, SPAN)


def test_offset_window_can_be_shorter():
    tr, err = settled_run(-20e-12, damped(0.5e-6))
    err[(tr > 2.0e-6) & (tr <= 2.5e-6)] = 40e-12       # a disturbance outside a 0.5 us window
    _, _, offset = phase.step_response(tr, err, 3e-6, SPAN, tail_us=0.5)
    assert offset == pytest.approx(-20e-12, abs=1e-18)
    _, _, whole = phase.step_response(tr, err, 3e-6, SPAN)
    assert whole > -10e-12
