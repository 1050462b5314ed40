"""Known answers for the model's parameter set, tuning-curve fit, band choice and open-loop figures."""
import json
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench_model  # noqa: E402
import pllmodel  # noqa: E402

LEVELS = [0.4, 0.625, 0.85, 1.075, 1.3]


def params(step=60e6, kvco=200e6, centre=8):
    """Band b runs at 5.0 GHz + (centre - b)*step at 0.85 V, with a straight curve of slope kvco."""
    return {"vdd": 1.8, "fref": 156.25e6, "n": 32, "iup": 200e-6, "idn": 200e-6, "ileak": 0.0,
            "vmin": 0.1, "vmax": 1.7, "r": 10.7e3, "c1": 30e-12, "c2": 2e-12, "ron": 1e3,
            "vpre00": 0.85, "vpre01": 0.45, "vpre10": 1.25, "reset": 220e-12, "vctrl_levels": LEVELS,
            "f_bands": [[5.0e9 + (centre - b) * step + kvco * (v - 0.85) for v in LEVELS] for b in range(16)]}


def test_fit_recovers_a_cubic():
    coef = (5.0e9, 190e6, -40e6, 25e6)
    f = [coef[0] + coef[1] * x + coef[2] * x**2 + coef[3] * x**3 for x in np.array(LEVELS) - 0.85]
    assert pllmodel.fit_band(LEVELS, f) == pytest.approx(coef, rel=1e-6)


def test_curve_continues_with_the_end_slope():
    coef = pllmodel.fit_band(LEVELS, [4.9e9, 4.95e9, 5.0e9, 5.05e9, 5.1e9])
    assert pllmodel.curve(coef, LEVELS, 1.5) == pytest.approx(5.1e9 + 0.2 * 222.2e6, rel=1e-4)
    assert pllmodel.curve(coef, LEVELS, 0.2) == pytest.approx(4.9e9 - 0.2 * 222.2e6, rel=1e-4)


def test_lock_point_and_kvco():
    p = params(kvco=200e6)
    v5, k = pllmodel.lock_point(p, 9)          # band 9 is 60 MHz low at 0.85 V
    assert v5 == pytest.approx(0.85 + 0.3, abs=1e-4)
    assert k == pytest.approx(200e6, rel=1e-6)
    assert pllmodel.lock_point(p, 0) is None   # 480 MHz high: out of reach
    assert sorted(pllmodel.holding_bands(p)) == [7, 8, 9]


def test_search_picks_the_nearest_band_and_its_neighbour():
    assert bench_model.search_band(params()) == 8
    # the nearest band at 0.85 V is 30 MHz high, and with 50 MHz/V no preset reaches 5.0 GHz in it;
    # band 9 is 30 MHz low and must not be taken either: both fail, so None
    p = params(step=60e6, kvco=50e6, centre=8.5)
    assert bench_model.search_band(p) is None
    # with 100 MHz/V the nearest one brackets
    assert bench_model.search_band(params(step=60e6, kvco=100e6, centre=8.5)) in (8, 9)


def known_loop(fc, pm_deg):
    """G = K (1 + s/wz) / (s^2 (1 + s/wp)) with wz = wc/a, wp = wc*a: margin atan(a) - atan(1/a)."""
    a = np.tan(np.radians((pm_deg + 90) / 2))
    wc = 2 * np.pi * fc
    f = np.logspace(4, 8.3, 400)
    s = 2j * np.pi * f
    shape = (1 + s * a / wc) / (s**2 * (1 + s / (wc * a)))
    sc = 1j * wc
    k = 1 / abs((1 + sc * a / wc) / (sc**2 * (1 + sc / (wc * a))))
    return f, k * shape


@pytest.mark.parametrize("fc, pm", [(2.0e6, 62.0), (1.4e6, 50.0), (2.6e6, 70.0)])
def test_loop_figures_known_loop(fc, pm):
    f, g = known_loop(fc, pm)
    got_fc, got_pm = bench_model.loop_figures(f, g)
    assert got_fc == pytest.approx(fc, rel=2e-3)
    assert got_pm == pytest.approx(pm, abs=0.1)
    # twice the gain moves the crossing up by more than 30 %
    assert bench_model.loop_figures(f, 2 * g)[0] > 1.3 * fc


def test_loop_figures_against_the_closed_form():
    budget = pytest.importorskip("budget")
    args = (200e-6, 10.7e3, 30e-12, 2e-12, 190e6, 32)
    f = np.logspace(4, 8.3, 600)
    fc, pm = bench_model.loop_figures(f, budget.open_loop(f, *args))
    fc_cf, pm_cf = budget.loop_closed_form(*args)
    assert fc == pytest.approx(fc_cf, rel=2e-3)
    assert pm == pytest.approx(pm_cf, abs=0.1)


def test_loop_figures_without_a_crossing_fails():
    f, g = known_loop(2e6, 60)
    with pytest.raises(ValueError):
        bench_model.loop_figures(f, g * 1e-6)
    with pytest.raises(ValueError):
        bench_model.loop_figures(f[::-1], g[::-1])


def test_worst_band_in_both_orders():
    a = {3: (1.9e6, 61.0), 7: (1.6e6, 58.0), 9: (2.3e6, 63.0)}
    b = dict(reversed(list(a.items())))
    for results in (a, b):
        assert bench_model.worst_band(results) == (7, 7, 9)
    with pytest.raises(ValueError):
        bench_model.worst_band({})


def test_off_band_is_about_250_mhz_away():
    wrong, f = bench_model.off_band(params(step=60e6), 8)
    assert abs(f[wrong] - f[8]) == pytest.approx(240e6, rel=1e-6)


def test_params_round_trip_and_garbled_input(tmp_path):
    path = tmp_path / "p.json"
    pllmodel.save_params(params(), path, generated_by="test")
    assert next(iter(json.loads(path.read_text()))) == "generated_by"
    assert pllmodel.load_params(path)["r"] == 10.7e3
    bad = params()
    del bad["c1"]
    path.write_text(json.dumps(bad))
    with pytest.raises(ValueError):
        pllmodel.load_params(path)
    bad = params()
    bad["f_bands"] = bad["f_bands"][:15]
    path.write_text(json.dumps(bad))
    with pytest.raises(ValueError):
        pllmodel.load_params(path)
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        pllmodel.load_params(path)


def test_case_file_is_a_parameter_set():
    path = os.path.join(ROOT, "tests", "cases", "model_tt.json")
    p = pllmodel.load_params(path)
    assert p["corner"] == "tt"
    assert len(pllmodel.holding_bands(p)) >= 2


def test_case_file_carries_the_measured_gain():
    p = pllmodel.load_params(os.path.join(ROOT, "tests", "cases", "model_tt.json"))
    assert p["kpd_levels"] == [0.4, 0.85, 1.3]
    icp = (p["iup"] + p["idn"]) / 2
    assert all(1.0 < g / icp < 1.5 for g in p["kpd"])


def with_gain(levels=(0.4, 0.85, 1.3), gains=(230e-6, 226e-6, 216e-6)):
    p = params()
    p.update(iup=196e-6, idn=196e-6, kpd_levels=list(levels), kpd=list(gains))
    return p


def test_pd_gain_passes_through_the_measured_points_and_holds_outside():
    p = with_gain()
    assert pllmodel.pd_gain(p, np.array([0.4, 0.85, 1.3])) == pytest.approx([230e-6, 226e-6, 216e-6], rel=1e-9)
    assert pllmodel.pd_gain(p, 0.2) == pytest.approx(230e-6, rel=1e-9)
    assert pllmodel.pd_gain(p, 1.5) == pytest.approx(216e-6, rel=1e-9)
    # one level: constant; none: the DC current
    assert pllmodel.pd_gain(with_gain([0.7], [220e-6]), 1.2) == pytest.approx(220e-6, rel=1e-9)
    plain = params()
    assert pllmodel.pd_gain(plain, 0.5) == pytest.approx((plain["iup"] + plain["idn"]) / 2, rel=1e-12)
    assert pllmodel.gain_coefficients(plain) == (1.0, 0.0, 0.0)


def test_subckt_carries_the_gain_to_pllcore():
    p = with_gain()
    g0, g1, g2 = pllmodel.gain_coefficients(p)
    assert g0 == pytest.approx(226 / 196, rel=1e-9)
    text = pllmodel.subckt(p, osdi_dir=os.path.join(ROOT, "build", "osdi"))
    assert f"g0={g0:.6e} g1={g1:.6e} g2={g2:.6e} glo=0.4000 ghi=1.3000" in text


@pytest.mark.parametrize("change", [{"kpd": [1e-4, 2e-4, 3e-4]}, {"kpd_levels": [0.4, 0.85, 1.3]},
                                    {"kpd_levels": [0.4, 0.85], "kpd": [1e-4, 1e-4, 1e-4]},
                                    {"kpd_levels": [0.85, 0.4], "kpd": [1e-4, 1e-4]},
                                    {"kpd_levels": [0.85], "kpd": [-1e-4]},
                                    {"kpd_levels": [0.3, 0.6, 0.9, 1.2], "kpd": [1e-4] * 4}])
def test_bad_gain_entries_fail(change):
    p = params()
    p.update(change)
    with pytest.raises(ValueError):
        pllmodel.check_params(p)


def test_open_loop_deck_uses_the_phase_detectors_gain():
    p = with_gain()
    deck = bench_model.open_loop_deck(p, 200e6, [], 226e-6)
    assert f"Gpd 0 vctrl errd 0 {2 * 226e-6 / (2 * np.pi):.6e}" in deck


def cold_figures(close=126e-6, t_end=165e-6, settle_ps=-30.0, lock_after=1.5e-6, band=6, **changes):
    """A judge() result of a cold start: hold falls at close, the phase error decays from 300 ps to
    settle_ps and is inside 20 ps of it lock_after the close."""
    tr = np.arange(1e-6, t_end, 6.4e-9)
    err = np.full_like(tr, 300e-12)
    after = tr > close
    tau = lock_after / np.log(330 / 20.0)
    err[after] = settle_ps * 1e-12 + 330e-12 * np.exp(-(tr[after] - close) / tau)
    hold = (np.array([0.0, 54e-12, close]), np.array([0, 1, 0]))
    events = {"d_hold": hold}
    for k in range(4):
        events[f"d_b{k}"] = (np.array([0.0, 60e-6]), np.array([0, (band >> k) & 1]))
    fig = {"band": band, "done_end": 1, "cal_fail_end": 0, "hold_end": 0, "failed": 0, "violations": 0,
           "done_us": (close - 200e-9) * 1e6, "events": events, "phase_edges": (tr, err)}
    fig.update(changes)
    return fig


def test_calibration_known_answer():
    cal = bench_model.calibration(cold_figures(), 165e-6)
    assert cal["cal_ok"] == 1 and cal["problems"] == []
    assert cal["close_us"] == pytest.approx(125.8, abs=1e-6)
    assert cal["lock_us"] == pytest.approx(1.5, abs=0.01)
    assert cal["offset_ps"] == pytest.approx(-30.0, abs=0.01)
    assert cal["band"] == 6


def test_calibration_judges_only_after_the_close():
    # the phase before the close (hold high) is far off and must not count
    cal = bench_model.calibration(cold_figures(close=150e-6), 165e-6)
    assert cal["cal_ok"] == 1
    assert cal["lock_us"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("changes, problem", [
    ({"done_end": 0}, "not ended"),
    ({"cal_fail_end": 1}, "cal_fail"),
    ({"violations": 1}, "violation"),
    ({"failed": 1}, "failure"),
    ({"hold_end": 1}, "never closed"),
    ({"phase_edges": None}, "fb did not run"),
])
def test_calibration_fails_on_each_condition(changes, problem):
    cal = bench_model.calibration(cold_figures(**changes), 165e-6)
    assert cal["cal_ok"] == 0
    assert any(problem in p for p in cal["problems"])


def test_calibration_fails_when_the_run_ends_too_soon_after_the_close():
    # locked 1.5 us after a close at 163 us leaves no settled microsecond before 165 us
    cal = bench_model.calibration(cold_figures(close=163e-6), 165e-6)
    assert cal["cal_ok"] == 0
    cal = bench_model.calibration(cold_figures(close=164.5e-6), 165e-6)
    assert cal["cal_ok"] == 0


def test_calibration_fails_on_a_band_change_after_the_close():
    fig = cold_figures()
    fig["events"]["d_b0"] = (np.array([0.0, 60e-6, 140e-6]), np.array([0, 0, 1]))
    cal = bench_model.calibration(fig, 165e-6)
    assert cal["cal_ok"] == 0


def test_calibration_fails_when_the_phase_slips():
    fig = cold_figures()
    tr, err = fig["phase_edges"]
    err = err + np.where(tr > 160e-6, 60e-12 * np.sin(2 * np.pi * tr / 0.5e-6), 0)
    fig["phase_edges"] = (tr, err)
    cal = bench_model.calibration(fig, 165e-6)
    assert cal["cal_ok"] == 0 and cal["phase_locked"] == 0
