"""Known-answer tests of the linear noise budget in model/budget.py."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import budget  # noqa: E402

PLAN = dict(icp_a=200e-6, r_ohm=10.7e3, c1_f=30e-12, c2_f=2e-12, kvco_hz_per_v=200e6, n=32)
FREF = 156.25e6
F_OUT = 5e9


# ---- loop closed form --------------------------------------------------------------------------
def test_closed_form_plan_values():
    # By hand: |G| = 1 is the cubic tp^2 x^3 + x^2 - K^2 tz^2 x - K^2 = 0 in x = w^2, with
    # K = Icp Kvco / (N (C1 + C2)), tz = R C1, tp = R C1 C2 / (C1 + C2): fc = 1.9943 MHz, and
    # PM = atan(w tz) - atan(w tp) = 61.93 deg. Half a reference period of delay costs w T / 2 = 2.30 deg.
    fc, pm = budget.loop_closed_form(**PLAN)
    assert fc == pytest.approx(1.9943e6, rel=2e-3)
    assert pm == pytest.approx(61.93, abs=0.05)
    fc_s, pm_s = budget.loop_closed_form(**PLAN, fref_hz=FREF)
    assert fc_s == pytest.approx(fc, rel=1e-9)
    assert pm_s == pytest.approx(61.93 - 2.30, abs=0.05)
    # a slow reference: the delay costs 2 pi fc / (2 * 5 MHz) = 71.80 deg, more than the margin
    _, pm_slow = budget.loop_closed_form(**PLAN, fref_hz=5e6)
    assert pm_slow == pytest.approx(61.93 - 71.80, abs=0.1)


def test_closed_form_moves_with_the_loop():
    fc, pm = budget.loop_closed_form(**PLAN)
    fc2, _ = budget.loop_closed_form(**{**PLAN, "icp_a": 400e-6})
    assert 1.6 < fc2 / fc < 2.0
    # C1 and C2 swapped put the zero above the pole: no phase margin left
    _, pm_swapped = budget.loop_closed_form(**{**PLAN, "c1_f": 2e-12, "c2_f": 30e-12})
    assert pm_swapped < 20


@pytest.mark.parametrize("bad", [0, -1e-4, float("nan"), None, "200u"])
def test_closed_form_rejects_bad_values(bad):
    with pytest.raises(budget.BudgetError):
        budget.loop_closed_form(**{**PLAN, "icp_a": bad})


def test_transfers_limits():
    f = np.array([1e2, 1e10])
    t = budget.transfers(f, **PLAN)
    assert t["ref"][0] == pytest.approx(32 ** 2, rel=1e-3)
    assert t["ref"][1] < 1e-3
    assert t["pump"][0] == pytest.approx((2 * np.pi * 32 / 200e-6) ** 2, rel=1e-3)
    assert t["vco"][0] < 1e-6
    assert t["vco"][1] == pytest.approx(1, rel=1e-3)


# ---- integration -------------------------------------------------------------------------------
def test_flat_spectrum_integrates_to_known_jitter():
    # L = -120 dBc/Hz flat: s_phi = 2e-12 rad^2/Hz over 39.99 MHz gives 8.943 mrad, 284.7 fs at 5 GHz
    f = budget.frequency_grid()
    s = np.full_like(f, 2e-12)
    assert budget.integrate_jitter(f, s, F_OUT) == pytest.approx(284.7e-15, rel=1e-3)
    # a quarter of the spectrum halves the jitter; twice the carrier halves it too
    assert budget.integrate_jitter(f, s / 4, F_OUT) == pytest.approx(142.35e-15, rel=1e-3)
    assert budget.integrate_jitter(f, s, 2 * F_OUT) == pytest.approx(142.35e-15, rel=1e-3)


def test_integration_uses_only_the_band():
    f = np.logspace(3, 9, 601)
    s = np.where((f >= 1e4) & (f <= 4e7), 2e-12, 1.0)
    assert budget.integrate_jitter(f, s, F_OUT) == pytest.approx(284.7e-15, rel=2e-3)


@pytest.mark.parametrize("case", ["short", "nan", "negative", "falling", "length"])
def test_integration_rejects_bad_spectra(case):
    f = budget.frequency_grid()
    s = np.full_like(f, 2e-12)
    if case == "short":
        f, s = f[:-10], s[:-10]
    elif case == "nan":
        s[5] = np.nan
    elif case == "negative":
        s[5] = -1e-12
    elif case == "falling":
        f = f[::-1]
    elif case == "length":
        s = s[:-1]
    with pytest.raises(budget.BudgetError):
        budget.integrate_jitter(f, s, F_OUT)


# ---- impulse sensitivity from kicks -----------------------------------------------------------
def synthetic_crossings(isf, kicks=24, spacing=5, q=20e-15, period=200e-12, drift=0.0):
    """Rising crossings of an oscillator kicked every `spacing` periods at spread phases.

    Each kick at phase x moves every later crossing by -isf(x) q T / (2 pi). drift is a slow change of
    the period in s per period, as the oscillator settles.
    """
    count = kicks * spacing + 3 * spacing
    k = np.arange(count + 1)
    t = 1e-9 + k * period + 0.5 * drift * k ** 2
    x = (np.arange(kicks) / kicks + 0.013) % 1.0
    holder = spacing + spacing * np.arange(kicks)
    t_kick = np.zeros(kicks)
    for k, (j, xk) in enumerate(zip(holder, x)):
        t_kick[k] = t[j] + xk * (t[j + 1] - t[j])
        t[j + 1:] += -isf(xk) * q * period / (2 * np.pi)
    return t, t_kick, x


def cosine_isf(x):
    return 3.5e11 * np.cos(2 * np.pi * x) - 0.6e11 * np.sin(2 * np.pi * x) + 0.1e11


@pytest.mark.parametrize("drift", [0.0, -1e-15])
@pytest.mark.parametrize("kicks, spacing", [(24, 5), (budget.KICKS, budget.KICK_SPACING)])
def test_isf_recovered_from_kicks(drift, kicks, spacing):
    t, t_kick, x_true = synthetic_crossings(cosine_isf, kicks=kicks, spacing=spacing, drift=drift)
    x, gamma = budget.isf_from_kicks(t, t_kick, 20e-15)
    order = np.argsort(x_true)
    assert x == pytest.approx(x_true[order], abs=2e-3)
    assert gamma == pytest.approx(cosine_isf(x), rel=2e-2, abs=2e9)
    coef = budget.isf_fit(x, gamma)
    assert coef[:3] == pytest.approx([0.1e11, 3.5e11, -0.6e11], abs=3e9)


def test_isf_sign_follows_the_crossings():
    # a kick that makes later crossings earlier is a phase advance: positive sensitivity
    t, t_kick, _ = synthetic_crossings(lambda x: 2e11)
    _, gamma = budget.isf_from_kicks(t, t_kick, 20e-15)
    assert np.all(gamma == pytest.approx(2e11, rel=1e-3))
    t, t_kick, _ = synthetic_crossings(lambda x: -2e11)
    _, gamma = budget.isf_from_kicks(t, t_kick, 20e-15)
    assert np.all(gamma == pytest.approx(-2e11, rel=1e-3))
    # the same shifts read with the kick charge of the other sign flip it
    _, gamma = budget.isf_from_kicks(t, t_kick, -20e-15)
    assert np.all(gamma == pytest.approx(2e11, rel=1e-3))


def test_isf_rejects_bad_kick_runs():
    t, t_kick, _ = synthetic_crossings(cosine_isf)
    with pytest.raises(budget.BudgetError):
        budget.isf_from_kicks(t[:10], t_kick, 20e-15)
    with pytest.raises(budget.BudgetError):
        budget.isf_from_kicks(t, np.append(t_kick, t[-1] + 1e-9), 20e-15)
    with pytest.raises(budget.BudgetError):
        budget.isf_from_kicks(t, t_kick, 0.0)
    with pytest.raises(budget.BudgetError):
        budget.isf_from_kicks(t[::-1], t_kick, 20e-15)


def test_rising_crossings_of_a_sine():
    t = np.arange(0, 1e-9, 1e-12)
    v = np.sin(2 * np.pi * 5e9 * (t - 30e-12))
    tc = budget.rising_crossings(t, v)
    assert tc == pytest.approx(30e-12 + 200e-12 * np.arange(5), abs=1e-15)
    assert budget.rising_crossings(t, -v) == pytest.approx(130e-12 + 200e-12 * np.arange(5), abs=1e-15)


# ---- sources --------------------------------------------------------------------------------
def test_oscillator_white_noise_with_and_without_correlation():
    f = np.array([1e6])
    g = 3e11
    coef = np.array([0, g, 0])
    points = 8
    s = 1e-22
    # the same noise, uncorrelated, on both nodes: mean(Gp^2 + Gn^2) S / w^2 = G^2 S / w^2
    white = np.tile([s, s, 2 * s], (points, 1))
    out = budget.oscillator_phase_noise(f, coef, white, {}, [1e4, 1e5])
    assert out["white"][0] == pytest.approx(g ** 2 * s / (2 * np.pi * 1e6) ** 2, rel=1e-9)
    # fully common-mode noise meets Gp = -Gn: it cancels
    white = np.tile([s, s, 0.0], (points, 1))
    out = budget.oscillator_phase_noise(f, coef, white, {}, [1e4, 1e5])
    assert out["white"][0] == pytest.approx(0, abs=1e-9 * g ** 2 * s / (2 * np.pi * 1e6) ** 2)
    # noise on tankp alone sees the ISF's rms, G^2 / 2
    white = np.tile([s, 0.0, s], (points, 1))
    out = budget.oscillator_phase_noise(f, coef, white, {}, [1e4, 1e5])
    assert out["white"][0] == pytest.approx(g ** 2 / 2 * s / (2 * np.pi * 1e6) ** 2, rel=1e-9)


def test_oscillator_flicker_through_the_isf_dc():
    points = 8
    f = np.logspace(4, 7, 7)
    s = 1e-18 * 1e4 / f
    a0, g = 5e9, 3e11
    shape = (points, 3, len(f))
    common = np.zeros(shape)
    common[:, 0, :] = s
    common[:, 1, :] = s
    # common mode: Gp + Gn = 2 a0, so the effective sensitivity is 2 a0 sqrt(S)
    out = budget.oscillator_phase_noise(f, np.array([a0, g, 0]), np.zeros((points, 3)), {"tail": common}, f)
    assert out["flicker"] == pytest.approx(4 * a0 ** 2 * s / (2 * np.pi * f) ** 2, rel=1e-6)
    # differential and steady over the cycle: Gp - Gn = 2 G cos(2 pi x) averages to zero
    diff = common.copy()
    diff[:, 2, :] = 4 * s
    out = budget.oscillator_phase_noise(f, np.array([a0, g, 0]), np.zeros((points, 3)), {"pair": diff}, f)
    assert out["flicker"] == pytest.approx(0, abs=1e-9 * a0 ** 2 * s[-1] / (2 * np.pi * f[-1]) ** 2)


def test_pump_noise_scales_with_duty():
    f_sim = np.logspace(3, 9, 61)
    white = np.full_like(f_sim, 4e-22)
    f = np.array([1e5, 1e7])
    assert budget.pump_current_noise(f, f_sim, white, 0.03125) == pytest.approx(0.03125 * 4e-22, rel=1e-6)
    flicker = 4e-22 + 4e-22 * 1e6 / f_sim
    out = budget.pump_current_noise(np.array([1e4]), f_sim, flicker, 0.03125)
    expected = 0.03125 ** 2 * 4e-22 * (1 + 100) + 0.03125 * (1 - 0.03125) * 4e-22 * (1 + 1e6 / 1e8)
    assert out[0] == pytest.approx(expected, rel=1e-3)
    with pytest.raises(budget.BudgetError):
        budget.pump_current_noise(f, f_sim, white, 1.5)


def test_edge_noise_estimate():
    # 20 edges of kT/C on 20 fF over 28.8 V/ns: 15.8 fs each, 70.7 fs in all, sampled at fref
    s = budget.edge_phase_noise(FREF, 1.8, 27)
    sigma_t = math.sqrt(s * FREF / 2) / (2 * np.pi * FREF)
    assert sigma_t == pytest.approx(70.7e-15, rel=1e-2)


# ---- reading the runs -------------------------------------------------------------------------
def test_raw_file_read_and_garbled(tmp_path):
    good = tmp_path / "good.raw"
    good.write_text("Title: t\nPlotname: Noise\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                    "\t0\tfrequency\tfrequency\n\t1\tonoise.r1.1overf\tvoltage-density\nValues:\n"
                    " 0\t1e4\n\t2e-9\n 1\t1e5\n\t1e-9\n")
    raw = budget.read_raw(good)
    assert raw["frequency"] == pytest.approx([1e4, 1e5])
    assert raw["onoise.r1.1overf"] == pytest.approx([2e-9, 1e-9])
    bad = tmp_path / "bad.raw"
    bad.write_text(good.read_text().replace("1e-9", "x"))
    with pytest.raises(budget.BudgetError):
        budget.read_raw(bad)
    short = tmp_path / "short.raw"
    short.write_text(good.read_text()[:-12])
    with pytest.raises(budget.BudgetError):
        budget.read_raw(short)
    with pytest.raises(budget.BudgetError):
        budget.read_raw(tmp_path / "missing.raw")


def test_binary_raw_file_read_and_cut_short(tmp_path):
    head = ("Title: t\nPlotname: Noise\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
            "\t0\tfrequency\tfrequency\n\t1\tonoise.r1.1overf\tvoltage-density\nBinary:\n")
    good = tmp_path / "good.raw"
    good.write_bytes(head.encode() + np.array([1e4, 2e-9, 1e5, 1e-9], dtype="<f8").tobytes())
    raw = budget.read_raw(good)
    assert raw["frequency"] == pytest.approx([1e4, 1e5])
    assert raw["onoise.r1.1overf"] == pytest.approx([2e-9, 1e-9])
    short = tmp_path / "short.raw"
    short.write_bytes(good.read_bytes()[:-8])
    with pytest.raises(budget.BudgetError):
        budget.read_raw(short)
    complex_data = tmp_path / "complex.raw"
    complex_data.write_bytes(good.read_bytes().replace(b"Flags: real", b"Flags: complex"))
    with pytest.raises(budget.BudgetError):
        budget.read_raw(complex_data)


def test_table_missing_and_garbled(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget._table(tmp_path / "missing.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 1e-11\n1e4 oops\n")
    with pytest.raises(budget.BudgetError):
        budget._table(garbled, 2)


# ---- parameters -------------------------------------------------------------------------------
def model_params(lock_points):
    """A model parameter set in which band b reaches 5.0 GHz at lock_points[b] (None: never)."""
    levels = [0.4, 0.625, 0.85, 1.075, 1.3]
    bands = []
    for b in range(16):
        v0 = lock_points.get(b)
        bands.append([(5e9 if v0 is not None else 6e9 + 1e8 * b) + 200e6 * (v - (v0 or 0)) for v in levels])
    return dict(vdd=1.8, temp=27, fref=FREF, n=32, iup=201e-6, idn=199e-6, ileak=1e-9, vmin=0.3, vmax=1.45,
                r=10.7e3, c1=30e-12, c2=2e-12, ron=1e3, vpre00=0.85, vpre01=0.45, vpre10=1.25,
                reset=200e-12, vctrl_levels=levels, f_bands=bands)


def test_band_nearest_the_preset_in_either_order():
    p = budget.loop_values(model_params({5: 0.7, 6: 0.9}))
    assert p["band"] == 6 and p["vctrl_v"] == pytest.approx(0.9, abs=2e-3)
    p = budget.loop_values(model_params({5: 0.9, 6: 0.7}))
    assert p["band"] == 5 and p["vctrl_v"] == pytest.approx(0.9, abs=2e-3)
    assert p["icp_a"] == pytest.approx(200e-6)
    assert p["kvco_hz_per_v"] == pytest.approx(200e6, rel=1e-3)


def test_loop_values_take_the_gain_at_the_lock_point():
    params = model_params({5: 0.5, 6: 1.2})
    params.update(kpd_levels=[0.4, 0.85, 1.3], kpd=[240e-6, 230e-6, 210e-6])
    low, high = budget.loop_values(params, band=5), budget.loop_values(params, band=6)
    assert low["icp_dc_a"] == pytest.approx(200e-6)
    assert low["icp_a"] > high["icp_a"]
    assert 230e-6 < low["icp_a"] < 240e-6 and 210e-6 < high["icp_a"] < 230e-6


def test_bad_parameters_fail():
    params = model_params({6: 0.85})
    del params["reset"]
    with pytest.raises(budget.BudgetError):
        budget.loop_values(params)
    with pytest.raises(budget.BudgetError):
        budget.loop_values(model_params({}))
    with pytest.raises(budget.BudgetError):
        budget.loop_values(model_params({6: 0.85}), band=3)


def test_device_totals_from_parts():
    raw = {"frequency": np.array([1e4, 1e5]), "onoise_spectrum": np.array([5.0, 5.0]),
           "onoise.m.xbias.xmb3.msky130_fd_pr__nfet_01v8": np.array([3.0, 3.0]),
           "onoise.m.xbias.xmb3.msky130_fd_pr__nfet_01v8.1overf": np.array([2.0, 1.0]),
           "onoise.m.xbias.xmb3.msky130_fd_pr__nfet_01v8.id": np.array([1.0, 1.0]),
           "onoise_r.xcoil.r1": np.array([4.0, 4.0]), "onoise_r.xcoil.r1_1overf": np.array([0.0, 0.0])}
    totals = budget.device_noise(raw)
    assert set(totals) == {"onoise.m.xbias.xmb3.msky130_fd_pr__nfet_01v8", "onoise_r.xcoil.r1"}
    assert [budget.in_bias(name) for name in sorted(totals)] == [True, False]
    del raw["onoise_r.xcoil.r1"]
    with pytest.raises(budget.BudgetError):
        budget.device_noise(raw)
    with pytest.raises(budget.BudgetError):
        budget.device_noise({"frequency": np.array([1e4]), "onoise_spectrum": np.array([1.0])})


def test_tank_sweep_ends_on_the_carrier():
    sweep = budget.tank_sweep(5e9)
    assert sweep[-1] == 5e9
    assert sweep[0] == pytest.approx(5e3)
    assert np.diff(np.log10(sweep)) == pytest.approx(0.25)


def test_tank_deck_writes_each_analysis_from_a_fresh_plot():
    p = budget.loop_values(model_params({6: 0.85}))
    deck = budget.tank_noise_deck(p, [1.7, 1.9], [1.9, 1.7], first=6)
    writes = [line for line in deck.splitlines() if line.startswith("write ")]
    assert writes == [f"write tank_{j}_{k}.raw" for j in (6, 7) for k in range(3)]
    assert deck.count("setplot noise1\nwrite ") == 6 and deck.count(".raw\ndestroy all") == 6
    assert "set filetype=binary" in deck


def test_spectra_table_and_plot(tmp_path):
    sys.path.insert(0, os.path.dirname(budget.__file__))
    import plot_noise

    f = budget.frequency_grid(10)
    output = {"pump": np.full_like(f, 2e-12), "filter": np.full_like(f, 2e-14)}
    result = budget.Budget(f, output, {"white": 1e-2 / f ** 2}, {}, F_OUT)
    assert result.parts_ps["pump"] == pytest.approx(0.2847, rel=1e-3)
    table = tmp_path / "spectra.txt"
    budget.write_spectra(result, table, "tt")
    data = np.loadtxt(table)
    assert data[0, 1] == pytest.approx(-120.0, abs=1e-3)
    assert data[0, 3] == pytest.approx(10 * np.log10(2.02e-12 / 2), abs=1e-3)
    plot_noise.main(table, tmp_path / "plot.png")
    assert (tmp_path / "plot.png").stat().st_size > 10000
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(table.read_text().splitlines()[:3]) + "\n1e4 -120 -140\n")
    with pytest.raises((SystemExit, ValueError)):
        plot_noise.main(garbled, tmp_path / "bad.png")
