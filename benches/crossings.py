#!/usr/bin/env python3
"""Every bench that simulates the drawn pump or its blocks at the corner crossings, outside CI, two
signoff runs at a time.

Usage: python3 benches/crossings.py [BENCH ...]   (default: loop model spe osc div buffer hold pump,
the longest first)

signoff's --at sets temperature and supply but not the kit's res/cap corner, so the passive crossings
are corners of their own. Each crossing gets a configuration in build/crossings/ that includes
signoff/pll.toml, so its runs have folders of their own under build/signoff/. Each run's whole output
goes to build/crossings/BENCH.CROSSING.log and is echoed; the script exits non-zero if any signoff sim
did, which it does for a missed row as well as for a run that could not be made.
"""
import os
import subprocess
import sys
import threading

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join("build", "crossings")

# name: (corner, --at settings, what it is)
CROSSINGS = {
    "slow_cold": ("ss", ["temp=-40", "vdd=1.71"], "ss devices, res and cap high, -40 C, 1.71 V"),
    "fast_hot_low": ("ff", ["temp=125", "vdd=1.71"], "ff devices, res and cap low, 125 C, 1.71 V"),
    "ss_rc_low": ("ss_rc_low", [], "ss devices, res and cap low, 125 C, 1.71 V"),
    "ff_rc_high": ("ff_rc_high", [], "ff devices, res and cap high, -40 C, 1.89 V"),
}
BENCHES = ["loop", "model", "spe", "osc", "div", "buffer", "hold", "pump"]

EXTRA_CORNERS = {
    "ss_rc_low": '[[corner]]\nname = "ss_rc_low"\nprocess = "ss"\nvdd = 1.71\ntemp = 125\nres = "low"\ncap = "low"\n',
    "ff_rc_high": '[[corner]]\nname = "ff_rc_high"\nprocess = "ff"\nvdd = 1.89\ntemp = -40\nres = "high"\ncap = "high"\n',
}


def config(crossing):
    return os.path.join(OUT, f"crossing_{crossing}.toml")


def command(bench, crossing):
    corner, at, _ = CROSSINGS[crossing]
    cmd = ["signoff", "sim", config(crossing), bench, "--corner", corner, "--samples", "0"]
    # one --at a key: a comma separates values of one key
    for setting in at:
        cmd += ["--at", setting]
    return cmd


def run_one(bench, crossing, lock, failures):
    log = os.path.join(OUT, f"{bench}.{crossing}.log")
    try:
        p = subprocess.run(command(bench, crossing), cwd=ROOT, capture_output=True, text=True)
        code, text = p.returncode, p.stdout + p.stderr
    except OSError as e:
        code, text = -1, f"crossings: signoff could not be started: {e}"
    with open(os.path.join(ROOT, log), "w") as f:
        f.write(text)
    with lock:
        print(f"== {bench} at {crossing} ({CROSSINGS[crossing][2]}), exit {code}, {log}")
        print(text.rstrip(), flush=True)
        if code != 0:
            failures.append(f"{bench} at {crossing}")


def main(argv):
    benches = argv or BENCHES
    unknown = [b for b in benches if b not in BENCHES]
    if unknown:
        print(f"crossings: unknown bench {' '.join(unknown)}", file=sys.stderr)
        return 2
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    for crossing, (corner, _, _) in CROSSINGS.items():
        with open(os.path.join(ROOT, config(crossing)), "w") as f:
            f.write('include = "signoff/pll.toml"\n\n' + EXTRA_CORNERS.get(corner, ""))

    jobs = [(bench, crossing) for bench in benches for crossing in CROSSINGS]
    lock = threading.Lock()
    failures = []

    def worker():
        while True:
            with lock:
                if not jobs:
                    return
                job = jobs.pop(0)
            run_one(*job, lock, failures)

    # two signoff runs at a time
    workers = [threading.Thread(target=worker) for _ in range(2)]
    for w in workers:
        w.start()
    for w in workers:
        w.join()
    if failures:
        print("crossings: signoff sim exited non-zero (a missed row or a failed run, see its log) for "
              + ", ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
