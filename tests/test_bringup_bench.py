"""Known answers for bench bringup's reading of the driver's report and its case checks."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))
import bringup_bench as bb  # noqa: E402
import cosim  # noqa: E402

COLD = ("bringup_result program=cold result=ok band=6 count=128 status=0x0605 flags=0x0000 service=ok "
        "search_polls=62 lock_polls=52")


def report(**changes):
    out = bb.parse_result(COLD)
    out.update(changes)
    return out


def fig(**changes):
    out = {"finished": 1, "failed": 0, "violations": 0, "band": 6, "phase_locked": 1, "done_end": 1,
           "locked_rises": [230e-6], "events": {}}
    out.update(changes)
    return out


def test_parse_known_answer():
    r = bb.parse_result("ngspice noise\n" + COLD + "\nrun_end = 2.4e-4\n")
    assert r == {"program": "cold", "result": "ok", "band": 6, "count": 128, "status": 0x0605, "flags": 0,
                 "service": "ok", "search_polls": 62, "lock_polls": 52}
    assert bb.state_of(r["status"]) == 6


@pytest.mark.parametrize("log", [
    "",
    COLD + "\n" + COLD,
    COLD.replace("count=128", "count128"),
    COLD.replace(" lock_polls=52", ""),
    COLD + " extra=1",
    COLD.replace("band=6", "band=6 band=7"),
    COLD.replace("status=0x0605", "status=605"),
    COLD.replace("count=128", "count=12x"),
    COLD.replace("result=ok", "result=fine"),
])
def test_parse_garbled_fails(log):
    with pytest.raises(bb.BenchError):
        bb.parse_result(log)


def test_cold_passes_and_count_bounds_both_sides():
    outcomes = {(6, 0)}
    assert bb.check_cold(fig(), report(), outcomes) == []
    for count in (127, 129):
        assert bb.check_cold(fig(), report(count=count), outcomes) == []
    for count in (126, 130, 64, 256):
        assert bb.check_cold(fig(), report(count=count), outcomes)


def test_cold_catches_wrong_band_and_disagreement():
    assert bb.check_cold(fig(), report(), {(7, 0)})
    assert bb.check_cold(fig(band=7), report(), {(6, 0)})
    assert bb.check_cold(fig(phase_locked=0), report(), {(6, 0)})
    assert bb.check_cold(fig(), report(result="lock_timeout"), {(6, 0)})
    assert bb.check_cold(fig(), report(status=0x0505), {(6, 0)})
    assert bb.check_cold(fig(finished=0), report(), {(6, 0)})
    assert bb.check_cold(fig(violations=1), report(), {(6, 0)})


def test_manual_needs_no_search():
    manual = report(program="manual", search_polls=0, status=0x0601)
    assert bb.check_manual(fig(done_end=0), manual, 6) == []
    assert bb.check_manual(fig(done_end=0), dict(manual, search_polls=3), 6)
    assert bb.check_manual(fig(done_end=0), dict(manual, status=0x0605), 6)
    assert bb.check_manual(fig(done_end=1), manual, 6)
    assert bb.check_manual(fig(done_end=0), manual, 5)
    assert bb.check_manual(fig(done_end=0), dict(manual, program="cold"), 6)


def test_no_band_needs_the_calibration_error():
    failed = report(result="cal_fail", band=15, count=537, status=0x070C, lock_polls=0)
    outcomes = {(15, 1)}
    assert bb.check_no_band(fig(locked_rises=[]), failed, outcomes) == []
    assert bb.check_no_band(fig(locked_rises=[]), dict(failed, result="ok"), outcomes)
    assert bb.check_no_band(fig(locked_rises=[]), dict(failed, status=0x0704), outcomes)
    assert bb.check_no_band(fig(locked_rises=[]), dict(failed, band=0), outcomes)
    assert bb.check_no_band(fig(locked_rises=[100e-6]), failed, outcomes)


def ref_events(rises):
    times, values = [0.0], [0]
    for t in rises:
        times += [t, t + 1e-6]
        values += [1, 0]
    return {"d_ref_off": (cosim.np.array(times), cosim.np.array(values))}


def test_ref_stop_reported_and_cleared():
    lost = report(program="ref_stop", search_polls=0, status=0x0500, flags=0x0012, service="ref_lost")
    once = fig(events=ref_events([115e-6]))
    assert bb.check_ref_stop(once, lost, 6) == []
    assert bb.check_ref_stop(fig(events=ref_events([])), lost, 6)
    assert bb.check_ref_stop(fig(events=ref_events([110e-6, 115e-6])), lost, 6)
    assert bb.check_ref_stop(once, dict(lost, service="lock_lost"), 6)
    assert bb.check_ref_stop(once, dict(lost, flags=0x0002), 6)
    assert bb.check_ref_stop(once, dict(lost, flags=0x0010), 6)
    assert bb.check_ref_stop(once, dict(lost, status=0x0510), 6)
    assert bb.check_ref_stop(once, dict(lost, status=0x0502), 6)
    assert bb.check_ref_stop(once, dict(lost, result="lock_timeout"), 6)
