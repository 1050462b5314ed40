"""The model's subcircuit in ngspice on known parameters: divided frequency, PFD pulses and their sign."""
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure  # noqa: E402
import phase  # noqa: E402
import pllmodel  # noqa: E402

LEVELS = [0.4, 0.625, 0.85, 1.075, 1.3]
PERIOD = 1 / 156.25e6

pytestmark = pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("openvaf")),
                                reason="ngspice and openvaf are needed")


def params(f_band8=5.0e9):
    return {"vdd": 1.8, "fref": 156.25e6, "n": 32, "iup": 200e-6, "idn": 200e-6, "ileak": 0.0,
            "vmin": 0.1, "vmax": 1.7, "r": 10.7e3, "c1": 30e-12, "c2": 2e-12, "ron": 1e3,
            "vpre00": 0.85, "vpre01": 0.45, "vpre10": 1.25, "reset": 230e-12, "vctrl_levels": LEVELS,
            "f_bands": [[f_band8 + (8 - b) * 60e6 + 200e6 * (v - 0.85) for v in LEVELS] for b in range(16)]}


def run(tmp_path, p, sources, t_stop, probes):
    body = pllmodel.transient_body(p, sources, pllmodel.reference(p["vdd"]), t_stop, probes=probes)
    folder, _, _ = pllmodel.run(str(tmp_path), body, ["run.txt"])
    return measure.read_columns(os.path.join(folder, "run.txt"), len(probes.split()))


def test_held_loop_runs_at_the_band_frequency_over_n(tmp_path):
    # band 8 at 5.032 GHz with vctrl preset to 0.85 V and the PFD held: the excess phase grows at
    # 2*pi*(5.032 GHz/32 - 156.25 MHz) and fb runs at 157.25 MHz
    p = params(f_band8=5.032e9)
    sources = pllmodel.controls(1.8, 8, t_preset=1e-6, t_hold=1e-6)
    t, (fb, fb4, clk, phi) = run(tmp_path, p, sources, 0.5e-6, "v(fb) v(fb4) v(clk) v(xm.phi)")
    slope = np.polyfit(t[t > 0.1e-6], phi[t > 0.1e-6], 1)[0]
    assert slope == pytest.approx(2 * np.pi * (5.032e9 / 32 - 156.25e6), rel=1e-5)

    def rate(v):
        edges = phase.rising(t, v, 0.9)
        return (len(edges) - 1) / (edges[-1] - edges[0])

    assert rate(fb) == pytest.approx(5.032e9 / 32, rel=1e-3)
    assert rate(fb4) == pytest.approx(5.032e9 / 128, rel=1e-3)
    assert rate(clk) == pytest.approx(156.25e6 / 2, rel=1e-3)


@pytest.mark.parametrize("late_ps", [300.0, -300.0])
def test_pfd_pulses_follow_the_phase_error(tmp_path, late_ps):
    # fb late_ps behind ref (ahead when negative), PFD running from the start: the leading input's
    # pulse lasts the error plus the reset pulse, the other one the reset pulse
    p = params()
    delay = PERIOD / 2
    p["phi0"] = float(-2 * np.pi * (delay + 20e-12 + late_ps * 1e-12) / PERIOD)
    sources = pllmodel.controls(1.8, 8)
    t, (up, dn, vc) = run(tmp_path, p, sources, 3.2 * PERIOD, "v(xm.upa) v(xm.dna) v(vctrl)")
    wu = measure.pulse_widths(t, up, 0.5, after=delay / 2)
    wd = measure.pulse_widths(t, dn, 0.5, after=delay / 2)
    lead, other = (wu, wd) if late_ps > 0 else (wd, wu)
    assert lead[0] == pytest.approx(abs(late_ps) * 1e-12 + 230e-12, abs=4e-12)
    assert other[0] == pytest.approx(230e-12, abs=4e-12)
    # the net charge, 200 uA for 300 ps, moves vctrl the right way
    assert np.sign(vc[-1] - 0.85) == np.sign(late_ps)
    assert abs(vc[-1] - 0.85) > 0.5 * 2 * 60e-15 / 32e-12


def test_step_response_starts_at_the_step_and_settles(tmp_path):
    # locked in band 8 at 0.85 V; ref's edges 100 ps later from 0.3 us on: fb - ref jumps to -100 ps
    # and the loop pulls it back toward its offset before the step
    tr, err = pllmodel.step_response(params(), 8, str(tmp_path), t_step=0.3e-6, after=0.8e-6)
    before = err[(tr > 0.2e-6) & (tr < 0.3e-6)]
    assert np.ptp(before) < 1e-12
    after = err[tr > 0.3e-6] - before.mean()
    assert after[0] == pytest.approx(-100e-12, abs=2e-12)
    assert abs(after[-1]) < 0.1 * abs(after[0])


def test_phase_edges_known_answer():
    # 2.0 MHz of excess frequency over 156.25 MHz: whole turns every 1/158.25 MHz, the first one at
    # a quarter turn past the start
    fref = 156.25e6
    t = np.linspace(0, 100e-9, 20001)
    phi = 2 * np.pi * (2e6 * t + 0.75)
    edges = pllmodel.phase_edges(t, phi, fref)
    expected = (np.arange(1, len(edges) + 1) - 0.75) / (fref + 2e6)
    assert len(edges) == 16
    assert np.max(np.abs(edges - expected)) < 1e-15
    # an edge from the samples of a squared-up fb lands up to a step late, the phase places it exactly
    assert edges[0] == pytest.approx(0.25 / (fref + 2e6), abs=1e-16)


def test_phase_edges_garbled():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        pllmodel.phase_edges(t, -2 * np.pi * 2 * 156.25e6 * t, 156.25e6)
    with pytest.raises(ValueError):
        pllmodel.phase_edges(t[:1], t[:1], 156.25e6)
    phi = np.zeros_like(t)
    phi[50] = np.nan
    with pytest.raises(ValueError):
        pllmodel.phase_edges(t, phi, 156.25e6)


def test_ring_delay_stays_off_the_picosecond_grid():
    # a ring breakpoint within rounding of a pulse corner stalled ngspice; no multiple of the delay
    # over a window's worth of toggles comes within 1 fs of a whole picosecond
    for edge_ps in (2.0, 32.0):
        text = pllmodel.subckt(params(), edge_ps=edge_ps)
        nand = next(line for line in text.splitlines() if line.startswith(".model pllmodel_nand"))
        delay_ps = float(nand.split("rise_delay=")[1].split()[0]) * 1e12
        assert delay_ps == pytest.approx(edge_ps, rel=0.02) and delay_ps != edge_ps
        multiples = np.arange(1, 100) * delay_ps
        assert np.min(np.abs(multiples - np.round(multiples))) > 1e-3


def test_digital_clocks_leave_out_the_bridges():
    analog = pllmodel.subckt(params())
    digital = pllmodel.subckt(params(), digital_clocks=True)
    assert "Aclocks [dfb4 dclk] [fb4 clk]" in analog
    assert "Aclocks" not in digital
    assert "Afb4 dfb fb4 pllmodel_div4" in digital and "Aclk dref clk pllmodel_div2" in digital


def test_bounded_run_fails_a_run_that_ends_short(tmp_path):
    # an RC run of 1 us with 1 ns steps takes about 1000 points: a bound of 100 ends it early and the
    # run fails; a bound of 5000 lets it finish
    lines = pllmodel.bounded_run(1e-6, points_per_us=100, spare=0).splitlines()
    assert lines[0] == "stop after 100" and lines[1] == "run"
    body = """
Vin in 0 pulse(0 1 0 1n 1n 0.5u 1u)
R1 in out 1k
C1 out 0 100p
.tran 1n 1u 0 1n
.control
{}
wrdata run.txt v(out)
.endc
"""
    with pytest.raises(pllmodel.RunFailed):
        pllmodel.run(str(tmp_path / "short"), body.format(pllmodel.bounded_run(1e-6, 100, spare=0)), ["run.txt"])
    pllmodel.run(str(tmp_path / "whole"), body.format(pllmodel.bounded_run(1e-6, 5000, spare=0)), ["run.txt"])


def test_ref_window_opens_on_rising_edges_only(tmp_path):
    # the ring's window on ref opens as ref leaves its low level and closes at dref: every opening
    # lies within 60 ps before a rising ref edge, none near a falling one
    p = params()
    delay = PERIOD / 2
    p["phi0"] = float(-2 * np.pi * (delay + 20e-12) / PERIOD)
    body = pllmodel.transient_body(p, pllmodel.controls(1.8, 8), pllmodel.reference(1.8), 4 * PERIOD,
                                   probes="v(ref) v(fb)").replace(
        "wrdata run.txt v(ref) v(fb)", "wrdata run.txt v(ref) v(fb)\neprint xm.drefnear > window.txt")
    folder, _, _ = pllmodel.run(str(tmp_path), body, ["run.txt", "window.txt"])
    rows = [line.split() for line in open(os.path.join(folder, "window.txt")) if line[:1].isdigit()]
    opens = [float(r[0]) for k, r in enumerate(rows) if r[1] == "1s" and k > 0 and rows[k - 1][1] == "0s"]
    rises = delay + np.arange(4) * PERIOD + 20e-12
    assert len(opens) == 4
    for t in opens:
        assert np.min(np.abs(rises - t)) < 60e-12
