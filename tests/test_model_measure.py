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
    split = measure.pump_figures(spans(up, (0.82, 0.88), (1.2, 1.8)), spans(dn, (0, 0.5), (0.82, 0.88)),
                                 spans(idle, (0.82, 0.88)))
    assert split == pytest.approx(whole, rel=1e-12)


def test_pump_range_end_between_spans_fails():
    # the up source falls to half at 1.0 V, between the mid span and the high one
    up, dn, idle = pump_sweep(v_top=1.0)
    with pytest.raises(ValueError):
        measure.pump_figures(spans(up, (0.82, 0.88), (1.2, 1.8)), dn, idle)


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


def coarse_bands(step=60e6, kvco=200e6, centre=8):
    """Band b at 5.0 GHz + (centre - b)*step at 0.85 V, straight with slope kvco, at the coarse levels."""
    return [[5.0e9 + (centre - b) * step + kvco * (v - 0.85) for v in measure.COARSE_LEVELS] for b in range(16)]


def test_bands_to_complete_are_the_holding_bands():
    # 180 MHz across the range at 60 MHz a band: bands 7, 8 and 9 hold 5 GHz
    assert measure.bands_to_complete(coarse_bands()) == [7, 8, 9]
    assert measure.bands_to_complete(coarse_bands(centre=0)) == [0, 1]
    assert measure.bands_to_complete(coarse_bands(centre=15)) == [14, 15]
    # no band reaches 5 GHz
    assert measure.bands_to_complete(coarse_bands(centre=-5)) == []


def test_bands_to_complete_take_a_band_just_short_of_5_ghz():
    # band 9's top end 1 MHz below 5 GHz, band 7's bottom end 1 MHz above: both inside the margin
    coarse = coarse_bands(step=82e6, kvco=180e6)
    assert measure.bands_to_complete(coarse) == [7, 8, 9]
    assert measure.bands_to_complete(coarse, margin=0) == [8]


def test_merge_curve_keeps_measured_points_and_fills_with_the_quadratic():
    def f(v):
        return 4.9e9 + 200e6 * (v - 0.4) - 80e6 * (v - 0.4) ** 2

    coarse = [f(v) for v in measure.COARSE_LEVELS]
    filled = measure.merge_curve(coarse)
    assert filled == pytest.approx([f(v) for v in measure.LEVELS], rel=1e-12)
    assert filled[0] == coarse[0] and filled[2] == coarse[1] and filled[4] == coarse[2]
    # measured fine points are taken as they are, in their own places
    merged = measure.merge_curve(coarse, [1.0e9, 2.0e9])
    assert merged == [coarse[0], 1.0e9, coarse[1], 2.0e9, coarse[2]]


def test_merge_curve_with_wrong_point_counts_fails():
    with pytest.raises(ValueError):
        measure.merge_curve([4.9e9, 5.0e9])
    with pytest.raises(ValueError):
        measure.merge_curve([4.9e9, 5.0e9, 5.1e9], [4.95e9])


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
