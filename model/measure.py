"""Block runs at one corner that give the behavioural model its parameters.

Each run is a transistor deck at the corner that signoff sets up (SIGNOFF_HEADER, SIGNOFF_NETLIST),
written and run by model/runner.py's run_deck, up to four at a time. measure_all() returns the
parameter set of model/pllmodel.py; the reduction of each run's output is a function of its own so
that tests can feed it a known answer.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runner  # noqa: E402
import pllmodel  # noqa: E402

FREF = 156.25e6
N = 32
LEVELS = [0.4, 0.625, 0.85, 1.075, 1.3]
# ngspice runs at once; LEITCLOCK_JOBS lowers it on a shared machine
PARALLEL = int(os.environ.get("LEITCLOCK_JOBS", "4"))


def read_columns(path, count, rows=3):
    """wrdata output: (x, [count vectors]) from its column pairs, at least rows of them."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 * count or data.shape[0] < rows:
        raise ValueError(f"{path}: expected {count} vectors, got shape {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def echoed(log, name):
    """The number the deck echoed as 'name = value'."""
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            return float(parts[1])
    raise ValueError(f"the run printed no {name}")


# ---- pump and bias ------------------------------------------------------------------------------
# The figures are read at 0.85 V and where each source falls to half near the rails. Under HSPICE
# compatibility (ngbehavior=hsa) every DC sweep point is a whole operating point with gmin stepping,
# some 0.14 s each, so each source is swept only over the spans it needs: at the two grid points about
# 0.85 V, near the rails first every 0.1 V, then on the 20 mV grid inside the two points where the
# source falls through half. Against 0.82-0.88 V and fine runs that repeated their end points, bench
# model printed every figure the same at all five corners.
SWEEP_STEP = 0.02
COARSE_STEP = 0.1
SWEEP_SPANS = {"low": (0.0, 0.5), "mid": (0.84, 0.86), "high": (1.2, None)}
PUMP_SWEEPS = {"up": ["mid", "high"], "dn": ["low", "mid"], "idle": ["mid"]}
# the span of each source where it falls to half, and the way from 0.85 V to it
RANGE_ENDS = {"up": ("high", 1), "dn": ("low", -1)}


def sweep_plan(vdd):
    """{source: [(span, start, stop, step)]}: the mid span on the fine grid, the rails' spans coarse."""
    plan = {}
    for source, spans in PUMP_SWEEPS.items():
        plan[source] = []
        for name in spans:
            start, stop = SWEEP_SPANS[name]
            step = SWEEP_STEP if name == "mid" else COARSE_STEP
            plan[source].append((name, start, vdd if stop is None else stop, step))
    return plan


def _sweeps(plan, source):
    lines = []
    for name, start, stop, step in plan.get(source, []):
        lines += [f"dc Vctl {start:.4f} {stop:.4f} {step:g}", f"wrdata {source}_{name}.txt i(Vctl)"]
    return "\n".join(lines)


def pump_deck(vdd, plan=None, presets=True):
    plan = plan or sweep_plan(vdd)
    ops = f"""op
let x = v(vpre)
echo "vpre00 = $&x"
alter Vp0 dc = {vdd}
op
let x = v(vpre)
echo "vpre01 = $&x"
alter Vp0 dc = 0
alter Vp1 dc = {vdd}
op
let x = v(vpre)
echo "vpre10 = $&x"
alter Vp1 dc = 0""" if presets else ""
    return f"""
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vp0 psel0 0 0
Vp1 psel1 0 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vctl vctrl 0 0.85
Xbias vdd 0 en psel0 psel1 iref vbn vpre bias
Xcp vdd 0 en iref up upb dn dnb vctrl cp
* Every sweep point is a whole operating point (hsa), and direct Newton never converges there: straight
* to gmin stepping. The sweeps came out the same to 2e-15 A at tt, 17 % faster.
.options noopiter
* the VCO's tail as vbn's load
XMt tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=65 mult=65 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtail tail 0 0.4
.control
{ops}
{_sweeps(plan, "up")}
alter Vup dc = 0
alter Vupb dc = {vdd}
alter Vdn dc = {vdd}
alter Vdnb dc = 0
{_sweeps(plan, "dn")}
alter Vdn dc = 0
alter Vdnb dc = {vdd}
{_sweeps(plan, "idle")}
.endc
"""


def half_bracket(v, i, v_mid=0.85, direction=1):
    """The two neighbouring sweep points between which a source's current, i at the points v (rising),
    first falls below half its value at v_mid on the way from v_mid in direction (+1 up, -1 down);
    None when it does not within the sweep."""
    v, i = np.asarray(v, dtype=float), np.asarray(i, dtype=float)
    i = i * np.sign(np.interp(v_mid, v, i))
    half = float(np.interp(v_mid, v, i)) / 2
    order = np.nonzero(v >= v_mid)[0] if direction > 0 else np.nonzero(v <= v_mid)[0][::-1]
    for a, b in zip(order[:-1], order[1:]):
        if i[a] >= half > i[b]:
            return tuple(sorted((float(v[a]), float(v[b]))))
    return None


def pump_figures(up, dn, idle, v_mid=0.85):
    """Pump currents at v_mid, and its output range.

    up, dn and idle are (vctrl, current) sweeps of the current into the vctrl source (positive: the
    pump raises vctrl) with up only, down only and both off; each may have gaps between its spans. The
    range ends where each source falls to half its value at v_mid, and must not lie in a gap.
    """
    def sweep(pair, name):
        v, i = (np.asarray(x, dtype=float) for x in pair)
        if v.shape != i.shape or len(v) < 2 or np.any(np.diff(v) <= 0) or not (v[0] <= v_mid <= v[-1]):
            raise ValueError(f"pump sweep {name}: vctrl must rise through {v_mid} V")
        return v, i

    v_up, i_up = sweep(up, "up")
    v_dn, i_dn = sweep(dn, "down")
    v_idle, i_idle = sweep(idle, "idle")
    i_dn = -i_dn
    iup = float(np.interp(v_mid, v_up, i_up))
    idn = float(np.interp(v_mid, v_dn, i_dn))
    if iup <= 0 or idn <= 0:
        raise ValueError(f"pump: no current at {v_mid} V (up {iup:.3g} A, down {idn:.3g} A)")

    def edge(v, i, ref, rising):
        step = float(np.min(np.diff(v)))
        above = i >= ref / 2
        k = int(np.argmin(np.abs(v - v_mid)))
        direction = 1 if rising else -1
        while 0 <= k + direction < len(v) and above[k + direction]:
            k += direction
        if not 0 <= k + direction < len(v):
            return float(v[k])
        j = k + direction
        if abs(v[j] - v[k]) > 1.5 * step:
            raise ValueError(f"pump: the range end lies between {min(v[j], v[k]):.3f} and {max(v[j], v[k]):.3f} V, "
                             "outside the swept spans")
        return float(v[k] + (ref / 2 - i[k]) * (v[j] - v[k]) / (i[j] - i[k]))

    return {"iup": iup, "idn": idn, "ileak": float(-np.interp(v_mid, v_idle, i_idle)),
            "vmin": edge(v_dn, i_dn, idn, rising=False), "vmax": edge(v_up, i_up, iup, rising=True)}


def read_sweep(folder, source, spans):
    """(v, i) of a source from its spans' files in folder, in rising v."""
    parts = [read_columns(os.path.join(folder, f"{source}_{name}.txt"), 1, rows=2) for name in spans]
    return merge_sweeps([(v, i) for v, (i,) in parts])


def merge_sweeps(parts):
    """Sweeps (v, i) joined in rising v; none may repeat a point of another (within 0.1 mV)."""
    v = np.concatenate([np.asarray(p[0], dtype=float) for p in parts])
    i = np.concatenate([np.asarray(p[1], dtype=float) for p in parts])
    order = np.argsort(v, kind="stable")
    v, i = v[order], i[order]
    if np.any(np.diff(v) < 1e-4):
        raise ValueError("pump sweep: two spans share a point")
    return v, i


def refine(coarse, fine):
    """A coarse sweep with its points from the fine sweep's first to its last replaced by the fine ones."""
    v, i = (np.asarray(x, dtype=float) for x in coarse)
    fv = np.asarray(fine[0], dtype=float)
    if len(fv) < 2:
        raise ValueError("pump sweep: the fine span has fewer than two points")
    outside = (v < fv[0] - 1e-4) | (v > fv[-1] + 1e-4)
    return merge_sweeps([(v[outside], i[outside]), fine])


def measure_pump(vdd):
    plan = sweep_plan(vdd)
    outputs = [f"{source}_{name}.txt" for source, spans in plan.items() for name, *_ in spans]
    folder, log, _ = runner.run_deck("m_pump", pump_deck(vdd, plan), outputs)
    sweeps = {source: read_sweep(folder, source, [name for name, *_ in spans]) for source, spans in plan.items()}

    # the range ends again on the fine grid, inside the coarse points that bracket them
    fine = {}
    for source, (span, direction) in RANGE_ENDS.items():
        bracket = half_bracket(*sweeps[source], direction=direction)
        if bracket is not None and bracket[1] - bracket[0] > 1.5 * SWEEP_STEP:
            fine[source] = [(f"{span}_fine", bracket[0] + SWEEP_STEP, bracket[1] - SWEEP_STEP, SWEEP_STEP)]
    if fine:
        outputs = [f"{source}_{name}.txt" for source, spans in fine.items() for name, *_ in spans]
        fine_folder, _, _ = runner.run_deck("m_pump_fine", pump_deck(vdd, fine, presets=False), outputs)
        for source, spans in fine.items():
            sweeps[source] = refine(sweeps[source], read_sweep(fine_folder, source, [spans[0][0]]))
    out = pump_figures(sweeps["up"], sweeps["dn"], sweeps["idle"])
    for k in ("vpre00", "vpre01", "vpre10"):
        out[k] = echoed(log, k)
    return out


# ---- filter ---------------------------------------------------------------------------------------
def lf_deck(vdd, vpre):
    return f"""
Vp preset 0 0
Vpb presetb 0 {vdd}
Vv vpre 0 {vpre}
Vx vctrl 0 dc {vpre} ac 1
Xlf vctrl 0 preset presetb vpre lf
.control
ac dec 20 1k 200meg
wrdata lf_ac.txt i(Vx)
alter Vp dc = {vdd}
alter Vpb dc = 0
alter Vx dc = {vpre + 0.01}
op
let g = -i(Vx)/0.01
echo "g_on = $&g"
.endc
"""


def filter_figures(freq, admittance):
    """(R, C1, C2) from the admittance Y = s*C2 + s*C1/(1 + s*R*C1) seen at vctrl.

    Re(Y) rises to 1/R well above 1/(R*C1); Im(Y)/w tends to C1 + C2 well below it and to C2 well above.
    A least-squares fit over the whole sweep then refines the three.
    """
    from scipy.optimize import least_squares

    f = np.asarray(freq, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    if len(f) < 20 or not np.all(np.isfinite(y)):
        raise ValueError("filter sweep: too few or non-finite points")
    w = 2 * np.pi * f
    if y.real[-1] <= 0 or y.imag[0] <= 0 or y.imag[-1] <= 0:
        raise ValueError("filter sweep: the admittance is not that of a passive R-C filter")
    r0 = 1 / y.real[-1]
    c2_0 = y.imag[-1] / w[-1]
    c1_0 = y.imag[0] / w[0] - c2_0
    if c1_0 <= 0:
        raise ValueError("filter sweep: no C1 seen below the zero")

    def model(x):
        r, c1, c2 = np.exp(x)
        s = 1j * w
        return s * c2 + s * c1 / (1 + s * r * c1)

    def resid(x):
        d = (model(x) - y) / np.abs(y)
        return np.concatenate([d.real, d.imag])

    fit = least_squares(resid, np.log([r0, c1_0, c2_0]))
    r, c1, c2 = np.exp(fit.x)
    return float(r), float(c1), float(c2)


def switch_ron(g_on, r):
    """On-resistance of each preset switch (vctrl's and the R-C1 node's) from their DC conductance:
    g_on = 1/ron + 1/(r + ron)."""
    if g_on <= 1 / r:
        raise ValueError(f"preset switch: conductance {g_on:.3g} S is below that of R alone")
    lo, hi = 1e-3, 1e9
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        if 1 / mid + 1 / (r + mid) > g_on:
            lo = mid
        else:
            hi = mid
    return float(np.sqrt(lo * hi))


def measure_filter(vdd, vpre):
    folder, log, _ = runner.run_deck("m_lf", lf_deck(vdd, vpre), ["lf_ac.txt"])
    data = np.loadtxt(os.path.join(folder, "lf_ac.txt"), ndmin=2)
    if data.shape[1] < 3:
        raise ValueError("lf_ac.txt: expected a complex current")
    # wrdata of a complex vector: frequency, real, imaginary; i(Vx) flows into the source's + end
    y = -(data[:, 1] + 1j * data[:, 2])
    r, c1, c2 = filter_figures(data[:, 0], y)
    return {"r": r, "c1": c1, "c2": c2, "ron": switch_ron(echoed(log, "g_on"), r)}


# ---- PFD reset pulse ------------------------------------------------------------------------------
def pfd_deck(vdd):
    period = 1 / FREF
    load = "".join(f"pre_osdi {path}\n" for path in pllmodel.compile_osdi(modules=("edgestep",)))
    return f"""
.control
{load}.endc
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
* ref and fb aligned, through 50 ohm, with 40 ps edges
Vr rs 0 pulse(0 {vdd} 1n 40p 40p {period / 2 - 40e-12} {period})
Vf fs 0 pulse(0 {vdd} 1n 40p 40p {period / 2 - 40e-12} {period})
Rr rs ref 50
Rf fs fb 50
Xbias vdd 0 en 0 0 iref vbn vpre bias
Xpfd vdd 0 hold ref fb up upb dn dnb pfd
* the pump's switches as the load, vctrl held
Xcp vdd 0 en iref up upb dn dnb vctrl cp
Vctl vctrl 0 0.85
* 8 ps steps read the pulse widths within 0.3 ps of 4 ps steps (tt). They are needed from 0.2 ns
* before each rising edge to 0.8 ns after it only: 200 ps between read them within 0.06 ps of 8 ps
* throughout (tt). The PFD lets go on ref's fall at 4.2 ns, and the run ends 1 ns after the third
* pulse from there begins. Released at 10.6 ns instead, the widths agreed within 0.08 ps (tt, ss).
Nstep 0 pfdstep
.model pfdstep edgestep period={period:.6e} first=1e-9 pre=0.2e-9 span=0.8e-9 fine=8e-12 coarse=200e-12
.tran 2p {2e-9 + 3 * period} 0 200p
.control
run
wrdata pfd.txt v(up) v(dn)
.endc
"""


def pulse_widths(t, v, level, after):
    """Widths of the high pulses of v (crossings of level), for pulses starting after `after`."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v >= level
    ups = np.nonzero(~above[:-1] & above[1:])[0]
    downs = np.nonzero(above[:-1] & ~above[1:])[0]

    def cross(i):
        return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])

    widths = []
    for i in ups:
        t_up = cross(i)
        later = downs[downs > i]
        if t_up > after and len(later):
            widths.append(cross(later[0]) - t_up)
    return np.array(widths)


def reset_figure(t, up, dn, vdd, after):
    wu = pulse_widths(t, up, vdd / 2, after)
    wd = pulse_widths(t, dn, vdd / 2, after)
    if len(wu) < 2 or len(wd) < 2:
        raise ValueError(f"PFD: too few pulses after {after * 1e9:.1f} ns (up {len(wu)}, dn {len(wd)})")
    return float(np.mean(wu)), float(np.mean(wd))


def measure_pfd(vdd):
    folder, _, _ = runner.run_deck("m_pfd", pfd_deck(vdd), ["pfd.txt"])
    t, (up, dn) = read_columns(os.path.join(folder, "pfd.txt"), 2)
    wu, wd = reset_figure(t, up, dn, vdd, after=6e-9)
    return {"reset_up": wu, "reset_dn": wd, "reset": (wu + wd) / 2}


# ---- phase detector's gain: charge a cycle against skew ----------------------------------------------
# Near lock the PFD and the pump deliver more charge per picosecond of skew than their DC current (design
# review R-17): the pump's switched nodes add charge at each pulse's edges. The loop's gain is the slope,
# at its zero crossing, of the charge of a settled reference cycle against fb's skew behind ref.
GAIN_LEVELS = (0.4, 0.85, 1.3)
GAIN_SKEWS_PS = tuple(range(-30, 35, 5))   # fb behind ref at the PFD; the lock skews lie within +-15
GAIN_FIRST = 5             # cycles of the first skew, from the operating point
# cycles of every further skew, 5 ps from the one before: a cycle's charge lies 0.02 to 0.05 fC from
# settled after such a step and about 0.002 fC in the next (tt), so the second is within about 0.01 ps
GAIN_CYCLES = 2
# step bound where the PFD and the pump switch; LEITCLOCK_NUMERICS=tight (make model-tight) halves it:
# at tt the gain moved by 0.11 to 0.36 % (doc/attempts/loop_bandwidth.md)
GAIN_FINE = 2e-12 if os.environ.get("LEITCLOCK_NUMERICS") == "tight" else 4e-12
GAIN_FIT_PS = 20.0         # the slope is fitted over this far either side of the zero crossing
GAIN_T0 = 1e-9             # ref's first mid-rise at its source
GAIN_EDGE = 30e-12         # source edges, 0 to 100 %
GAIN_HOLD = 2e-9           # hold falls here; the PFD lets go on ref's next falling edge


def gain_plan(skews, first=GAIN_FIRST, cycles=GAIN_CYCLES):
    """fb's skew at its source for every reference cycle from the first (index 0), and for each skew the
    index of its last cycle. Cycle 0 runs while hold is high and cycle 1 is the first the PFD sees."""
    per_cycle = [skews[0]]
    last = []
    for n, skew in enumerate(skews):
        per_cycle += [skew] * (first if n == 0 else cycles)
        last.append(len(per_cycle) - 1)
    return per_cycle, last


def gain_deck(vdd, level, per_cycle, fine=GAIN_FINE, held=False):
    """pfd and cp with the bias cell, vctrl held at level, ref and fb from the sources through 50 ohm and
    bench spe's drivers; fb's source edge lies per_cycle[k] (s) behind ref's in cycle k. With held, hold
    stays high throughout (the drivers' own skew)."""
    period = 1 / FREF
    t_stop = GAIN_T0 + len(per_cycle) * period - 0.5e-9
    e = GAIN_EDGE
    points = ["0 0"]
    for k, skew in enumerate(per_cycle):
        mid = GAIN_T0 + k * period + skew
        points += [f"{mid - e / 2:.6e} 0", f"{mid + e / 2:.6e} {vdd}",
                   f"{mid + period / 2 - e / 2:.6e} {vdd}", f"{mid + period / 2 + e / 2:.6e} 0"]
    fb_pwl = "\n+ ".join(" ".join(points[i:i + 4]) for i in range(0, len(points), 4))
    load = "".join(f"pre_osdi {path}\n" for path in pllmodel.compile_osdi(modules=("edgestep",)))
    hold = f"Vhold hold 0 {vdd}" if held else \
        f"Vhold hold 0 pwl(0 {vdd} {GAIN_HOLD} {vdd} {GAIN_HOLD + 0.1e-9} 0)"
    return f"""
.control
{load}.endc
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
{hold}
Xbias vdd 0 en 0 0 iref vbn vpre bias
* ref and fb: {e * 1e12:g} ps edges through 50 ohm, ref into the reference input buffer, fb into div8's
* output stage, as in bench spe; fb's source edges are placed one by one
Vrs rs 0 pulse(0 {vdd} {GAIN_T0 - e / 2:.6e} {e} {e} {period / 2 - e:.6e} {period:.9e})
Rrs rs refin 50
Xrefdrv vdd 0 refin ref refdrv
Vfs fs 0 pwl(
+ {fb_pwl})
Rfs fs fbin 50
Xfbdrv vdd 0 fbin fb fbdrv
Xpfd vdd 0 hold ref fb up upb dn dnb pfd
Xcp vdd 0 en iref up upb dn dnb vctrl cp
* vctrl held; i(Vctl) is the pump's current into vctrl
Vctl vctrl 0 {level}
* the step bound: {fine * 1e12:g} ps from 0.2 ns before each ref source edge to 1 ns after it, where the
* drivers, the PFD and the pump's switches move (off about 0.65 ns after ref's source edge at tt)
Nstep 0 gainstep
.model gainstep edgestep period={period:.9e} first={GAIN_T0:.3e} pre=0.2e-9 span=1.0e-9 fine={fine:.3e} coarse=200e-12
.tran 2p {t_stop:.6e} 0 200p
.control
run
wrdata gain.txt i(Vctl) v(ref) v(fb)
.endc
"""


def rising_edges(t, v, level):
    """Times at which v rises through level, interpolated."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def cycle_charges(t, i, ref, fb, vdd, count):
    """(charge, skew) of reference cycles 0..count-1: the charge into vctrl from 0.5 ns before ref's source
    edge of the cycle to 0.5 ns before the next, and fb's rising edge less ref's at the PFD's inputs
    (nan where an edge is missing from the cycle)."""
    t, i = np.asarray(t, dtype=float), np.asarray(i, dtype=float)
    if len(t) < 3 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(i)):
        raise ValueError("pfd gain: the run's time is not rising or its current not finite")
    period = 1 / FREF
    tr, tf = rising_edges(t, ref, vdd / 2), rising_edges(t, fb, vdd / 2)
    cum = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    charge, skew = np.full(count, np.nan), np.full(count, np.nan)
    for k in range(count):
        a = GAIN_T0 + k * period - 0.5e-9
        b = a + period
        if b > t[-1] * (1 + 1e-9):
            raise ValueError(f"pfd gain: the run ends at {t[-1] * 1e9:.2f} ns, inside cycle {k}")
        charge[k] = np.interp(b, t, cum) - np.interp(a, t, cum)
        r = tr[(tr > a) & (tr < b)]
        f = tf[(tf > a) & (tf < b)]
        if len(r) == 1 and len(f) == 1:
            skew[k] = f[0] - r[0]
    return charge, skew


def gain_figures(skew, charge, icp, half=GAIN_FIT_PS * 1e-12):
    """Lock skew (s), the slope of charge against skew there (A) and the mean slope over the fit (A).

    skew and charge are each settled cycle's, rising in skew. The zero crossing is first found between
    neighbours; a quadratic through the points within `half` of it then places the crossing and gives
    the slope at it. At least five points must lie in the fit, and the charge must rise through zero
    once.
    """
    s, q = np.asarray(skew, dtype=float), np.asarray(charge, dtype=float)
    if len(s) != len(q) or len(s) < 5 or not (np.all(np.isfinite(s)) and np.all(np.isfinite(q))):
        raise ValueError("pfd gain: the charges and skews are missing or not finite")
    if np.any(np.diff(s) <= 0):
        raise ValueError("pfd gain: the skews do not rise")
    cross = np.nonzero((q[:-1] < 0) & (q[1:] >= 0))[0]
    if len(cross) != 1 or np.any((q[:-1] >= 0) & (q[1:] < 0)):
        raise ValueError("pfd gain: the charge does not rise through zero once over the skews")
    k = cross[0]
    s0 = s[k] - q[k] * (s[k + 1] - s[k]) / (q[k + 1] - q[k])
    near = np.abs(s - s0) <= half * (1 + 1e-9)
    if near.sum() < 5:
        raise ValueError(f"pfd gain: {near.sum()} points within {half * 1e12:g} ps of the lock skew, "
                         "fewer than five")
    x = (s[near] - s0) / half
    c2, c1, c0 = np.polyfit(x, q[near], 2)
    roots = [r.real for r in np.roots([c2, c1, c0]) if abs(r.imag) < 1e-12 and abs(r.real) <= 1] \
        if c2 != 0 else [-c0 / c1]
    if not roots:
        raise ValueError("pfd gain: the fitted charge has no zero inside the fit")
    x0 = min(roots, key=abs)
    gain = (c1 + 2 * c2 * x0) / half
    mean = float(np.polyfit(s[near], q[near], 1)[0])
    if not (0.3 * icp < gain < 5 * icp):
        raise ValueError(f"pfd gain: {gain * 1e6:.1f} uA against a DC current of {icp * 1e6:.1f} uA")
    return float(s0 + x0 * half), float(gain), mean


def driver_skew(vdd, fine=GAIN_FINE, name="m_gain_drivers"):
    """fb's rising edge less ref's at the PFD's inputs with both sources' edges aligned (s): the drivers'
    own skew, from three cycles with the PFD held."""
    folder, _, _ = runner.run_deck(name, gain_deck(vdd, 0.85, [0.0] * 3, fine=fine, held=True), ["gain.txt"])
    t, (i, ref, fb) = read_columns(os.path.join(folder, "gain.txt"), 3)
    _, skew = cycle_charges(t, i, ref, fb, vdd, 3)
    if not np.all(np.isfinite(skew[1:])):
        raise ValueError("pfd gain: ref or fb has no rising edge at the PFD with the PFD held")
    return float(np.mean(skew[1:]))


def measure_gain_level(vdd, level, icp, offset, fine=GAIN_FINE, name=None):
    """{lock_skew, gain, mean_gain, settle} at one held vctrl. fb's source skews are GAIN_SKEWS_PS less
    the drivers' own skew offset (s), so that the skews at the PFD's inputs step through about
    GAIN_SKEWS_PS; settle is the largest change of a skew's last cycle from the one before, over the
    slope, in s: with the pump's tails shrinking by more than half from one cycle to the next, a bound
    on how far the judged cycle lies from settled."""
    skews = [s * 1e-12 - offset for s in GAIN_SKEWS_PS]
    per_cycle, last = gain_plan(skews)
    name = name or f"m_gain_{int(round(level * 1000))}mv"
    folder, _, _ = runner.run_deck(name, gain_deck(vdd, level, per_cycle, fine=fine), ["gain.txt"])
    t, (i, ref, fb) = read_columns(os.path.join(folder, "gain.txt"), 3)
    charge, skew = cycle_charges(t, i, ref, fb, vdd, len(per_cycle))
    q_last, s_last = charge[last], skew[last]
    lock, gain, mean = gain_figures(s_last, q_last, icp)
    settle = float(np.max(np.abs(q_last - charge[[k - 1 for k in last]])) / gain)
    return {"lock_skew": lock, "gain": gain, "mean_gain": mean, "settle": settle}


def gain_params(runs, levels, offset):
    """The parameter set's gain entries from measure_gain_level's results at levels."""
    return {"kpd_levels": list(levels), "kpd": [r["gain"] for r in runs],
            "kpd_mean": [r["mean_gain"] for r in runs], "lock_skew": [r["lock_skew"] for r in runs],
            "kpd_settle": [r["settle"] for r in runs], "driver_skew": offset}


def measure_gain(vdd, icp, levels=GAIN_LEVELS, pool=None, fine=GAIN_FINE, prefix="m_gain"):
    """The phase detector's gain at levels: {"kpd_levels", "kpd", "kpd_mean", "lock_skew", "kpd_settle",
    "driver_skew"}, lists in the order of the levels (s and A). The levels run in pool when given."""
    offset = driver_skew(vdd, fine, f"{prefix}_drivers")

    def one(level):
        return measure_gain_level(vdd, level, icp, offset, fine, f"{prefix}_{int(round(level * 1000))}mv")
    if pool is None:
        runs = [one(v) for v in levels]
    else:
        runs = [job.result() for job in [pool.submit(one, v) for v in levels]]
    return gain_params(runs, levels, offset)


# ---- oscillator: every band's tuning curve ----------------------------------------------------------
OSC_STOP = 2.6e-9          # six cycles from 1.2 ns at the slowest band's 0.4 V point and some


def osc_stop(f_slowest):
    return 1.2e-9 + 6 / f_slowest + 20e-12


def osc_deck(vdd, band, levels):
    return osc_bands_deck(vdd, [band], levels, label=False, early=False)


def osc_bands_deck(vdd, bands, levels, label=True, f_floor=None, early=True):
    """The oscillator at every level of every band in bands, one transient a point.

    With label, each point is echoed as 'band B point V = F', else as 'point V = F'. With early, the
    levels must rise, and each run ends as early as the frequencies already measured allow; f_floor
    may give a frequency below each band's first level (Hz), so that its first run ends early too."""
    # Every level starts from its own operating point: the varactor gates sit behind about 100 kohm
    # and 1.2 pF, so a vctrl step inside one transient reaches only about 5/6 of its effect for hundreds
    # of ns, and a stepped run read Kvco 16 % low (tt, band 6).
    if early and list(levels) != sorted(levels):
        raise ValueError("oscillator: the levels must rise")
    f_floor = f_floor or {}
    bands = sorted(bands, reverse=True)
    first = [(bands[0] >> k) & 1 for k in range(4)]
    # A run ends 20 ps after the latest time its sixth rising crossing from 1.2 ns on can fall. The
    # frequency rises with vctrl and falls with the code, so the previous level of the band bounds it
    # from below, and for a band's first level the first level of the band one code up does. The
    # bands therefore run from the highest code down.
    steps = [f"set tband = {OSC_STOP:g}"]
    for n, band in enumerate(bands):
        if n:
            steps += [f"alter Vb{k} dc = {vdd * ((band >> k) & 1)}" for k in range(4)]
        if early and band in f_floor:
            steps.append(f"set tband = {osc_stop(f_floor[band]):.6g}")
        steps += ["set tstop = $tband",
                  f"foreach vv {' '.join(f'{v}' for v in levels)}",
                  "  alter Vc dc = $vv",
                  "  tran 3.3p $tstop 0 3.3p",
                  "  let d = v(tankp) - v(tankn)",
                  "  meas tran tper TRIG d VAL=0 TD=1.2n RISE=1 TARG d VAL=0 TD=1.2n RISE=6",
                  "  let f = 5/tper",
                  f'  echo "{f"band {band} " if label else ""}point $vv = $&f"',
                  *(["  let next = 1.2e-9 + 6/f + 20e-12",
                     "  set tstop = \"$&next\"",
                     f"  if $vv = {levels[0]}",
                     "    set tband = \"$&next\"",
                     "  end"] if early else []),
                  "  destroy all",
                  "end"]
    body = "\n".join(steps)
    return f"""
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Viref vdd iref 0.8
Xbias vdd 0 en 0 0 iref vbn vpre bias
{chr(10).join(f"Vb{k} b{k} 0 {vdd * b}" for k, b in enumerate(first))}
Vc vctrl 0 0.85
Xo vdd 0 en vbn vctrl b0 b1 b2 b3 tankp tankn osc
* the divider's and the buffer's inputs load the tank as in the loop
Xdiv vdd 0 vbn tankp tankn dp dn div2cml
Xbuf vdd 0 vbn tankp tankn op on cmlbuf
Cserp op 0 140f
Csern on 0 140f
* A 1 pC kick starts the tank near its full swing, so five cycles from 1.2 ns on give the frequency
* within 0.5 MHz of five cycles from 2.2 ns on (tt, band 6, 0.4-1.3 V). An earlier window reads high
* while the swing settles (three cycles from 1.0 ns: up to 2.3 MHz, tt, band 0).
Ikick tankp tankn pwl(0 0 10p 20m 60p 20m 70p 0)
* The divider's latches sit balanced at DC, so without a start every point's operating point went
* through gmin or source stepping, at ff a third of the run (same frequencies to six digits with it).
.include {os.path.join(runner.ROOT, "benches", "osc_nodeset.spice")}
.control
{body}
.endc
"""


def osc_points(log):
    """(vctrl, f) pairs from the 'point V = F' lines of an oscillator run."""
    out = []
    for line in log.splitlines():
        if line.startswith("point "):
            v, f = line[6:].split("=")
            out.append((float(v), float(f)))
    return out


def band_points(log):
    """{band: [(vctrl, f), ...]} from the 'band B point V = F' lines of a run of several bands."""
    out = {}
    for line in log.splitlines():
        if line.startswith("band ") and " point " in line:
            head, f = line.split("=")
            _, band, _, v = head.split()
            out.setdefault(int(band), []).append((float(v), float(f)))
    return out


def check_points(band, points, levels):
    if [v for v, _ in points] != list(levels) or any(not (1e9 < f < 2e10) for _, f in points):
        raise ValueError(f"oscillator band {band}: the run measured {points}")
    return [f for _, f in points]


def measure_band(vdd, band, levels, name=None):
    """The band's frequencies at levels, from one transistor run."""
    _, log, _ = runner.run_deck(name or f"m_osc_b{band}", osc_deck(vdd, band, levels))
    return check_points(band, osc_points(log), levels)


def measure_bands(vdd, bands, levels, name, f_floor=None):
    """{band: frequencies at levels} for several bands in one transistor run (f_floor as in
    osc_bands_deck)."""
    _, log, _ = runner.run_deck(name, osc_bands_deck(vdd, bands, levels, f_floor=f_floor))
    points = band_points(log)
    if sorted(points) != sorted(bands):
        raise ValueError(f"oscillator: the run {name} measured bands {sorted(points)}, not {sorted(bands)}")
    return {b: check_points(b, points[b], levels) for b in bands}


def groups(items, count):
    """items dealt into at most count groups of nearly equal size, in order."""
    count = max(1, min(count, len(items)))
    size, extra = divmod(len(items), count)
    out, start = [], 0
    for k in range(count):
        stop = start + size + (k < extra)
        out.append(items[start:stop])
        start = stop
    return out


# A band is completed when 5.0 GHz lies within this of its end points, and so within the control range
# or close to it. The model's least-squares cubic through five points moves a band's end by a few
# tenths of a MHz at most, so a band further off keeps its side of 5.0 GHz.
COMPLETE_MARGIN = 2e6
MID_LEVEL = 0.85
LOW_LEVEL, HIGH_LEVEL = LEVELS[0], LEVELS[-1]
# bands measured at once in the search for the ends of the holding bands
EDGE_BATCH = 3


def check_falling(mid):
    """Every band slower than the one below it at 0.85 V: the search for the holding bands relies on it."""
    for band in range(1, len(mid)):
        if not mid[band] < mid[band - 1]:
            raise ValueError(f"oscillator: band {band} runs at {mid[band] / 1e9:.4f} GHz at {MID_LEVEL} V, not "
                             f"below band {band - 1} ({mid[band - 1] / 1e9:.4f} GHz)")
    return mid


def edge_candidates(mid, target=pllmodel.F_TARGET):
    """The bands to try at 1.3 V (those below target at 0.85 V, slowest code last) and at 0.4 V (those
    at or above it, fastest code last), each in the order the search takes them."""
    high = [b for b in range(len(mid)) if mid[b] < target]
    low = [b for b in reversed(range(len(mid))) if mid[b] >= target]
    return high, low


def holding_set(mid, f_low, f_high, target=pllmodel.F_TARGET, margin=COMPLETE_MARGIN):
    """Bands that reach target within margin over the control range.

    mid: every band at 0.85 V. f_high: {band: f at 1.3 V} for the bands below target at 0.85 V, taken
    from the fastest down until one fell short; f_low: {band: f at 0.4 V} the same way for the others.
    A band holds target when its measured end reaches it. Frequencies fall with the code at every
    level, so the bands past the first that fell short cannot, and each side must end in such a band
    or in the last code."""
    high, low = edge_candidates(mid, target)
    out = []
    for side, ends, reaches in ((high, f_high, lambda f: f >= target - margin),
                                (low, f_low, lambda f: f <= target + margin)):
        for band in side:
            if band not in ends:
                raise ValueError(f"oscillator: band {band} was not measured at its end of the range, and the "
                                 "bands before it all reached 5.0 GHz")
            if not reaches(ends[band]):
                break
            out.append(band)
    return sorted(out)


def fill_curve(measured, shape, levels=LEVELS):
    """A band's frequencies at levels from its measured points ({level: f}, 0.85 V among them) and the
    whole curve of another band (shape, at levels).

    The tank's capacitance is the band's own plus the varactor's, so 1/f^2 moves with vctrl by the
    same amount in every band; a second measured point scales that movement to this band."""
    if MID_LEVEL not in measured or len(shape) != len(levels):
        raise ValueError("oscillator: a band's curve needs its 0.85 V point and a whole curve to follow")
    inverse = {v: 1 / f ** 2 for v, f in zip(levels, shape)}
    base = 1 / measured[MID_LEVEL] ** 2
    scale = 1.0
    others = [v for v in measured if v != MID_LEVEL]
    if others:
        v = max(others, key=lambda x: abs(x - MID_LEVEL))
        step = inverse[v] - inverse[MID_LEVEL]
        if step == 0:
            raise ValueError("oscillator: the curve to follow is flat")
        scale = (1 / measured[v] ** 2 - base) / step
    return [measured[v] if v in measured else float((base + scale * (inverse[v] - inverse[MID_LEVEL])) ** -0.5)
            for v in levels]


def search_edge(pool, vdd, side, level, reaches, floors, name):
    """{band: f at level} for the bands of side in order, EDGE_BATCH to a run, up to the first that
    does not reach."""
    found = {}
    for start in range(0, len(side), EDGE_BATCH):
        part = side[start:start + EDGE_BATCH]
        found.update({b: f[0] for b, f in pool.submit(measure_bands, vdd, part, [level], f"{name}_{start}",
                                                        {b: floors[b] for b in part}).result().items()})
        if not all(reaches(found[b]) for b in part):
            break
    return found


# ---- all of it --------------------------------------------------------------------------------------
def measure_all(vdd, corner="", temp=None, target=pllmodel.F_TARGET, margin=COMPLETE_MARGIN):
    """Every block's parameters at this corner.

    The phase detector's gain is measured at GAIN_LEVELS (measure_gain_level). Tuning curves: every band
    is measured at 0.85 V, which the search's steps at the preset read. The
    bands below target there are measured at 1.3 V from the fastest down until one falls short by more
    than margin, and the others at 0.4 V from the slowest up in the same way: the curves rise with
    vctrl and fall with the code, so this finds every band that holds target in the control range
    (or comes within margin of it). Those bands are measured at all five levels. A band outside them
    follows the nearest holding band's fitted curve in 1/f^2 through its own points (fill_curve); it
    only serves the search's steps at the preset and the start in a band 250 MHz off.
    params["f_measured"] marks each band's measured points.
    """
    with ThreadPoolExecutor(PARALLEL) as pool:
        mid_runs = [pool.submit(measure_bands, vdd, part, [MID_LEVEL], f"m_osc_{k}")
                    for k, part in enumerate(groups(list(range(16)), PARALLEL))]
        pump = pool.submit(measure_pump, vdd)
        pfd = pool.submit(measure_pfd, vdd)
        drivers = pool.submit(driver_skew, vdd)
        mid = {}
        for run in mid_runs:
            mid.update({b: f[0] for b, f in run.result().items()})
        mid = check_falling([mid[b] for b in range(16)])

        # the ends, both sides at once; at 0.4 V a run may end as if the band were 10 % slower than at 0.85 V
        high, low = edge_candidates(mid, target)
        with ThreadPoolExecutor(2) as sides:
            up = sides.submit(search_edge, pool, vdd, high, HIGH_LEVEL, lambda f: f >= target - margin,
                              {b: mid[b] for b in high}, "m_osc_high")
            down = sides.submit(search_edge, pool, vdd, low, LOW_LEVEL, lambda f: f <= target + margin,
                                {b: 0.9 * mid[b] for b in low}, "m_osc_low")
            f_high, f_low = up.result(), down.result()
        holding = holding_set(mid, f_low, f_high, target, margin)
        if not holding:
            raise ValueError(f"oscillator: no band comes within {margin / 1e6:g} MHz of {target / 1e9:g} GHz over "
                             f"{LOW_LEVEL}-{HIGH_LEVEL} V at this corner")

        measured = {b: {MID_LEVEL: mid[b]} for b in range(16)}
        for ends, level in ((f_high, HIGH_LEVEL), (f_low, LOW_LEVEL)):
            for b, f in ends.items():
                measured[b][level] = f
        rest = {}
        for b in holding:
            key = tuple(v for v in LEVELS if v not in measured[b])
            rest.setdefault(key, []).append(b)
        fill_runs = []
        for key, bands in sorted(rest.items()):
            for part in groups(bands, max(1, PARALLEL // len(rest))):
                floors = {b: measured[b].get(LOW_LEVEL, 0.9 * mid[b]) if key[0] < MID_LEVEL else mid[b] for b in part}
                fill_runs.append((key, pool.submit(measure_bands, vdd, part, list(key),
                                                   f"m_osc_fill_{len(fill_runs)}", floors)))

        pump = pump.result()
        lf = pool.submit(measure_filter, vdd, pump["vpre00"])
        icp, offset = (pump["iup"] + pump["idn"]) / 2, drivers.result()
        gains = [pool.submit(measure_gain_level, vdd, v, icp, offset) for v in GAIN_LEVELS]
        params = {"corner": corner, "vdd": vdd, "temp": temp, "fref": FREF, "n": N}
        params.update(pump)
        params.update(lf.result())
        params.update(pfd.result())
        params.update(gain_params([g.result() for g in gains], GAIN_LEVELS, offset))
        params["vctrl_levels"] = LEVELS
        for key, run in fill_runs:
            for b, f in run.result().items():
                measured[b].update(zip(key, f))
        curves = {b: [measured[b][v] for v in LEVELS] for b in holding}
        # A band outside them follows the nearest one's fitted cubic, which is smooth: its raw points lie
        # up to 2 MHz off the cubic, and a band that followed them would not keep its own 0.85 V point.
        smooth = {b: [float(f) for f in pllmodel.curve(pllmodel.fit_band(LEVELS, curves[b]), LEVELS, LEVELS)]
                  for b in holding}
        params["f_bands"] = [curves[b] if b in curves else
                             fill_curve(measured[b], smooth[min(holding, key=lambda h: abs(h - b))])
                             for b in range(16)]
        params["f_measured"] = [[v in measured[b] for v in LEVELS] for b in range(16)]
    return pllmodel.check_params(params)


def main():
    vdd = float(runner.env("SIGNOFF_VDD"))
    temp = os.environ.get("SIGNOFF_TEMP")
    params = measure_all(vdd, os.environ.get("SIGNOFF_CORNER", ""), float(temp) if temp else None)
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(runner.env("SIGNOFF_DIR"), "params.json")
    pllmodel.save_params(params, out, generated_by=f"model/measure.py at corner {params['corner']}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
