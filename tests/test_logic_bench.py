"""Known answers for the logic bench's expected search outcome and curve edits."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))
import logic_bench as lb  # noqa: E402

LEVELS = [0.4, 0.625, 0.85, 1.075, 1.3]


def params(offset_6=10e6, kvco=200e6, spacing=60e6):
    bands = [[5.0e9 + offset_6 + kvco * (v - 0.85) - (b - 6) * spacing for v in LEVELS] for b in range(16)]
    return {"vctrl_levels": LEVELS, "f_bands": bands, "vpre00": 0.85, "vpre01": 0.45, "vpre10": 1.25,
            "vmin": 0.05, "vmax": 1.7}


def test_typical_band():
    p = params()
    assert lb.closest_band(p) == 6
    assert lb.search_outcomes(p) == {(6, 0)}
    assert lb.frequency(p, 6, 0.85) == pytest.approx(5.01e9, rel=1e-9)


def test_neighbour_on_the_short_side_both_ways():
    p = params()
    slow = lb.with_band(p, 6, [5.0e9 - 12e6 + 5e6 * (v - 0.85) for v in LEVELS])
    assert lb.search_outcomes(slow) == {(5, 0)}
    fast = lb.with_band(p, 6, [5.0e9 + 12e6 + 5e6 * (v - 0.85) for v in LEVELS])
    assert lb.search_outcomes(fast) == {(7, 0)}


def test_no_band_fails_in_the_nearest():
    p = params()
    assert lb.search_outcomes(lb.shifted(p, 2e9)) == {(15, 1)}
    assert lb.search_outcomes(lb.shifted(p, -2e9)) == {(0, 1)}


def test_neighbour_that_cannot_reach_either():
    p = params(kvco=5e6, spacing=30e6)
    assert lb.search_outcomes(p) == {(6, 1)}


def test_ties_within_a_count():
    p = params(offset_6=4e6)
    p = lb.with_band(p, 7, [5.0e9 - 4e6 + 200e6 * (v - 0.85) for v in LEVELS])
    assert lb.search_outcomes(p) == {(6, 0), (7, 0)}
    assert lb.COUNT_HZ == pytest.approx(9.765625e6)


def test_shift_moves_every_band():
    p = params()
    q = lb.shifted(p, -8e6)
    for band in (0, 6, 15):
        assert lb.frequency(q, band, 1.7) == pytest.approx(lb.frequency(p, band, 1.7) - 8e6, abs=1.0)
    assert p["f_bands"][0][0] != q["f_bands"][0][0]


def figure(**changes):
    fig = {"band": 6, "done_end": 1, "cal_fail_end": 0, "locked_end": 1, "state_end": 6, "lol_end": 0,
           "ref_lost_end": 0, "hold_end": 0, "preset_end": 0, "finished": 1, "failed": 0, "violations": 0,
           "locked_rises": [230e-6], "phase_locked": 1, "offset_hz": 0.0}
    fig.update(changes)
    return fig


def test_cold_start_checks():
    assert lb.check_cold(figure(), {(6, 0)}) == []
    assert lb.check_cold(figure(band=7), {(6, 0)})
    assert lb.check_cold(figure(cal_fail_end=1), {(6, 0)})
    assert lb.check_cold(figure(phase_locked=0), {(6, 0)})
    assert lb.check_cold(figure(failed=1), {(6, 0)})
    assert lb.check_cold(figure(violations=1), {(6, 0)})
    assert lb.check_cold(figure(finished=0), {(6, 0)})
    assert lb.check_cold(figure(lol_end=1), {(6, 0)})


def test_no_band_checks():
    failed = figure(band=15, done_end=1, cal_fail_end=1, locked_end=0, state_end=7, locked_rises=[],
                    phase_locked=0, offset_hz=55e6)
    assert lb.check_no_band(failed, {(15, 1)}) == []
    assert lb.check_no_band(dict(failed, band=14), {(15, 1)})
    assert lb.check_no_band(dict(failed, hold_end=1), {(15, 1)})
    assert lb.check_no_band(dict(failed, locked_rises=[200e-6]), {(15, 1)})
    assert lb.check_no_band(dict(failed, cal_fail_end=0, state_end=6), {(15, 1)})


def test_clamp_and_slip_checks():
    slipping = figure(locked_end=0, state_end=5, locked_rises=[], phase_locked=0, offset_hz=-2e6)
    assert lb.check_clamp(slipping) == []
    assert lb.check_clamp(dict(slipping, offset_hz=2e6)) == []
    assert lb.check_clamp(dict(slipping, locked_rises=[150e-6]))
    assert lb.check_clamp(dict(slipping, offset_hz=0.3e6))
    assert lb.check_slip(figure(locked_rises=[107e-6, 216e-6])) == []
    assert lb.check_slip(figure(locked_rises=[107e-6]))
    assert lb.check_slip(figure(locked_rises=[107e-6, 216e-6], phase_locked=0))


def stop_events(fall_after_s):
    stop = 110e-6
    return {"d_ref_off": (np.array([0.0, stop]), np.array([0, 1])),
            "d_locked": (np.array([0.0, 100e-6, stop + 4.8e-9 + fall_after_s]), np.array([0, 1, 0]))}


def test_ref_stop_timing_both_ways():
    assert lb.check_ref_stop(figure(lol_end=1, events=stop_events(0.3e-6))) == []
    assert lb.check_ref_stop(figure(lol_end=1, events=stop_events(1.5e-6)))
    assert lb.check_ref_stop(figure(lol_end=0, events=stop_events(0.3e-6)))
    early = stop_events(0.3e-6)
    early["d_locked"] = (np.array([0.0]), np.array([0]))
    assert lb.check_ref_stop(figure(lol_end=1, events=early))


def test_which_cases_stop_early():
    typical = lb.pllmodel.load_params(lb.PARAMS)
    stops = {case.name: case.stop_on for case in lb.make_cases(typical)}
    assert stops == {"cold": "locked", "no_band": None, "neighbour": "locked", "research": "finished",
                     "slip": "finished", "clamp_8mhz": None, "clamp_2mhz": None, "ref_stop": "finished",
                     "registers": "finished"}
