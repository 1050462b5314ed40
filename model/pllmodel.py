"""The behavioural loop's parameters, and the SPICE text of the model built from them."""
import json
import os
import shutil
import subprocess

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
# pllcore is the loop's oscillator, pump and filter in one module, so that ngspice calls one OpenVAF model
# per iteration; lf alone serves the open loop's .ac
MODULES = ("pllcore", "lf")
VMID = 0.85                  # the curves are fitted in x = vctrl - VMID
CONTROL_RANGE = (0.4, 1.3)   # the specification's control range, where a band must hold 5 GHz
F_TARGET = 5.0e9

# ring delay over edge_ps: irrational, so that no multiple of it falls on a whole picosecond
RING_SKEW = 1 + np.sqrt(2) / 100

REQUIRED = ("vdd", "fref", "n", "iup", "idn", "ileak", "vmin", "vmax", "r", "c1", "c2", "ron",
            "vpre00", "vpre01", "vpre10", "reset", "vctrl_levels", "f_bands")


def check_params(params):
    """Raise ValueError unless every parameter is present, finite and of the right shape.

    Parameters live in a JSON file (load_params, save_params). One corner's set holds:

        corner, vdd, temp, fref, n         the corner and the frequency plan
        iup, idn, ileak                    pump currents in A (ileak > 0 pulls vctrl down)
        vmin, vmax                         the pump's output range in V (vctrl is clamped to it)
        r, c1, c2, ron                     filter in ohm and F, preset switch on-resistance
        vpre00, vpre01, vpre10             preset voltages for psel1:psel0 = 00, 01, 10
        reset                              the PFD's reset pulse in s (up and dn width at aligned edges)
        vctrl_levels                       the control voltages at which the curves were measured
        f_bands                            16 lists of frequencies in Hz, band code 0..15 at those levels

    and, where measured (model/measure.py's measure_gain), the phase detector's gain:

        kpd_levels, kpd                    vctrl in V and the slope of the PFD and pump's charge a cycle
                                           against skew there in A (1 to 3 levels); without them the
                                           gain is the DC current (iup + idn)/2
    """
    missing = [k for k in REQUIRED if k not in params]
    if missing:
        raise ValueError(f"model parameters lack {', '.join(missing)}")
    for k in REQUIRED[:-2]:
        value = params[k]
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ValueError(f"model parameter {k} is not a number: {value!r}")
    for k in ("vdd", "fref", "n", "iup", "idn", "r", "c1", "c2", "ron", "reset"):
        if params[k] <= 0:
            raise ValueError(f"model parameter {k} must be positive: {params[k]}")
    if not params["vmin"] < params["vmax"]:
        raise ValueError("model parameters: vmin must lie below vmax")
    levels = np.asarray(params["vctrl_levels"], dtype=float)
    bands = np.asarray(params["f_bands"], dtype=float)
    if levels.ndim != 1 or len(levels) < 4 or np.any(np.diff(levels) <= 0):
        raise ValueError("model parameters: vctrl_levels must be at least 4 rising voltages")
    if bands.shape != (16, len(levels)) or not np.all(np.isfinite(bands)) or np.any(bands <= 0):
        raise ValueError(f"model parameters: f_bands must be 16 rows of {len(levels)} positive frequencies")
    if ("kpd" in params) != ("kpd_levels" in params):
        raise ValueError("model parameters: kpd and kpd_levels come together")
    if "kpd" in params:
        gv = np.asarray(params["kpd_levels"], dtype=float)
        g = np.asarray(params["kpd"], dtype=float)
        if gv.ndim != 1 or g.shape != gv.shape or not 1 <= len(gv) <= 3 or np.any(np.diff(gv) <= 0):
            raise ValueError("model parameters: kpd must give 1 to 3 gains at rising kpd_levels")
        if not (np.all(np.isfinite(g)) and np.all(np.isfinite(gv))) or np.any(g <= 0):
            raise ValueError("model parameters: kpd must be positive and finite")
    return params


def gain_coefficients(params):
    """(g0, g1, g2): the phase detector's gain over the DC current, g0 + g1*x + g2*x^2 in x = vctrl - VMID,
    through the measured gains (a constant through one, a line through two, a parabola through three);
    (1, 0, 0) when no gain was measured. pllcore.va holds it at the end levels outside them."""
    if "kpd" not in params:
        return 1.0, 0.0, 0.0
    icp = (params["iup"] + params["idn"]) / 2
    x = np.asarray(params["kpd_levels"], dtype=float) - VMID
    ratio = np.asarray(params["kpd"], dtype=float) / icp
    c = np.polyfit(x, ratio, len(x) - 1)[::-1]
    c = list(c) + [0.0] * (3 - len(c))
    return float(c[0]), float(c[1]), float(c[2])


def pd_gain(params, v):
    """The phase detector's gain in A at vctrl v: the measured gain, as pllcore.va evaluates it."""
    g0, g1, g2 = gain_coefficients(params)
    if "kpd" in params:
        lv = params["kpd_levels"]
        v = np.clip(v, lv[0], lv[-1])
    x = np.asarray(v, dtype=float) - VMID
    return (params["iup"] + params["idn"]) / 2 * (g0 + g1 * x + g2 * x * x)


def load_params(path):
    with open(path) as f:
        params = json.load(f)
    if not isinstance(params, dict):
        raise ValueError(f"{path}: not a parameter set")
    return check_params(params)


def save_params(params, path, generated_by="model/measure.py"):
    check_params(params)
    out = {"generated_by": generated_by}
    out.update({k: v for k, v in params.items() if k != "generated_by"})
    with open(path, "w") as f:
        json.dump(out, f, indent=1)
        f.write("\n")


# ---- tuning curves ------------------------------------------------------------------------------
def fit_band(levels, freqs):
    """Least-squares cubic f = f0 + k1*x + k2*x^2 + k3*x^3 in x = vctrl - VMID: (f0, k1, k2, k3)."""
    x = np.asarray(levels, dtype=float) - VMID
    k3, k2, k1, f0 = np.polyfit(x, np.asarray(freqs, dtype=float), 3)
    return float(f0), float(k1), float(k2), float(k3)


def curve(coef, levels, v):
    """The curve as pllcore.va evaluates it: the cubic inside the fitted range, its end slope outside."""
    f0, k1, k2, k3 = coef
    x = np.asarray(v, dtype=float) - VMID
    xc = np.clip(x, levels[0] - VMID, levels[-1] - VMID)
    return f0 + k1 * xc + k2 * xc**2 + k3 * xc**3 + (k1 + 2 * k2 * xc + 3 * k3 * xc**2) * (x - xc)


def lock_point(params, band, target=F_TARGET):
    """(vctrl, Kvco in Hz/V) where band reaches target inside the control range, or None."""
    levels = params["vctrl_levels"]
    coef = fit_band(levels, params["f_bands"][band])
    v = np.linspace(*CONTROL_RANGE, 1801)
    f = curve(coef, levels, v)
    d = f - target
    idx = np.nonzero(np.sign(d[:-1]) != np.sign(d[1:]))[0]
    if not len(idx):
        return None
    i = idx[np.argmin(np.abs(v[idx] - VMID))]
    v5 = v[i] - d[i] * (v[i + 1] - v[i]) / (d[i + 1] - d[i])
    f0, k1, k2, k3 = coef
    x = v5 - VMID
    return float(v5), float(k1 + 2 * k2 * x + 3 * k3 * x * x)


def holding_bands(params):
    """{band: (vctrl, kvco)} for every band that holds 5.0 GHz inside the control range."""
    out = {}
    for band in range(16):
        point = lock_point(params, band)
        if point is not None:
            out[band] = point
    return out


# ---- OpenVAF modules ----------------------------------------------------------------------------
def compile_osdi(folder=None, modules=MODULES):
    """The model's modules (or those named) compiled into folder (default build/osdi of the project),
    each rebuilt when older than its source; returns the .osdi paths."""
    folder = folder or os.path.join(os.path.dirname(HERE), "build", "osdi")
    os.makedirs(folder, exist_ok=True)
    paths = []
    for name in modules:
        src = os.path.join(HERE, f"{name}.va")
        out = os.path.abspath(os.path.join(folder, f"{name}.osdi"))
        paths.append(out)
        if os.path.exists(out) and os.path.getmtime(out) >= os.path.getmtime(src):
            continue
        if shutil.which("openvaf") is None:
            raise RuntimeError("openvaf is not on PATH: the model's Verilog-A can't be compiled")
        # Several runs may start at once: each compiles to its own file and renames it into place.
        tmp = f"{out}.{os.getpid()}.tmp"
        proc = subprocess.run(["openvaf", src, "-o", tmp], capture_output=True, text=True)
        if proc.returncode != 0 or not os.path.exists(tmp):
            raise RuntimeError(f"openvaf failed on {src}: {proc.stderr.strip()[:400]}")
        os.replace(tmp, out)
    return paths


# ---- the model's subcircuit ---------------------------------------------------------------------
def subckt(params, name="pllmodel", osdi_dir=None, edge_ps=2.0, digital_clocks=False, window_ps=110.0):
    """The model as SPICE text.

    subckt(params) returns the model as one subcircuit

        .subckt pllmodel vdd ref hold preset presetb psel0 psel1 en b0 b1 b2 b3 fb fb4 clk vctrl

    with every port at 0/vdd levels: ref is the reference clock in, fb the divided oscillator
    (sin(2*pi*fref*t + phi) squared up), fb4 = fb/4 and clk = ref/2 the logic's clocks. The oscillator's
    excess phase is the subcircuit's node phi (in rad, probe it as v(xNAME.phi)); it starts at
    params["phi0"] (0 unless set). The filter starts at params["vstart"] (0.85 V unless set) when the
    operating point finds preset low, and at vpre when high. The text opens with a .control block that loads
    the OpenVAF modules (pllcore, lf) with pre_osdi, compiled by compile_osdi() into build/osdi (or
    osdi_dir) when missing or older than their sources, so a deck needs nothing else. pllcore holds its
    phase at phi0 in the operating point, so the model is for transient runs; lf is valid in .ac too.

    Timing: the PFD's bridges see an edge at the first time point after it. While the PFD runs, a gated
    ring puts breakpoints every edge_ps (2 ps) from window_ps (110 ps) before each fb edge and on each
    rising ref edge, so both reach the pump within a fraction of a picosecond of each other (fb 0.2 ps
    later, runs with fb 300 ps ahead and behind). The transient's maximum step must stay below window_ps,
    else a step can jump fb's window, and ref must come from a source with breakpoints on its edges
    (pulse or pwl). A larger edge_ps costs accuracy and saves time points in long runs; a deck that
    bounds its step by a longer interval widens window_ps to match.

    With digital_clocks the ports fb4 and clk are XSPICE digital nodes, for logic simulated in the same
    deck (d_cosim): no bridge and no analog edge lies between the dividers and the logic.
    """
    check_params(params)
    p = params
    vdd = p["vdd"]
    levels = p["vctrl_levels"]
    coefs = [fit_band(levels, f) for f in p["f_bands"]]
    load = "".join(f"pre_osdi {path}\n" for path in compile_osdi(osdi_dir))
    curves = " ".join(f"f0_{b}={c[0]:.9e} k1_{b}={c[1]:.6e} k2_{b}={c[2]:.6e} k3_{b}={c[3]:.6e}"
                      for b, c in enumerate(coefs))
    g0, g1, g2 = gain_coefficients(p)
    glo, ghi = (p["kpd_levels"][0], p["kpd_levels"][-1]) if "kpd" in p else (VMID, VMID)
    # XSPICE defaults every delay to 1 ns: each is given. The reset pulse at aligned edges is the
    # flip-flop's clock delay, the AND's delay, the OR's delay and the reset delay (1 ps each but the AND).
    d = 1e-12
    and_delay = max(p["reset"] - 3 * d, d)
    # The ring's delay is kept off the picosecond grid of the sources' corners. A ring breakpoint that
    # lands within rounding of a pulse corner made ngspice take steps of 1e-21 s without end.
    ring = edge_ps * RING_SKEW * 1e-12
    if digital_clocks:
        clocks = f"Afb4 dfb fb4 {name}_div4\nAclk dref clk {name}_div2"
    else:
        clocks = f"Afb4 dfb dfb4 {name}_div4\nAclk dref dclk {name}_div2\nAclocks [dfb4 dclk] [fb4 clk] {name}_dacv"
    return f"""
* the model's OpenVAF modules, loaded before the netlist is parsed
.control
{load}.endc

.subckt {name} vdd ref hold preset presetb psel0 psel1 en b0 b1 b2 b3 fb fb4 clk vctrl
* oscillator and divider (excess phase on node phi, in rad), pump clamped to its output range with
* the measured phase detector's gain, and filter with the preset switch
Ncore vdd vctrl en b0 b1 b2 b3 phi fb near upa dna preset presetb psel0 psel1 c1top {name}_core
.model {name}_core pllcore fref={p['fref']:.9e} n={p['n']} phi0={p.get('phi0', 0.0)} vmid={VMID}
+ vlo={levels[0]} vhi={levels[-1]} before={window_ps * 1e-12:.4e} {curves}
+ iup={p['iup']:.6e} idn={p['idn']:.6e} ileak={p['ileak']:.6e} vmin={p['vmin']:.4f} vmax={p['vmax']:.4f}
+ g0={g0:.6e} g1={g1:.6e} g2={g2:.6e} glo={glo:.4f} ghi={ghi:.4f}
+ r={p['r']:.6e} c1={p['c1']:.6e} c2={p['c2']:.6e} ron={p['ron']:.6e}
+ vpre00={p['vpre00']:.4f} vpre01={p['vpre01']:.4f} vpre10={p['vpre10']:.4f} vstart={p.get('vstart', VMID):.4f}

* The bridges see a crossing only at the next time point. From {window_ps:g} ps before each fb edge to 20 ps
* after it (node near), and on ref's rising edges up to mid-swing, while hold lets the PFD run, a ring
* of one gate of {edge_ps} ps toggles a bridge whose breakpoints hold the step near {edge_ps / 2} ps. The
* transient's maximum step must stay below {window_ps:g} ps, so that no step jumps fb's window, and ref's
* source must put breakpoints on its edges (pulse or pwl).
Bref refsq 0 v = v(vdd)*0.5*(1 + tanh((v(ref) - 0.5*v(vdd))/0.005))
Anear [near] [dnear] {name}_adc
* ref's window opens when ref leaves its low level and closes at dref, so the falling edge opens none
Arefabove [ref] [drefabove] {name}_adclow
Arefwin one drefabove NULL dref drefnear drefnearb {name}_dff
Aeither [dnear drefnear] either {name}_or2
Aactive [dhold hq] active {name}_nor
Aring [either active ring] ring {name}_nand
Aringa [ring] [ringa] {name}_dacr

* tristate PFD, held in reset by hold and released on ref's falling edge
Ain [refsq fb hold] [dref dfb dhold] {name}_adc
Aone one {name}_one
Aup one dref NULL rst up upb {name}_dff
Adn one dfb NULL rst dn dnb {name}_dff
Aboth [up dn] both {name}_and
Arefb dref drefb {name}_inv
Ahq dhold drefb NULL NULL hq hqb {name}_dff
Arst [both dhold hq] rst {name}_or
Aout [up dn] [upa dna] {name}_dac

* the logic's clocks: fb4 = fb/4, clk = ref/2
{clocks}

.model {name}_adc adc_bridge(in_low={vdd / 2 - 0.01:.4f} in_high={vdd / 2 + 0.01:.4f} rise_delay={d} fall_delay={d})
.model {name}_adclow adc_bridge(in_low={0.02 * vdd - 0.001:.4f} in_high={0.02 * vdd + 0.001:.4f} rise_delay={d} fall_delay={d})
.model {name}_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10e-12 t_fall=10e-12)
.model {name}_dacv dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=30e-12 t_fall=30e-12)
.model {name}_one d_pullup(load=0)
.model {name}_dff d_dff(clk_delay={d} set_delay={d} reset_delay={d} rise_delay={d} fall_delay={d} ic=0)
.model {name}_and d_and(rise_delay={and_delay:.4e} fall_delay={d})
.model {name}_or d_or(rise_delay={d} fall_delay={d})
.model {name}_inv d_inverter(rise_delay={d} fall_delay={d})
.model {name}_or2 d_or(rise_delay={d} fall_delay={d})
.model {name}_nor d_nor(rise_delay={d} fall_delay={d})
.model {name}_nand d_nand(rise_delay={ring:.10e} fall_delay={ring:.10e})
.model {name}_dacr dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={ring:.10e} t_fall={ring:.10e})
.model {name}_div4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay={d} fall_delay={d})
.model {name}_div2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay={d} fall_delay={d})
.ends {name}
"""


# ---- runs of the model ----------------------------------------------------------------------------
PERIOD = 1 / 156.25e6


class RunFailed(Exception):
    pass


def run(folder, body, outputs=()):
    """Write folder/deck.sp (title, body, .end) and run ngspice on one thread: (folder, log, wall_s).
    Raises RunFailed on an ngspice error or a missing output file."""
    import time
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(f"leitclock model run\n{body.strip()}\n.end\n")
    t0 = time.monotonic()
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    wall = time.monotonic() - t0
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as f:
        f.write(log)
    bad = [ln for ln in log.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in ln]
    if proc.returncode != 0 or bad:
        raise RunFailed(f"{folder}: ngspice failed ({proc.returncode}): {' | '.join(bad[:3])}")
    for out in outputs:
        if not os.path.exists(os.path.join(folder, out)):
            raise RunFailed(f"{folder}: ngspice wrote no {out}")
    return folder, log, wall


def controls(vdd, band, band_after=None, t_band=None, t_preset=None, t_hold=None):
    """Sources for the logic's controls: enable high, psel 00, the band code (band_after from t_band on),
    preset and hold high until t_preset and t_hold (low throughout when None)."""
    def level(node, before, after, t):
        if t is None or before == after:
            return f"V{node} {node} 0 {vdd * after}"
        return f"V{node} {node} 0 pwl(0 {vdd * before} {t} {vdd * before} {t + 50e-12} {vdd * after})"

    after = band if band_after is None else band_after
    lines = [f"Vdd vdd 0 {vdd}", f"Ven en 0 {vdd}", "Vps0 psel0 0 0", "Vps1 psel1 0 0"]
    lines += [level(f"b{k}", (band >> k) & 1, (after >> k) & 1, t_band) for k in range(4)]
    lines += [level("preset", 1, 0, t_preset), level("presetb", 0, 1, t_preset), level("hold", 1, 0, t_hold)]
    return "\n".join(lines)


def reference(vdd, delay=PERIOD / 2, step=0.0, t_step=None):
    """ref: 40 ps edges, mid-rise at delay + 20 ps; from t_step on every edge comes `step` later.
    The two pulse trains are swapped while both are low."""
    ramp = 40e-12
    pulse = f"pulse(0 {vdd} {{}} {ramp} {ramp} {PERIOD / 2 - ramp} {PERIOD})"
    if t_step is None or step == 0:
        return f"Vref ref 0 {pulse.format(delay)}"
    return "\n".join([
        f"Vra refa 0 {pulse.format(delay)}",
        f"Vrb refb 0 {pulse.format(delay + step)}",
        f"Vsel sel 0 pwl(0 0 {t_step} 0 {t_step + 10e-12} 1)",
        "Bref ref 0 v = v(refa)*(1 - v(sel)) + v(refb)*v(sel)",
    ])


# Bound on a model run's time points: about 60 k a microsecond are taken in lock with the 2 ps ring
POINTS_PER_US = 200e3


def bounded_run(t_stop, points_per_us=POINTS_PER_US, spare=10000):
    """Control lines that run the transient for at most a count of time points and print an error line
    (which pllmodel.run and the benches treat as a failed run) when it ends short of t_stop."""
    limit = int(round(points_per_us * t_stop * 1e6)) + spare
    return "\n".join([
        f"stop after {limit}",
        "run",
        "let model_end = time[length(time) - 1]",
        f"if model_end < {t_stop * (1 - 1e-9):.12g}",
        f'  echo "error: the transient stopped at $&model_end s after {limit} time points"',
        "end",
    ])


def transient_body(params, sources, ref, t_stop, probes="v(ref) v(fb) v(vctrl)", name="pllmodel", edge_ps=2.0,
                   max_step_ps=100.0):
    return f"""
{subckt(params, name, edge_ps=edge_ps)}
{sources}
{ref}
Xm vdd ref hold preset presetb psel0 psel1 en b0 b1 b2 b3 fb fb4 clk vctrl {name}
.tran 10p {t_stop} 0 {max_step_ps:g}p
.control
save {probes}
{bounded_run(t_stop, POINTS_PER_US * 2.0 / edge_ps)}
wrdata run.txt {probes}
.endc
"""


def step_response(params, band, folder, run_deck=None, t_step=1.5e-6, step=100e-12, after=4e-6, edge_ps=2.0,
                  max_step_ps=100.0):
    """The model locked in `band`, then every ref edge `step` later (100 ps) from t_step on.

    The run starts in lock: vctrl at the band's 5 GHz point, hold and preset low, fb's edges on ref's.
    Returns (t_ref_edges, err_s): each ref edge's time and fb minus ref at the PFD, over the whole run
    (t_step + after); the response is err after t_step, each run taken from its own offset before it.
    run_deck(name, body, outputs) -> (folder, log, wall), as model/loop.py's, runs the deck when given
    (in a folder of that name); else pllmodel.run writes it into folder.
    """
    from phase import edge_errors, read_wrdata, rising

    point = lock_point(params, band)
    if point is None:
        raise ValueError(f"band {band} does not hold 5.0 GHz inside the control range")
    vdd = params["vdd"]
    delay = PERIOD / 2
    p = dict(params, vstart=point[0], phi0=float(-2 * np.pi * (delay + 20e-12) / PERIOD))
    # swap the reference while both trains are low, three quarters into a cycle
    t_swap = (np.floor(t_step / PERIOD) + 0.75) * PERIOD + delay
    body = transient_body(p, controls(vdd, band), reference(vdd, delay, step, t_swap), t_swap + after,
                          probes="v(ref) v(fb) v(xm.phi)", edge_ps=edge_ps, max_step_ps=max_step_ps)
    if run_deck is None:
        out, _, _ = run(folder, body, ["run.txt"])
    else:
        out, _, _ = run_deck(os.path.basename(folder.rstrip("/")), body, ["run.txt"])
    t, (ref, _, phi) = read_wrdata(os.path.join(out, "run.txt"))
    return edge_errors(rising(t, ref, vdd / 2), phase_edges(t, phi, params["fref"]))


def phase_edges(t, phi, fref):
    """fb's rising edges from the excess phase: the times at which 2*pi*fref*t + phi passes a whole turn.

    fb itself switches within 0.02 ps, so its samples place an edge only to within a time step; the
    phase is smooth, and interpolating it places the edge to well under a femtosecond.
    """
    t, phi = np.asarray(t, dtype=float), np.asarray(phi, dtype=float)
    turns = fref * t + phi / (2 * np.pi)
    # wrdata rounds time to 10 fs late in a run, so close points can step back by 2e-6 of a turn
    if len(t) < 2 or np.any(np.diff(turns) < -1e-5) or not np.all(np.isfinite(turns)):
        raise ValueError("the oscillator's phase does not advance")
    turns = np.maximum.accumulate(turns)
    whole = np.arange(np.floor(turns[0]) + 1, np.floor(turns[-1]) + 1)
    return np.interp(whole, turns, t)
