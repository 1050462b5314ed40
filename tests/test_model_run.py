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
