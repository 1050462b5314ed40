"""Known-answer tests of benches/spe_post.py on synthetic deck output."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "spe_post.py")

FREF = 156.25e6
T = 1 / FREF
F0 = 5.0e9
C_TANK = 1 / ((2 * np.pi * F0) ** 2 * 1e-9)
ICP = 200e-6
VDD = 1.8
STEP = 5e-12
SKEWS = {"m": -15e-12, "p": 25e-12}      # fb minus ref at the PFD's pins in the two pump runs
REF_DELAY = 100e-12                      # the input buffer's delay after the source edge


def clock(t, first_edge, edge=40e-12):
    """A 50 % square wave of period T whose rising edges cross half supply at first_edge + k*T."""
    phase = np.mod(t - first_edge + edge / 2, T)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - T / 2) / edge, 0, 1)
    return VDD * (rise - fall)


def write_pairs(path, t, signals):
    cols = []
    for s in signals:
        cols += [t, s]
    np.savetxt(path, np.column_stack(cols), fmt="%.9e")


def make_run(folder, spe_true, spur_amp=20e-6, kvco=100e6, t_end=49.2e-9, zmag=500.0, icp=ICP,
             tk_end=2.4e-9):
    """Deck output whose charge is icp * (skew - spe_true) per cycle, with a fundamental of spur_amp."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(f"path_ps = 130.0\nzlf_re_ohm = 0\nzlf_im_ohm = {-zmag}\nspe_runs = 8\n")
    for vc, spe in spe_true.items():
        t = np.arange(0, t_end + STEP / 2, STEP)
        for tag in ("m", "p"):
            skew = SKEWS[tag]
            ref_edge = 1e-9 + REF_DELAY
            i_vc = icp * (skew - spe) / T + spur_amp * np.cos(2 * np.pi * FREF * t)
            write_pairs(os.path.join(folder, f"spe_{vc}_{tag}.txt"), t,
                        [i_vc, clock(t, ref_edge), clock(t, ref_edge + skew)])
        # the varactor's 5 GHz current: amplitude C * 2 * 0.45 V * w, C stepping by -Kvco * dV * 2 C / F0
        tk = np.arange(0, tk_end + 0.25e-12, 0.5e-12)
        w0 = 2 * np.pi * F0
        dc = kvco * 0.05 * C_TANK / (F0 / 2)
        for tag, c in (("km", C_TANK + dc / 2), ("kp", C_TANK - dc / 2)):
            write_pairs(os.path.join(folder, f"spe_{vc}_{tag}.txt"), tk, [c * 2 * 0.45 * w0 * np.cos(w0 * tk)])


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    p = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in p.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return p.returncode, figures, p.stderr


def expected_spur(amp, kvco, zmag):
    return 20 * np.log10(kvco * amp * zmag / (2 * FREF))


def test_known_offset_slope_kvco_and_spur(tmp_path):
    make_run(tmp_path, {"0.4": 7e-12, "0.85": 7e-12, "1.3": 7e-12})
    rc, fig, err = run(tmp_path)
    assert rc == 0, err
    assert fig["spe_0p85_ps"] == pytest.approx(7.0, abs=0.05)
    assert fig["qslope_0p85_ua"] == pytest.approx(200.0, rel=0.005)
    assert fig["kvco_0p85_mhz_per_v"] == pytest.approx(100.0, rel=0.01)
    assert fig["spur_0p85_dbc"] == pytest.approx(expected_spur(20e-6, 100e6, 500.0), abs=0.1)
    assert fig["spe_settle_ps"] == pytest.approx(0.0, abs=0.05)
    assert fig["spe_ps"] == pytest.approx(7.0, abs=0.05)


def test_sign_follows_fb_lagging(tmp_path):
    make_run(tmp_path / "lag", {"0.4": 9e-12, "0.85": 9e-12, "1.3": 9e-12})
    make_run(tmp_path / "lead", {"0.4": -9e-12, "0.85": -9e-12, "1.3": -9e-12})
    assert run(tmp_path / "lag")[1]["spe_0p4_ps"] == pytest.approx(9.0, abs=0.05)
    assert run(tmp_path / "lead")[1]["spe_0p4_ps"] == pytest.approx(-9.0, abs=0.05)


@pytest.mark.parametrize("order", [(7e-12, -12e-12, 3e-12), (-7e-12, 12e-12, -3e-12), (3e-12, 7e-12, -12e-12)])
def test_worst_magnitude_in_any_order(tmp_path, order):
    make_run(tmp_path, dict(zip(("0.4", "0.85", "1.3"), order)))
    rc, fig, err = run(tmp_path)
    assert rc == 0, err
    assert fig["spe_ps"] == pytest.approx(12.0, abs=0.05)


def test_worst_spur_in_both_orders(tmp_path):
    for name, amps in (("a", (10e-6, 40e-6)), ("b", (40e-6, 10e-6))):
        folder = tmp_path / name
        make_run(folder, {"0.4": 0.0, "0.85": 0.0, "1.3": 0.0}, spur_amp=amps[0])
        high = tmp_path / (name + "_high")
        make_run(high, {"0.85": 0.0}, spur_amp=amps[1])
        for f in os.listdir(high):
            if f.startswith("spe_0.85"):
                os.replace(high / f, folder / f)
        rc, fig, err = run(folder)
        assert rc == 0, err
        assert fig["spur_dbc"] == pytest.approx(expected_spur(40e-6, 100e6, 500.0), abs=0.1)


def test_half_the_pump_current_is_rejected(tmp_path):
    make_run(tmp_path, {"0.4": 0.0, "0.85": 0.0, "1.3": 0.0}, icp=50e-6)
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "charge slope" in err


def test_missing_file_fails(tmp_path):
    make_run(tmp_path, {"0.4": 0.0, "0.85": 0.0, "1.3": 0.0})
    os.remove(tmp_path / "spe_1.3_kp.txt")
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "spe_ps" not in fig


def test_truncated_transient_fails(tmp_path):
    make_run(tmp_path, {"0.4": 0.0, "0.85": 0.0, "1.3": 0.0})
    make_run(tmp_path / "short", {"0.85": 0.0}, t_end=40e-9)
    os.replace(tmp_path / "short" / "spe_0.85_p.txt", tmp_path / "spe_0.85_p.txt")
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "stops at" in err


def test_truncated_kvco_transient_fails(tmp_path):
    make_run(tmp_path, {"0.4": 0.0, "0.85": 0.0, "1.3": 0.0})
    make_run(tmp_path / "short", {"1.3": 0.0}, tk_end=1.6e-9)
    os.replace(tmp_path / "short" / "spe_1.3_km.txt", tmp_path / "spe_1.3_km.txt")
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "stops at" in err


def test_garbled_file_fails(tmp_path):
    make_run(tmp_path, {"0.4": 0.0, "0.85": 0.0, "1.3": 0.0})
    with open(tmp_path / "spe_0.4_m.txt", "a") as f:
        f.write("Error: simulation aborted\n")
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "spe_ps" not in fig


def test_missing_clock_column_fails(tmp_path):
    make_run(tmp_path, {"0.4": 0.0, "0.85": 0.0, "1.3": 0.0})
    d = np.loadtxt(tmp_path / "spe_0.4_m.txt")
    np.savetxt(tmp_path / "spe_0.4_m.txt", d[:, :4])
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "columns" in err


def test_missing_impedance_fails(tmp_path):
    make_run(tmp_path, {"0.4": 0.0, "0.85": 0.0, "1.3": 0.0})
    with open(tmp_path / "run.log", "w") as f:
        f.write("spe_runs = 8\n")
    rc, fig, err = run(tmp_path)
    assert rc != 0 and "impedance" in err
