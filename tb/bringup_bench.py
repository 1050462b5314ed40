#!/usr/bin/env python3
"""Bench bringup: the C bring-up (sw/) drives pll_ctrl's bus through DPI, around the behavioural model.

Prints case_NAME = 1/0 for each case, failures = N, the cold start's figures and the bench's wall and CPU
time, and lists each miss with its reasons. A case that can't run counts as failed, and the bench then
exits non-zero.
"""
import argparse
import concurrent.futures
import math
import os
import re
import resource
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import cosim  # noqa: E402
import logic_bench  # noqa: E402
import pllmodel  # noqa: E402

HARNESS = "bringup"
JOBS = 2
LOCK_COUNT = 128
LOCKED_STATE, FAILED_STATE = 6, 7
DONE, CAL_FAIL, LOL, REF_LOST = 0x0004, 0x0008, 0x0002, 0x0010
RESULT_FIELDS = ("program", "result", "band", "count", "status", "flags", "service", "search_polls",
                 "lock_polls")
NAMES = {"ok", "id", "search_timeout", "cal_fail", "lock_timeout", "count", "ref_lost", "lock_lost", "clear",
         "argument"}


class BenchError(Exception):
    pass


# ---- the driver's report ---------------------------------------------------------------------------
def parse_result(log):
    """The one line the bring-up program prints (sw/sim/programs.c) as a dict, numbers as ints."""
    lines = [line for line in log.splitlines() if line.startswith("bringup_result ")]
    if len(lines) != 1:
        raise BenchError(f"the run printed {len(lines)} bring-up results, expected one")
    fields = {}
    for item in lines[0].split()[1:]:
        key, sep, value = item.partition("=")
        if not sep or key in fields:
            raise BenchError(f"garbled bring-up result: {lines[0]!r}")
        fields[key] = value
    if set(fields) != set(RESULT_FIELDS):
        raise BenchError(f"bring-up result with fields {sorted(fields)}, expected {sorted(RESULT_FIELDS)}")
    out = {"program": fields["program"]}
    for key in ("result", "service"):
        if fields[key] not in NAMES:
            raise BenchError(f"unknown {key} {fields[key]!r} in the bring-up result")
        out[key] = fields[key]
    try:
        for key in ("band", "count", "search_polls", "lock_polls"):
            out[key] = int(fields[key], 10)
        for key in ("status", "flags"):
            if not re.fullmatch(r"0x[0-9a-fA-F]{4}", fields[key]):
                raise ValueError(fields[key])
            out[key] = int(fields[key], 16)
    except ValueError as exc:
        raise BenchError(f"garbled number in the bring-up result: {exc}") from None
    return out


# ---- checks --------------------------------------------------------------------------------------
def state_of(status):
    return (status >> 8) & 7


def check_driver(fig, report, program):
    """What every case needs: the program ran to its end, the monitor saw nothing, the report is this run's."""
    misses = logic_bench.common(fig)
    if report["program"] != program:
        misses.append(f"the report is of program {report['program']}, not {program}")
    return misses


def check_locked(fig, report):
    misses = []
    if report["result"] != "ok":
        misses.append(f"the bring-up returned {report['result']}, expected ok")
    if abs(report["count"] - LOCK_COUNT) > 1:
        misses.append(f"COUNT read {report['count']}, expected {LOCK_COUNT} +-1")
    if not report["status"] & 1 or state_of(report["status"]) != LOCKED_STATE:
        misses.append(f"STATUS read 0x{report['status']:04x}, expected locked in state {LOCKED_STATE}")
    if fig["band"] != report["band"]:
        misses.append(f"BAND read band {report['band']} while b3..b0 drove band {fig['band']}")
    if fig["phase_locked"] != 1:
        misses.append("the model's phase error is not within 20 ps of its settled mean at the end")
    return misses


def check_cold(fig, report, outcomes):
    misses = check_driver(fig, report, "cold") + check_locked(fig, report)
    if (report["band"], 0) not in outcomes:
        misses.append(f"ended in band {report['band']}, expected one of {sorted(b for b, f in outcomes if not f)}")
    if not report["search_polls"]:
        misses.append("no poll of the search was counted")
    return misses


def check_manual(fig, report, band):
    misses = check_driver(fig, report, "manual") + check_locked(fig, report)
    if report["band"] != band:
        misses.append(f"locked in band {report['band']}, BAND.manual was {band}")
    if report["search_polls"] or report["status"] & DONE or fig["done_end"] != 0:
        misses.append("a search ran in manual mode")
    return misses


def check_no_band(fig, report, outcomes):
    misses = check_driver(fig, report, "cold")
    if report["result"] != "cal_fail":
        misses.append(f"the bring-up returned {report['result']}, expected cal_fail")
    if not report["status"] & CAL_FAIL or state_of(report["status"]) != FAILED_STATE:
        misses.append(f"STATUS read 0x{report['status']:04x}, expected cal_fail in state {FAILED_STATE}")
    if (report["band"], 1) not in outcomes:
        misses.append(f"left in band {report['band']}, expected the nearest, {sorted(b for b, _ in outcomes)}")
    if fig["locked_rises"]:
        misses.append(f"locked rose at {fig['locked_rises'][0] * 1e6:.1f} us")
    return misses


def check_ref_stop(fig, report, band):
    misses = check_driver(fig, report, "ref_stop")
    if report["result"] != "ok":
        misses.append(f"the bring-up before the stop returned {report['result']}, expected ok")
    stops = cosim.rise_times(fig["events"], "d_ref_off")
    if len(stops) != 1:
        misses.append(f"the reference stopped {len(stops)} times, expected once")
    if report["service"] != "ref_lost":
        misses.append(f"the service call reported {report['service']}, expected ref_lost")
    if report["flags"] != LOL | REF_LOST:
        misses.append(f"the service call saw flags 0x{report['flags']:04x}, expected lol and ref_lost (0x0012)")
    if report["status"] & (LOL | REF_LOST):
        misses.append(f"STATUS read 0x{report['status']:04x} after the flags were cleared")
    if report["band"] != band:
        misses.append(f"band {report['band']}, BAND.manual was {band}")
    return misses


# ---- runs ----------------------------------------------------------------------------------------
def run(case, so_path, base):
    folder = os.path.join(base, case.name)
    fig, wall = logic_bench.run_case(case, so_path, folder)
    with open(os.path.join(folder, "ngspice.log")) as f:
        report = parse_result(f.read())
    return fig, report, wall


def make_cases(params):
    """The three cases that need no earlier result; manual follows the cold start's band."""
    smooth = cosim.SMOOTH_UNTIL_US
    typical = logic_bench.search_outcomes(params)
    too_fast = logic_bench.no_band_params(params)
    nearest = logic_bench.search_outcomes(too_fast)
    band = logic_bench.closest_band(params)
    Case = logic_bench.Case
    return [
        Case("cold", "cold", 0, 320, params, lambda fig, rep: check_cold(fig, rep, typical),
             about=f"cold start at tt, search then lock: one of {sorted(typical)}", stop_on="finished",
             smooth_until_us=smooth),
        Case("no_band", "cold", 0, 300, too_fast, lambda fig, rep: check_no_band(fig, rep, nearest),
             about="every band above 5 GHz: the calibration error", stop_on="finished", smooth_until_us=smooth),
        Case("ref_stop", "ref_stop", band, 220, params, lambda fig, rep: check_ref_stop(fig, rep, band),
             about=f"manual band {band}, reference stopped after lock: reported and cleared", stop_on="finished"),
    ]


def manual_case(params, band):
    return logic_bench.Case("manual", "manual", band, 220, params, lambda fig, rep: check_manual(fig, rep, band),
                            about=f"manual mode in band {band}, the band the cold start's search picked",
                            stop_on="finished")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", default=logic_bench.PARAMS)
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    args = parser.parse_args(argv)

    t0 = time.monotonic()
    base = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build"), "bringup")
    try:
        params = pllmodel.load_params(args.params)
        cases = make_cases(params)
        so_path = cosim.harness(HARNESS)
    except (OSError, ValueError, logic_bench.BenchError, cosim.CosimError, RuntimeError) as exc:
        print(f"bringup bench could not start: {exc}")
        return 2

    results = {}

    def record(case, future):
        try:
            fig, report, wall = future.result()
            results[case.name] = (case, case.check(fig, report), fig, report)
        except (BenchError, logic_bench.BenchError, cosim.CosimError, OSError, ValueError) as exc:
            results[case.name] = (case, [f"run could not be read: {exc}"], None, None)

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run, c, so_path, base): c for c in cases}
        cold = next(f for f, c in futures.items() if c.name == "cold")
        record(futures[cold], cold)
        _, cold_misses, _, cold_report = results["cold"]
        if cold_report is not None and cold_report["result"] == "ok":
            manual = manual_case(params, cold_report["band"])
            futures[pool.submit(run, manual, so_path, base)] = manual
        else:
            results["manual"] = (None, ["no band to set: the cold start did not end locked"], None, None)
        for future in concurrent.futures.as_completed(futures):
            if future is not cold:
                record(futures[future], future)

    failures, crashed = 0, []
    for name in ("cold", "manual", "no_band", "ref_stop"):
        case, misses, fig, report = results[name]
        print(f"case_{name} = {0 if misses else 1}")
        if misses:
            failures += 1
            about = f" ({case.about})" if case is not None else ""
            print(f"  miss: {name}{about}: " + "; ".join(misses))
        if fig is None:
            crashed.append(name)
    print(f"failures = {failures}")
    _, _, cold_fig, cold_report = results["cold"]
    if cold_report is not None:
        print(f"cold_band = {cold_report['band']}")
        print(f"cold_count = {cold_report['count']}")
        for key in ("done_us", "locked_us"):
            if math.isfinite(cold_fig[key]):
                print(f"cold_{key} = {cold_fig[key]:.1f}")
    print(f"bringup_wall_s = {time.monotonic() - t0:.0f}")
    print(f"bringup_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    if crashed:
        print(f"bringup bench: {len(crashed)} case(s) could not run: {', '.join(crashed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
