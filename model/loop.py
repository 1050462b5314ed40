#!/usr/bin/env python3
"""leitclock: the one loop script. `loop.py model` is bench model; `loop.py loop` is bench loop.

Run by signoff at a corner (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD set),
it simulates every figure it prints, at that corner, in its own run folder, and exits non-zero when a
simulation fails. Plan: the leitclock architecture, sections Model and Benches and rows.

bench loop, in order:
 1. The oscillator's fit at this corner: the osc level (vco, varactor, capbank, coil) with the divider's
    and buffer's inputs as load, biased by the bias cell. The band is the one the search would pick:
    closest to 5.0 GHz with vctrl at the preset 0.85 V, by a binary search of the code as the logic does
    it. Its tuning curve f(v) is measured at five control voltages and fitted with a quadratic.
 2. The settling run: PFD, pump, filter and bias as transistors; the oscillator and dividers as one
    phase-domain block, fb = sin(2*pi*fref*t + phi) with phi = integral of 2*pi*(f(v)/32 - fref) (only
    the excess phase, design review DR-2). Starts in the preset band with vctrl preset, hold released
    on a ref edge with fb 100 ps behind ref. Prints locked (within 20 ps of its own settled mean to the
    end, DR-6), the settled offset apart, and the lock time.
 3. Ten reference cycles on transistors alone (blocks/pll.spice), started in lock: vctrl and the
    filter's C1 node held at the fitted 5.0 GHz point by ideal switches while the oscillator and dividers
    run up with the PFD held (a first pass finds fb's edges), then ref placed 100 ps ahead of fb, the
    switches opened and hold released. Prints count_ok (every fb period is 32 oscillator periods), sign_ok (vctrl
    moves the way that pulls fb toward ref, given the sign of the measured gain), power_mw, and the wall
    time of this whole-transistor run per simulated microsecond (design review DR-7).
"""
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import phase  # noqa: E402

trapezoid = getattr(np, "trapezoid", None) or np.trapz

FREF = 156.25e6
N = 32
F_TARGET = 5.0e9
V_PRESET = 0.85            # psel 00: the band search's preset
STEP_PS = 100.0            # the phase error the runs start from
SETTLE_US = 3.0            # settling run after the hold is released
TEN_CYCLES = 10

ROOT = os.getcwd()
LEVELS = ["blocks/coil.spice", "blocks/osc.spice", "blocks/divider.spice", "blocks/pll.spice"]
# While closing the loop one swap at a time, LEITCLOCK_IDEAL=pfd,cp,lf,bias puts ideal stand-ins
# (model/ideal_blocks.spice) in the settling run in place of those blocks. signoff never sets it.
IDEAL = [b for b in os.environ.get("LEITCLOCK_IDEAL", "").split(",") if b]


class SimFailed(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SimFailed(f"{name} is not set: run through signoff (make loop, or signoff sim)")
    return value


def run_deck(name, body, outputs=()):
    """Write DIR/name/deck.sp (corner header, cells, levels, body) and run ngspice on one thread."""
    folder = os.path.join(env("SIGNOFF_DIR"), name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    lines = [f"leitclock {name}", f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]
    lines += [f".include {os.path.join(ROOT, p)}" for p in LEVELS]
    if IDEAL:
        lines.append(f".include {os.path.join(ROOT, 'model/ideal_blocks.spice')}")
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
    t0 = time.monotonic()
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    wall = time.monotonic() - t0
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as f:
        f.write(log)
    bad = [ln for ln in log.splitlines() if ln.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in ln]
    if proc.returncode != 0 or bad:
        raise SimFailed(f"{name}: ngspice failed ({proc.returncode}): {' | '.join(bad[:3])}; see {folder}/ngspice.log")
    for out in outputs:
        if not os.path.exists(os.path.join(folder, out)):
            raise SimFailed(f"{name}: ngspice wrote no {out}; see {folder}/ngspice.log")
    return folder, log, wall


def bits(code):
    return [(code >> k) & 1 for k in range(4)]


def controls(vdd, code=None):
    """Supply, enable and preset select (00: 0.85 V) as the logic drives them, and the band code if given."""
    lines = [f"Vdd vdd 0 {vdd}", f"Ven en 0 {vdd}", "Vps0 ps0 0 0", "Vps1 ps1 0 0"]
    if code is not None:
        lines += [f"Vb{k} b{k} 0 {vdd * v}" for k, v in enumerate(bits(code))]
    return "\n".join(lines)


# ---- 1. the oscillator at this corner -----------------------------------------------------------
def osc_deck(code, vctrl, vdd):
    return f"""
{controls(vdd, code)}
Xbias vdd 0 en ps0 ps1 iref vbn vpre bias
Viref vdd iref 0.8
Vc vctrl 0 {vctrl}
Xosc vdd 0 en vbn vctrl b0 b1 b2 b3 tankp tankn osc
* the divider's and the buffer's inputs load the tank as in the loop
Xd2 vdd 0 vbn tankp tankn d2p d2n div2cml
Xbf vdd 0 vbn tankp tankn bop bon cmlbuf
Rbp bop 0 1g
Rbn bon 0 1g
* a 50 ps current kick starts the tank
Ikick tankp tankn pwl(0 0 10p 10m 60p 10m 70p 0)
.tran 2p 12n 0 4p
.control
run
let vd = v(tankp) - v(tankn)
meas tran t0 when vd=0 rise=30
meas tran t1 when vd=0 rise=50
let f_ghz = 20/(t1-t0)/1e9
echo "oscf = $&f_ghz"
.endc
"""


def osc_freq(code, vctrl, vdd):
    _, log, _ = run_deck(f"osc_b{code}_v{int(round(vctrl * 1000))}", osc_deck(code, vctrl, vdd))
    for ln in log.splitlines():
        if ln.startswith("oscf ="):
            return float(ln.split("=")[1]) * 1e9
    raise SimFailed(f"osc band {code} at {vctrl} V: no frequency measured")


def fit_oscillator(vdd):
    # Binary search as the logic does it: band code up means frequency down.
    lo, hi = 0, 15
    seen = {}
    while lo < hi:
        mid = (lo + hi) // 2
        seen[mid] = osc_freq(mid, V_PRESET, vdd)
        if seen[mid] > F_TARGET:
            lo = mid + 1
        else:
            hi = mid
    cands = [c for c in (lo - 1, lo) if 0 <= c <= 15]
    for c in cands:
        if c not in seen:
            seen[c] = osc_freq(c, V_PRESET, vdd)
    band = min(cands, key=lambda c: abs(seen[c] - F_TARGET))
    vs = [0.4, 0.625, V_PRESET, 1.075, 1.3]
    fs = [seen[band] if v == V_PRESET else osc_freq(band, v, vdd) for v in vs]
    coef = np.polyfit(vs, fs, 2)
    roots = [r.real for r in np.roots(coef - np.array([0, 0, F_TARGET])) if abs(r.imag) < 1e-9 and 0.3 <= r.real <= 1.4]
    v_lock = min(roots, key=lambda r: abs(r - V_PRESET)) if roots else None
    kvco = float(np.polyval(np.polyder(coef), v_lock if v_lock else V_PRESET))
    return band, vs, fs, coef, v_lock, kvco


def cell(name):
    return f"ideal_{name}" if name in IDEAL else name


# ---- 2. the settling run --------------------------------------------------------------------------
def settling_deck(band, coef, vdd, t_rel):
    a, b, c = coef
    # Until the release the block runs at exactly N*fref (the search has just preset vctrl and the band),
    # so that the first edge the PFD compares after the release finds fb STEP_PS behind ref. The ref
    # pulse's mid-rise is at 20 ps into each period.
    phi0 = -2 * np.pi * FREF * (STEP_PS + 20.0) * 1e-12
    period = 1 / FREF
    return f"""
{controls(vdd)}
Vref ref 0 pulse(0 {vdd} 0 40p 40p {period / 2 - 40e-12} {period})
* the search's end: preset falls, then hold falls and the PFD lets go on the next ref edge
Vpre preset 0 pwl(0 {vdd} {t_rel - 60e-9} {vdd} {t_rel - 59.9e-9} 0)
Vpreb presetb 0 pwl(0 0 {t_rel - 60e-9} 0 {t_rel - 59.9e-9} {vdd})
Vhold hold 0 pwl(0 {vdd} {t_rel - period / 4} {vdd} {t_rel - period / 4 + 0.1e-9} 0)
Xbias vdd 0 en ps0 ps1 iref vbn vpre {cell('bias')}
Xpfd vdd 0 hold ref fb up upb dn dnb {cell('pfd')}
Xcp vdd 0 en iref up upb dn dnb vctrl {cell('cp')}
Xlf vctrl 0 preset presetb vpre {cell('lf')}
* oscillator and dividers: one phase-domain block fitted at this corner (band {band}); its excess phase
* runs from the release on
Vrun run 0 pwl(0 0 {t_rel} 0 {t_rel + 1e-12} 1)
Bphi 0 phi i = v(run)*(2*pi*(({a:.6e})*v(vctrl)*v(vctrl) + ({b:.6e})*v(vctrl) + ({c:.6e}))/{N} - 2*pi*{FREF})
Cphi phi 0 1
Bfb fb 0 v = {vdd}/2*(1 + tanh(50*sin(2*pi*{FREF}*time + v(phi))))
.ic v(phi)={phi0} v(vctrl)={V_PRESET}
.tran 5p {t_rel + SETTLE_US * 1e-6} 0 50p
.control
run
wrdata settle.txt v(ref) v(fb) v(vctrl)
.endc
"""


# ---- 3. ten reference cycles on transistors alone ---------------------------------------------------
def ten_deck(band, v_lock, vdd, t_ref0, t_stop, hold_off):
    period = 1 / FREF
    return f"""
{controls(vdd, band)}
Vpre preset 0 0
Vpreb presetb 0 {vdd}
Vhold hold 0 pwl(0 {vdd} {hold_off} {vdd} {hold_off + 0.1e-9} 0)
Vref ref 0 pulse(0 {vdd} {t_ref0} 40p 40p {period / 2 - 40e-12} {period})
Xpll vdd 0 en hold preset presetb ps0 ps1 b0 b1 b2 b3 ref clk fb fb4 clkp clkn vctrl tankp tankn pll
* the serializer's load on the buffer: 100 fF a side plus 40 fF of wire
Clp clkp 0 140f
Cln clkn 0 140f
* Started in lock: vctrl and the filter's C1 node sit at the fitted 5.0 GHz point, held there by ideal
* switches (off: 1e15 ohm) until 2 ns before the PFD is let go; the .ic alone is lost where ngspice's
* operating point does not converge. A 50 ps current kick starts the tank.
.ic v(vctrl)={v_lock} v(xpll.xlf.n1)={v_lock}
Vset vset 0 {v_lock}
Vinit init 0 pwl(0 1 {hold_off - 2e-9} 1 {hold_off - 1.9e-9} 0)
Sv vctrl vset init 0 swinit
Sn xpll.xlf.n1 vset init 0 swinit
.model swinit sw(vt=0.5 vh=0.1 ron=10 roff=1e15)
* 100 Gohm from every node to ground: the operating point of the whole loop converges at every corner
* (without it, source stepping hits a singular matrix at the varactor's gate nodes at ff); 10 pA a volt.
.options rshunt=1e11
Ikick tankp tankn pwl(0 0 10p 10m 60p 10m 70p 0)
.tran 2p {t_stop} 0 4p
.control
run
let vd = v(tankp) - v(tankn)
wrdata ten.txt v(ref) v(fb) v(vctrl) vd i(vdd)
.endc
"""


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode == "model":
        import bench_model
        return bench_model.main()
    if mode != "loop":
        print("usage: loop.py model|loop", file=sys.stderr)
        return 2
    vdd = float(env("SIGNOFF_VDD"))
    half = vdd / 2

    band, vs, fs, coef, v_lock, kvco = fit_oscillator(vdd)
    print(f"fit_band = {band}")
    for v, f in zip(vs, fs):
        print(f"fit_f{int(round(v * 1000))}mv_ghz = {f / 1e9:.5f}")
    print(f"fit_kvco_mhz_per_v = {kvco / 1e6:.2f}")
    if v_lock is None:
        raise SimFailed(f"band {band} does not reach 5.0 GHz over 0.3-1.4 V at this corner")
    print(f"fit_vlock_v = {v_lock:.4f}")

    # 2. settling run
    t_rel = 32 / FREF                                 # release on the 33rd ref edge (204.8 ns)
    folder, _, wall = run_deck("settle", settling_deck(band, coef, vdd, t_rel), ["settle.txt"])
    t, (ref, fb, vc) = phase.read_wrdata(os.path.join(folder, "settle.txt"))
    tr, err = phase.phase_errors(t, ref, fb, half)
    after = tr > t_rel
    fig = phase.lock_figures(tr[after], err[after], t[-1], t_start=t_rel)
    print(f"locked = {fig['locked']}")
    print(f"settled_offset_ps = {fig['offset_ps']:.2f}")
    print(f"settle_lock_us = {fig['lock_us']:.3f}")
    print(f"settled_dev_ps = {fig['tail_dev_ps']:.2f}")
    print(f"settle_start_err_ps = {err[after][0] * 1e12:.1f}")
    print(f"settle_wall_s = {wall:.1f}")
    if IDEAL:
        print(f"bench loop: ideal stand-ins for {', '.join(IDEAL)}; the ten transistor cycles are not run", file=sys.stderr)
        return 1

    # 3. ten reference cycles on transistors alone
    period = 1 / FREF
    t_warm = 30e-9
    folder, _, _ = run_deck("ten_warm", ten_deck(band, v_lock, vdd, 1.0, t_warm + 2 * period, 1.0), ["ten.txt"])
    t, (ref, fb, vc, vt, idd) = phase.read_wrdata(os.path.join(folder, "ten.txt"))
    fbe = phase.rising(t, fb, half)
    fbe = fbe[fbe > t_warm]
    if len(fbe) < 1:
        raise SimFailed("ten cycles: no fb edge after the warm-up; the oscillator or the dividers did not start")
    # ref 100 ps ahead of fb; the PFD is let go just before that ref edge.
    t_ref0 = fbe[0] - STEP_PS * 1e-12 - 20e-12      # the pulse's mid-rise is 20 ps after its start
    t_stop = t_ref0 + (TEN_CYCLES + 0.5) * period
    folder, _, wall = run_deck("ten", ten_deck(band, v_lock, vdd, t_ref0, t_stop, t_ref0 - 1e-9), ["ten.txt"])
    t, (ref, fb, vc, vt, idd) = phase.read_wrdata(os.path.join(folder, "ten.txt"))
    fbe = phase.rising(t, fb, half)
    fbe = fbe[fbe > t_ref0 - period / 2]
    osc = phase.rising(t, vt, 0.0)
    counts = [int(np.sum((osc >= a) & (osc < b))) for a, b in zip(fbe[:-1], fbe[1:])]
    count_ok = int(len(counts) >= TEN_CYCLES - 1 and all(c == N for c in counts))
    print(f"count_ok = {count_ok}")
    print(f"count_min = {min(counts) if counts else 0}")
    print(f"count_max = {max(counts) if counts else 0}")
    tr, err = phase.phase_errors(t, ref, fb, half)
    first = (t >= t_ref0) & (t < t_ref0 + period)
    last = (t >= t_stop - 1.5 * period) & (t < t_stop - 0.5 * period)
    dv = float(np.mean(vc[last]) - np.mean(vc[first]))
    lead = float(np.mean(err[:3]))                     # fb - ref: positive when ref is ahead of fb
    sign_ok = int(np.sign(dv) == np.sign(lead) * np.sign(kvco) and abs(dv) > 0)
    print(f"sign_ok = {sign_ok}")
    print(f"ten_start_err_ps = {lead * 1e12:.1f}")
    print(f"ten_dvctrl_mv = {dv * 1000:.3f}")
    win = (t >= t_ref0) & (t <= t_stop)
    p = -trapezoid(idd[win], t[win]) / (t[win][-1] - t[win][0]) * vdd
    print(f"power_mw = {p * 1000:.2f}")
    print(f"tran_s_per_us = {wall / ((t_stop) * 1e6):.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimFailed, ValueError) as exc:
        print(f"bench loop failed: {exc}", file=sys.stderr)
        sys.exit(1)
