#!/usr/bin/env python3
"""Deck runner and environment helpers shared by bench loop, bench model and the block measurements."""
import os
import subprocess
import time

ROOT = os.getcwd()
LEVEL_FILES = ["blocks/coil.spice", "blocks/osc.spice", "blocks/divider.spice", "blocks/pll.spice",
               "benches/drivers.spice"]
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


def run_deck(name, body, outputs=(), timeout=None):
    """Write DIR/name/deck.sp (corner header, cells, levels, body) and run ngspice on one thread."""
    folder = os.path.join(env("SIGNOFF_DIR"), name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    lines = [f"leitclock {name}", f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]
    lines += [f".include {os.path.join(ROOT, p)}" for p in LEVEL_FILES]
    if IDEAL:
        lines.append(f".include {os.path.join(ROOT, 'model/ideal_blocks.spice')}")
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
    t0 = time.monotonic()
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise SimFailed(f"{name}: ngspice had not finished after {timeout:.0f} s; see {folder}") from None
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


def cell(name):
    return f"ideal_{name}" if name in IDEAL else name
