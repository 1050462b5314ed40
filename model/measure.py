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
COARSE_LEVELS = [0.4, 0.85, 1.3]
FINE_LEVELS = [0.625, 1.075]
# ngspice runs at once; LEITCLOCK_JOBS lowers it on a shared machine
PARALLEL = int(os.environ.get("LEITCLOCK_JOBS", "4"))


def read_columns(path, count):
    """wrdata output: (x, [count vectors]) from its column pairs."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 * count or data.shape[0] < 3:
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
# some 0.14 s each, so each source is swept only over the spans it needs, on the 20 mV grid.
SWEEP_STEP = 0.02
SWEEP_SPANS = {"low": (0.0, 0.5), "mid": (0.82, 0.88), "high": (1.2, None)}
PUMP_SWEEPS = {"up": ["mid", "high"], "dn": ["low", "mid"], "idle": ["mid"]}


def _sweeps(source, vdd):
    lines = []
    for name in PUMP_SWEEPS[source]:
        start, stop = SWEEP_SPANS[name]
        lines += [f"dc Vctl {start:g} {vdd if stop is None else stop:g} {SWEEP_STEP:g}",
                  f"wrdata {source}_{name}.txt i(Vctl)"]
    return "\n".join(lines)


def pump_deck(vdd):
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
* the VCO's tail as vbn's load
XMt tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=65 mult=65 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtail tail 0 0.4
.control
op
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
alter Vp1 dc = 0
{_sweeps("up", vdd)}
alter Vup dc = 0
alter Vupb dc = {vdd}
alter Vdn dc = {vdd}
alter Vdnb dc = 0
{_sweeps("dn", vdd)}
alter Vdn dc = 0
alter Vdnb dc = {vdd}
{_sweeps("idle", vdd)}
.endc
"""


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
    parts = [read_columns(os.path.join(folder, f"{source}_{name}.txt"), 1) for name in spans]
    return np.concatenate([v for v, _ in parts]), np.concatenate([i for _, (i,) in parts])


def measure_pump(vdd):
    outputs = [f"{source}_{name}.txt" for source, spans in PUMP_SWEEPS.items() for name in spans]
    folder, log, _ = runner.run_deck("m_pump", pump_deck(vdd), outputs)
    out = pump_figures(*(read_sweep(folder, source, spans) for source, spans in PUMP_SWEEPS.items()))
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
    return f"""
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vhold hold 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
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
* 8 ps steps read the pulse widths within 0.3 ps of 4 ps steps (tt). The PFD lets go on ref's fall
* at 10.6 ns, and the run ends 1 ns after the third pulse from there begins.
.tran 2p {2e-9 + 4 * period} 0 8p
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
    wu, wd = reset_figure(t, up, dn, vdd, after=6e-9 + 1 / FREF)
    return {"reset_up": wu, "reset_dn": wd, "reset": (wu + wd) / 2}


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
# tenths of a MHz at most, so a band further off keeps its side of 5.0 GHz with three points.
COMPLETE_MARGIN = 2e6


def bands_to_complete(coarse, target=pllmodel.F_TARGET, margin=COMPLETE_MARGIN):
    """Bands whose first and last coarse levels bracket target, widened by margin on both sides.

    coarse holds each band's frequencies at COARSE_LEVELS. The curves rise with vctrl, so a band holds
    target inside the control range exactly when its two end points bracket it."""
    return [b for b, f in enumerate(coarse) if min(f[0], f[-1]) - margin <= target <= max(f[0], f[-1]) + margin]


def merge_curve(coarse, fine=None):
    """A band's frequencies at LEVELS: measured at COARSE_LEVELS, and at the other levels either
    measured (fine, at FINE_LEVELS) or read off the quadratic through the three coarse points."""
    if len(coarse) != len(COARSE_LEVELS) or (fine is not None and len(fine) != len(FINE_LEVELS)):
        raise ValueError("oscillator: a band's points do not match its levels")
    measured = dict(zip(COARSE_LEVELS, coarse))
    if fine is not None:
        measured.update(zip(FINE_LEVELS, fine))
        return [measured[v] for v in LEVELS]
    quadratic = np.polyfit(COARSE_LEVELS, coarse, 2)
    return [measured[v] if v in measured else float(np.polyval(quadratic, v)) for v in LEVELS]


# ---- all of it --------------------------------------------------------------------------------------
def measure_all(vdd, corner="", temp=None):
    """Every block's parameters at this corner.

    Tuning curves: every band is measured at 0.4, 0.85 and 1.3 V, several bands to a run. The bands
    that hold 5.0 GHz in the control range, or come within COMPLETE_MARGIN of it, are measured at 0.625
    and 1.075 V as well. The other bands get those two points from the quadratic through their three,
    which came within 5 MHz (0.12 %) of the measured points on every band of a five-level run at ss.
    Those bands only serve the search's steps at the 0.85 V preset and the start in a band 250 MHz off.
    params["f_measured"] marks each band's measured points.
    """
    with ThreadPoolExecutor(PARALLEL) as pool:
        coarse_runs = [pool.submit(measure_bands, vdd, part, COARSE_LEVELS, f"m_osc_{k}")
                       for k, part in enumerate(groups(list(range(16)), PARALLEL))]
        pump = pool.submit(measure_pump, vdd)
        pfd = pool.submit(measure_pfd, vdd)
        coarse = {}
        for run in coarse_runs:
            coarse.update(run.result())
        coarse = [coarse[b] for b in range(16)]
        fine_runs = [pool.submit(measure_bands, vdd, part, FINE_LEVELS, f"m_osc_fine_{k}",
                                 {b: coarse[b][0] for b in part})
                     for k, part in enumerate(groups(bands_to_complete(coarse), PARALLEL))]
        pump = pump.result()
        lf = pool.submit(measure_filter, vdd, pump["vpre00"])
        params = {"corner": corner, "vdd": vdd, "temp": temp, "fref": FREF, "n": N}
        params.update(pump)
        params.update(lf.result())
        params.update(pfd.result())
        params["vctrl_levels"] = LEVELS
        fine = {}
        for run in fine_runs:
            fine.update(run.result())
        params["f_bands"] = [merge_curve(coarse[b], fine.get(b)) for b in range(16)]
        params["f_measured"] = [[b in fine or v in COARSE_LEVELS for v in LEVELS] for b in range(16)]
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
