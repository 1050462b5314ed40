"""Bench model: the blocks measured at this corner, then the behavioural loop on those parameters."""
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runner  # noqa: E402
import measure  # noqa: E402
import phase  # noqa: E402
import pllmodel  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREF = measure.FREF
LOCK_RUN_US = 5.5          # after the release: a lock at the 4 us limit still leaves the settled tail
OFF_HZ = 250e6             # the start of design review DR-2
OFF_HOLD_US = 3.0


# ---- band choice, as the logic's search makes it -------------------------------------------------------
def search_band(params, target=pllmodel.F_TARGET):
    """The band nearest target with vctrl at the 0.85 V preset, and its neighbour when the 0.45 V and
    1.25 V presets do not bracket target (design review DR-8); None when neither does."""
    levels = params["vctrl_levels"]

    def f_at(band, v):
        return float(pllmodel.curve(pllmodel.fit_band(levels, params["f_bands"][band]), levels, v))

    mid = [f_at(b, params["vpre00"]) for b in range(16)]
    best = min(range(16), key=lambda b: abs(mid[b] - target))

    def brackets(band):
        return f_at(band, params["vpre01"]) <= target <= f_at(band, params["vpre10"])

    if brackets(best):
        return best
    # short side: still too fast at 0.45 V needs more capacitance (a higher code), and the reverse
    other = best + 1 if f_at(best, params["vpre01"]) > target else best - 1
    if 0 <= other <= 15 and brackets(other):
        return other
    return None


def nearest_band(params, target=pllmodel.F_TARGET):
    levels = params["vctrl_levels"]
    return min(range(16), key=lambda b: abs(float(pllmodel.curve(
        pllmodel.fit_band(levels, params["f_bands"][b]), levels, params["vpre00"])) - target))


# ---- open loop ----------------------------------------------------------------------------------------
def open_loop_deck(params, kvco, osdi, kpd):
    """.ac of the loop opened at the PFD: phase error in (rad), half a reference period of delay for the
    PFD's sampling, the phase detector's gain kpd/(2*pi) a rad (kpd: the measured charge a cycle per
    unit of skew, in A) into the model's filter module, and the oscillator's excess phase
    2*pi*Kvco/(N*s) out."""
    icp = kpd
    vdd = params["vdd"]
    load = "".join(f"pre_osdi {p}\n" for p in osdi)
    return f"""
.control
{load}.endc
Vdd vdd 0 {vdd}
Vp preset 0 0
Vpb presetb 0 {vdd}
Vs0 psel0 0 0
Vs1 psel1 0 0
Verr err 0 dc 0 ac 1
* the delay is a matched line, which halves the error: the pump's gain makes up for it
Rsrc err errs 50
Tdel errs 0 errd 0 z0=50 td={0.5 / params['fref']:.6e}
Rload errd 0 50
Gpd 0 vctrl errd 0 {2 * icp / (2 * np.pi):.6e}
Nlf vdd vctrl preset presetb psel0 psel1 c1top lfm
.model lfm lf r={params['r']:.6e} c1={params['c1']:.6e} c2={params['c2']:.6e} ron={params['ron']:.6e}
Gvco 0 phi vctrl 0 {2 * np.pi * kvco / params['n']:.6e}
Cphi phi 0 1
Rphi phi 0 1e15
.control
ac dec 100 10k 200meg
wrdata openloop.txt v(phi)
.endc
"""


def loop_figures(freq, gain):
    """(unity-gain frequency in Hz, phase margin in degrees) of the open-loop gain sampled at freq.

    The gain must fall through 1 exactly once inside the sweep; the crossing is interpolated in log |G|
    against log f, and the margin is 180 degrees plus the unwrapped phase there.
    """
    f = np.asarray(freq, dtype=float)
    g = np.asarray(gain, dtype=complex)
    if len(f) < 3 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(g)):
        raise ValueError("open loop: the sweep is empty, unordered or not finite")
    mag = np.log(np.abs(g))
    cross = np.nonzero((mag[:-1] > 0) & (mag[1:] <= 0))[0]
    if len(cross) != 1:
        raise ValueError(f"open loop: |G| crosses 1 {len(cross)} times in the sweep")
    k = cross[0]
    lf = np.log(f)
    a = mag[k] / (mag[k] - mag[k + 1])
    fc = float(np.exp(lf[k] + a * (lf[k + 1] - lf[k])))
    ph = np.unwrap(np.angle(g))
    pm = 180.0 + float(np.degrees(ph[k] + a * (ph[k + 1] - ph[k])))
    return fc, pm


def worst_band(results):
    """(band of the least phase margin, band of the lowest bandwidth, band of the highest bandwidth)
    from {band: (fc_hz, pm_deg)}."""
    if not results:
        raise ValueError("no band holds 5.0 GHz")
    pm = min(results, key=lambda b: results[b][1])
    lo = min(results, key=lambda b: results[b][0])
    hi = max(results, key=lambda b: results[b][0])
    return pm, lo, hi


def open_loop(params, band, vctrl, kvco, osdi):
    """(unity-gain frequency, phase margin) of band, with the phase detector's gain at its lock point."""
    folder = os.path.join(runner.env("SIGNOFF_DIR"), f"ol_b{band}")
    kpd = float(pllmodel.pd_gain(params, vctrl))
    pllmodel.run(folder, open_loop_deck(params, kvco, osdi, kpd), ["openloop.txt"])
    data = np.loadtxt(os.path.join(folder, "openloop.txt"), ndmin=2)
    return loop_figures(data[:, 0], data[:, 1] + 1j * data[:, 2])


# ---- transient runs of the model --------------------------------------------------------------------
def lock_run(params, band, folder):
    """From the preset band and vctrl at vpre: preset falls at 150 ns, hold at 200 ns (the PFD lets go
    on the next falling ref edge), then LOCK_RUN_US. Returns phase.lock_figures after the release."""
    vdd = params["vdd"]
    t_preset, t_hold = 150e-9, 200e-9
    sources = pllmodel.controls(vdd, band, t_preset=t_preset, t_hold=t_hold)
    t_stop = t_hold + LOCK_RUN_US * 1e-6
    body = pllmodel.transient_body(params, sources, pllmodel.reference(vdd), t_stop, probes="v(ref) v(fb)")
    pllmodel.run(folder, body, ["run.txt"])
    t, (ref, fb) = phase.read_wrdata(os.path.join(folder, "run.txt"))
    tr, err = phase.phase_errors(t, ref, fb, vdd / 2)
    after = tr > t_hold
    return phase.lock_figures(tr[after], err[after], t[-1], t_start=t_hold)


def off_band(params, band, off=OFF_HZ):
    """The band whose 0.85 V frequency lies nearest `off` away from band's."""
    levels = params["vctrl_levels"]
    f = [float(pllmodel.curve(pllmodel.fit_band(levels, params["f_bands"][b]), levels, params["vpre00"]))
         for b in range(16)]
    return min((b for b in range(16) if b != band), key=lambda b: abs(abs(f[b] - f[band]) - off)), f


def off_run(params, band, folder):
    """Design review DR-2: OFF_HOLD_US in a band about 250 MHz off with hold high (the excess phase
    runs away), then the searched band, preset for 0.5 us, preset low, hold low, LOCK_RUN_US."""
    vdd = params["vdd"]
    wrong, f = off_band(params, band)
    t_band = OFF_HOLD_US * 1e-6
    t_preset = t_band + 0.5e-6
    t_hold = t_preset + 50e-9
    sources = pllmodel.controls(vdd, wrong, band, t_band=t_band, t_preset=t_preset, t_hold=t_hold)
    t_stop = t_hold + LOCK_RUN_US * 1e-6
    body = pllmodel.transient_body(params, sources, pllmodel.reference(vdd), t_stop,
                                   probes="v(ref) v(fb) v(xm.phi)")
    pllmodel.run(folder, body, ["run.txt"])
    t, (ref, fb, phi) = phase.read_wrdata(os.path.join(folder, "run.txt"))
    tr, err = phase.phase_errors(t, ref, fb, vdd / 2)
    after = tr > t_hold
    fig = phase.lock_figures(tr[after], err[after], t[-1], t_start=t_hold)
    fig["wrong_band"] = wrong
    fig["offset_mhz"] = (f[wrong] - f[band]) / 1e6
    fig["phi_at_switch"] = float(np.interp(t_band, t, phi))
    return fig


# ---- calibration row ----------------------------------------------------------------------------------
def calibration(fig, t_end):
    """The calibration row from tb/cosim.py's judge() of a cold start that ended at t_end (s).

    cal_ok is 1 when the search has ended (done, no cal_fail), the logic reports no failure or
    violation, the band has not changed since the close (hold's last fall), and the model's phase
    after the close is locked: within 20 ps of its settled mean to the end (model/phase.py), with lock_us
    counted from the close. pll_ctrl's locked bit is not used. 'problems' names every unmet condition.
    """
    problems = []
    out = {"band": fig["band"], "done_us": fig["done_us"], "cal_fail": fig["cal_fail_end"],
           "violations": fig["violations"], "close_us": float("nan"), "phase_locked": 0,
           "lock_us": float("nan"), "offset_ps": float("nan"), "tail_dev_ps": float("nan")}
    if fig["done_end"] != 1:
        problems.append("the search has not ended")
    if fig["cal_fail_end"] != 0:
        problems.append("the search ended in cal_fail")
    if fig["failed"] != 0 or fig["violations"] != 0:
        problems.append("the harness reports a failure or a protocol violation")

    times, values = fig["events"]["d_hold"]
    falls = [float(t) for k, t in enumerate(times) if k > 0 and values[k] == 0 and values[k - 1] == 1]
    if fig["hold_end"] != 0 or not falls:
        problems.append("the loop was never closed")
    else:
        t_close = falls[-1]
        out["close_us"] = (t_close - 200e-9) * 1e6
        band_times = [t for k in range(4) for t in fig["events"][f"d_b{k}"][0] if t > t_close]
        if band_times:
            problems.append("the band changed after the close")
        if fig["phase_edges"] is None:
            problems.append("fb did not run")
        else:
            tr, err = fig["phase_edges"]
            after = tr > t_close
            try:
                lock = phase.lock_figures(tr[after], err[after], t_end, t_start=t_close)
            except ValueError as exc:
                problems.append(f"the closed loop is too short to judge: {exc}")
            else:
                out.update(phase_locked=lock["locked"], lock_us=lock["lock_us"], offset_ps=lock["offset_ps"],
                           tail_dev_ps=lock["tail_dev_ps"])
                if not lock["locked"]:
                    problems.append("the model's phase is not locked after the close")
    out["cal_ok"] = int(not problems)
    out["problems"] = problems
    return out


def cpu_seconds():
    """User and system CPU of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


# ---- the bench ----------------------------------------------------------------------------------------
def main():
    start = time.monotonic()
    # Every ngspice below inherits this: with the OpenVAF modules loaded, OpenMP has been seen to take
    # about half of a model run although the decks set num_threads=1.
    os.environ["OMP_NUM_THREADS"] = "1"
    vdd = float(runner.env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temp = os.environ.get("SIGNOFF_TEMP")
    out_dir = runner.env("SIGNOFF_DIR")
    failed = []

    # pll_ctrl's harness for the cold start, checked before the block runs
    sys.path.insert(0, os.path.join(ROOT, "tb"))
    import cosim
    cosim.harness()

    # block runs at this corner
    params = measure.measure_all(vdd, corner, float(temp) if temp else None)
    pllmodel.save_params(params, os.path.join(out_dir, "params.json"),
                         generated_by=f"model/measure.py at corner {corner}")
    icp = (params["iup"] + params["idn"]) / 2
    print(f"icp_up_ua = {params['iup'] * 1e6:.3f}")
    print(f"icp_dn_ua = {params['idn'] * 1e6:.3f}")
    print(f"icp_mismatch_pct = {(params['iup'] - params['idn']) / icp * 100:.3f}")
    print(f"leak_na = {params['ileak'] * 1e9:.4f}")
    print(f"pump_vmin_v = {params['vmin']:.3f}")
    print(f"pump_vmax_v = {params['vmax']:.3f}")
    print(f"r_kohm = {params['r'] / 1e3:.4f}")
    print(f"c1_pf = {params['c1'] * 1e12:.4f}")
    print(f"c2_pf = {params['c2'] * 1e12:.4f}")
    print(f"ron_kohm = {params['ron'] / 1e3:.4f}")
    print(f"reset_ps = {params['reset'] * 1e12:.1f}")
    print(f"reset_up_ps = {params['reset_up'] * 1e12:.1f}")
    print(f"reset_dn_ps = {params['reset_dn'] * 1e12:.1f}")
    # the phase detector's gain from the transient of pfd and cp (model/measure.py, measure_gain_level)
    print(f"pd_driver_skew_ps = {params['driver_skew'] * 1e12:.2f}")
    for v, g, mean, lock, settle in zip(params["kpd_levels"], params["kpd"], params["kpd_mean"],
                                        params["lock_skew"], params["kpd_settle"]):
        mv = int(round(v * 1000))
        print(f"pd_gain_{mv}mv_ua = {g * 1e6:.2f}")
        print(f"pd_gain_{mv}mv_ratio = {g / icp:.4f}")
        print(f"pd_gain_{mv}mv_mean_ua = {mean * 1e6:.2f}")
        print(f"pd_lock_skew_{mv}mv_ps = {lock * 1e12:.2f}")
        print(f"pd_settle_{mv}mv_ps = {settle * 1e12:.4f}")
    print(f"pd_fine_ps = {measure.GAIN_FINE * 1e12:g}")
    for key in ("vpre00", "vpre01", "vpre10"):
        print(f"{key}_v = {params[key]:.4f}")
    holding = pllmodel.holding_bands(params)
    # every band's measured points; the others follow a holding band's curve (measure.fill_curve)
    for band in range(16):
        for v, f, measured in zip(params["vctrl_levels"], params["f_bands"][band], params["f_measured"][band]):
            if measured:
                print(f"band{band}_f{int(round(v * 1000))}mv_ghz = {f / 1e9:.5f}")
        if band in holding:
            print(f"band{band}_v5g_v = {holding[band][0]:.4f}")
            print(f"band{band}_kvco_mhzv = {holding[band][1] / 1e6:.2f}")
    print(f"bands_holding = {len(holding)}")
    if not holding:
        raise runner.SimFailed("no band holds 5.0 GHz over 0.4-1.3 V at this corner")

    # open loop of every band that holds 5 GHz, checked against the closed form
    import budget
    osdi = pllmodel.compile_osdi()
    with ThreadPoolExecutor(measure.PARALLEL) as pool:
        jobs = {b: pool.submit(open_loop, params, b, v, k, osdi) for b, (v, k) in holding.items()}
        results = {b: job.result() for b, job in jobs.items()}
    bw_diff = pm_diff = 0.0
    for band, (fc, pm) in sorted(results.items()):
        kpd = float(pllmodel.pd_gain(params, holding[band][0]))
        print(f"band{band}_pd_gain_ua = {kpd * 1e6:.2f}")
        fc_cf, pm_cf = budget.loop_closed_form(kpd, params["r"], params["c1"], params["c2"],
                                               holding[band][1], params["n"], params["fref"])
        bw_diff = max(bw_diff, abs(fc / fc_cf - 1) * 100)
        pm_diff = max(pm_diff, abs(pm - pm_cf))
        print(f"band{band}_bw_mhz = {fc / 1e6:.4f}")
        print(f"band{band}_pm_deg = {pm:.3f}")
        print(f"bw_mhz = {fc / 1e6:.4f}")
        print(f"pm_deg = {pm:.3f}")
        print(f"band{band}_closed_form_bw_mhz = {fc_cf / 1e6:.4f}")
        print(f"band{band}_closed_form_pm_deg = {pm_cf:.3f}")
    print(f"closed_form_bw_diff_pct = {bw_diff:.4f}")
    print(f"closed_form_pm_diff_deg = {pm_diff:.4f}")
    pm_band, lo_band, hi_band = worst_band(results)
    print(f"pm_worst_band = {pm_band}")
    print(f"bw_lowest_band = {lo_band}")
    print(f"bw_highest_band = {hi_band}")

    # The band the search picks. Where no band brackets 5.0 GHz the logic ends in cal_fail with the
    # loop closed in the nearest band, so the runs start there and show what the loop does.
    band = search_band(params)
    print(f"search_brackets = {int(band is not None)}")
    if band is None:
        band = nearest_band(params)
    print(f"search_band = {band}")

    # The long runs side by side, longest first: the cold start with pll_ctrl, the budget (which runs
    # two decks at a time, hence one worker fewer), the lock and the start 250 MHz off.
    with ThreadPoolExecutor(max(1, measure.PARALLEL - 1)) as pool:
        cal = pool.submit(cosim.cold_start, params, runner.run_deck)
        jit = pool.submit(budget.jitter, params, out_dir, runner.run_deck) if hasattr(budget, "jitter") else None
        lock = pool.submit(lock_run, params, band, os.path.join(out_dir, "lock"))
        off = pool.submit(off_run, params, band, os.path.join(out_dir, "off250"))
        lock, off, cal = lock.result(), off.result(), cal.result()
        jit = jit.result() if jit is not None else None

    print(f"lock_locked = {lock['locked']}")
    print(f"lock_us = {lock['lock_us']:.3f}")
    print(f"lock_offset_ps = {lock['offset_ps']:.2f}")
    print(f"lock_tail_dev_ps = {lock['tail_dev_ps']:.2f}")
    print(f"off250_band = {off['wrong_band']}")
    print(f"off250_offset_mhz = {off['offset_mhz']:.1f}")
    print(f"off250_phase_rad = {off['phi_at_switch']:.1f}")
    print(f"off250_locked = {off['locked']}")
    print(f"off250_lock_us = {off['lock_us']:.3f}")

    print(f"cal_ok = {int(cal['cal_ok'])}")
    for key in ("band", "done_us", "close_us", "cal_fail", "violations", "phase_locked", "lock_us", "offset_ps",
                "tail_dev_ps"):
        if cal[key] is not None and np.isfinite(cal[key]):
            print(f"cal_{key} = {float(cal[key]):.4g}")
    for msg in cal["problems"]:
        print(f"bench model: calibration: {msg}", file=sys.stderr)

    if jit is not None:
        print(f"jitter_ps = {jit.jitter_ps:.4f}")
        for name, value in jit.parts_ps.items():
            print(f"jitter_{name}_ps = {value:.4f}")
    else:
        failed.append("jitter: model/budget.py has no jitter entry point")

    print(f"model_wall_s = {time.monotonic() - start:.1f}")
    print(f"model_cpu_s = {cpu_seconds():.1f}")
    for msg in failed:
        print(f"bench model: {msg}", file=sys.stderr)
    return 1 if failed else 0
