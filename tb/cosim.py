"""pll_ctrl in ngspice through d_cosim (Verilator), with a scripted bus master.

build(name="pll_ctrl") -> path of harness.so
    Compiles harness name of HARNESSES (rtl/*.sv with tb/harness.sv, busmaster.sv, refevents.sv and
    monitor.sv, its defines and its own sources) through ngspice's vlnggen script into
    build/harness/NAME/ (never with -march=native), and records there the key of what it was built from
    (build_key: every source's text, the defines, vlnggen and Verilator's version); when the key recorded
    there is already today's, it compiles nothing. `make harness` runs
    it as `python3 tb/cosim.py build`. Harness bringup has the C bring-up's bus master instead
    (defines=["BUS_MASTER=fwmaster"], tb/fwmaster.sv with busmaster's ports); its C sources (sw/) are
    compiled by gcc as C11 and linked into harness.so.

harness(name="pll_ctrl", folder=None) -> path of harness.so
    What a bench loads. A bench never compiles: when the built harness is missing, or its recorded key
    is not the key of today's sources, this raises CosimError and the bench fails.

instance(so_path, program, argument=0, vdd=1.8, clk="clk", fb4="fb4", reset_ns=(5, 200), nodes=None,
         status_nodes=False, digital_clocks=False) -> SPICE text
    The d_cosim instance with its bridges, at the top level of a deck. Analog inputs: the nodes named by
    clk and fb4 (0/vdd levels, threshold vdd/2); with digital_clocks the model drives the digital nodes
    d_clk and d_fb4 itself and only the reset is bridged. rst_n is driven inside the text: high at time
    0, low from reset_ns[0] to reset_ns[1], so pll_ctrl sees a real reset edge. Analog outputs, 0/vdd with
    50 ps edges: en hold preset presetb psel0 psel1 b0 b1 b2 b3, on nodes of those names unless nodes
    maps a name to another node (nodes={"en": "xpll.en"}). Every output of the harness is also the
    digital node d_NAME (for eprint): the controls, the live STATUS bits locked lol done cal_fail
    ref_lost state2 state1 state0, and finished failed violation ref_off; status_nodes=True
    puts those on analog nodes of their names too. Bridge and d_cosim delays are 1 ps. program is a
    name of PROGRAMS; argument the band code where the program takes one.

reference(vdd=1.8, fref=FREF, step_ppm=0.0, step_us=None, edge_ps=50) -> SPICE text
    The reference at node ref: a 50 ps edged pulse at fref, whose frequency steps by step_ppm at step_us
    (phase continuous) when step_us is given, gated off while the harness's ref_off is high (a gap or
    a stop, tb/refevents.sv); ref_off goes through a 4.8 ns buffer, so it switches in the low half of a
    reference cycle.

deck(model_text, so_path, program, argument, tstop_us, vdd=1.8, step_ppm=0.0, step_us=None,
     options=OPTIONS, max_step_ps=MAX_STEP_PS, stop_on=None, tail_us=STOP_TAIL_US, digital_clocks=False,
     smooth_until_us=None) -> deck body
    The model (model_text, from model/pllmodel.py's subckt(params, edge_ps=EDGE_PS), with
    digital_clocks=True when the deck is built with it), instanced as
    Xmodel on the nodes above, with the harness, the reference, edge detectors d_refedge and d_fbedge
    on ref and fb, and a control block that runs the transient and writes events.txt (status and
    controls), edges_ref.txt and edges_fb.txt. With stop_on (a STATUS bit or flag, such as locked or
    finished) the run ends tail_us after that bit first rises, or at tstop_us if it never does; the
    log's line "run_end = T" gives the end (read it with run_end(log)). Run it with OMP_NUM_THREADS=1
    in the environment: with the model's OpenVAF modules, ngspice's own num_threads=1 still leaves
    OpenMP costing about half the run. With smooth_until_us, ref is a smooth wave until about then and
    the pulse after it (smooth_reference), and the step stays under SEARCH_STEP_PS: for a program that
    holds the PFD until later, which check_handover(events, handover(smooth_until_us * 1e-6)) confirms.

run_end(log) -> s
    The model time at which a run of deck() ended; raises CosimError when the log has none.

read_events(path) -> {node: (times, values)}
    Parses ngspice's eprint output (values 0, 1, or -1 for unknown).

log_problems(log) -> list of lines
    What in an ngspice log voids a run: errors, an aborted run, d_cosim out of step with ngspice.

judge(folder, t_end) -> dict
    Reads a finished run (t_end in s): the STATUS and control history, the band in use at t_end, the
    phase errors at the PFD from ref and fb edges, the lock test of model/phase.py (within 20 ps of
    the settled mean to the end), and offset_hz, the oscillator's frequency less 32 times ref's over
    the last 50 us. The phase is only good in lock (see MAX_STEP_PS); off lock offset_hz tells a slip.
    With fb never running those are None. Raises CosimError when a file is missing or garbled.

cold_start(params, run_deck, tstop_us=200.0, closed_us=6.0) -> dict
    Bench model's calibration row: the model at a corner's parameters, pll_ctrl in d_cosim, CTRL enable
    and start (re-search off). run_deck is model/runner.py's: run_deck(name, body, outputs) returns
    (run_folder, log, wall_s) and raises when ngspice fails. The run goes on until pll_ctrl closes the
    loop (hold falls), then closed_us more with a 500 ps step bound (to tstop_us if it never closes),
    and returns model/bench_model.py's calibration(): cal_ok, band, done_us, close_us, cal_fail,
    violations, phase_locked, lock_us, offset_ps, tail_dev_ps, problems. The harness comes from
    harness().

Programs (tb/busmaster.sv): cold, manual BAND (BAND.manual = BAND, CTRL manual + enable; pll_ctrl presets,
closes and releases the loop itself), manual_research BAND, registers, slip BAND, ref_stop BAND, idle.
"""
import glob
import hashlib
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import phase  # noqa: E402

FREF = 156.25e6
T_CLK = 2.0 / FREF
TB_SOURCES = ["tb/harness.sv", "tb/busmaster.sv", "tb/refevents.sv", "tb/monitor.sv"]
PROGRAMS = {"idle": 0, "cold": 1, "manual": 2, "manual_research": 3, "registers": 4, "slip": 5, "ref_stop": 6}
IN_BITS = ["clk", "fb4", "rst_n", "prog3", "prog2", "prog1", "prog0", "arg3", "arg2", "arg1", "arg0"]
CONTROLS = ["en", "hold", "preset", "presetb", "psel0", "psel1", "b0", "b1", "b2", "b3"]
STATUS = ["locked", "lol", "done", "cal_fail", "ref_lost", "state2", "state1", "state0"]
FLAGS = ["finished", "failed", "violation", "ref_off"]
OUT_BITS = CONTROLS + STATUS + FLAGS
MODEL_PORTS = ["vdd", "ref", "hold", "preset", "presetb", "psel0", "psel1", "en",
               "b0", "b1", "b2", "b3", "fb", "fb4", "clk", "vctrl"]
MIN_EDGES = 100
GATE_DELAY_NS = 4.8
# Cheapest settings found to hold the 20 ps lock window (see doc/failures.md): 3 % relative
# tolerance, steps up to half a reference period, and the model's edge ring at 32 ps. In lock the
# reference's own breakpoints land in the ring's window ahead of each fb edge, so the model's 100 ps
# step bound is not needed there; off lock an fb edge can reach the PFD up to a step late, which
# moves no count. Every edge of ref and fb restarts the step near a picosecond, so a bound of 1 ns
# cost a fifth more points and one above half a period saves none.
OPTIONS = ".options reltol=3e-2"
MAX_STEP_PS = 3200
EDGE_PS = 32.0
# The cold start's step bound once the loop is closed, and the model's window ahead of each fb edge
# that goes with it. A breakpoint restarts the step near a picosecond, so a 100 ps bound with a 110 ps
# window cost 52 k points a microsecond; the ring's steps in a longer window cost less than that.
BOUND_PS = 500.0
BOUND_WINDOW_PS = 520.0
# A smooth start's step bound, under a third of a reference period so that the smooth reference is
# sampled in every half cycle, and its hand-over to the pulse: a cold start's search closes the loop
# after seven count windows at the earliest (a search that ends at code 15 counts no second
# candidate), 110.7 us after the reset's release, and after eight (125.8 us) in the typical case.
SEARCH_STEP_PS = 2000
SMOOTH_UNTIL_US = 105.0
# Model time kept after the bit a run stops on rises: the lock test's 1 us tail and a few us of margin
STOP_TAIL_US = 5.0


class CosimError(Exception):
    pass


def vlnggen():
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise CosimError("ngspice is not on PATH")
    script = os.path.join(os.path.dirname(ngspice), "..", "share", "ngspice", "scripts", "vlnggen")
    if not os.path.exists(script):
        raise CosimError(f"no vlnggen script at {script}")
    return os.path.normpath(script)


HARNESS_DIR = os.path.join(ROOT, "build", "harness")
# Every harness the benches load, each built by `make harness` into HARNESS_DIR/NAME
HARNESSES = {
    "pll_ctrl": {"defines": (), "extra_sources": ()},
    "bringup": {"defines": ("BUS_MASTER=fwmaster",),
                "extra_sources": ("tb/fwmaster.sv", "sw/leitclock.h", "sw/leitclock.c", "sw/sim/sim.h",
                                  "sw/sim/bus_dpi.c", "sw/sim/programs.c")},
}
# The C driver is built as firmware would be: C11, warnings as errors, never -march=native
C_FLAGS = ["-std=c11", "-O2", "-fPIC", "-Wall", "-Wextra", "-Werror"]


def build_key(sources, defines=()):
    """Hash of what goes into a harness: every source's name and text, the defines, vlnggen's text and
    Verilator's version."""
    digest = hashlib.sha256()
    for path in sources:
        digest.update(os.path.basename(path).encode() + b"\0")
        with open(path, "rb") as f:
            digest.update(f.read() + b"\0")
    digest.update(" ".join(defines).encode() + b"\0")
    with open(vlnggen(), "rb") as f:
        digest.update(f.read())
    proc = subprocess.run(["verilator", "--version"], capture_output=True, text=True)
    if proc.returncode != 0:
        raise CosimError("verilator --version failed")
    digest.update(proc.stdout.encode())
    return digest.hexdigest()[:20]


def harness_sources(name):
    """(sources, defines, extra_sources) of harness name, with today's rtl/*.sv."""
    if name not in HARNESSES:
        raise CosimError(f"no harness named {name!r}; known: {', '.join(HARNESSES)}")
    spec = HARNESSES[name]
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not rtl:
        raise CosimError(f"no SystemVerilog sources in {os.path.join(ROOT, 'rtl')}")
    extra = [os.path.join(ROOT, p) for p in spec["extra_sources"]]
    sources = rtl + [os.path.join(ROOT, p) for p in TB_SOURCES] + extra
    for path in sources:
        if not os.path.exists(path):
            raise CosimError(f"missing source {path}")
    return sources, list(spec["defines"]), extra


def build(name="pll_ctrl"):
    """Compile harness name into HARNESS_DIR/NAME and record its key there, unless the key there is
    already today's; returns the library's path."""
    sources, defines, extra = harness_sources(name)
    key = build_key(sources, defines)
    folder = os.path.join(HARNESS_DIR, name)
    target = os.path.join(folder, "harness.so")
    key_file = os.path.join(folder, "key")
    os.makedirs(folder, exist_ok=True)
    if os.path.exists(target) and os.path.exists(key_file):
        with open(key_file) as f:
            if f.read().strip() == key:
                return target

    # The key goes first and comes back last, so a failed build leaves a harness no bench accepts
    if os.path.exists(key_file):
        os.remove(key_file)
    work = os.path.join(folder, "work")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    built = compile_harness(work, sources, defines, extra)

    # A bench already running keeps the library it loaded: the new one replaces it, never overwrites it
    shutil.copy(built, target + ".tmp")
    os.replace(target + ".tmp", target)
    with open(key_file + ".tmp", "w") as f:
        f.write(key + "\n")
    os.replace(key_file + ".tmp", key_file)
    return target


def harness(name="pll_ctrl", folder=None):
    """The library of harness name as `make harness` built it, checked against today's sources."""
    folder = folder or os.path.join(HARNESS_DIR, name)
    library = os.path.join(folder, "harness.so")
    key_file = os.path.join(folder, "key")
    if not os.path.exists(library) or not os.path.exists(key_file):
        raise CosimError(f"the {name} harness in {folder} is missing; run make harness")
    with open(key_file) as f:
        recorded = f.read().strip()
    sources, defines, _ = harness_sources(name)
    if recorded != build_key(sources, defines):
        raise CosimError(f"the {name} harness in {folder} is older than its sources; run make harness")
    return library


def compile_harness(folder, sources, defines=(), extra_sources=()):
    """Run vlnggen in folder and return the path of the library it made."""
    # vlnggen names its output after the first *.v argument; with only *.sv it writes ".so", renamed here
    target = os.path.join(folder, "harness.so")
    for stale in (target, os.path.join(folder, ".so")):
        if os.path.exists(stale):
            os.remove(stale)
    verilog = [p for p in sources if p.endswith((".sv", ".v"))]
    objects = compile_c(folder, extra_sources)

    # Verilator's runtime library is the larger part of the compile and is not where a run spends its
    # time, so it is built without optimisation (the harness itself keeps Verilator's -Os). The C
    # objects go to Verilator too, which links them into the executable vlnggen also builds.
    args = ["ngspice", "--", vlnggen(), "--top-module", "harness", "-Wno-fatal", "-MAKEFLAGS", "OPT_GLOBAL=-O0"]
    args += [f"-D{d}" for d in defines] + verilog + objects
    proc = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, "build.log"), "w") as f:
        f.write(log)
    built = os.path.join(folder, ".so")
    if proc.returncode != 0 or not os.path.exists(built) or "%Error" in log:
        raise CosimError(f"harness build failed; see {folder}/build.log")
    os.rename(built, target)
    if not objects:
        return target

    # vlnggen's library is linked from a fixed list of objects, so it is linked again with the C
    objdir = os.path.join(folder, "_obj_dir")
    runtime = ["verilator_shim.o", "verilated.o", "verilated_threads.o", "verilated_dpi.o"]
    runtime = [os.path.join(objdir, o) for o in runtime if os.path.exists(os.path.join(objdir, o))]
    link = ["g++", "--shared", *runtime, *objects, os.path.join(objdir, "Vlng__ALL.a"), "-pthread", "-lpthread",
            "-o", target]
    proc = subprocess.run(link, cwd=folder, capture_output=True, text=True)
    if proc.returncode != 0:
        raise CosimError(f"harness link failed: {proc.stderr.strip()[:600]}")
    return target


def compile_c(folder, extra_sources):
    """Objects of the C sources among extra_sources, compiled by gcc with C_FLAGS in folder."""
    objects = []
    includes = sorted({os.path.dirname(p) for p in extra_sources if p.endswith(".h")})
    for source in (p for p in extra_sources if p.endswith(".c")):
        obj = os.path.join(folder, os.path.splitext(os.path.basename(source))[0] + ".o")
        cmd = ["gcc", *C_FLAGS, *(f"-I{d}" for d in includes), "-c", source, "-o", obj]
        proc = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
        if proc.returncode != 0:
            raise CosimError(f"C build of {os.path.basename(source)} failed: {proc.stderr.strip()[:600]}")
        objects.append(obj)
    return objects


def _constant(node, bit):
    return f"a_{node} {node} {'cs_pullup' if bit else 'cs_pulldown'}"


def instance(so_path, program, argument=0, vdd=1.8, clk="clk", fb4="fb4", reset_ns=(5, 200), nodes=None,
             status_nodes=False, digital_clocks=False):
    if program not in PROGRAMS:
        raise CosimError(f"unknown program {program!r}; known: {', '.join(PROGRAMS)}")
    if not 0 <= argument <= 15:
        raise CosimError(f"argument {argument} is not a 4-bit code")
    nodes = dict(nodes or {})
    unknown = set(nodes) - set(CONTROLS)
    if unknown:
        raise CosimError(f"no such control output: {', '.join(sorted(unknown))}")
    code = PROGRAMS[program]
    half = vdd / 2
    r0, r1 = reset_ns
    lines = [
        f"* pll_ctrl through d_cosim: program {program}, argument {argument}",
        f"Vrst_n cs_rst_n 0 pwl(0 {vdd} {r0}n {vdd} {r0 + 0.05}n 0 {r1}n 0 {r1 + 0.05}n {vdd})",
        "a_inbridge [cs_rst_n] [d_rst_n] cs_adc" if digital_clocks else
        f"a_inbridge [{clk} {fb4} cs_rst_n] [d_clk d_fb4 d_rst_n] cs_adc",
        f".model cs_adc adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p",
        ".model cs_pullup d_pullup",
        ".model cs_pulldown d_pulldown",
    ]
    lines += [_constant(f"d_prog{k}", (code >> k) & 1) for k in range(4)]
    lines += [_constant(f"d_arg{k}", (argument >> k) & 1) for k in range(4)]
    ins = " ".join(f"d_{b}" for b in IN_BITS)
    outs = " ".join(f"d_{b}" for b in OUT_BITS)
    analog = CONTROLS + (STATUS + FLAGS if status_nodes else [])
    lines += [
        f"a_harness [{ins}] [{outs}] cs_harness",
        f'.model cs_harness d_cosim simulation="{os.path.abspath(so_path)}" delay=1p',
        f"a_outbridge [{' '.join(f'd_{b}' for b in analog)}] [{' '.join(nodes.get(b, b) for b in analog)}] cs_dac",
        f".model cs_dac dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
    ]
    return "\n".join(lines) + "\n"


def reference(vdd=1.8, fref=FREF, step_ppm=0.0, step_us=None, edge_ps=50.0):
    period = 1.0 / fref
    edge = edge_ps * 1e-12
    lines = ["* reference, gated off while ref_off is high"]
    if step_us is None:
        lines.append(f"Vref_main ref_main 0 pulse(0 {vdd} 0 {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.9g})")
    else:
        # The first source stops after its last whole cycle before step_us and the second takes over one
        # of its own periods after that cycle's rising edge, so the phase runs on. One source at a time
        # puts breakpoints on the edges.
        cycles = int(step_us * 1e-6 / period)
        new_period = 1.0 / (fref * (1 + step_ppm * 1e-6))
        start = (cycles - 1) * period + new_period
        lines += [
            f"Vref_before ref_before 0 pulse(0 {vdd} 0 {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} "
            f"{period:.9g} {cycles})",
            f"Vref_after ref_after 0 pulse(0 {vdd} {start:.12g} {edge:.4g} {edge:.4g} {new_period / 2 - edge:.6g} "
            f"{new_period:.9g})",
            "Bref_main ref_main 0 v = v(ref_before) + v(ref_after)",
        ]
    lines += [
        "a_refgate d_ref_off d_ref_off_late cs_gate_delay",
        f".model cs_gate_delay d_buffer rise_delay={GATE_DELAY_NS}n fall_delay={GATE_DELAY_NS}n",
        "a_refselect [d_ref_off_late] [ref_stop] cs_select",
        ".model cs_select dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p",
        "Bref ref 0 v = (1 - v(ref_stop)) * v(ref_main)",
    ]
    return "\n".join(lines) + "\n"


def deck(model_text, so_path, program, argument, tstop_us, vdd=1.8, step_ppm=0.0, step_us=None,
         options=OPTIONS, tran_step_ps=10, max_step_ps=MAX_STEP_PS, stop_on=None, tail_us=STOP_TAIL_US,
         digital_clocks=False, smooth_until_us=None):
    """Deck body: model, harness, reference, edge detectors, transient and event files."""
    if stop_on is not None and stop_on not in STATUS + FLAGS:
        raise CosimError(f"cannot stop on {stop_on!r}; a STATUS bit or flag is needed")
    ref = reference(vdd, FREF, step_ppm, step_us)
    if smooth_until_us is not None:
        if step_us is not None:
            raise CosimError("a smooth start and a reference step do not go together")
        main = [line for line in ref.split("\n") if line.startswith("Vref_main ")]
        ref = ref.replace(main[0], "\n".join(smooth_reference(vdd, smooth_until_us * 1e-6)))
        max_step_ps = min(max_step_ps, SEARCH_STEP_PS)
    clocks = {"fb4": "d_fb4", "clk": "d_clk"} if digital_clocks else {}
    ports = " ".join(clocks.get(port, port) for port in MODEL_PORTS)
    half = vdd / 2
    tran = f"tran {tran_step_ps}p {tstop_us}u 0 {max_step_ps}p"
    if stop_on is None:
        run = ["save vctrl", tran, "let run_end = time[length(time) - 1]"]
    else:
        # Pause where the bit first rises, then run tail_us on; a bit that never rises runs to tstop_us.
        # A stop condition reads only saved vectors, hence the save.
        run = [
            f"save vctrl {stop_on}",
            f"stop when v({stop_on}) > {half}",
            tran,
            "let run_end = time[length(time) - 1]",
            f"if run_end < {tstop_us * 0.999}u",
            "  delete all",
            f"  let stop_end = run_end + {tail_us}u",
            "  stop when time > $&stop_end",
            "  resume",
            "  let run_end = time[length(time) - 1]",
            "end",
        ]
    return "\n".join([
        model_text.strip(),
        options,
        f"Vdd vdd 0 {vdd}",
        f"Xmodel {ports} pllmodel",
        ref,
        instance(so_path, program, argument, vdd, status_nodes=stop_on is not None, digital_clocks=digital_clocks),
        "* edges at the PFD's inputs, for the phase error",
        "a_edges [ref fb] [d_refedge d_fbedge] cs_edge",
        f".model cs_edge adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p",
        ".control",
        *run,
        'echo "run_end = $&run_end"',
        "eprint " + " ".join(f"d_{b}" for b in OUT_BITS) + " > events.txt",
        "eprint d_refedge > edges_ref.txt",
        "eprint d_fbedge > edges_fb.txt",
        "quit",
        ".endc",
    ]) + "\n"


def run_end(log):
    """Model time (s) at which a run of deck() ended, from its log."""
    ends = [line.split("=", 1)[1] for line in log.splitlines() if line.startswith("run_end = ")]
    if len(ends) != 1:
        raise CosimError(f"the run printed {len(ends)} end times, expected one")
    try:
        return float(ends[0])
    except ValueError:
        raise CosimError(f"unreadable end time {ends[0].strip()!r}") from None


def log_problems(log):
    """Lines of an ngspice log that void a run: errors, an aborted run, d_cosim out of step with ngspice."""
    problems = []
    lines = log.splitlines()
    for k, line in enumerate(lines):
        low = line.lower()
        if low.startswith(("error", "fatal")) or "simulation(s) aborted" in low or "timestep too small" in low:
            problems.append(line.strip())
        elif "impossible delay" in low or "in the past" in low or "failed to load" in low or "mismatched xspice" in low:
            problems.append(line.strip())
        elif "xspice time is behind vtime" in low:
            # a repeated call at the same time is harmless; an earlier XSPICE time means lost events
            try:
                xspice = float(lines[k + 1].split()[1])
                cosim = float(lines[k + 2].split()[1])
            except (IndexError, ValueError):
                problems.append(f"unreadable d_cosim message: {line.strip()}")
                continue
            if xspice < cosim * (1 - 1e-12):
                problems.append(f"d_cosim behind: XSPICE {xspice:.16g} Cosim {cosim:.16g}")
    return problems


def read_events(path):
    """eprint rows (time, then one value a node) as {node: (times, values)} with only the changes kept."""
    if not os.path.exists(path):
        raise CosimError(f"no event file {path}")
    names, rows = [], []
    with open(path) as f:
        lines = f.read().splitlines()
    try:
        start = lines.index("Time or Step")
    except ValueError:
        raise CosimError(f"{path}: no eprint header") from None
    k = start + 1
    while k < len(lines) and lines[k].strip():
        names.append(lines[k].strip())
        k += 1
    for line in lines[k:]:
        parts = line.split()
        if not parts:
            continue
        if parts[0].startswith("****"):
            break
        if len(parts) != len(names) + 1:
            raise CosimError(f"{path}: garbled row {line!r}")
        try:
            t = float(parts[0])
        except ValueError:
            raise CosimError(f"{path}: garbled row {line!r}") from None
        values = []
        for p in parts[1:]:
            if p[0] not in "01U":
                raise CosimError(f"{path}: unknown value {p!r}")
            values.append(-1 if p[0] == "U" else int(p[0]))
        rows.append((t, values))
    if not names or not rows:
        raise CosimError(f"{path}: no events")
    events = {}
    for j, name in enumerate(names):
        times, values = [], []
        for t, v in rows:
            if not values or v[j] != values[-1]:
                times.append(t)
                values.append(v[j])
        events[name] = (np.array(times), np.array(values))
    return events


def value_at(events, node, t):
    """Value of a digital node at time t (the last change at or before t)."""
    times, values = events[node]
    k = np.searchsorted(times, t, side="right") - 1
    return int(values[k]) if k >= 0 else -1


def rise_times(events, node):
    times, values = events[node]
    up = np.nonzero(values == 1)[0]
    return [float(times[k]) for k in up if k == 0 or values[k - 1] != 1]


def band_at(events, t):
    bits = [value_at(events, f"d_b{k}", t) for k in range(4)]
    if min(bits) < 0:
        return -1
    return sum(b << k for k, b in enumerate(bits))


def rising_edges(path):
    events = read_events(path)
    (node,) = events
    return np.array(rise_times(events, node))


def phase_errors(ref_edges, fb_edges):
    """(ref edge time, fb edge - ref edge) for each ref edge, taking the nearest fb edge within half a period."""
    try:
        return phase.edge_errors(ref_edges, fb_edges)
    except ValueError as exc:
        raise CosimError(str(exc)) from None


def frequency_offset(ref_edges, fb_edges, t_end, span=50e-6, n=32):
    """n times fb's mean frequency minus n times ref's over the last span before t_end, in Hz."""
    def mean_frequency(edges):
        edges = np.asarray(edges)
        edges = edges[(edges > t_end - span) & (edges <= t_end)]
        if len(edges) < 3:
            raise CosimError(f"too few edges in the last {span * 1e6:.0f} us")
        return (len(edges) - 1) / (edges[-1] - edges[0])

    return n * (mean_frequency(fb_edges) - mean_frequency(ref_edges))


def judge(folder, t_end, reset_release=200e-9):
    """Figures of a finished run in folder; raises CosimError when its files can't be read."""
    events = read_events(os.path.join(folder, "events.txt"))
    for name in OUT_BITS:
        if f"d_{name}" not in events:
            raise CosimError(f"{folder}/events.txt lacks d_{name}")
    locked_rises = rise_times(events, "d_locked")
    done_rises = rise_times(events, "d_done")
    figures = {
        "band": band_at(events, t_end),
        "locked_end": value_at(events, "d_locked", t_end),
        "done_end": value_at(events, "d_done", t_end),
        "cal_fail_end": value_at(events, "d_cal_fail", t_end),
        "lol_end": value_at(events, "d_lol", t_end),
        "ref_lost_end": value_at(events, "d_ref_lost", t_end),
        "hold_end": value_at(events, "d_hold", t_end),
        "preset_end": value_at(events, "d_preset", t_end),
        "state_end": sum(value_at(events, f"d_state{k}", t_end) << k for k in range(3)),
        "finished": value_at(events, "d_finished", t_end),
        "failed": value_at(events, "d_failed", t_end),
        "violations": value_at(events, "d_violation", t_end),
        "locked_rises": locked_rises,
        "locked_us": (locked_rises[0] - reset_release) * 1e6 if locked_rises else float("nan"),
        "done_us": (done_rises[0] - reset_release) * 1e6 if done_rises else float("nan"),
        "events": events,
    }
    ref_edges = rising_edges(os.path.join(folder, "edges_ref.txt"))
    fb_edges = rising_edges(os.path.join(folder, "edges_fb.txt"))
    figures.update(offset_hz=None, phase_edges=None, phase_locked=None, offset_ps=None, phase_lock_us=None)
    if len(fb_edges) < MIN_EDGES:
        # no oscillator (the PLL left off): nothing to measure, and a case that needs it fails
        return figures
    figures["offset_hz"] = frequency_offset(ref_edges, fb_edges, t_end)
    tr, err = phase_errors(ref_edges, fb_edges)
    figures["phase_edges"] = (tr, err)
    try:
        lock = phase.lock_figures(tr, err, t_end)
    except ValueError as exc:
        raise CosimError(f"{folder}: {exc}") from None
    figures["phase_locked"] = lock["locked"]
    figures["offset_ps"] = lock["offset_ps"]
    figures["phase_lock_us"] = lock["lock_us"]
    return figures


def handover(t_switch):
    """Where the smooth reference hands over to the pulse: a quarter cycle before the pulse's first
    edge, which is the first whole cycle's start at least that far after t_switch (s)."""
    period = 1 / FREF
    return np.ceil((t_switch + 0.25 * period) / period) * period - 0.25 * period


def smooth_reference(vdd, t_switch, edge=50e-12):
    """Lines of a reference that is a smooth wave with ref's mid-rise crossings until handover(t_switch),
    then the pulse of reference().

    The pulse's four corners a cycle each restart the step near a picosecond, some 28 time points a
    cycle, while a search holds the PFD and only counts edges; the smooth wave takes three or four. Both
    are low where the wave hands over. The run must keep hold high until then (check_handover)."""
    period = 1 / FREF
    at = handover(t_switch)
    start = at + 0.25 * period
    return [
        "* reference: a smooth wave with ref's crossings, then the pulse",
        f"Vref_pulse ref_pulse 0 pulse(0 {vdd} {start:.12g} {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.9g})",
        f"Bref_smooth ref_smooth 0 v = {vdd / 2}*(1 + tanh(8*sin(2*pi*{FREF}*(time - {edge / 2:.4g}))))",
        f"Vref_sel ref_sel 0 pwl(0 0 {at:.12g} 0 {at + 10e-12:.12g} 1)",
        "Bref_main ref_main 0 v = v(ref_smooth)*(1 - v(ref_sel)) + v(ref_pulse)*v(ref_sel)",
    ]


def cold_start(params, run_deck, tstop_us=200.0, closed_us=6.0):
    """Cold start of the model at params with pll_ctrl, judged at the search's end.

    The run stops closed_us after the loop is closed (hold low), or at tstop_us if it never is. The
    search takes eight count windows (done near 126 us after reset), or ten when it tries the neighbour
    (near 156 us). model/bench_model.py's calibration() judges the row on the search's end and the
    model's phase lock after the close; pll_ctrl's locked bit needs 32 windows and is left to the logic
    bench.
    """
    import bench_model  # model/bench_model.py
    import pllmodel  # model/pllmodel.py

    so_path = harness()
    vdd = float(params.get("vdd", 1.8))

    # While the PFD runs, no step may jump the model's window ahead of each fb edge. A gate ring, enabled
    # by hold low, puts a breakpoint at least every BOUND_PS from the close on, with the window opened
    # a little wider, and leaves the search's step alone. The gates see no delay in the operating point,
    # so the ring is also held off until 1 ns. Its bridge output, high until the close, ends the search.
    # Like the model's own ring, its delay is kept off the picosecond grid of the pulse corners.
    ring = BOUND_PS * pllmodel.RING_SKEW * 1e-12
    bound = "\n".join([
        "* step bound once the loop is closed",
        f"Vbound_on bound_on 0 pwl(0 0 1n 0 1.05n {vdd})",
        "a_bound_on [bound_on] [d_bound_on] cs_bound_adc",
        f".model cs_bound_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        "a_bound_holdb d_hold d_bound_holdb cs_bound_inv",
        ".model cs_bound_inv d_inverter(rise_delay=1p fall_delay=1p)",
        "a_bound_ring [d_bound_on d_bound_holdb d_bound] d_bound cs_bound_nand",
        f".model cs_bound_nand d_nand(rise_delay={ring:.10e} fall_delay={ring:.10e})",
        "a_bound_bridge [d_bound] [bound] cs_bound_dac",
        ".model cs_bound_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)",
        "Rbound bound 0 1meg",
    ])
    model = pllmodel.subckt(params, edge_ps=EDGE_PS, digital_clocks=True, window_ps=BOUND_WINDOW_PS)
    model += "\n" + bound + "\n"
    lines = deck(model, so_path, "cold", 0, tstop_us, vdd=vdd, digital_clocks=True,
                 smooth_until_us=SMOOTH_UNTIL_US).split("\n")
    tran = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    if len(tran) != 1:
        raise CosimError(f"cold start: the deck has {len(tran)} tran lines, expected one")

    # Pause at the close, then run closed_us on; a search that never closes runs to tstop_us. A stop
    # condition reads only saved vectors, hence the save.
    k = tran[0]
    lines[k:k + 1] = [
        "save bound",
        "stop when v(bound) < 0.5",
        lines[k],
        "let cold_close = time[length(time) - 1]",
        f"if cold_close < {tstop_us * 0.999}u",
        "  delete all",
        f"  let cold_stop = cold_close + {closed_us}u",
        "  stop when time > $&cold_stop",
        "  resume",
        "end",
        "let cold_end = time[length(time) - 1]",
        'echo "cold_end = $&cold_end"',
    ]
    run_folder, log, _ = run_deck("cold_start", "\n".join(lines), ("events.txt", "edges_ref.txt", "edges_fb.txt"))
    problems = log_problems(log)
    if problems:
        raise CosimError(f"cold start: {' | '.join(problems[:3])}")
    ends = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("cold_end = ")]
    if len(ends) != 1:
        raise CosimError("cold start: the run printed no end time")
    fig = judge(run_folder, ends[0])
    try:
        check_handover(fig["events"], handover(SMOOTH_UNTIL_US * 1e-6))
    except CosimError as exc:
        raise CosimError(f"cold start: {exc}") from None
    return bench_model.calibration(fig, ends[0])


def check_handover(events, at, reset_release=200e-9):
    """The PFD must compare only the pulse's edges: hold high from the reset's release to the hand-over
    at `at` (s)."""
    times, values = events["d_hold"]
    after_reset = [v for t, v in zip(times, values) if reset_release < t <= at]
    if value_at(events, "d_hold", reset_release) != 1 or any(v != 1 for v in after_reset):
        raise CosimError(f"hold fell before the reference's hand-over at {at * 1e6:.1f} us, so the PFD "
                         "compared the smooth wave's edges")


def main(argv):
    if len(argv) < 1 or argv[0] != "build":
        print("usage: cosim.py build [NAME ...]", file=sys.stderr)
        return 2
    try:
        for name in argv[1:] or list(HARNESSES):
            print(f"harness {name}: {build(name)}")
    except (CosimError, OSError) as exc:
        print(f"harness build failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
