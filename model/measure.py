"""Block runs at one corner that give the behavioural model its parameters.

Each run is a transistor deck at the corner that signoff sets up (SIGNOFF_HEADER, SIGNOFF_NETLIST),
written and run by model/loop.py's run_deck, up to four at a time. measure_all() returns the
parameter set of model/pllmodel.py; the reduction of each run's output is a function of its own so
that tests can feed it a known answer.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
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

dc Vctl 0 {vdd} 0.02
wrdata up.txt i(Vctl)
alter Vup dc = 0
alter Vupb dc = {vdd}
alter Vdn dc = {vdd}
alter Vdnb dc = 0
dc Vctl 0 {vdd} 0.02
wrdata dn.txt i(Vctl)
alter Vdn dc = 0
alter Vdnb dc = {vdd}
dc Vctl 0 {vdd} 0.02
wrdata idle.txt i(Vctl)
.endc
"""


def pump_figures(v, i_up, i_dn, i_idle, v_mid=0.85):
    """Pump currents at v_mid, and its output range.

    i_up, i_dn and i_idle are the currents into the vctrl source (positive: the pump raises vctrl) with
    up only, down only and both off. The range ends where each source falls to half its value at v_mid.
    """
    v = np.asarray(v, dtype=float)
    up = np.asarray(i_up, dtype=float)
    dn = -np.asarray(i_dn, dtype=float)
    idle = np.asarray(i_idle, dtype=float)
    if len(v) < 10 or np.any(np.diff(v) <= 0):
        raise ValueError("pump sweep: vctrl must rise over at least 10 points")
    iup = float(np.interp(v_mid, v, up))
    idn = float(np.interp(v_mid, v, dn))
    if iup <= 0 or idn <= 0:
        raise ValueError(f"pump: no current at {v_mid} V (up {iup:.3g} A, down {idn:.3g} A)")

    def edge(i, ref, rising):
        above = i >= ref / 2
        mid = int(np.argmin(np.abs(v - v_mid)))
        if rising:
            k = mid
            while k + 1 < len(v) and above[k + 1]:
                k += 1
            if k + 1 == len(v):
                return float(v[-1])
            return float(v[k] + (ref / 2 - i[k]) * (v[k + 1] - v[k]) / (i[k + 1] - i[k]))
        k = mid
        while k - 1 >= 0 and above[k - 1]:
            k -= 1
        if k == 0:
            return float(v[0])
        return float(v[k - 1] + (ref / 2 - i[k - 1]) * (v[k] - v[k - 1]) / (i[k] - i[k - 1]))

    return {"iup": iup, "idn": idn, "ileak": float(-np.interp(v_mid, v, idle)),
            "vmin": edge(dn, idn, rising=False), "vmax": edge(up, iup, rising=True)}


def measure_pump(vdd):
    folder, log, _ = loop.run_deck("m_pump", pump_deck(vdd), ["up.txt", "dn.txt", "idle.txt"])
    v, (iu,) = read_columns(os.path.join(folder, "up.txt"), 1)
    _, (idn,) = read_columns(os.path.join(folder, "dn.txt"), 1)
    _, (idle,) = read_columns(os.path.join(folder, "idle.txt"), 1)
    out = pump_figures(v, iu, idn, idle)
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
    folder, log, _ = loop.run_deck("m_lf", lf_deck(vdd, vpre), ["lf_ac.txt"])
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
* 8 ps steps read the pulse widths within 0.3 ps of 4 ps steps (tt)
.tran 2p {1e-9 + 5 * period} 0 8p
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
    folder, _, _ = loop.run_deck("m_pfd", pfd_deck(vdd), ["pfd.txt"])
    t, (up, dn) = read_columns(os.path.join(folder, "pfd.txt"), 2)
    wu, wd = reset_figure(t, up, dn, vdd, after=6e-9 + 1 / FREF)
    return {"reset_up": wu, "reset_dn": wd, "reset": (wu + wd) / 2}


# ---- oscillator: every band's tuning curve ----------------------------------------------------------
def osc_deck(vdd, band, levels):
    # Every level starts from its own operating point: the varactor gates sit behind about 100 kohm
    # and 1.2 pF, so a vctrl step inside one transient reaches only about 5/6 of its effect for hundreds
    # of ns, and a stepped run read Kvco 16 % low (tt, band 6).
    bits = [(band >> k) & 1 for k in range(4)]
    return f"""
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Viref vdd iref 0.8
Xbias vdd 0 en 0 0 iref vbn vpre bias
{chr(10).join(f"Vb{k} b{k} 0 {vdd * b}" for k, b in enumerate(bits))}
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
foreach vv {" ".join(f"{v}" for v in levels)}
  alter Vc dc = $vv
  tran 3.3p 2.6n 0 3.3p
  let d = v(tankp) - v(tankn)
  meas tran tper TRIG d VAL=0 TD=1.2n RISE=1 TARG d VAL=0 TD=1.2n RISE=6
  let f = 5/tper
  echo "point $vv = $&f"
  destroy all
end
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


def measure_band(vdd, band, levels, name=None):
    """The band's frequencies at levels, from one transistor run."""
    _, log, _ = loop.run_deck(name or f"m_osc_b{band}", osc_deck(vdd, band, levels))
    points = osc_points(log)
    if [v for v, _ in points] != list(levels) or any(not (1e9 < f < 2e10) for _, f in points):
        raise ValueError(f"oscillator band {band}: the run measured {points}")
    return [f for _, f in points]


def bands_to_complete(coarse, target=pllmodel.F_TARGET):
    """Bands that hold target between the first and last coarse level, and their neighbours.

    coarse holds each band's frequencies at COARSE_LEVELS. The curves rise with vctrl, so a band holds
    target inside the control range exactly when its two end points bracket it. The neighbours are
    taken too because the model's least-squares cubic through five points can move a band's end by a
    few tenths of a MHz, which decides whether a band within that of 5.0 GHz holds it."""
    holding = [b for b, f in enumerate(coarse) if min(f[0], f[-1]) <= target <= max(f[0], f[-1])]
    return sorted({n for b in holding for n in (b - 1, b, b + 1) if 0 <= n < len(coarse)})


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

    Tuning curves: every band is measured at 0.4, 0.85 and 1.3 V. The bands that hold 5.0 GHz in the
    control range, and their neighbours, are measured at 0.625 and 1.075 V as well. The other bands get
    those two points from the quadratic through their three, which came within 5 MHz (0.12 %) of the
    measured points on every band of a five-level run at ss. Those bands only serve the search's steps
    at the 0.85 V preset and the start in a band 250 MHz off. params["f_measured"] marks each band's
    measured points.
    """
    with ThreadPoolExecutor(PARALLEL) as pool:
        coarse = [pool.submit(measure_band, vdd, b, COARSE_LEVELS) for b in range(16)]
        pump = pool.submit(measure_pump, vdd)
        pfd = pool.submit(measure_pfd, vdd)
        coarse = [c.result() for c in coarse]
        fine = {b: pool.submit(measure_band, vdd, b, FINE_LEVELS, f"m_osc_fine_b{b}")
                for b in bands_to_complete(coarse)}
        pump = pump.result()
        lf = pool.submit(measure_filter, vdd, pump["vpre00"])
        params = {"corner": corner, "vdd": vdd, "temp": temp, "fref": FREF, "n": N}
        params.update(pump)
        params.update(lf.result())
        params.update(pfd.result())
        params["vctrl_levels"] = LEVELS
        fine = {b: job.result() for b, job in fine.items()}
        params["f_bands"] = [merge_curve(coarse[b], fine.get(b)) for b in range(16)]
        params["f_measured"] = [[b in fine or v in COARSE_LEVELS for v in LEVELS] for b in range(16)]
    return pllmodel.check_params(params)


def main():
    vdd = float(loop.env("SIGNOFF_VDD"))
    temp = os.environ.get("SIGNOFF_TEMP")
    params = measure_all(vdd, os.environ.get("SIGNOFF_CORNER", ""), float(temp) if temp else None)
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(loop.env("SIGNOFF_DIR"), "params.json")
    pllmodel.save_params(params, out, generated_by=f"model/measure.py at corner {params['corner']}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
