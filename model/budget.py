"""Linear phase-noise budget of the loop from the corner's simulated device noise."""
import math
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import brentq

import pllmodel

trapezoid = getattr(np, "trapezoid", None) or np.trapz

BOLTZMANN = 1.380649e-23
F_LOW = 10e3
F_HIGH = 40e6


class BudgetError(Exception):
    pass


def _positive(**values):
    for name, value in values.items():
        if value is None or not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value) or value <= 0:
            raise BudgetError(f"{name} must be a positive number, got {value!r}")


# ---- loop transfer ------------------------------------------------------------------------------
def filter_impedance(s, r_ohm, c1_f, c2_f):
    """Z(s) of R in series with C1, C2 across: (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    ctot = c1_f + c2_f
    return (1 + s * r_ohm * c1_f) / (s * ctot * (1 + s * r_ohm * c1_f * c2_f / ctot))


def open_loop(f_hz, icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, n, fref_hz=None):
    """Loop gain G(f) = Icp/(2 pi) * Z * 2 pi Kvco / (N s), times exp(-s / (2 fref)) for the PFD's sampling when fref is given."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    gain = icp_a * kvco_hz_per_v * filter_impedance(s, r_ohm, c1_f, c2_f) / (n * s)
    if fref_hz:
        gain = gain * np.exp(-s / (2 * fref_hz))
    return gain


def loop_closed_form(icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, n, fref_hz=None):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the type-II third-order loop.

    Solved numerically on |G| = 1, which falls monotonically with frequency. With fref_hz the PFD's
    sampling is taken as a delay of half a reference period; it costs phase and leaves |G| alone.
    """
    _positive(icp_a=icp_a, r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f, kvco_hz_per_v=kvco_hz_per_v, n=n)
    if fref_hz is not None:
        _positive(fref_hz=fref_hz)
    args = (icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, n)

    def excess(log_f):
        return math.log(abs(open_loop(10 ** log_f, *args)))

    lo, hi = 0.0, 12.0
    if excess(lo) < 0 or excess(hi) > 0:
        raise BudgetError("the loop's unity-gain frequency lies outside 1 Hz to 1 THz")
    fc = 10 ** brentq(excess, lo, hi, xtol=1e-12)
    # phase of G written out, so that a margin near or below zero does not wrap
    w = 2 * np.pi * fc
    tau_zero = r_ohm * c1_f
    tau_pole = r_ohm * c1_f * c2_f / (c1_f + c2_f)
    delay = w / (2 * fref_hz) if fref_hz else 0.0
    pm = math.degrees(math.atan(w * tau_zero) - math.atan(w * tau_pole) - delay)
    return fc, pm


def transfers(f_hz, icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, n, fref_hz=None):
    """Closed-loop transfers to the output phase, as magnitudes squared.

    ref:    phase at the PFD's input (rad) -> output phase, N G / (1 + G), low-pass
    pump:   pump current (A) -> output phase, 2 pi N / Icp * G / (1 + G), low-pass
    vctrl:  open-loop noise voltage on vctrl (V) -> output phase, 2 pi Kvco / s / (1 + G), band-pass
    vco:    the free-running oscillator's phase -> output phase, 1 / (1 + G), high-pass
    """
    f = np.asarray(f_hz, dtype=float)
    g = open_loop(f, icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, n, fref_hz)
    closed = g / (1 + g)
    error = 1 / (1 + g)
    return {
        "ref": np.abs(n * closed) ** 2,
        "pump": np.abs(2 * np.pi * n / icp_a * closed) ** 2,
        "vctrl": np.abs(kvco_hz_per_v / f * error) ** 2,
        "vco": np.abs(error) ** 2,
    }


def integrate_jitter(f_hz, s_phi, f_out_hz, f_low=F_LOW, f_high=F_HIGH):
    """RMS jitter (s) of a single-sided output phase spectrum s_phi (rad^2/Hz) between f_low and f_high.

    The grid must span the band. Note that L(f) = s_phi / 2, so a flat L of -120 dBc/Hz over 10 kHz to
    40 MHz at 5 GHz integrates to 284.7 fs.
    """
    f = np.asarray(f_hz, dtype=float)
    s = np.asarray(s_phi, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise BudgetError("frequency grid and spectrum must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(s < 0) or np.any(np.diff(f) <= 0):
        raise BudgetError("spectrum must be finite and non-negative on a rising frequency grid")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise BudgetError(f"grid {f[0]:.3g}-{f[-1]:.3g} Hz does not span {f_low:.3g}-{f_high:.3g} Hz")
    _positive(f_out_hz=f_out_hz)
    band = (f >= f_low * (1 - 1e-9)) & (f <= f_high * (1 + 1e-9))
    phase_rms = math.sqrt(trapezoid(s[band], f[band]))
    return phase_rms / (2 * np.pi * f_out_hz)


def frequency_grid(points_per_decade=40, f_low=F_LOW, f_high=F_HIGH):
    decades = math.log10(f_high / f_low)
    return np.logspace(math.log10(f_low), math.log10(f_high), int(round(decades * points_per_decade)) + 1)


# ---- oscillator: impulse sensitivity from charge kicks --------------------------------------------
def rising_crossings(t, v):
    """Times at which v rises through zero, by linear interpolation between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3 or np.any(np.diff(t) <= 0):
        raise BudgetError("waveform must be two 1-D arrays of the same length on a rising time axis")
    i = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def isf_from_kicks(t_cross, t_kick, q_kick, width=0.0, window=6, disturbed=2):
    """Impulse sensitivity (rad/C) at each kick's phase, from the rising zero crossings of a kicked run.

    t_kick holds each kick's centre and width its duration. A kick of charge q at phase x shifts every
    later crossing by dt; its phase shift is -2 pi dt / T (earlier crossings lead). dt is the sum, over
    the period in which the kick starts and the next disturbed - 1 periods, of each period's excess over
    the trend of the undisturbed periods within `window` periods either side. The trend is a straight
    line, so the oscillator's slow settling drops out. The phase x is the kick's centre in its period,
    0 at the rising crossing.
    Returns (x, gamma), both sorted by x.
    """
    tc = np.asarray(t_cross, dtype=float)
    tk = np.asarray(t_kick, dtype=float)
    q = np.broadcast_to(np.asarray(q_kick, dtype=float), tk.shape)
    if tc.ndim != 1 or tc.size < 2 * window or np.any(np.diff(tc) <= 0):
        raise BudgetError("too few or unordered zero crossings for the kick analysis")
    if tk.ndim != 1 or tk.size < 4 or np.any(q == 0) or not np.all(np.isfinite(q)):
        raise BudgetError("need at least four kicks with non-zero charge")
    period = np.diff(tc)
    holder = np.searchsorted(tc, tk - width / 2, side="right") - 1
    if np.any(holder < 0) or np.any(holder + disturbed >= period.size) or np.any(tk >= tc[-1]):
        raise BudgetError("a kick falls outside the crossings")
    clean = np.ones(period.size, dtype=bool)
    for j in holder:
        clean[j:j + disturbed] = False
    index = np.arange(period.size)
    phase, gamma = [], []
    for j, t_k, q_k in zip(holder, tk, q):
        near = clean & (np.abs(index - j) <= window)
        if np.count_nonzero(near[:j]) < 2 or np.count_nonzero(near[j:]) < 2:
            raise BudgetError(f"kick at {t_k:.4g} s has too few undisturbed periods around it")
        slope, offset = np.polyfit(index[near], period[near], 1)
        trend = slope * index[j:j + disturbed] + offset
        shift = float(np.sum(period[j:j + disturbed] - trend))
        t_period = slope * j + offset
        phase.append(((t_k - tc[j]) / t_period) % 1.0)
        gamma.append(-2 * np.pi * shift / t_period / q_k)
    order = np.argsort(phase)
    return np.asarray(phase)[order], np.asarray(gamma)[order]


def isf_fit(x, gamma, harmonics=3):
    """Fourier series of the impulse sensitivity by least squares: [a0, a1, b1, a2, b2, ...]."""
    x = np.asarray(x, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    if x.shape != gamma.shape or x.size < 2 * harmonics + 2:
        raise BudgetError(f"need at least {2 * harmonics + 2} kicks for {harmonics} harmonics")
    basis = _isf_basis(x, harmonics)
    coef, *_ = np.linalg.lstsq(basis, gamma, rcond=None)
    return coef


def _isf_basis(x, harmonics):
    columns = [np.ones_like(x)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * x), np.sin(2 * np.pi * k * x)]
    return np.column_stack(columns)


def isf_eval(coef, x):
    harmonics = (len(coef) - 1) // 2
    return _isf_basis(np.atleast_1d(np.asarray(x, dtype=float)), harmonics) @ coef


# ---- decks ---------------------------------------------------------------------------------------
# 16 kicks four periods apart read the jitter at tt 0.002 ps under 24 kicks five apart, and 16 five
# apart 0.012 ps over it: the flicker's part through the ISF's small DC term moves with the set of kicks
KICKS = 16
KICK_SPACING = 4           # periods between kicks: two disturbed, the rest clean
KICK_CHARGE = 20e-15       # about 1.5 % of the tank's charge swing: 10, 20 and 40 fC agree within 2 % (tt)
KICK_WIDTH = 6e-12
KICK_EDGE = 2e-12
KICK_START = 4e-9          # past the start-up, while the period still settles slowly
TRAN_STEP = 2e-12
# bias points of the cycle for the tank's .noise: 12 read the jitter at tt within 0.0001 ps of 16, and 8
# 0.006 ps under it
TANK_POINTS = 12


def _supplies(p):
    vdd = p["vdd_v"]
    bits = [(p["band"] >> k) & 1 for k in range(4)]
    lines = [f"Vdd vdd 0 {vdd}", f"Ven en 0 {vdd}", "Vps0 ps0 0 0", "Vps1 ps1 0 0"]
    lines += [f"Vb{k} b{k} 0 {vdd * bit}" for k, bit in enumerate(bits)]
    return "\n".join(lines)


def kick_times(p):
    period = 1 / (p["n"] * p["fref_hz"])
    step = (KICK_SPACING + 1 / KICKS + 0.013) * period
    return KICK_START + step * np.arange(KICKS)


def kick_deck(p):
    """The oscillator in the picked band at the lock point, with its real tank loads, kicked KICKS times."""
    amplitude = KICK_CHARGE / (KICK_WIDTH - KICK_EDGE)
    points = ["0 0"]
    for start in kick_times(p) - KICK_WIDTH / 2:
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {amplitude:.6e}",
                   f"{start + KICK_WIDTH - KICK_EDGE:.6e} {amplitude:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    period = 1 / (p["n"] * p["fref_hz"])
    t_stop = kick_times(p)[-1] + (KICK_SPACING + 4) * period
    pwl = "\n+ ".join(" ".join(points[i:i + 4]) for i in range(0, len(points), 4))
    return f"""
{_supplies(p)}
Xbias vdd 0 en ps0 ps1 iref vbn vpre bias
* the pump's reference branch, which holds iref in the loop
Viref vdd iref 0.8
Vc vctrl 0 {p['vctrl_v']}
Xosc vdd 0 en vbn vctrl b0 b1 b2 b3 tankp tankn osc
Xd2 vdd 0 vbn tankp tankn d2p d2n div2cml
Xbf vdd 0 vbn tankp tankn bop bon cmlbuf
Cbp bop 0 140f
Cbn bon 0 140f
Istart tankp tankn pwl(0 0 10p 10m 60p 10m 70p 0)
* charge kicks into tankp, {KICK_CHARGE * 1e15:.0f} fC each, one every {KICK_SPACING} periods and a little later in the cycle each time
Ikick 0 tankp pwl({pwl})
.tran {TRAN_STEP:.3e} {t_stop:.6e} 0 {TRAN_STEP:.3e}
.control
run
wrdata kicks.txt v(tankp) v(tankn)
.endc
"""


NOISE_START = 1e3
NOISE_STOP = 1e9


def loop_noise_deck(p):
    """Pump (with the bias cell) and filter at the lock point, each alone, for .noise.

    The pump has both switches on, as during the PFD's reset pulse, and vctrl held by a source whose
    current is its output noise. The filter's vctrl floats but for a noiseless 1 Tohm to the lock
    point, so its .noise is the open-loop noise voltage of R and the preset switch.
    """
    vdd = p["vdd_v"]
    return f"""
{_supplies(p)}
Xbias vdd 0 en ps0 ps1 iref vbn vpre bias
Xcp vdd 0 en iref up upb dn dnb vctrl cp
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Vlock lock 0 {p['vctrl_v']}
Vout vctrl lock 0
Hout pump 0 Vout 1
Xlf fvctrl 0 fpre fpreb vpre lf
Vfpre fpre 0 0
Vfpreb fpreb 0 {vdd}
Rdc fvctrl lock 1e12 noisy=0
* .noise wants an input source with an AC value; this one drives nothing
Vnin nin 0 0 ac 1
Rnin nin 0 1k noisy=0
.control
set filetype=binary
noise v(pump) Vnin dec 10 {NOISE_START:g} {NOISE_STOP:g} 1
setplot noise1
write pump.raw
noise v(fvctrl) Vnin dec 10 {NOISE_START:g} {NOISE_STOP:g}
setplot noise3
wrdata filter.txt onoise_spectrum
.endc
"""


TANK_OUTPUTS = ("v(hp)", "v(hn)", "v(hp,hn)")
SWEEP_DECADES = 6          # down from the oscillation frequency
SWEEP_POINTS = 4           # a decade
FLICKER_TOP = 2e7          # sweep points up to here carry the flicker terms


def tank_sweep(f0):
    """The tank .noise sweep's frequencies: it ends exactly on f0, where the white terms are read."""
    return f0 * 10.0 ** (np.arange(-SWEEP_POINTS * SWEEP_DECADES, 1) / SWEEP_POINTS)


def tank_noise_deck(p, tank_p, tank_n, first=0):
    """Noise currents into the tank nodes, held at the cycle's voltages, device by device.

    The coil hangs on its own pair of held nodes at vdd, its current added to the tank node's, so its
    noise counts at the oscillation frequency while its DC current does not flow in the holding sources.
    """
    f0 = p["n"] * p["fref_hz"]
    sweep = f"dec {SWEEP_POINTS} {f0 / 10 ** SWEEP_DECADES:.6g} {f0:.6g}"
    # Every plot is destroyed once written, so each analysis's spectra are noise1 again. The 18 plots
    # of every device's parts, kept and written as ASCII, took a third of the run. The binary files
    # hold the same values to 6e-16, and bench model printed every figure the same at all five corners.
    lines = []
    for j, (vp, vn) in enumerate(zip(tank_p, tank_n), start=first):
        lines += [f"alter Vtp dc = {vp:.6f}", f"alter Vtn dc = {vn:.6f}"]
        for k, out in enumerate(TANK_OUTPUTS):
            lines += [f"noise {out} Vnin {sweep} 1", "setplot noise1", f"write tank_{j}_{k}.raw", "destroy all"]
    body = "\n".join(lines)
    return f"""
{_supplies(p)}
Xbias vdd 0 en ps0 ps1 iref vbn vpre bias
Viref vdd iref 0.8
Vc vctrl 0 {p['vctrl_v']}
Xvco vdd 0 en vbn tankp tankn vco
Xvar vdd 0 tankp tankn vctrl varactor
Xbank vdd 0 tankp tankn b0 b1 b2 b3 capbank
Xd2 vdd 0 vbn tankp tankn d2p d2n div2cml
Xbf vdd 0 vbn tankp tankn bop bon cmlbuf
Cbp bop 0 140f
Cbn bon 0 140f
* tank nodes held; each holding source's current is that node's noise current
Vtp tp 0 {p['vdd_v']}
Vtn tn 0 {p['vdd_v']}
Vap tp tankp 0
Van tn tankn 0
Xcoil cp cn vdd coil
Vcp ccp 0 {p['vdd_v']}
Vcn ccn 0 {p['vdd_v']}
Vacp ccp cp 0
Vacn ccn cn 0
Hp hp hcp Vap 1
Hcp hcp 0 Vacp 1
Hn hn hcn Van 1
Hcn hcn 0 Vacn 1
Vnin nin 0 0 ac 1
Rnin nin 0 1k noisy=0
* Straight to source stepping: at ff, gmin stepping failed at every bias point and took 2 s each.
.options gminsteps=0
.control
set filetype=binary
{body}
.endc
"""


# ---- reading the runs ------------------------------------------------------------------------------
def read_raw(path):
    """Vectors of an ngspice raw file of real data, binary or ASCII, as {name: array}."""
    try:
        with open(path, "rb") as f:
            data = f.read()
        binary = data.find(b"Binary:\n")
        head = (data[:binary] if binary >= 0 else data).decode("ascii", "replace").splitlines()
        nvars = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
        npoints = int(next(l for l in head if l.startswith("No. Points:")).split(":")[1])
        if not any(l.startswith("Flags:") and "real" in l for l in head):
            raise ValueError("the data are not real")
        start = head.index("Variables:") + 1
        names = [head[start + k].split()[1] for k in range(nvars)]
        if binary >= 0:
            values = np.frombuffer(data, dtype="<f8", offset=binary + len(b"Binary:\n"))
            table = values.reshape(npoints, nvars)
        else:
            values = " ".join(head[head.index("Values:") + 1:]).split()
            table = np.array(values, dtype=float).reshape(npoints, nvars + 1)[:, 1:]
    except (OSError, StopIteration, ValueError, IndexError) as err:
        raise BudgetError(f"{path}: not a readable raw file ({err})") from err
    return {name: table[:, k] for k, name in enumerate(names)}


def device_noise(raw):
    """Each device's whole output noise density from a .noise raw file with its parts, {name: array}.

    A device's total is the vector whose name, with _1overf or .1overf added, is also there.
    """
    totals = {name[:-7] for name in raw if name.endswith((".1overf", "_1overf"))}
    missing = sorted(name for name in totals if name not in raw)
    if not totals or missing:
        raise BudgetError(f"no device noise parts in the raw file{': ' + missing[0] if missing else ''}")
    return {name: raw[name] for name in totals}


def in_bias(name):
    return ".xbias." in name


def loglog_interp(f_new, f, s):
    """Interpolate a positive spectrum in log-log; beyond either end, extend the end's slope."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.size < 2 or np.any(np.diff(f) <= 0) or np.any(~np.isfinite(s)) or np.any(s < 0):
        raise BudgetError("spectrum to interpolate must be finite, non-negative, on a rising grid")
    lf, ls = np.log(f), np.log(np.maximum(s, 1e-300))
    x = np.log(np.asarray(f_new, dtype=float))
    y = np.interp(x, lf, ls)
    low, high = x < lf[0], x > lf[-1]
    y[low] = ls[0] + (x[low] - lf[0]) * (ls[1] - ls[0]) / (lf[1] - lf[0])
    y[high] = ls[-1] + (x[high] - lf[-1]) * (ls[-1] - ls[-2]) / (lf[-1] - lf[-2])
    return np.exp(y)


# ---- spectra of the sources ----------------------------------------------------------------------
def pump_current_noise(f_hz, f_sim, s_on, duty):
    """The pump's average output current noise (A^2/Hz) from its noise while both switches conduct.

    The pump conducts for the reset pulse only, a fraction duty of each reference period. Its slow
    (flicker) noise is then scaled by duty^2, its white floor by duty.
    """
    if not 0 < duty < 1:
        raise BudgetError(f"pump duty {duty!r} must lie between 0 and 1")
    f_sim = np.asarray(f_sim, dtype=float)
    s_on = np.asarray(s_on, dtype=float)
    floor_band = (f_sim >= 1e6) & (f_sim <= 1e8)
    if not np.any(floor_band):
        raise BudgetError("the pump's .noise must reach 1-100 MHz for its white floor")
    floor = float(np.min(s_on[floor_band]))
    return duty ** 2 * loglog_interp(f_hz, f_sim, s_on) + duty * (1 - duty) * floor


def oscillator_phase_noise(f_hz, coef, white, flicker, f_flicker):
    """The free-running oscillator's phase noise (rad^2/Hz) in two parts, white and flicker.

    white: [M, 3] noise PSDs (A^2/Hz) at the oscillation frequency into tankp, tankn and their
    difference, at M bias points evenly spread over the cycle from the rising crossing. flicker:
    {device: [M, 3, len(f_flicker)]} the same for each device's 1/f part. The ISF of tankn is that of
    tankp half a cycle later.

    White terms add as mean over the cycle of (Gp^2 Spp + Gn^2 Snn + 2 Gp Gn Cpn) / w^2, with the
    correlation Cpn = (Spp + Snn - Sdd) / 2. A device's flicker is slow, so its effective sensitivity is
    the mean over the cycle of Gp*hp + Gn*hn, with hp, hn its transfers into the two nodes. Their
    relative sign is the correlation's, and the pair's sign is kept continuous from one bias point to
    the next: where one node takes nearly all of a source, the correlation says nothing.
    """
    f = np.asarray(f_hz, dtype=float)
    white = np.asarray(white, dtype=float)
    points = white.shape[0]
    if white.ndim != 2 or white.shape[1] != 3 or points < 4:
        raise BudgetError("white tank noise must be [points, 3] with at least 4 points")
    x = np.arange(points) / points
    gp, gn = isf_eval(coef, x), isf_eval(coef, x + 0.5)
    pp, nn, dd = white.T
    w = np.mean(gp ** 2 * pp + gn ** 2 * nn + (gp * gn) * (pp + nn - dd))

    effective = np.zeros(len(f_flicker))
    for device, s in flicker.items():
        s = np.asarray(s, dtype=float)
        if s.shape != (points, 3, len(f_flicker)):
            raise BudgetError(f"flicker of {device} has shape {s.shape}")
        hp = np.sqrt(s[:, 0, :])
        hn = np.sign(s[:, 0, :] + s[:, 1, :] - s[:, 2, :]) * np.sqrt(s[:, 1, :])
        sign = np.ones(hp.shape)
        for m in range(hp.shape[1]):
            reference = None
            for j in range(points):
                v = np.array([hp[j, m], hn[j, m]])
                if reference is not None and v @ reference < 0:
                    sign[j, m] = -1
                if reference is None or np.hypot(*v) > 1e-3 * np.hypot(*reference):
                    reference = sign[j, m] * v
        e = np.mean(sign * (gp[:, None] * hp + gn[:, None] * hn), axis=0)
        effective += e ** 2
    omega2 = (2 * np.pi * f) ** 2
    return {
        "white": np.full_like(f, w) / omega2,
        "flicker": loglog_interp(f, f_flicker, effective) / omega2,
    }


EDGES = 20                 # CMOS edges from the tank to the pump's switches, both PFD inputs
EDGE_CAP = 20e-15          # switching node, gate and wire
EDGE_TIME = 50e-12         # 10-90 % edge, the plan's limit for fb into the PFD


def edge_phase_noise(fref_hz, vdd_v, temp_c=27.0):
    """Phase noise (rad^2/Hz at the PFD, white) of the dividers' and PFD's edges: kT/C over the slew.

    Not simulated: an estimate with the constants above, for a part the plan expects to be small.
    """
    _positive(fref_hz=fref_hz, vdd_v=vdd_v)
    kt = BOLTZMANN * (temp_c + 273.15)
    slew = 0.8 * vdd_v / EDGE_TIME
    sigma_t2 = EDGES * kt / EDGE_CAP / slew ** 2
    sigma_phase2 = (2 * np.pi * fref_hz) ** 2 * sigma_t2
    return 2 * sigma_phase2 / fref_hz


# ---- the budget at one corner ----------------------------------------------------------------------
class Budget:
    """jitter_ps, parts_ps {source: ps}, f_hz, output {source: rad^2/Hz}, free_running (rad^2/Hz), notes."""

    def __init__(self, f_hz, output, free_running, notes, f_out_hz):
        self.f_hz = f_hz
        self.output = output
        self.free_running = free_running
        self.notes = notes
        self.parts_ps = {name: integrate_jitter(f_hz, s, f_out_hz) * 1e12 for name, s in output.items()}
        self.jitter_ps = integrate_jitter(f_hz, sum(output.values()), f_out_hz) * 1e12


def loop_values(params, band=None):
    """The budget's values from the model's parameter set (model/pllmodel.py) at one band.

    Without a band, the band that holds 5.0 GHz nearest the 0.85 V preset is taken. icp_a is the phase
    detector's gain at the band's lock point (pllmodel.pd_gain: the measured charge a cycle per unit of
    skew, or the DC current where none was measured), icp_dc_a the pump's DC current.
    """
    try:
        pllmodel.check_params(params)
    except ValueError as err:
        raise BudgetError(str(err)) from err
    holding = pllmodel.holding_bands(params)
    if not holding:
        raise BudgetError("no band holds 5.0 GHz inside the control range")
    if band is None:
        band = min(holding, key=lambda b: abs(holding[b][0] - pllmodel.VMID))
    if band not in holding:
        raise BudgetError(f"band {band} does not hold 5.0 GHz inside the control range")
    vctrl, kvco = holding[band]
    return {
        "icp_a": float(pllmodel.pd_gain(params, vctrl)), "icp_dc_a": (params["iup"] + params["idn"]) / 2,
        "r_ohm": params["r"], "c1_f": params["c1"],
        "c2_f": params["c2"], "kvco_hz_per_v": kvco, "n": int(params["n"]), "fref_hz": params["fref"],
        "band": int(band), "vctrl_v": float(vctrl), "vdd_v": params["vdd"], "reset_s": params["reset"],
        "temp_c": float(params.get("temp", 27.0)),
    }


LOOP_KEYS = ("icp_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "n", "fref_hz")


def jitter(params, folder, run_deck, band=None, points_per_decade=40):
    """Integrated jitter (10 kHz to 40 MHz) of the loop at the corner the decks run at.

    params is the model's parameter set (model/pllmodel.py); band as in loop_values. run_deck(name,
    body, outputs) -> (run folder, log, wall time) runs one deck at the corner, as model/loop.py's
    run_deck does; the runs go to folder/jitter/, with the spectra for the plot in spectra.txt. Two
    decks run at a time: the oscillator kicked in one transient beside the pump's and filter's .noise,
    then the tank's .noise at its bias points, half of them in each deck. Returns a Budget whose parts
    are pump, bias (the bias cell's noise through the pump and the oscillator's tail), filter,
    oscillator and dividers_pfd.

    ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
    estimate from simulated sensitivities and device noise:
    - pump: .noise of cp with the bias cell, both switches on, vctrl held at the lock point; it
      conducts for the reset pulse only (pump_current_noise)
    - filter: .noise of lf alone, preset off: R and the switch's leakage
    - oscillator: the ISF of tankp from charge kicks in one transient of the osc level with the bias
      cell and the divider's and buffer's inputs as load (tankn's is the same half a cycle later), and
      the noise currents of every device and the coil into the tank nodes, held at TANK_POINTS points
      of the cycle (quasi-static): white at the oscillation frequency, flicker device by device
    - dividers and PFD: not simulated, kT/C of their edges (edge_phase_noise)
    Left out: the reference's own noise, supply noise, the bias cell's noise into the divider's and
    buffer's tails, and the tail node's dynamics within the cycle.
    """
    p = loop_values(params, band)
    loop = {k: p[k] for k in LOOP_KEYS}
    f0 = p["n"] * p["fref_hz"]
    base = os.path.join(folder, "jitter")

    with ThreadPoolExecutor(2) as pool:
        kicked = pool.submit(run_deck, os.path.join(base, "osc_kicks"), kick_deck(p), ["kicks.txt"])
        noisy = pool.submit(run_deck, os.path.join(base, "loop_noise"), loop_noise_deck(p), ["pump.raw", "filter.txt"])
        kick_folder = kicked.result()[0]
        noise_folder = noisy.result()[0]

    # impulse sensitivity from the kicks
    wave = _table(os.path.join(kick_folder, "kicks.txt"), 4)
    t, vp, vn = wave[:, 0], wave[:, 1], wave[:, 3]
    crossings = rising_crossings(t, vp - vn)
    if crossings.size < 2 or abs((crossings[-1] - crossings[-2]) * f0 - 1) > 0.05:
        raise BudgetError("the kicked oscillator does not run near N * fref at the lock point")
    x, gamma = isf_from_kicks(crossings, kick_times(p), KICK_CHARGE, width=KICK_WIDTH)
    coef = isf_fit(x, gamma)

    # tank noise at the bias points of the last cycle
    cycle = crossings[-2] + (crossings[-1] - crossings[-2]) * np.arange(TANK_POINTS) / TANK_POINTS
    tank_p, tank_n = np.interp(cycle, t, vp), np.interp(cycle, t, vn)
    half = TANK_POINTS // 2
    with ThreadPoolExecutor(2) as pool:
        halves = []
        for k in range(2):
            part = slice(k * half, (k + 1) * half)
            deck = tank_noise_deck(p, tank_p[part], tank_n[part], k * half)
            halves.append(pool.submit(run_deck, os.path.join(base, f"tank_noise_{k}"), deck))
        tank_folders = [h.result()[0] for h in halves]

    sweep = tank_sweep(f0)
    low = sweep <= FLICKER_TOP
    white = {True: np.zeros((TANK_POINTS, 3)), False: np.zeros((TANK_POINTS, 3))}
    flicker = {True: {}, False: {}}
    for j in range(TANK_POINTS):
        for k in range(len(TANK_OUTPUTS)):
            path = os.path.join(tank_folders[j // half], f"tank_{j}_{k}.raw")
            raw = read_raw(path)
            freq = raw.get("frequency", np.zeros(0))
            if freq.shape != sweep.shape or not np.allclose(freq, sweep, rtol=1e-6):
                raise BudgetError(f"{path}: not the tank's noise sweep")
            for name, density in device_noise(raw).items():
                white[in_bias(name)][j, k] += density[-1] ** 2
            for name, density in raw.items():
                if name.endswith("1overf"):
                    shape = (TANK_POINTS, 3, np.count_nonzero(low))
                    flicker[in_bias(name)].setdefault(name, np.zeros(shape))[j, k] = density[low] ** 2
            # every device's parts at every point, some 500 kB a file: read once, then dropped
            os.remove(path)

    # spectra by source, the bias cell's apart
    f = frequency_grid(points_per_decade)
    free = {bias: oscillator_phase_noise(f, coef, white[bias], flicker[bias], sweep[low]) for bias in (False, True)}
    pump_raw = read_raw(os.path.join(noise_folder, "pump.raw"))
    pump_on = {bias: np.zeros(len(pump_raw["frequency"])) for bias in (False, True)}
    for name, density in device_noise(pump_raw).items():
        pump_on[in_bias(name)] += density ** 2
    filt = _table(os.path.join(noise_folder, "filter.txt"), 2)
    duty = p["reset_s"] * p["fref_hz"]
    gains = transfers(f, **loop)
    pump = {bias: gains["pump"] * pump_current_noise(f, pump_raw["frequency"], pump_on[bias], duty)
            for bias in (False, True)}
    tail = gains["vco"] * sum(free[True].values())
    output = {
        "pump": pump[False],
        "bias": pump[True] + tail,
        "filter": gains["vctrl"] * loglog_interp(f, filt[:, 0], filt[:, 1] ** 2),
        "oscillator": gains["vco"] * sum(free[False].values()),
        "dividers_pfd": gains["ref"] * edge_phase_noise(p["fref_hz"], p["vdd_v"], p["temp_c"]),
    }
    free_running = {f"{part}{'_bias' if bias else ''}": spectrum
                    for bias in (False, True) for part, spectrum in free[bias].items()}

    fc, pm = loop_closed_form(**loop)
    rms = math.sqrt(coef[0] ** 2 + np.sum(np.asarray(coef[1:]) ** 2) / 2)
    total_free = sum(free_running.values())
    notes = {"band": p["band"], "vctrl_v": p["vctrl_v"], "kvco_mhzv": p["kvco_hz_per_v"] / 1e6,
             "fc_mhz": fc / 1e6, "pm_deg": pm, "duty": duty, "isf_rms": rms, "isf_dc": float(coef[0]),
             "isf_residual": float(np.std(gamma - isf_eval(coef, x))),
             "osc_1mhz_dbc": float(10 * np.log10(np.interp(1e6, f, total_free) / 2)),
             "pump_on_pa_rthz": 1e12 * math.sqrt(np.interp(1e7, pump_raw["frequency"], pump_on[False] + pump_on[True])),
             "bias_via_pump_fs": integrate_jitter(f, pump[True], f0) * 1e15,
             "bias_via_tail_fs": integrate_jitter(f, tail, f0) * 1e15}
    result = Budget(f, output, free_running, notes, f0)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    write_spectra(result, os.path.join(os.path.dirname(kick_folder), "spectra.txt"), corner)
    return result


def write_spectra(result, path, corner):
    """The output phase noise by source as a table for the plot (model/plot_noise.py)."""
    names = list(result.output)
    parts = " ".join(f"{name} {result.parts_ps[name] * 1e3:.1f}" for name in names)
    header = [f"model/budget.py, corner {corner}: output phase noise L(f) in dBc/Hz by source and free-running oscillator",
              f"jitter_fs_10khz_40mhz {corner} total {result.jitter_ps * 1e3:.1f} {parts}",
              "f_hz " + " ".join(names) + " total oscillator_free_running"]
    columns = [result.f_hz] + [result.output[n] for n in names] + [sum(result.output.values()), sum(result.free_running.values())]
    table = np.column_stack([columns[0]] + [10 * np.log10(c / 2) for c in columns[1:]])
    np.savetxt(path, table, fmt="%.6g", header="\n".join(header))


def _table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise BudgetError(f"{path}: {err}") from err
    if data.shape[1] < columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BudgetError(f"{path}: expected {columns} finite columns")
    return data
