#!/usr/bin/env python3
"""leitclock: the one loop script. `loop.py model` is bench model; `loop.py loop` is bench loop.

Run by signoff at a corner (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD set),
it simulates every figure it prints, at that corner, in its own run folder, and exits non-zero when a
simulation fails.

Bench loop fits the band the search would pick, then makes two runs. The settling run has the PFD,
pump, filter, bias, reference buffer and refdiv2 on transistors, the oscillator and dividers as one
phase-domain block fitted at this corner, and pll_ctrl in d_cosim on refdiv2's clock: the logic enables,
presets, closes and releases the loop, and once it has settled every reference edge comes 100 ps later.
The model makes the same step on this corner's pump, filter, PFD and band. The ten-cycle run has every
block on transistors, started in lock.
"""
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))
import phase  # noqa: E402
from runner import IDEAL, SimFailed, bits, cell, controls, env, run_deck  # noqa: E402,F401

trapezoid = getattr(np, "trapezoid", None) or np.trapz

FREF = 156.25e6
PERIOD = 1 / FREF
N = 32
F_TARGET = 5.0e9
V_PRESET = 0.85            # psel 00: the band search's preset
LEVELS = [0.4, 0.625, 0.85, 1.075, 1.3]
VMID = 0.85
STEP_PS = 100.0            # the phase error the runs start from, and the reference step
STEP_AT_US = 4.6           # the reference step; pll_ctrl releases the loop at about 2.57 us
LOCK_ROOM_US = 2.0         # at least this between the release and the step: lock, then the settled tail
# The step response compared with the model. In 1.5 us runs at every corner the largest difference of
# the two responses came 0.12 to 0.38 us after the step, and after 1.0 us they stayed within 1.6 ps of
# each other and within 2.5 ps of their own offsets, so a longer response only costs points.
RESPONSE_US = 1.0
# Each response is taken from the mean error over the last OFFSET_US before its step. The lock test's
# full microsecond still holds the end of the lock transient at tt (a mean of -8.7 ps from 0.8 to 1.2 us
# after the release, -1.9 ps to 1.6 us), which read as a 2 ps offset error in the response.
OFFSET_US = 0.5
MODEL_STEP_US = 1.5
TEN_CYCLES = 10
TEN_WARM = 2.5e-9          # fb's first edge comes later than this (2.9 ns, tt), so one after it is a real one
TEN_PAUSE = 1e-9 + 1.75 * PERIOD   # ref's source low, 32 oscillator periods after TEN_PAUSE - 7.5 ns: the run stops here

# Settling run numerics (design review, findings ): model/stepcap.va bounds the step to
# FINEST through each edge's driver chain to the PFD (REF_DRIVE, FB_DRIVE after the source edge), to FINE
# from just before the earlier source edge to SPAN after the later one, where the PFD and the pump
# switch, to MEDIUM on to POST (the pump's tail), and to 1 ns elsewhere and while the PFD is held.
# chgtol is 1e-15 C: at ngspice's 1e-14 the drawn pump's settled offset sat 1.5 ps from the tight run's
# and moved 3.5 ps across the step, and 3e-15 moved the step's offset by 1.0 ps. Device bypass takes
# about a fifth off each time point and moved the figures by at most 0.11 ps at tt. LEITCLOCK_NUMERICS=tight
# halves the three bounds, takes chgtol to 3e-16 C and turns bypass off, the convergence run of every
# phase figure; the model's edge ring and step bound are halved with them. At 1e-16 the steps got so
# short that d_cosim fell behind ngspice's time.
# Until LOOSE_US, while pll_ctrl holds the PFD and presets the filter, the run goes at chgtol 1e-14 and
# reltol 1e-2: nothing the phase figures read switches then, and the hold's points fell from about
# 27.6 k to 12.8 k at tt. The run then stops and resumes at the normal numerics, before the close
# (2.52 us) and the release (2.57 us), so the pull-in and everything measured run at the normal
# numerics. The tight run keeps its own numerics throughout.
NUMERICS = {
    "": {"finest": 5e-12, "fine": 10e-12, "medium": 100e-12, "chgtol": 1e-15, "bypass": 1, "edge_ps": 2.0,
         "model_step_ps": 100.0, "loose": {"chgtol": 1e-14, "reltol": 1e-2}},
    "tight": {"finest": 2.5e-12, "fine": 5e-12, "medium": 50e-12, "chgtol": 3e-16, "bypass": 0, "edge_ps": 1.0,
              "model_step_ps": 50.0, "loose": None},
}
LOOSE_US = 2.45
RELTOL = 1e-3              # ngspice's default, set again at LOOSE_US
PRE, REF_DRIVE, FB_DRIVE, SPAN, POST, MAX_STEP = 30e-12, 150e-12, 350e-12, 0.6e-9, 1.8e-9, "1n"


def numerics(name=None):
    name = os.environ.get("LEITCLOCK_NUMERICS", "") if name is None else name
    if name not in NUMERICS:
        raise SimFailed(f"LEITCLOCK_NUMERICS={name!r}: known are '' and {', '.join(repr(k) for k in NUMERICS if k)}")
    return NUMERICS[name]


def stepcap_card(t_swap, vdd, num):
    return (f".model stepcap stepcap t_swap={t_swap:.6e} step={STEP_PS * 1e-12:.3e} pre={PRE:.3e} "
            f"ref_drive={REF_DRIVE:.3e} fb_drive={FB_DRIVE:.3e} span={SPAN:.3e} post={POST:.3e} "
            f"finest={num['finest']:.3e} fine={num['fine']:.3e} medium={num['medium']:.3e} coarse={MAX_STEP} "
            f"held={vdd / 2:g}")


def options_line(num):
    return f".options chgtol={num['chgtol']:g} bypass={num['bypass']}"


def loose_options(num):
    """(.options line the run starts with, control lines that restore the normal numerics at LOOSE_US)."""
    loose = num["loose"]
    if not loose:
        return options_line(num), "run"
    start = f".options chgtol={loose['chgtol']:g} reltol={loose['reltol']:g} bypass={num['bypass']}"
    switch = "\n".join([f"stop when time > {LOOSE_US * 1e-6:.4e}", "run", "delete all",
                         f"option chgtol={num['chgtol']:g} reltol={RELTOL:g}", "resume"])
    return start, switch


# ---- the band the search picks, and its curve ---------------------------------------------------------
def fit_oscillator(vdd):
    """Binary search of the code at the 0.85 V preset as the logic makes it (code up, frequency down),
    the nearer of the last two, then that band at the other four levels. Returns (band, levels, freqs,
    cubic coefficients, vctrl at 5.0 GHz or None, Kvco there)."""
    import measure
    import pllmodel

    def f_mid(code):
        return measure.measure_band(vdd, code, [V_PRESET], f"osc_b{code}_v850")[0]

    lo, hi = 0, 15
    seen = {}
    while lo < hi:
        mid = (lo + hi) // 2
        seen[mid] = f_mid(mid)
        if seen[mid] > F_TARGET:
            lo = mid + 1
        else:
            hi = mid
    candidates = [c for c in (lo - 1, lo) if 0 <= c <= 15]
    for c in candidates:
        if c not in seen:
            seen[c] = f_mid(c)
    band = min(candidates, key=lambda c: abs(seen[c] - F_TARGET))
    others = [v for v in LEVELS if v != V_PRESET]
    rest = dict(zip(others, measure.measure_band(vdd, band, others, f"osc_b{band}_curve")))
    freqs = [seen[band] if v == V_PRESET else rest[v] for v in LEVELS]
    coef = pllmodel.fit_band(LEVELS, freqs)
    params = {"vctrl_levels": LEVELS, "f_bands": [freqs] * 16}
    point = pllmodel.lock_point(params, band)
    v_lock, kvco = point if point else (None, coef[1])
    return band, LEVELS, freqs, coef, v_lock, kvco


# ---- the settling run, with pll_ctrl, and the step --------------------------------------------------------
def reference(vdd, t_swap=None, t_stop=None, step=0.0):
    """ref's source: 40 ps edges, mid-rise 20 ps into each period; from t_swap (in the low half of a
    cycle) every edge comes `step` later. The step is written out as one PWL with a corner on every
    edge, since two pulse trains and a selector put eight breakpoints in each cycle."""
    if t_swap is None or not step:
        return f"Vref refsrc 0 pulse(0 {vdd} 0 40p 40p {PERIOD / 2 - 40e-12} {PERIOD})"
    corners = ["0 0"]
    for k in range(int(np.ceil(t_stop / PERIOD)) + 1):
        start = k * PERIOD + (step if k * PERIOD >= t_swap else 0.0)
        for t, v in ((start, 0), (start + 40e-12, vdd), (start + PERIOD / 2, vdd), (start + PERIOD / 2 + 40e-12, 0)):
            if t > 0:
                corners.append(f"{t:.9e} {v:g}")
    lines = [f"Vref refsrc 0 pwl("]
    lines += [f"+ {' '.join(corners[i:i + 8])}" for i in range(0, len(corners), 8)]
    lines.append("+ )")
    return "\n".join(lines)


def phase_block(band, coef, vdd, gate):
    """Oscillator and dividers as one phase-domain block on the band's cubic; its excess phase runs while
    `gate` is true, and fb leaves through div8's own output stage. While the gate is shut fb stays low
    (the PFD is held then, and its edges would cost time points); fb4 runs throughout for the logic.
    The block's edge (about 45 ps, like a flop's) has no breakpoint, so model/stepcap.va holds the finest
    step across it: with a plain sine and no fine step there, the stage's switching came out up to 60 ps
    off a cycle."""
    f0, k1, k2, k3 = coef
    x = f"(v(vctrl) - {VMID})"
    f = f"({f0:.6e} + ({k1:.6e})*{x} + ({k2:.6e})*{x}*{x} + ({k3:.6e})*{x}*{x}*{x})"
    return f"""* oscillator and dividers: one phase-domain block fitted at this corner (band {band})
Bphi 0 phi i = ({gate})*(2*pi*{f}/{N} - 2*pi*{FREF})
Cphi phi 0 1
Bq fbq 0 v = v(en)*({gate})/2*(1 + tanh(50*sin(2*pi*{FREF}*time + v(phi))))
Xfbout vdd 0 fbq fb fbdrv
Bq4 fb4 0 v = v(en)/2*(1 + tanh(50*sin((2*pi*{FREF}*time + v(phi))/4)))"""


def settling_deck(band, coef, vdd, so_path, t_swap, t_stop, num):
    import cosim
    import pllmodel

    # While hold is high the block's excess phase stands still, so the first edge the PFD compares
    # after pll_ctrl releases it finds fb about STEP_PS behind ref (before the drivers' delays).
    phi0 = -2 * np.pi * FREF * (STEP_PS + 20.0) * 1e-12
    load = "pre_osdi " + pllmodel.compile_osdi(modules=("stepcap",))[0] + "\n"
    return f"""
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
* reference: 50 ohm source into the input buffer; every edge {STEP_PS:g} ps later from {t_swap * 1e6:.4f} us
{reference(vdd, t_swap, t_stop, STEP_PS * 1e-12)}
Rsrc refsrc refin 50
Xrefin vddr 0 refin ref refdrv
Xrefdiv vdd 0 ref clk refdiv2
{cosim.instance(so_path, "manual", band, vdd)}
{loop_blocks("psel0 psel1")}
{phase_block(band, coef, vdd, f"1 - v(hold)/{vdd}")}
.ic v(phi)={phi0} v(vctrl)={V_PRESET}
Nstep phi hold stepcap
{stepcap_card(t_swap, vdd, num)}
{control_block(*loose_options(num), MAX_STEP, t_stop, "settle.txt",
               "eprint " + " ".join("d_" + n for n in cosim.CONTROLS) + " > events.txt",
               pre=load)}
"""


def loop_blocks(psel):
    return f"""Xbias vdd 0 en {psel} iref vbn vpre {cell('bias')}
Xpfd vdd 0 hold ref fb up upb dn dnb {cell('pfd')}
Xcp vdd 0 en iref up upb dn dnb vctrl {cell('cp')}
Xlf vctrl 0 preset presetb vpre {cell('lf')}"""


def control_block(options, run, max_step, t_stop, out, extra="", pre=""):
    return f"""{options}
.tran 5p {t_stop} 0 {max_step}
.control
{pre}* XSPICE devices would cut trtol to 1, which shortens every step and buys no accuracy here
set xtrtol=7
save v(ref) v(fb) v(vctrl)
{run}
wrdata {out} v(ref) v(fb) v(vctrl)
{extra}
.endc"""


def step_time():
    """The swap of the reference trains: three quarters into the cycle after STEP_AT_US."""
    return (np.floor(STEP_AT_US * 1e-6 * FREF) + 0.75) * PERIOD


def fall_times(events, node):
    times, values = events[node]
    return [float(times[k]) for k in range(1, len(values)) if values[k] == 0 and values[k - 1] == 1]


def run_settling(band, coef, vdd, so_path):
    """The settling run: lock figures from the release to the step, and the run's edges and errors."""
    import cosim

    t_swap = step_time()
    t_stop = t_swap + (RESPONSE_US + 0.05) * 1e-6
    folder, log, wall = run_deck("settle", settling_deck(band, coef, vdd, so_path, t_swap, t_stop, numerics()),
                                 ["settle.txt", "events.txt"])
    problems = cosim.log_problems(log)
    if problems:
        raise SimFailed(f"settling run: {' | '.join(problems[:3])}")
    events = cosim.read_events(os.path.join(folder, "events.txt"))
    t_release = [t for t in fall_times(events, "d_hold") if t > 0.2e-6]
    t_close = [t for t in fall_times(events, "d_preset") if t > 0.2e-6]
    if not t_release or not t_close:
        raise SimFailed("settling run: pll_ctrl never closed the loop (no fall of preset and hold after reset)")
    t_release, t_close = t_release[0], t_close[0]
    if numerics()["loose"] and t_close <= LOOSE_US * 1e-6:
        raise SimFailed(f"settling run: the loop was closed at {t_close * 1e6:.3f} us, before the looser "
                        f"numerics ended at {LOOSE_US} us")
    if t_release > t_swap - LOCK_ROOM_US * 1e-6:
        raise SimFailed(f"settling run: the loop was released at {t_release * 1e6:.2f} us, too late to settle "
                        f"before the step at {t_swap * 1e6:.2f} us")
    late = {n: cosim.value_at(events, f"d_{n}", t_stop) for n in ("hold", "preset", "presetb", "en")}
    t, (ref, fb, _) = phase.read_wrdata(os.path.join(folder, "settle.txt"))
    tr, err = phase.phase_errors(t, ref, fb, vdd / 2)
    before = (tr > t_release) & (tr <= t_swap)
    fig = phase.lock_figures(tr[before], err[before], t_swap, t_start=t_release)
    fig.update(wall=wall, points=len(t), t_release=t_release, t_close=t_close, band_used=cosim.band_at(events, t_stop),
               late=late, start_err_ps=float(err[before][0] * 1e12), tr=tr, err=err, t_swap=t_swap)
    return fig


def model_step(band, freqs, vdd, v_lock):
    """The model on this corner's pump, filter and PFD with the band's measured curve makes the same
    reference step: (time after the step, response from its own settled offset, wall). The phase
    detector's gain is measured at the lock point v_lock only, so it is constant in this run."""
    import measure
    import pllmodel

    started = time.monotonic()
    params = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "fref": FREF, "n": N}
    pump = measure.measure_pump(vdd)
    params.update(pump)
    params.update(measure.measure_filter(vdd, pump["vpre00"]))
    params.update(measure.measure_pfd(vdd))
    params.update(measure.measure_gain(vdd, (pump["iup"] + pump["idn"]) / 2, levels=[v_lock]))
    params["vctrl_levels"] = list(LEVELS)
    # Only the picked band is measured here; the run holds its code, so the other rows are never read.
    params["f_bands"] = [list(freqs)] * 16
    pllmodel.check_params(params)
    num = numerics()
    tr, err = pllmodel.step_response(params, band, os.path.join(env("SIGNOFF_DIR"), "model_step"), run_deck,
                                     t_step=MODEL_STEP_US * 1e-6, step=STEP_PS * 1e-12, after=RESPONSE_US * 1e-6,
                                     edge_ps=num["edge_ps"], max_step_ps=num["model_step_ps"])
    t_swap = (np.floor(MODEL_STEP_US * 1e-6 / PERIOD) + 0.75) * PERIOD + PERIOD / 2
    t_resp, resp, _ = phase.step_response(tr, err, t_swap, RESPONSE_US * 1e-6, tail_us=OFFSET_US)
    return t_resp, resp, time.monotonic() - started, params["kpd"][0], params["kpd"][0] / ((pump["iup"] + pump["idn"]) / 2)


# ---- ten reference cycles on transistors alone ---------------------------------------------------------
def ten_deck(band, v_lock, vdd):
    """The whole loop on transistors. Until TEN_PAUSE the PFD is held and vctrl and the filter's C1 node
    sit at the fitted 5.0 GHz point behind ideal switches while the oscillator and dividers run up; the
    run then stops, takes fb's period as 32 periods of the tank, its phase from its last edge, and the
    input buffer's delay, moves ref so that its next edge at the PFD comes 100 ps ahead of fb's, releases
    the switches 3 ns and the PFD 1 ns before it, and goes on for ten cycles."""
    half = vdd / 2
    t_end = TEN_PAUSE + 5e-9 + (TEN_CYCLES + 1.5) * PERIOD
    pulse = f"0 {vdd} {{}} 40p 40p {PERIOD / 2 - 40e-12} {PERIOD}"
    return f"""
{controls(vdd, band)}
Vddr vddr 0 {vdd}
Vpre preset 0 0
Vpreb presetb 0 {vdd}
Vhold hold 0 pwl(0 {vdd} 1 {vdd})
* reference: 50 ohm source into the input buffer, on its own supply so the loop's power leaves it out
Vref refsrc 0 pulse({pulse.format("1n")})
Rsrc refsrc refin 50
Xrefin vddr 0 refin ref refdrv
Xpll vdd 0 en hold preset presetb ps0 ps1 b0 b1 b2 b3 ref clk fb fb4 clkp clkn vctrl tankp tankn pll
* the serializer's load on the buffer: 100 fF a side plus 40 fF of wire
Clp clkp 0 140f
Cln clkn 0 140f
* The .ic alone is lost where ngspice's operating point does not converge, so ideal switches (off: 1e15
* ohm) hold vctrl and C1 until the run places ref. A 50 ps current kick starts the tank.
.ic v(vctrl)={v_lock} v(xpll.xlf.n1)={v_lock}
Vset vset 0 {v_lock}
Vinit init 0 pwl(0 1 1 1)
Sv vctrl vset init 0 swinit
Sn xpll.xlf.n1 vset init 0 swinit
.model swinit sw(vt=0.5 vh=0.1 ron=10 roff=1e15)
* 100 Gohm from every node to ground: the operating point of the whole loop converges at every corner
* (without it, source stepping hits a singular matrix at the varactor's gate nodes at ff); 10 pA a volt.
.options rshunt=1e11
* gmin ten times the default: at ff with the new pump every stepping method of the operating point
* failed under HSPICE compatibility, and the transient fallback ran past an hour (10 pA a volt a junction)
.options gmin=1e-11
* KLU: 16 % less CPU at tt and 28 % at ff at the same time points, power within 0.01 %
.options klu
Ikick tankp tankn pwl(0 0 10p 10m 60p 10m 70p 0)
* An 8 ps bound (25 steps a tank period) against 4 ps and 2 ps at tt: the same counts and sign, power
* within 0.05 %; the tank runs 0.4 % slow, and the run places ref on the period it measures.
.tran 2p {t_end} 0 8p
.control
stop when time > {TEN_PAUSE}
run
delete all
let vw = v(tankp) - v(tankn)
meas tran fb_period trig vw val=0 rise=1 td={TEN_PAUSE - 7.5e-9:.4e} targ vw val=0 rise={N + 1} td={TEN_PAUSE - 7.5e-9:.4e}
meas tran fb_last when v(fb)={half} rise=last
meas tran src_last when v(refsrc)={half} rise=last
meas tran ref_last when v(ref)={half} rise=last
let ahead = ceil(({TEN_PAUSE + 5e-9} - fb_last)/fb_period)
let t_fb = fb_last + ahead*fb_period
let t_ref = t_fb - {(STEP_PS + 20) * 1e-12} - (ref_last - src_last)
let t_hold = t_ref - 1e-9
let t_hold2 = t_hold + 0.1e-9
let t_init = t_ref - 3e-9
let t_init2 = t_init + 0.1e-9
echo "ten_plan $&fb_period $&fb_last $&t_fb $&t_ref $&ref_last $&src_last"
alter @Vref[pulse] = [ {pulse.format("$&t_ref")} ]
alter @Vhold[pwl] = [ 0 {vdd} $&t_hold {vdd} $&t_hold2 0 ]
alter @Vinit[pwl] = [ 0 1 $&t_init 1 $&t_init2 0 ]
resume
let vd = v(tankp) - v(tankn)
wrdata ten.txt v(ref) v(fb) v(vctrl) vd i(vdd) v(refsrc) v(hold)
.endc
"""


def ten_plan(log):
    """The numbers the ten-cycle run printed when it placed ref: fb period, fb's last edge before the
    pause, the predicted fb edge, ref's new delay, and the last ref and source edges before the pause."""
    for line in log.splitlines():
        if line.startswith("ten_plan "):
            values = [float(x) for x in line.split()[1:]]
            if len(values) == 6 and all(np.isfinite(values)):
                return values
    raise SimFailed("ten cycles: the run did not place ref (no ten_plan line)")


def ten_cycles(band, v_lock, kvco, vdd):
    half = vdd / 2
    folder, log, wall = run_deck("ten", ten_deck(band, v_lock, vdd), ["ten.txt"])
    fb_period, fb_last, t_fb, t_ref, ref_last, src_last = ten_plan(log)
    if abs(fb_period - PERIOD) > 0.01 * PERIOD:
        raise SimFailed(f"ten cycles: 32 tank periods took {fb_period * 1e9:.3f} ns in the warm-up")
    if not TEN_WARM < fb_last < TEN_PAUSE:
        raise SimFailed(f"ten cycles: fb's last edge before the pause at {fb_last * 1e9:.2f} ns, not after "
                        f"{TEN_WARM * 1e9:.1f} ns (the dividers did not run)")
    buffer_delay = ref_last - src_last
    if not 0 < buffer_delay < 1e-9:
        raise SimFailed(f"ten cycles: reference buffer delay {buffer_delay * 1e12:.0f} ps out of range")
    t, (ref, fb, vc, vt, idd, src, hold) = phase.read_wrdata(os.path.join(folder, "ten.txt"))
    t_ref0 = t_ref + 20e-12                        # mid-rise of ref's first placed edge at its source
    t_stop = t_ref0 + (TEN_CYCLES + 0.5) * PERIOD
    if t[-1] < t_stop:
        raise SimFailed(f"ten cycles: the run ended at {t[-1] * 1e9:.1f} ns, before {t_stop * 1e9:.1f} ns")
    fbe = phase.rising(t, fb, half)
    fbe = fbe[(fbe > t_ref0 - PERIOD / 2) & (fbe < t_stop)]
    osc = phase.rising(t, vt, 0.0)
    counts = [int(np.sum((osc >= a) & (osc < b))) for a, b in zip(fbe[:-1], fbe[1:])]
    tr, err = phase.phase_errors(t, ref, fb, half)
    keep = (tr > t_ref0) & (tr < t_stop)
    tr, err = tr[keep], err[keep]
    if len(err) < TEN_CYCLES - 1:
        raise SimFailed(f"ten cycles: {len(err)} ref edges compared after ref was placed")
    first = (t >= t_ref0) & (t < t_ref0 + PERIOD)
    last = (t >= t_stop - 1.5 * PERIOD) & (t < t_stop - 0.5 * PERIOD)
    dv = float(np.mean(vc[last]) - np.mean(vc[first]))
    lead = float(np.mean(err[:3]))                     # fb - ref: positive when ref is ahead of fb
    win = (t >= t_ref0) & (t <= t_stop)
    power = -trapezoid(idd[win], t[win]) / (t[win][-1] - t[win][0]) * vdd
    return {
        "count_ok": int(len(counts) >= TEN_CYCLES - 1 and all(c == N for c in counts)),
        "count_min": min(counts) if counts else 0,
        "count_max": max(counts) if counts else 0,
        "sign_ok": int(np.sign(dv) == np.sign(lead) * np.sign(kvco) and abs(dv) > 0),
        "start_err_ps": lead * 1e12,
        "dv_mv": dv * 1000,
        "power_mw": power * 1000,
        "buffer_delay_ps": buffer_delay * 1e12,
        "s_per_us": wall / (t[-1] * 1e6),
        "wall": wall,
    }


def ten_and_model(band, freqs, v_lock, kvco, vdd):
    return ten_cycles(band, v_lock, kvco, vdd), model_step(band, freqs, vdd, v_lock)


def write_responses(t_a, resp_a, t_b, resp_b):
    path = os.path.join(env("SIGNOFF_DIR"), "step_responses.txt")
    with open(path, "w") as f:
        f.write("# generated by model/loop.py (bench loop): time after the step (s), phase error from the settled "
                "offset (s); settling run, then model\n")
        for name, t, r in (("transistors", t_a, resp_a), ("model", t_b, resp_b)):
            f.write(f"# {name}\n")
            f.writelines(f"{a:.6e} {b:.6e}\n" for a, b in zip(t, r))


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode == "model":
        import bench_model
        return bench_model.main()
    if mode != "loop":
        print("usage: loop.py model|loop", file=sys.stderr)
        return 2
    import cosim

    started = time.monotonic()
    vdd = float(env("SIGNOFF_VDD"))
    numerics()

    # pll_ctrl for d_cosim, as make harness built it
    so_path = cosim.harness()
    band, levels, freqs, coef, v_lock, kvco = fit_oscillator(vdd)
    print(f"fit_band = {band}")
    for v, f in zip(levels, freqs):
        print(f"fit_f{int(round(v * 1000))}mv_ghz = {f / 1e9:.5f}")
    print(f"fit_kvco_mhz_per_v = {kvco / 1e6:.2f}")
    if v_lock is None:
        raise SimFailed(f"band {band} does not reach 5.0 GHz over the control range at this corner")
    print(f"fit_vlock_v = {v_lock:.4f}")

    # The settling run and the other runs are independent: they run side by side.
    with ThreadPoolExecutor(2) as pool:
        settling = pool.submit(run_settling, band, coef, vdd, so_path)
        others = None if IDEAL else pool.submit(ten_and_model, band, freqs, v_lock, kvco, vdd)
        fig = settling.result()
        ten, model = others.result() if others else (None, None)

    print(f"settle_band = {fig['band_used']}")
    print(f"settle_close_us = {fig['t_close'] * 1e6:.3f}")
    print(f"settle_release_us = {fig['t_release'] * 1e6:.3f}")
    print(f"locked = {fig['locked']}")
    print(f"settled_offset_ps = {fig['offset_ps']:.2f}")
    print(f"settled_offset_abs_ps = {abs(fig['offset_ps']):.2f}")
    print(f"settle_lock_us = {fig['lock_us']:.3f}")
    print(f"settled_dev_ps = {fig['tail_dev_ps']:.2f}")
    print(f"settle_start_err_ps = {fig['start_err_ps']:.1f}")
    print(f"settle_wall_s = {fig['wall']:.1f}")
    print(f"settle_points = {fig['points']}")
    num = numerics()
    print(f"settle_finest_ps = {num['finest'] * 1e12:g}")
    print(f"settle_fine_ps = {num['fine'] * 1e12:g}")
    print(f"settle_chgtol_fc = {(num['chgtol'] or 1e-14) * 1e15:g}")
    print(f"settle_loose_until_us = {LOOSE_US if num['loose'] else 0:g}")
    if fig["band_used"] != band:
        raise SimFailed(f"settling run: pll_ctrl drove band {fig['band_used']}, not the {band} it was given")
    bad = {n: v for n, v in fig["late"].items() if v != {"hold": 0, "preset": 0, "presetb": 1, "en": 1}[n]}
    if bad:
        raise SimFailed(f"settling run: at its end pll_ctrl drove {bad}")
    if IDEAL:
        print(f"bench loop: ideal stand-ins for {', '.join(IDEAL)}; the other runs are not made", file=sys.stderr)
        return 1

    # the step, transistors against the model
    t_resp, resp, offset = phase.step_response(fig["tr"], fig["err"], fig["t_swap"], RESPONSE_US * 1e-6,
                                               tail_us=OFFSET_US)
    t_model, resp_model, model_wall, model_gain, model_ratio = model
    print(f"step_offset_ps = {offset * 1e12:.2f}")
    print(f"step_first_ps = {resp[0] * 1e12:.1f}")
    print(f"step_peak_ps = {resp[np.argmax(np.abs(resp))] * 1e12:.1f}")
    print(f"step_end_ps = {resp[-1] * 1e12:.2f}")
    print(f"model_step_first_ps = {resp_model[0] * 1e12:.1f}")
    print(f"model_step_peak_ps = {resp_model[np.argmax(np.abs(resp_model))] * 1e12:.1f}")
    print(f"model_step_wall_s = {model_wall:.1f}")
    print(f"model_pd_gain_ua = {model_gain * 1e6:.2f}")
    print(f"model_pd_gain_ratio = {model_ratio:.4f}")
    for name, r in (("settling run", resp), ("model", resp_model)):
        if abs(r[0] + STEP_PS * 1e-12) > 0.5 * STEP_PS * 1e-12:
            raise SimFailed(f"{name}: the first error after the step is {r[0] * 1e12:.1f} ps, not about -{STEP_PS:g} ps")
    error_pct = phase.response_difference(t_resp, resp, t_model, resp_model, STEP_PS * 1e-12, RESPONSE_US * 1e-6)
    print(f"model_error_pct = {error_pct:.2f}")
    write_responses(t_resp, resp, t_model, resp_model)

    # ten reference cycles on transistors alone
    for key in ("count_ok", "count_min", "count_max", "sign_ok"):
        print(f"{key} = {ten[key]}")
    print(f"ten_start_err_ps = {ten['start_err_ps']:.1f}")
    print(f"ten_dvctrl_mv = {ten['dv_mv']:.3f}")
    print(f"ten_ref_buffer_ps = {ten['buffer_delay_ps']:.1f}")
    print(f"power_mw = {ten['power_mw']:.2f}")
    print(f"tran_s_per_us = {ten['s_per_us']:.0f}")
    print(f"ten_wall_s = {ten['wall']:.1f}")
    print(f"loop_wall_s = {time.monotonic() - started:.0f}")
    own, runs = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"loop_cpu_s = {own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimFailed, ValueError) as exc:
        print(f"bench loop failed: {exc}", file=sys.stderr)
        sys.exit(1)
    except Exception as exc:  # cosim.CosimError and the like: a run that can't finish fails the bench
        print(f"bench loop failed: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(1)
