#!/usr/bin/env python3
"""Wall time of every bench run that signoff made, from its run folders: CI's time log.

Usage: run_times.py RUN_DIR (build/signoff/NAME/spec). A run lasts from its netlist (cells.spice, written
when the run starts) to its last log (run.log or command.log). Prints one line a bench with each
corner's seconds, and the sum over all runs.
"""
import os
import sys


def run_seconds(folder):
    start = os.path.join(folder, "cells.spice")
    logs = [os.path.join(folder, n) for n in ("run.log", "command.log") if os.path.exists(os.path.join(folder, n))]
    if not os.path.exists(start) or not logs:
        raise ValueError(f"{folder}: no netlist or log, so its time can't be read")
    return max(os.path.getmtime(p) for p in logs) - os.path.getmtime(start)


def bench_times(run_dir):
    """{bench: {corner or sample: seconds}} for every run folder under run_dir."""
    if not os.path.isdir(run_dir):
        raise ValueError(f"{run_dir}: no such run folder")
    times = {}
    for bench in sorted(os.listdir(run_dir)):
        path = os.path.join(run_dir, bench)
        if not os.path.isdir(path):
            continue
        for corner in sorted(os.listdir(path)):
            if os.path.isdir(os.path.join(path, corner)):
                times.setdefault(bench, {})[corner] = run_seconds(os.path.join(path, corner))
    if not times:
        raise ValueError(f"{run_dir}: no bench runs in it")
    return times


def report(times):
    lines = []
    for bench, runs in times.items():
        corners = {c: s for c, s in runs.items() if "_sample_" not in c}
        samples = [s for c, s in runs.items() if "_sample_" in c]
        parts = [" ".join(f"{c} {s:.0f} s" for c, s in corners.items())] if corners else []
        if samples:
            parts.append(f"{len(samples)} samples {sum(samples):.0f} s in all")
        lines.append(f"bench {bench}: {', '.join(parts)}")
    total = sum(s for runs in times.values() for s in runs.values())
    lines.append(f"all runs: {total:.0f} s of wall time, summed")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        print(report(bench_times(sys.argv[1])))
    except (IndexError, ValueError) as exc:
        print(f"run_times: {exc}", file=sys.stderr)
        sys.exit(1)
