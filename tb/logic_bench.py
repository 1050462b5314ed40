#!/usr/bin/env python3
"""Self-checking logic bench: pll_ctrl through d_cosim around the behavioural model, one short run a case.

Prints case_NAME = 1/0 for each case, failures = N, calfail_flagged = 0/1 and the bench's wall and CPU
time, and lists each miss with its reasons. Exits non-zero when a simulation could not run or its
output could not be read (that case also counts as failed).
"""
import argparse
import concurrent.futures
import os
import resource
import sys
import time
from functools import partial

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import cosim  # noqa: E402
import pllmodel  # noqa: E402

PARAMS = os.path.join(ROOT, "tests", "cases", "model_tt.json")
F_TARGET = 5.0e9
SEARCH_WINDOW = 1024
# One count of a search window, as a frequency of the oscillator
COUNT_HZ = 128 / (SEARCH_WINDOW * cosim.T_CLK)
CLAMP_SHORT_HZ = (8e6, 2e6)
SLIPPING_HZ = 1e6
# A manual lock takes 107 us at tt (32 lock windows of 3.3 us after the close); the reference steps later
STEP_US = 115.0
SLIP_SHORT_HZ = 20e6
NO_BAND_MARGIN_HZ = 50e6
# The model's pump fades out over 20 mV past either end of its range (model/pllcore.va), so vctrl can
# creep that far and a little more; a band's reach is taken 0.2 V past the range.
CLAMP_REACH_V = 0.2
FLAT_TOP_HZ_PER_V2 = 220e6
LOCKED_STATE, FAILED_STATE = 6, 7
REF_LOST_LIMIT_S = 1e-6
JOBS = 2


class BenchError(Exception):
    pass


# ---- the model's curves ------------------------------------------------------------------------
def frequency(params, band, v):
    levels = params["vctrl_levels"]
    return float(pllmodel.curve(pllmodel.fit_band(levels, params["f_bands"][band]), levels, v))


def shifted(params, df):
    """Every band's curve moved by df (Hz)."""
    out = dict(params)
    out["f_bands"] = [[f + df for f in row] for row in params["f_bands"]]
    return out


def with_band(params, band, freqs):
    out = dict(params)
    out["f_bands"] = [list(row) for row in params["f_bands"]]
    out["f_bands"][band] = [float(f) for f in freqs]
    return out


def search_outcomes(params, target=F_TARGET):
    """Outcomes (band, cal_fail) the band search may end in, as the plan describes it.

    The band closest to target at the 0.85 V preset is kept if its counts at the 0.45 V and 1.25 V
    presets bracket target, else the neighbour on the short side, else cal_fail in the nearest of the
    two. Bands whose distance at 0.85 V lies within one count of the closest are taken as ties.
    """
    mid = [abs(frequency(params, b, params["vpre00"]) - target) for b in range(16)]
    best = min(mid)
    outcomes = set()
    for band in (b for b in range(16) if mid[b] <= best + COUNT_HZ):
        low = frequency(params, band, params["vpre01"])
        high = frequency(params, band, params["vpre10"])
        if low < target < high:
            outcomes.add((band, 0))
            continue
        neighbour = band + 1 if low >= target else band - 1
        if 0 <= neighbour <= 15:
            n_low = frequency(params, neighbour, params["vpre01"])
            n_high = frequency(params, neighbour, params["vpre10"])
            if n_low < target < n_high:
                outcomes.add((neighbour, 0))
                continue
            gap = lambda lo, hi: max(lo - target, target - hi, 0.0)  # noqa: E731
            nearest = neighbour if gap(n_low, n_high) < gap(low, high) else band
        else:
            nearest = band
        outcomes.add((nearest, 1))
    return outcomes


def no_band_params(params):
    """Every band shifted so that the slowest, at the pump's low clamp, is NO_BAND_MARGIN_HZ above target."""
    lowest = frequency(params, 15, params["vmin"] - CLAMP_REACH_V)
    return shifted(params, F_TARGET + NO_BAND_MARGIN_HZ - lowest)


def closest_band(params, target=F_TARGET):
    return min(range(16), key=lambda b: abs(frequency(params, b, params["vpre00"]) - target))


# ---- cases ---------------------------------------------------------------------------------------
class Case:
    def __init__(self, name, program, argument, tstop_us, params, check, step_ppm=0.0, step_us=None, about="",
                 stop_on=None, smooth_until_us=None):
        self.name, self.program, self.argument = name, program, argument
        self.tstop_us, self.params, self.check = tstop_us, params, check
        self.step_ppm, self.step_us, self.about = step_ppm, step_us, about
        self.stop_on, self.smooth_until_us = stop_on, smooth_until_us


def common(fig):
    """Faults every case looks for: the bus master's own checks, the monitor, an unfinished program."""
    misses = []
    if fig["failed"] != 0:
        misses.append("a bus read or poll of the program failed (see ngspice.log)")
    if fig["violations"] != 0:
        misses.append("the monitor flagged pll_ctrl's outputs (see ngspice.log)")
    if fig["finished"] != 1:
        misses.append("the bus program did not reach its end")
    return misses


def locked_in(fig, outcomes):
    misses = []
    if (fig["band"], 0) not in outcomes:
        misses.append(f"ended in band {fig['band']}, expected one of {sorted(b for b, f in outcomes if not f)}")
    if fig["done_end"] != 1 or fig["cal_fail_end"] != 0:
        misses.append(f"done {fig['done_end']} cal_fail {fig['cal_fail_end']}, expected 1 0")
    if fig["locked_end"] != 1 or fig["state_end"] != LOCKED_STATE:
        misses.append(f"locked {fig['locked_end']} state {fig['state_end']} at the end, expected 1 {LOCKED_STATE}")
    if fig["phase_locked"] != 1:
        misses.append("the model's phase error is not within 20 ps of its settled mean at the end")
    return misses


def never_locked(fig):
    misses = []
    if fig["locked_rises"]:
        misses.append(f"locked rose at {fig['locked_rises'][0] * 1e6:.1f} us")
    if fig["offset_hz"] is None or abs(fig["offset_hz"]) < SLIPPING_HZ:
        misses.append(f"the model ended {fig['offset_hz'] / 1e6:.2f} MHz off 5 GHz, so the case did not hold it "
                      "off frequency")
    return misses


def check_cold(fig, outcomes):
    misses = common(fig) + locked_in(fig, outcomes)
    if fig["lol_end"] != 0 or fig["ref_lost_end"] != 0:
        misses.append(f"lol {fig['lol_end']} ref_lost {fig['ref_lost_end']}, expected 0 0")
    return misses


def check_no_band(fig, outcomes):
    misses = common(fig) + never_locked(fig)
    if fig["cal_fail_end"] != 1 or fig["state_end"] != FAILED_STATE:
        misses.append(f"cal_fail {fig['cal_fail_end']} state {fig['state_end']}, expected 1 {FAILED_STATE}")
    if (fig["band"], 1) not in outcomes:
        misses.append(f"left in band {fig['band']}, expected the nearest, {sorted(b for b, _ in outcomes)}")
    if fig["hold_end"] != 0 or fig["preset_end"] != 0:
        misses.append(f"hold {fig['hold_end']} preset {fig['preset_end']}: the loop is not closed")
    return misses


def check_neighbour(fig, outcomes):
    return common(fig) + locked_in(fig, outcomes)


def check_research(fig, outcomes):
    misses = common(fig) + locked_in(fig, outcomes)
    if fig["lol_end"] != 1:
        misses.append("loss of lock not flagged")
    return misses


def check_slip(fig):
    misses = common(fig)
    if len(fig["locked_rises"]) < 2:
        misses.append(f"locked rose {len(fig['locked_rises'])} times, expected 2")
    if fig["locked_end"] != 1 or fig["phase_locked"] != 1:
        misses.append("not locked again at the end")
    return misses


def check_clamp(fig):
    return common(fig) + never_locked(fig)


def check_ref_stop(fig):
    misses = common(fig)
    events = fig["events"]
    stops = cosim.rise_times(events, "d_ref_off")
    if len(stops) != 1:
        return misses + [f"the reference stopped {len(stops)} times, expected once"]
    t_stop = stops[0] + cosim.GATE_DELAY_NS * 1e-9
    times, values = events["d_locked"]
    falls = np.nonzero((times > t_stop) & (values == 0))[0]
    if value_before(events, "d_locked", t_stop) != 1:
        misses.append("not locked when the reference stopped")
    elif not len(falls) or times[falls[0]] - t_stop > REF_LOST_LIMIT_S:
        misses.append("locked did not fall within 1 us of the stop")
    if fig["lol_end"] != 1:
        misses.append("the loss-of-lock flag is not set after the stop")
    return misses


def make_cases(params):
    vmax = params["vmax"]
    band = closest_band(params)
    cases = []

    # A case that ends in a lock or at the end of its bus program stops shortly after (stop_on). The
    # cases that must stay out of lock run their whole time, to give a false lock its chance. A cold
    # start holds the PFD through its search, so its reference is smooth until then (cosim.deck).
    smooth = cosim.SMOOTH_UNTIL_US

    # Cold start with the typical curves
    expected = search_outcomes(params)
    cases.append(Case("cold", "cold", 0, 245, params, partial(check_cold, outcomes=expected),
                      about=f"cold start, typical curves: one of {sorted(expected)}", stop_on="locked",
                      smooth_until_us=smooth))

    # No band reaches 5.0 GHz: the slowest band at the pump's low clamp is still above it
    too_fast = no_band_params(params)
    no_band = search_outcomes(too_fast)
    cases.append(Case("no_band", "cold", 0, 230, too_fast, partial(check_no_band, outcomes=no_band),
                      about=f"every band above 5 GHz by {NO_BAND_MARGIN_HZ / 1e6:.0f} MHz or more: cal_fail",
                      smooth_until_us=smooth))

    # The closest band at 0.85 V cannot reach 5 GHz over 0.45-1.25 V, nor at the clamp (DR-8)
    flat = [F_TARGET - 12e6 + 5e6 * (v - params["vpre00"]) for v in params["vctrl_levels"]]
    short_band = with_band(params, band, flat)
    neighbour = search_outcomes(short_band)
    if closest_band(short_band) != band or any(f for _, f in neighbour) or (band, 0) in neighbour:
        raise BenchError(f"the neighbour case does not set up as meant: {sorted(neighbour)}")
    cases.append(Case("neighbour", "cold", 0, 290, short_band, partial(check_neighbour, outcomes=neighbour),
                      about=f"band {band} flat 12 MHz short of 5 GHz: neighbour {sorted(neighbour)}",
                      stop_on="locked", smooth_until_us=smooth))

    # After a manual lock the reference steps so the band falls 20 MHz short at the clamp; re-search (DR-3)
    top = frequency(params, band, vmax + CLAMP_REACH_V)
    step_ppm = ((top + SLIP_SHORT_HZ) / F_TARGET - 1) * 1e6
    relock = search_outcomes(params, top + SLIP_SHORT_HZ)
    about = f"reference up {step_ppm:.0f} ppm at {STEP_US:.0f} us, band {band} 20 MHz short: re-search into " \
            f"{sorted(relock)}"
    cases.append(Case("research", "manual_research", band, 400, params, partial(check_research, outcomes=relock),
                      step_ppm=step_ppm, step_us=STEP_US, about=about, stop_on="finished"))

    # A slip of 20 fb cycles with re-search off: locked again after its windows, lol kept (second review)
    cases.append(Case("slip", "slip", band, 240, params, check_slip,
                      about=f"manual band {band}, reference gap of 20 cycles after lock", stop_on="finished"))

    # The model held at its clamp 8 and 2 MHz short of 5 GHz: locked stays low (DR-12). The band's curve
    # tops out flat at the last measured level, so wherever the clamp leaves vctrl the loop is short
    # by exactly that much.
    last = params["vctrl_levels"][-1]
    for short in CLAMP_SHORT_HZ:
        flat_top = [F_TARGET - short - FLAT_TOP_HZ_PER_V2 * (last - v) ** 2 for v in params["vctrl_levels"]]
        held = with_band(params, band, flat_top)
        cases.append(Case(f"clamp_{short / 1e6:.0f}mhz", "manual", band, 125 if short > 4e6 else 240, held,
                          check_clamp, about=f"manual band {band}, {short / 1e6:.0f} MHz short at the clamp"))

    # The reference stops 5 us after lock for about a microsecond (DR-13)
    cases.append(Case("ref_stop", "ref_stop", band, 130, params, check_ref_stop,
                      about=f"manual band {band}, reference stopped 5 us after lock", stop_on="finished"))

    # Register reset values, read-back, read-only fields, write-one-to-clear
    cases.append(Case("registers", "registers", 0, 8, params, common, about="register map with the PLL off",
                      stop_on="finished"))
    return cases


def value_before(events, node, t):
    return cosim.value_at(events, node, t - 1e-12)


# ---- runs ----------------------------------------------------------------------------------------
def run_case(case, so_path, folder):
    import subprocess

    os.makedirs(folder, exist_ok=True)
    vdd = float(case.params["vdd"])
    model = pllmodel.subckt(case.params, edge_ps=cosim.EDGE_PS, digital_clocks=True)
    body = cosim.deck(model, so_path, case.program, case.argument, case.tstop_us, vdd=vdd, step_ppm=case.step_ppm,
                      step_us=case.step_us, stop_on=case.stop_on, digital_clocks=True,
                      smooth_until_us=case.smooth_until_us)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(f"leitclock logic bench, case {case.name}\n{body}.end\n")
    t0 = time.monotonic()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env)
    wall = time.monotonic() - t0
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as f:
        f.write(log)
    problems = cosim.log_problems(log)
    if proc.returncode != 0 or problems:
        raise BenchError(f"ngspice failed ({proc.returncode}): {' | '.join(problems[:3])}")
    fig = cosim.judge(folder, cosim.run_end(log))
    if case.smooth_until_us is not None:
        cosim.check_handover(fig["events"], cosim.handover(case.smooth_until_us * 1e-6))
    return fig, wall


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", default=PARAMS)
    parser.add_argument("--only", nargs="*", help="run these cases alone")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--strict", action="store_true", help="exit 3 when a case fails")
    args = parser.parse_args(argv)

    t0 = time.monotonic()
    base = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build"), "logic")
    try:
        params = pllmodel.load_params(args.params)
        cases = make_cases(params)
        so_path = cosim.harness()
    except (OSError, ValueError, BenchError, cosim.CosimError, RuntimeError) as exc:
        print(f"logic bench could not start: {exc}")
        return 2
    if args.only:
        unknown = sorted(set(args.only) - {c.name for c in cases})
        if unknown:
            print(f"logic bench: no case named {', '.join(unknown)}")
            return 2
        cases = [c for c in cases if c.name in args.only]

    results, crashed = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_case, c, so_path, os.path.join(base, c.name)): c
                   for c in sorted(cases, key=lambda c: -c.tstop_us)}
        for future in concurrent.futures.as_completed(futures):
            case = futures[future]
            try:
                fig, wall = future.result()
                misses = case.check(fig)
                results[case.name] = (misses, fig, wall)
            except (BenchError, cosim.CosimError, OSError, ValueError) as exc:
                crashed.append(case.name)
                results[case.name] = ([f"run could not be read: {exc}"], None, float("nan"))

    failures = 0
    for case in cases:
        misses, fig, wall = results[case.name]
        print(f"case_{case.name} = {0 if misses else 1}")
        if misses:
            failures += 1
            print(f"  miss: {case.name} ({case.about}): " + "; ".join(misses))
    no_band = results.get("no_band")
    flagged = int(no_band is not None and no_band[1] is not None and no_band[1]["cal_fail_end"] == 1)
    print(f"failures = {failures}")
    if no_band is not None:
        print(f"calfail_flagged = {flagged}")
    print(f"logic_wall_s = {time.monotonic() - t0:.0f}")
    print(f"logic_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    if crashed:
        print(f"logic bench: {len(crashed)} case(s) could not run: {', '.join(crashed)}")
        return 1
    if args.strict and failures:
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
