#!/usr/bin/env python3
"""Shortest clock high time with which a read still returns the right word in its full access time.

The control returns to precharge when CLK falls, so we run the access bench with CLK falling
earlier and bisect on the high time. A point passes when both measured reads return their
preset words and the access time is within TOLERANCE of the run with the bench's own clock.
Runs go through signoff sim on benches/units/plots.toml into build/plots; doc/plots.py uses the
helpers here as well.
"""
import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "plots"
CONFIG = "benches/units/plots.toml"
TOLERANCE = 0.01
STEPS = 6
LOW_NS = 1.0
# below 1 ns only if every high time down to 1 ns passed
FLOOR_NS = 0.25
EXTRA_STEPS = 3

# corner, lvmode, vdd
POINTS = [("ss", 1, 1.40), ("ss", 0, 1.62), ("tt", 0, 1.80)]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(text):
    """Every `name = number` line of an ngspice log; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def access_text():
    """benches/access.sp with its macro include made absolute, for decks written under build/."""
    text = (ROOT / "benches" / "access.sp").read_text()
    include = ".include ../cells/sram32x8.spice"
    if include not in text:
        raise ValueError("benches/access.sp no longer includes ../cells/sram32x8.spice")
    return text.replace(include, f".include {ROOT}/cells/sram32x8.spice")


def clock_deck(text):
    """The access deck with CLK high for {thigh} after each rising edge (per/2 by default)."""
    lines = text.split("\n")
    clock = [index for index, line in enumerate(lines) if line.startswith("vclk ")]
    period = [index for index, line in enumerate(lines) if line.startswith(".param per=")]
    if len(clock) != 1 or len(period) != 1:
        raise ValueError("the access deck must hold one vclk source and one .param per")
    edges = re.findall(r"\{(\d+)\*per\+100p\} \{vdd\}", lines[clock[0]])
    if edges != ["1", "2", "3"]:
        raise ValueError(f"unexpected clock in the access deck: {lines[clock[0]]}")
    points = ["0 0"]
    for cycle in edges:
        points.append(f"{{{cycle}*per}} 0 {{{cycle}*per+100p}} {{vdd}} {{{cycle}*per+thigh}} {{vdd}} "
                      f"{{{cycle}*per+thigh+100p}} 0")
    lines[clock[0]] = "vclk clk_in 0 pwl(" + " ".join(points) + ")"
    lines.insert(period[0] + 1, ".param thigh={per/2}")
    measure = (".meas tran clk_high trig v(clk) val={vdd/2} rise=2 targ v(clk) val={vdd/2} fall=2\n"
               ".meas tran clk_high_ns param='clk_high*1e9'")
    text = "\n".join(lines)
    end = text.rindex("\n.end")
    return text[:end] + "\n" + measure + text[end:]


def sim(bench, corner, params, out):
    """One signoff sim run of a bench of plots.toml; returns its run folder."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    for name, value in params.items():
        command += ["--at", f"{name}={value}"]
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(f"{out}.log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    folders = sorted((out / "spec" / bench).glob("*/run.log"))
    if len(folders) != 1:
        raise RuntimeError(f"{bench} at {corner} {params}: expected one run folder under {out}, see {out}.log")
    return folders[0].parent


def verdict(found, reference_ns):
    """True when both reads returned their words and access is no later than the reference allows."""
    if "read_ok" not in found or "clk_high_ns" not in found:
        raise ValueError("the run printed no read_ok or clk_high_ns")
    access = found.get("t_access_ns", math.nan)
    if found["read_ok"] < 15.5 or not math.isfinite(access):
        return False
    return access <= reference_ns * (1 + TOLERANCE)


def halve(run, low, high, passing, steps, trials):
    """`steps` bisection steps between low and a passing high end; the trials go to `trials`.

    Returns the new ends, the shortest passing trial and the longest failing high time (None
    if every step passed)."""
    failing = None
    for _ in range(steps):
        middle = (low + high) / 2
        trial = run(middle)
        trials.append(trial)
        if trial["pass"]:
            high, passing = middle, trial
        else:
            low, failing = middle, middle
    return low, high, passing, failing


def bisect(run, low, high, steps, floor=None, extra=0):
    """Shortest passing high time in [low, high] and the longest failing one below it.

    run(high) must pass. The low end is run only when every middle point passed. If it
    passes too, `extra` more steps bisect between floor and low; when none of them fails
    either, the second value is None.
    """
    reference = run(high)
    if not reference["pass"]:
        raise RuntimeError(f"the reference run at {high} ns does not read")
    trials = [reference]
    low, high, passing, failing = halve(run, low, high, reference, steps, trials)
    if failing is None:
        trial = run(low)
        trials.append(trial)
        if not trial["pass"]:
            return passing, low, trials
        if floor is not None:
            _, _, passing, failing = halve(run, floor, low, trial, extra, trials)
        else:
            passing = trial
    return passing, failing, trials


def search(corner, lvmode, vdd, reuse=False):
    period_ns = 10.0 * (1 + lvmode)
    tag = f"{corner}_lv{lvmode}_{vdd:.2f}"
    reference_ns = []

    def run(thigh_ns):
        out = OUT / "runs" / "clock_high" / f"{tag}_{thigh_ns:.4f}"
        logs = sorted((out / "spec" / "access_clock").glob("*/run.log"))
        folder = logs[0].parent if reuse and len(logs) == 1 else \
            sim("access_clock", corner, {"lvmode": lvmode, "vdd": vdd, "thigh": f"{thigh_ns:.4f}n"}, out)
        found = figures((folder / "run.log").read_text())
        if not reference_ns:
            if "t_access_ns" not in found:
                raise RuntimeError(f"{tag}: the reference run gave no access time ({folder})")
            reference_ns.append(found["t_access_ns"])
        trial = {"corner": corner, "lvmode": lvmode, "vdd": vdd, "thigh_ns": thigh_ns,
                 "clk_high_ns": found.get("clk_high_ns", math.nan), "read_ok": found.get("read_ok", math.nan),
                 "t_access_ns": found.get("t_access_ns", math.nan), "pass": verdict(found, reference_ns[0]),
                 "run": str(folder.relative_to(ROOT))}
        print(" ".join(f"{key}={value}" for key, value in trial.items()), flush=True)
        return trial

    passing, failing_ns, trials = bisect(run, LOW_NS, period_ns / 2, STEPS, FLOOR_NS, EXTRA_STEPS)
    return passing, failing_ns, reference_ns[0], trials


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--reuse", action="store_true", help="read runs already in build/plots")
    args = parser.parse_args()
    (OUT / "decks").mkdir(parents=True, exist_ok=True)
    (OUT / "decks" / "access_clock.sp").write_text(clock_deck(access_text()))

    # two macro runs at once at most
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda point: search(*point, reuse=args.reuse), POINTS))

    rows = [trial for _, _, _, trials in results for trial in trials]
    with open(OUT / "clock_high_runs.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    summary = OUT / "clock_high.csv"
    with open(summary, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "lvmode", "vdd", "reference_access_ns", "shortest_passing_high_ns",
                         "access_ns_there", "longest_failing_high_ns", "run"])
        for (passing, failing_ns, reference, trials), (corner, lvmode, vdd) in zip(results, POINTS):
            failing = [trial["clk_high_ns"] for trial in trials if not trial["pass"]]
            writer.writerow([corner, lvmode, vdd, f"{reference:.3f}", f"{passing['clk_high_ns']:.3f}",
                             f"{passing['t_access_ns']:.3f}", f"{max(failing):.3f}" if failing else "none",
                             passing["run"]])
    print(summary.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
