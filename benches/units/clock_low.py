#!/usr/bin/env python3
"""Shortest clock low time and shortest clock period with which the short-low reads still return their words.

Runs variants of benches/short_low.sp through signoff sim on benches/units/plots.toml and
bisects with the clock high search's helpers. The clock low is searched with CLK high for the
bench's half period, once for the reads after a read and once for the reads after a write of the
complement; the period is searched at 50% duty with every read counted.
"""
import argparse
import csv
import math
import sys
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
from clock_high import bisect, figures, sim  # noqa: E402
from gen_benches import AFTER_READ, AFTER_WRITE  # noqa: E402

ROOT = HERE.parents[1]
OUT = ROOT / "build" / "plots"
BENCH = "short_low_clock"
STEPS = 5
TEMP = -40

# corner, lvmode, vdd: the slow corners at each mode's lowest supply
POINTS = [("ss", 0, 1.62), ("sf", 0, 1.62), ("ss", 1, 1.40), ("sf", 1, 1.40)]
# clock low searched between these ends (ns); the upper one must pass
LOW_RANGE = (0.3, 1.0)
# clock period at 50% duty (ns) by mode; the upper one is the bench's own period
PERIOD_RANGE = {0: (4.0, 8.0), 1: (7.0, 14.0)}

FULL = {"bits_first": 8, "bits_after_read": 8 * len(AFTER_READ), "bits_after_write": 8 * len(AFTER_WRITE)}
# the reads each case counts, and its access figure
ACCESS = {"after_read": "t_after_read_ns", "after_write": "t_after_write_ns", "period": "t_access_ns"}
COUNTED = {"after_read": ("bits_first", "bits_after_read"),
           "after_write": ("bits_first", "bits_after_write"),
           "period": ("bits_first", "bits_after_read", "bits_after_write")}


def deck_text():
    """benches/short_low.sp with its macro include made absolute, for a deck written under build/."""
    text = (ROOT / "benches" / "short_low.sp").read_text()
    include = ".include ../cells/sram32x8.spice"
    lines = text.split("\n")
    if lines.count(include) != 1 or lines.count(".param tlow=1n thigh={per/2}") != 1:
        raise ValueError("benches/short_low.sp must include ../cells/sram32x8.spice and set tlow and thigh once")
    return text.replace(include, f".include {ROOT}/cells/sram32x8.spice")


def verdict(found, case):
    """True when every read that the case counts returned its word."""
    missing = [name for name in (*FULL, "clk_low_ns", "clk_high_ns") if name not in found]
    if missing:
        raise ValueError(f"the run printed no {', '.join(missing)}")
    for name in FULL:
        if not 0 <= found[name] <= FULL[name]:
            raise ValueError(f"{name} = {found[name]} is not a count of at most {FULL[name]} bits")
    return all(found[name] == FULL[name] for name in COUNTED[case])


def value(case, found):
    """The searched figure at the CLK pin: the low time, or the period for the 50% duty search."""
    if case == "period":
        return found["clk_low_ns"] + found["clk_high_ns"]
    return found["clk_low_ns"]


def worst_failing(trials, passing):
    """Longest failing figure below the shortest passing one, or None."""
    below = [trial["figure_ns"] for trial in trials if not trial["pass"] and trial["figure_ns"] < passing["figure_ns"]]
    return max(below) if below else None


class Runs:
    """One simulation per deck setting, shared by the searches that ask for it."""

    def __init__(self, reuse):
        self.reuse, self.lock, self.started = reuse, threading.Lock(), {}

    def get(self, corner, lvmode, vdd, tlow_ns, thigh_ns):
        key = (corner, lvmode, vdd, f"{tlow_ns:.4f}", "bench" if thigh_ns is None else f"{thigh_ns:.4f}")
        with self.lock:
            future = self.started.get(key)
            owner = future is None
            if owner:
                future = self.started[key] = Future()
        if not owner:
            return future.result()
        try:
            out = OUT / "runs" / "clock_low" / "_".join(str(part) for part in key)
            logs = sorted((out / "spec" / BENCH).glob("*/run.log"))
            params = {"lvmode": lvmode, "vdd": vdd, "temp": TEMP, "tlow": f"{tlow_ns:.4f}n"}
            if thigh_ns is not None:
                params["thigh"] = f"{thigh_ns:.4f}n"
            folder = logs[0].parent if self.reuse and len(logs) == 1 else sim(BENCH, corner, params, out)
            result = (figures((folder / "run.log").read_text()), folder)
        except BaseException as error:
            future.set_exception(error)
            raise
        future.set_result(result)
        return result


def search(runs, corner, lvmode, vdd, case, steps):
    def run(setting_ns):
        if case == "period":
            found, folder = runs.get(corner, lvmode, vdd, setting_ns / 2, setting_ns / 2)
        else:
            found, folder = runs.get(corner, lvmode, vdd, setting_ns, None)
        trial = {"corner": corner, "lvmode": lvmode, "vdd": vdd, "case": case, "setting_ns": setting_ns,
                 "figure_ns": value(case, found), "clk_high_ns": found["clk_high_ns"],
                 **{name: found.get(name, math.nan) for name in FULL},
                 "t_access_ns": found.get(ACCESS[case], math.nan), "pass": verdict(found, case),
                 "run": str(folder.relative_to(ROOT))}
        print(" ".join(f"{key}={item}" for key, item in trial.items()), flush=True)
        return trial

    low, high = PERIOD_RANGE[lvmode] if case == "period" else LOW_RANGE
    passing, _, trials = bisect(run, low, high, steps)
    return passing, worst_failing(trials, passing), trials


def table(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp", "lvmode", "vdd", "case", "clock_high_ns", "shortest_passing_ns",
                         "access_ns_there", "longest_failing_ns", "runs"])
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--point", action="append", metavar="CORNER,LVMODE",
                        help="search only here (for example sf,1); default: ss and sf in both modes")
    parser.add_argument("--steps", type=int, default=STEPS, help="bisection steps after the reference run")
    parser.add_argument("--jobs", type=int, default=2, help="macro runs at once (about 2.7 GB each)")
    parser.add_argument("--reuse", action="store_true", help="read runs already in build/plots")
    args = parser.parse_args()
    points = POINTS
    if args.point:
        chosen = [tuple(item.split(",")) for item in args.point]
        points = [point for point in POINTS if (point[0], str(point[1])) in chosen]
        if len(points) != len(chosen):
            parser.error(f"unknown point among {args.point}")

    (OUT / "decks").mkdir(parents=True, exist_ok=True)
    (OUT / "decks" / f"{BENCH}.sp").write_text(deck_text())
    runs = Runs(args.reuse)
    tasks = [(point, case) for point in points for case in ("after_read", "after_write", "period")]

    def attempt(task):
        (corner, lvmode, vdd), case = task
        try:
            return search(runs, corner, lvmode, vdd, case, args.steps)
        except (RuntimeError, ValueError) as error:
            print(f"{corner} lvmode={lvmode} {case}: {error}", flush=True)
            return None

    # one macro run per worker, and a search that needs a run already started by another worker
    # waits for it
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(attempt, tasks))

    rows, trials = [], []
    for ((corner, lvmode, vdd), case), result in zip(tasks, results):
        high = "50% duty" if case == "period" else f"{5.0 * (1 + lvmode):g}"
        if result is None:
            rows.append([corner, TEMP, lvmode, vdd, case, high, "no result", "", "", ""])
            continue
        passing, failing, found = result
        trials += found
        rows.append([corner, TEMP, lvmode, vdd, case, high, f"{passing['figure_ns']:.3f}",
                     f"{passing['t_access_ns']:.3f}", "none" if failing is None else f"{failing:.3f}", len(found)])
    if trials:
        with open(OUT / "clock_low_runs.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(trials[0]))
            writer.writeheader()
            writer.writerows(trials)
    summary = OUT / "clock_low.csv"
    table(rows, summary)
    print(summary.read_text(), end="")
    return 0 if all(result is not None for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
