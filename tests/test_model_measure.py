"""Known answers for the reductions of model/measure.py's block runs."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import measure  # noqa: E402


def pump_sweep(i_up=200e-6, i_dn=196e-6, v_top=1.6, v_bottom=0.2, leak=-30e-12):
    v = np.arange(0, 1.8001, 0.02)
    up = i_up * 0.5 * (1 + np.tanh((v_top - v) / 0.03))
    dn = -i_dn * 0.5 * (1 + np.tanh((v - v_bottom) / 0.03))
    return (v, up), (v, dn), (v, np.full_like(v, leak))


def spans(pair, *ranges):
    """The points of a sweep inside the given (start, stop) ranges."""
    v, i = pair
    keep = np.zeros(len(v), dtype=bool)
    for start, stop in ranges:
        keep |= (v >= start - 1e-9) & (v <= stop + 1e-9)
    return v[keep], i[keep]


def test_pump_currents_and_range():
    fig = measure.pump_figures(*pump_sweep())
    assert fig["iup"] == pytest.approx(200e-6, rel=1e-4)
    assert fig["idn"] == pytest.approx(196e-6, rel=1e-4)
    assert fig["vmax"] == pytest.approx(1.6, abs=0.005)
    assert fig["vmin"] == pytest.approx(0.2, abs=0.005)
    # idle current into vctrl of -30 pA pulls it down: leakage +30 pA
    assert fig["ileak"] == pytest.approx(30e-12, rel=1e-6)


def test_pump_range_ends_move_with_the_sources():
    fig = measure.pump_figures(*pump_sweep(v_top=1.3, v_bottom=0.5))
    assert fig["vmax"] == pytest.approx(1.3, abs=0.005)
    assert fig["vmin"] == pytest.approx(0.5, abs=0.005)


def test_pump_spans_give_the_whole_sweep_figures():
    up, dn, idle = pump_sweep()
    whole = measure.pump_figures(up, dn, idle)
    split = measure.pump_figures(spans(up, (0.84, 0.86), (1.2, 1.8)), spans(dn, (0, 0.5), (0.84, 0.86)),
                                 spans(idle, (0.84, 0.86)))
    assert split == pytest.approx(whole, rel=1e-12)


def test_pump_range_end_between_spans_fails():
    # the up source falls to half at 1.0 V, between the mid span and the high one
    up, dn, idle = pump_sweep(v_top=1.0)
    with pytest.raises(ValueError):
        measure.pump_figures(spans(up, (0.84, 0.86), (1.2, 1.8)), dn, idle)


def test_pump_swapped_signs_fail():
    up, dn, idle = pump_sweep()
    with pytest.raises(ValueError):
        measure.pump_figures(dn, up, idle)


def test_pump_garbled_sweep_fails():
    (v, up), dn, idle = pump_sweep()
    with pytest.raises(ValueError):
        measure.pump_figures((v[::-1], up), dn, idle)


def filter_admittance(r, c1, c2, f):
    s = 2j * np.pi * f
    return s * c2 + s * c1 / (1 + s * r * c1)


@pytest.mark.parametrize("r, c1, c2", [(10.7e3, 30e-12, 2e-12), (5.35e3, 30e-12, 2e-12), (12.8e3, 36e-12, 2.4e-12)])
def test_filter_values(r, c1, c2):
    f = np.logspace(3, np.log10(200e6), 111)
    got = measure.filter_figures(f, filter_admittance(r, c1, c2, f))
    assert got == pytest.approx((r, c1, c2), rel=1e-3)


def test_filter_garbled_fails():
    f = np.logspace(3, 8, 101)
    y = filter_admittance(10e3, 30e-12, 2e-12, f)
    y[50] = np.nan
    with pytest.raises(ValueError):
        measure.filter_figures(f, y)
    with pytest.raises(ValueError):
        measure.filter_figures(f, -y)


def test_switch_ron():
    r, ron = 10.7e3, 1.2e3
    g = 1 / ron + 1 / (r + ron)
    assert measure.switch_ron(g, r) == pytest.approx(ron, rel=1e-6)
    with pytest.raises(ValueError):
        measure.switch_ron(0.5 / r, r)


def pulses(t, starts, width, vdd=1.8, edge=20e-12):
    v = np.zeros_like(t)
    for s in starts:
        v += np.clip((t - s) / edge + 0.5, 0, 1) - np.clip((t - s - width) / edge + 0.5, 0, 1)
    return vdd * v


def test_reset_pulse_widths_in_both_orders():
    t = np.arange(0, 40e-9, 1e-12)
    starts = 1e-9 + np.arange(5) * 6.4e-9
    up = pulses(t, starts, 220e-12)
    dn = pulses(t, starts, 245e-12)
    wu, wd = measure.reset_figure(t, up, dn, 1.8, after=2e-9)
    assert wu == pytest.approx(220e-12, abs=1e-12)
    assert wd == pytest.approx(245e-12, abs=1e-12)
    wu, wd = measure.reset_figure(t, dn, up, 1.8, after=2e-9)
    assert (wu, wd) == pytest.approx((245e-12, 220e-12), abs=1e-12)


def test_reset_without_pulses_fails():
    t = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(ValueError):
        measure.reset_figure(t, np.zeros_like(t), np.zeros_like(t), 1.8, after=2e-9)


def test_oscillator_points_parse():
    log = "noise\npoint 0.4 = 4.9E+09\nother = 3\npoint 0.625 = 4.95E+09\n"
    assert measure.osc_points(log) == [(0.4, 4.9e9), (0.625, 4.95e9)]


def test_band_points_parse_and_keep_bands_apart():
    log = "band 3 point 0.4 = 4.9E+09\npoint 0.4 = 1\nband 12 point 0.4 = 4.6E+09\nband 3 point 0.85 = 5.0E+09\n"
    assert measure.band_points(log) == {3: [(0.4, 4.9e9), (0.85, 5.0e9)], 12: [(0.4, 4.6e9)]}


def test_groups_deal_every_band_once():
    assert measure.groups(list(range(16)), 4) == [[0, 1, 2, 3], [4, 5, 6, 7], [8, 9, 10, 11], [12, 13, 14, 15]]
    assert measure.groups([5, 6, 7], 2) == [[5, 6], [7]]
    assert measure.groups([5], 4) == [[5]]


def test_echoed_missing_fails():
    with pytest.raises(ValueError):
        measure.echoed("vpre00 = 0.85\n", "vpre01")


def straight_bands(step=60e6, kvco=200e6, centre=8):
    """Band b at 5.0 GHz + (centre - b)*step at 0.85 V, straight with slope kvco: {band: {level: f}}."""
    return {b: {v: 5.0e9 + (centre - b) * step + kvco * (v - 0.85) for v in measure.LEVELS} for b in range(16)}


def ends_as_searched(bands, target=5.0e9, margin=measure.COMPLETE_MARGIN):
    """The end points the search measures: each side in order up to the first band that falls short."""
    mid = [bands[b][0.85] for b in range(16)]
    high, low = measure.edge_candidates(mid, target)
    f_high, f_low = {}, {}
    for side, ends, level, reaches in ((high, f_high, 1.3, lambda f: f >= target - margin),
                                       (low, f_low, 0.4, lambda f: f <= target + margin)):
        for b in side:
            ends[b] = bands[b][level]
            if not reaches(ends[b]):
                break
    return mid, f_low, f_high


def test_edge_candidates_in_search_order():
    mid = [bands[0.85] for _, bands in sorted(straight_bands().items())]
    high, low = measure.edge_candidates(mid)
    # band 8 sits on 5.0 GHz at 0.85 V, so it is tried at 0.4 V, first of the fast side
    assert high == list(range(9, 16))
    assert low == list(range(8, -1, -1))


def test_holding_set_is_the_bands_that_reach_5_ghz():
    # 180 MHz across the range at 60 MHz a band: bands 7, 8 and 9 hold 5 GHz
    assert measure.holding_set(*ends_as_searched(straight_bands())) == [7, 8, 9]
    assert measure.holding_set(*ends_as_searched(straight_bands(centre=0))) == [0, 1]
    assert measure.holding_set(*ends_as_searched(straight_bands(centre=15))) == [14, 15]
    assert measure.holding_set(*ends_as_searched(straight_bands(centre=-5))) == []


def test_holding_set_takes_a_band_just_short_of_5_ghz():
    # band 9's top end 1 MHz below 5 GHz, band 7's bottom end 1 MHz above: both inside the margin
    bands = straight_bands(step=82e6, kvco=180e6)
    assert measure.holding_set(*ends_as_searched(bands)) == [7, 8, 9]
    assert measure.holding_set(*ends_as_searched(bands, margin=0), margin=0) == [8]


def test_holding_set_needs_each_side_to_end_in_a_band_that_falls_short():
    mid, f_low, f_high = ends_as_searched(straight_bands())
    del f_high[max(f_high)]                     # the search stopped before the band that falls short
    with pytest.raises(ValueError):
        measure.holding_set(mid, f_low, f_high)


def test_check_falling_catches_a_band_out_of_order():
    mid = [5.5e9 - 60e6 * b for b in range(16)]
    assert measure.check_falling(mid) == mid
    for swapped in (mid[:5] + [mid[6], mid[5]] + mid[7:], mid[:9] + [mid[8]] + mid[10:]):
        with pytest.raises(ValueError):
            measure.check_falling(swapped)


def test_fill_curve_follows_the_capacitance_of_another_band():
    # L = 1 nH: f = 1/(2 pi sqrt(L (C_band + C_var(v)))), C_var falling with v
    def f(c_band, v):
        return 1 / (2 * np.pi * np.sqrt(1e-9 * (c_band + 0.3e-12 - 0.2e-12 * v)))

    shape = [f(0.70e-12, v) for v in measure.LEVELS]
    exact = [f(0.85e-12, v) for v in measure.LEVELS]
    filled = measure.fill_curve({0.85: exact[2]}, shape)
    assert filled == pytest.approx(exact, rel=1e-12)
    assert filled[2] == exact[2]
    # a second measured point scales the varactor's part: twice the varactor here
    double = [1 / (2 * np.pi * np.sqrt(1e-9 * (0.85e-12 + 0.6e-12 - 0.4e-12 * v))) for v in measure.LEVELS]
    filled = measure.fill_curve({0.85: double[2], 1.3: double[4]}, shape)
    assert filled == pytest.approx(double, rel=1e-12)
    assert filled[4] == double[4]


def test_fill_curve_without_its_mid_point_fails():
    with pytest.raises(ValueError):
        measure.fill_curve({0.4: 4.9e9}, [4.9e9, 4.95e9, 5.0e9, 5.05e9, 5.1e9])
    with pytest.raises(ValueError):
        measure.fill_curve({0.85: 5.0e9}, [4.9e9, 5.0e9])


class FakePool:
    """Runs measure_bands' stand-in at once and records every call."""

    def __init__(self, bands):
        self.bands, self.calls = bands, []

    def submit(self, fn, vdd, part, levels, name, floors):
        self.calls.append((list(part), list(levels), dict(floors)))
        result = {b: [self.bands[b][v] for v in levels] for b in part}

        class Done:
            def result(self):
                return result
        return Done()


def test_search_edge_stops_after_the_first_band_that_falls_short():
    bands = straight_bands()
    pool = FakePool(bands)
    high, _ = measure.edge_candidates([bands[b][0.85] for b in range(16)])
    found = measure.search_edge(pool, 1.8, high, 1.3, lambda f: f >= 5.0e9 - 2e6, {b: 4e9 for b in high}, "x")
    # bands 9 and 10 at 1.3 V: 5.03 and 4.97 GHz; the run of three takes band 11 along
    assert sorted(found) == [9, 10, 11]
    assert found[10] == pytest.approx(4.97e9)
    assert [call[0] for call in pool.calls] == [[9, 10, 11]]
    # every band reaching: the whole side, three at a time
    pool = FakePool(bands)
    found = measure.search_edge(pool, 1.8, high, 1.3, lambda f: True, {b: 4e9 for b in high}, "x")
    assert sorted(found) == high and len(pool.calls) == 3


def test_oscillator_deck_runs_the_given_levels():
    deck = measure.osc_deck(1.8, 5, [0.625, 1.075])
    assert "foreach vv 0.625 1.075\n" in deck
    assert "Vb0 b0 0 1.8" in deck and "Vb1 b1 0 0" in deck and "Vb2 b2 0 1.8" in deck


def test_bands_deck_starts_from_the_slowest_band_and_its_floor():
    deck = measure.osc_bands_deck(1.8, [5, 7, 6], [0.625, 1.075], f_floor={7: 4.8e9})
    # the highest code has the lowest frequencies, so it runs first and bounds the next band's runs
    assert deck.index('echo "band 7 point') < deck.index('echo "band 6 point') < deck.index('echo "band 5 point')
    assert f"set tband = {1.2e-9 + 6 / 4.8e9 + 20e-12:.6g}\n" in deck
    assert deck.count("tran 3.3p $tstop 0 3.3p") == 3


def test_bands_deck_with_falling_levels_fails():
    with pytest.raises(ValueError):
        measure.osc_bands_deck(1.8, [5], [1.3, 0.4])
    # the single-band deck keeps its fixed window and takes the levels in any order
    assert "foreach vv 1.3 0.4\n" in measure.osc_deck(1.8, 5, [1.3, 0.4])


def test_coarse_then_fine_sweep_gives_the_whole_sweep_figures():
    up, dn, idle = pump_sweep(v_top=1.63, v_bottom=0.17)
    whole = measure.pump_figures(up, dn, idle)

    def grid(pair, start, stop, step):
        v = np.round(np.arange(start, stop + 1e-9, step), 6)
        return v, np.interp(v, *pair)

    coarse_up = measure.merge_sweeps([grid(up, 0.82, 0.88, 0.02), grid(up, 1.2, 1.8, 0.1)])
    coarse_dn = measure.merge_sweeps([grid(dn, 0.0, 0.5, 0.1), grid(dn, 0.82, 0.88, 0.02)])
    # the up source falls through half between 1.6 and 1.7 V, the down source between 0.2 and 0.1 V
    assert measure.half_bracket(*coarse_up, direction=1) == (pytest.approx(1.6), pytest.approx(1.7))
    assert measure.half_bracket(*coarse_dn, direction=-1) == (pytest.approx(0.1), pytest.approx(0.2))
    fine_up = measure.refine(coarse_up, grid(up, 1.6, 1.7, 0.02))
    fine_dn = measure.refine(coarse_dn, grid(dn, 0.1, 0.2, 0.02))
    assert measure.pump_figures(fine_up, fine_dn, idle) == pytest.approx(whole, rel=1e-9)
    # without the fine points the range end falls between coarse points and fails
    with pytest.raises(ValueError):
        measure.pump_figures(coarse_up, fine_dn, idle)


def test_half_bracket_none_when_the_source_holds():
    v = np.array([0.82, 0.84, 0.86, 1.2, 1.3])
    assert measure.half_bracket(v, np.full(5, 2e-4), direction=1) is None
    assert measure.half_bracket(v, np.full(5, -2e-4), direction=-1) is None


def test_sweeps_that_share_a_point_fail():
    with pytest.raises(ValueError):
        measure.merge_sweeps([(np.array([0.8, 0.9]), np.array([1.0, 2.0])), (np.array([0.9, 1.0]), np.array([2.0, 3.0]))])
    with pytest.raises(ValueError):
        measure.refine((np.array([1.2, 1.3]), np.array([1.0, 0.5])), (np.array([1.2]), np.array([1.0])))


def test_pump_decks_sweep_as_planned():
    deck = measure.pump_deck(1.8)
    assert "dc Vctl 1.2000 1.8000 0.1" in deck and "dc Vctl 0.0000 0.5000 0.1" in deck
    assert deck.count("dc Vctl 0.8400 0.8600 0.02") == 3 and deck.count("op\n") == 3
    fine = measure.pump_deck(1.8, {"up": [("high_fine", 1.6, 1.7, 0.02)]}, presets=False)
    assert "dc Vctl 1.6000 1.7000 0.02" in fine and "wrdata up_high_fine.txt" in fine
    assert "op\n" not in fine and fine.count("dc Vctl") == 1


def test_pump_fine_runs_sweep_inside_the_brackets(tmp_path, monkeypatch):
    # a stand-in for ngspice that writes each sweep of the deck from pump_sweep's sources
    up, dn, idle = pump_sweep(v_top=1.73, v_bottom=0.05)
    sources = {"up": up, "dn": dn, "idle": idle}
    decks = []

    def run_deck(name, body, outputs=()):
        folder = tmp_path / name
        folder.mkdir()
        decks.append(body)
        lines = body.splitlines()
        for k, line in enumerate(lines):
            if line.startswith("dc Vctl"):
                start, stop, step = (float(x) for x in line.split()[2:5])
                v = np.arange(start, stop + step / 2, step)
                out = lines[k + 1].split()[1]
                np.savetxt(folder / out, np.column_stack([v, np.interp(v, *sources[out.split("_")[0]])]))
        return str(folder), "vpre00 = 0.85\nvpre01 = 0.45\nvpre10 = 1.25\n", 0.0

    monkeypatch.setattr(measure.runner, "run_deck", run_deck)
    fig = measure.measure_pump(1.8)
    assert "dc Vctl 1.7200 1.7800 0.02" in decks[1] and "dc Vctl 0.0200 0.0800 0.02" in decks[1]
    assert decks[1].count("dc Vctl") == 2
    whole = measure.pump_figures(up, dn, idle)
    assert {k: fig[k] for k in whole} == pytest.approx(whole, rel=1e-9)


def test_pfd_deck_bounds_the_step_at_every_rising_edge():
    deck = measure.pfd_deck(1.8)
    assert "pre_osdi " in deck and deck.index("pre_osdi ") < deck.index("Vdd vdd 0")
    assert "Nstep 0 pfdstep" in deck
    assert "edgestep period=6.400000e-09 first=1e-9 pre=0.2e-9 span=0.8e-9 fine=8e-12" in deck
    # ref and fb rise at 1 ns and every period after it, the window's first edge
    assert "pulse(0 1.8 1n 40p 40p" in deck
    assert ".tran 2p 2.12e-08 0 200p" in deck
    # the PFD is released on ref's fall at 4.2 ns
    assert "pwl(0 1.8 2n 1.8 2.1n 0)" in deck


# ---- phase detector's gain ------------------------------------------------------------------------------
PERIOD = 1 / measure.FREF


def gain_run(charges, skews, vdd=1.8, ref_at=0.15e-9, pulse=0.2e-9, drop_fb=None):
    """A run of len(charges) cycles: ref rises ref_at after each cycle's source edge, fb skews[k] later,
    and the pump drives charges[k] as a Gaussian pulse (sigma a sixth of pulse) centred pulse/2 after
    ref's edge; drop_fb leaves fb's edge out of that cycle."""
    count = len(charges)
    t = np.arange(0, measure.GAIN_T0 + count * PERIOD - 0.5e-9 + 1e-13, 1e-12)
    i = np.zeros_like(t)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    def square(v, rise):
        # 10 ps linear edges, mid-swing at rise and half a period later
        window = (t >= rise - PERIOD / 4) & (t < rise + 3 * PERIOD / 4)
        u = t[window]
        v[window] = vdd * np.clip(np.minimum((u - rise) / 10e-12, (rise + PERIOD / 2 - u) / 10e-12) + 0.5, 0, 1)

    for k in range(count):
        tr = measure.GAIN_T0 + k * PERIOD + ref_at
        sigma = pulse / 6
        i += charges[k] / (np.sqrt(2 * np.pi) * sigma) * np.exp(-0.5 * ((t - tr - pulse / 2) / sigma) ** 2)
        square(ref, tr)
        if k != drop_fb:
            square(fb, tr + skews[k])
    return t, i, ref, fb


def test_cycle_charges_known_answer():
    q = [1e-15, -3e-15, 4.5e-15]
    s = [20e-12, -35e-12, 7e-12]
    t, i, ref, fb = gain_run(q, s)
    charge, skew = measure.cycle_charges(t, i, ref, fb, 1.8, 3)
    assert charge == pytest.approx(q, abs=0.001e-15)
    # fb behind ref is positive, and a swapped edge turns the sign
    assert skew == pytest.approx(s, abs=0.01e-12)


def test_cycle_charges_missing_edge_and_short_run():
    q, s = [1e-15] * 3, [10e-12] * 3
    t, i, ref, fb = gain_run(q, s, drop_fb=1)
    _, skew = measure.cycle_charges(t, i, ref, fb, 1.8, 3)
    assert np.isnan(skew[1]) and np.isfinite(skew[0]) and np.isfinite(skew[2])
    with pytest.raises(ValueError, match="inside cycle 3"):
        measure.cycle_charges(t, i, ref, fb, 1.8, 4)
    with pytest.raises(ValueError, match="not rising"):
        measure.cycle_charges(t[::-1], i, ref, fb, 1.8, 3)
    garbled = i.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        measure.cycle_charges(t, garbled, ref, fb, 1.8, 3)


def test_gain_figures_known_answer():
    s = np.arange(-30, 35, 5) * 1e-12
    s0, g, curve = 6.8e-12, 228e-6, 1.5e-6 / 1e-12   # 1.5 uA more slope a ps past the lock skew
    q = g * (s - s0) + 0.5 * curve * (s - s0) ** 2
    lock, gain, mean = measure.gain_figures(s, q, 195e-6)
    assert lock == pytest.approx(s0, abs=0.01e-12)
    assert gain == pytest.approx(g, rel=1e-6)
    # the mean slope over the fit lies off the slope at the crossing where the curve bends
    assert mean != pytest.approx(g, rel=1e-3)
    # a factor of 2 in the charge is a factor of 2 in the gain, not in the lock skew
    lock2, gain2, _ = measure.gain_figures(s, 2 * q, 195e-6)
    assert gain2 == pytest.approx(2 * g, rel=1e-6) and lock2 == pytest.approx(s0, abs=0.01e-12)


def test_gain_figures_fits_only_near_the_crossing():
    s = np.arange(-30, 35, 5) * 1e-12
    q = 200e-6 * s
    far = np.abs(s) > 20.5e-12
    q[far] = 400e-6 * s[far]          # the points past 20 ps do not move the slope at zero
    lock, gain, _ = measure.gain_figures(s, q, 200e-6)
    assert gain == pytest.approx(200e-6, rel=1e-6)
    assert lock == pytest.approx(0, abs=1e-16)


@pytest.mark.parametrize("case", ["falling", "no zero", "few points", "nan", "unordered", "too weak"])
def test_gain_figures_fails(case):
    s = np.arange(-30, 35, 5) * 1e-12
    q = 220e-6 * (s - 2e-12)
    if case == "falling":
        q = -q                        # swapped up and dn: the charge falls with skew
    elif case == "no zero":
        q = q + 20e-15
    elif case == "few points":
        s, q = s[::3], q[::3]
    elif case == "nan":
        q[4] = np.nan
    elif case == "unordered":
        s = s[::-1]
    elif case == "too weak":
        q = q / 10
    with pytest.raises(ValueError):
        measure.gain_figures(s, q, 200e-6)


def test_gain_plan_counts_the_cycles():
    per_cycle, last = measure.gain_plan([-5e-12, 0.0, 5e-12], first=6, cycles=3)
    assert per_cycle == [-5e-12] * 7 + [0.0] * 3 + [5e-12] * 3
    assert last == [6, 9, 12]


def test_gain_deck_places_fb_and_holds_vctrl():
    per_cycle = [-143e-12, -143e-12, -138e-12]
    deck = measure.gain_deck(1.8, 0.4, per_cycle)
    assert "Vctl vctrl 0 0.4" in deck
    assert "Xcp vdd 0 en iref up upb dn dnb vctrl cp" in deck
    assert "Xrefdrv vdd 0 refin ref refdrv" in deck and "Xfbdrv vdd 0 fbin fb fbdrv" in deck
    assert "Rrs rs refin 50" in deck and "Rfs fs fbin 50" in deck
    assert f"fine={measure.GAIN_FINE:.3e}" in deck
    # fb's third rising edge: mid-rise 1 ns + 2 periods - 138 ps, 30 ps edges
    mid = 1e-9 + 2 * PERIOD - 138e-12
    assert f"{mid - 15e-12:.6e} 0 {mid + 15e-12:.6e} 1.8" in deck
    # three cycles end 0.5 ns before the fourth source edge
    assert f".tran 2p {1e-9 + 3 * PERIOD - 0.5e-9:.6e}" in deck
    assert "pwl(0 1.8 2e-09 1.8 2.1e-09 0)" in deck
    assert "Vhold hold 0 1.8\n" in measure.gain_deck(1.8, 0.85, per_cycle, held=True)


def fake_gain_run(monkeypatch, tmp_path, g=226e-6, s0=2.5e-12, offset=143.6e-12, unsettled=None):
    """measure_gain_level on a synthetic run: the drivers add offset to fb's source skew, the charge of a
    settled cycle is g*(skew - s0) at the PFD, and unsettled {skew index: fC} puts that much extra
    charge into the cycle before that skew's last."""
    unsettled = unsettled or {}

    def run_deck(name, body, outputs=()):
        skews = [s * 1e-12 - offset for s in measure.GAIN_SKEWS_PS]
        per_cycle, last = measure.gain_plan(skews)
        at_pfd = [s + offset for s in per_cycle]
        q = [g * (s - s0) for s in at_pfd]
        for k, extra in unsettled.items():
            q[last[k] - 1] += extra * 1e-15
        t, i, ref, fb = gain_run(q, at_pfd)
        folder = tmp_path / name
        folder.mkdir()
        np.savetxt(folder / "gain.txt", np.column_stack([t, i, t, ref, t, fb]))
        return str(folder), "", 0.0

    monkeypatch.setattr(measure.runner, "run_deck", run_deck)
    return measure.measure_gain_level(1.8, 0.85, 195e-6, offset)


def test_gain_level_known_answer(monkeypatch, tmp_path):
    r = fake_gain_run(monkeypatch, tmp_path)
    assert r["gain"] == pytest.approx(226e-6, rel=2e-3)
    assert r["lock_skew"] == pytest.approx(2.5e-12, abs=0.05e-12)
    assert r["settle"] < 0.01e-12


@pytest.mark.parametrize("first, second", [(0, 12), (12, 0)])
def test_gain_level_settle_is_the_largest_in_either_order(monkeypatch, tmp_path, first, second):
    # 0.45 fC left unsettled at one skew and 0.1 fC at another: settle is the larger over the gain
    r = fake_gain_run(monkeypatch, tmp_path, unsettled={first: 0.45, second: 0.1})
    assert r["settle"] == pytest.approx(0.45e-15 / 226e-6, rel=0.02)


def test_gain_level_garbled_run_fails(monkeypatch, tmp_path):
    def run_deck(name, body, outputs=()):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "gain.txt").write_text("1 2 3\nnot numbers\n")
        return str(folder), "", 0.0

    monkeypatch.setattr(measure.runner, "run_deck", run_deck)
    with pytest.raises(ValueError):
        measure.measure_gain_level(1.8, 0.85, 195e-6, 143.6e-12)
