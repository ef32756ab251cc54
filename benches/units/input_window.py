#!/usr/bin/env python3
"""Reads and writes whose inputs move as CLK falls, after each mode's minimum clock low, at the slow and fast corners.

Runs benches/short_low.sp through signoff sim on benches/units/plots.toml with move = 1, so that
CE, WE, A and DIN change at the source together with CLK's fall and stand for one clock low before
the next rising edge. A point passes when every read returns its word.
"""
import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
from clock_high import figures, sim  # noqa: E402
from clock_low import BENCH, FULL, OUT, deck_text, verdict  # noqa: E402

ROOT = HERE.parents[1]
# corner, temperature, lvmode, vdd: each mode's lowest supply at ss and sf, -40 C, and ff at its own
POINTS = [("ss", -40, 0, 1.62), ("sf", -40, 0, 1.62), ("ff", 85, 0, 1.98),
          ("ss", -40, 1, 1.40), ("sf", -40, 1, 1.40), ("ff", 85, 1, 1.98)]
# the datasheet's minimum clock low, which the window takes as the set-up time, by mode (ns)
SETUP_NS = {0: 0.4, 1: 0.6}
# The clock low at the source, 30 ps short of it, so that the set-up at the pins, after the
# buf_2 drivers, stays below the minimum at every point.
LOW_NS = {0: 0.37, 1: 0.57}


def point_row(corner, temp, lvmode, vdd, found, folder):
    """One row of the summary; a run that printed no bit count, clock low or set-up fails."""
    if "setup_ns" not in found:
        raise ValueError("the run printed no setup_ns")
    read = verdict(found, "period")
    # a run whose inputs came earlier than the set-up time backs nothing at it
    inside = found["setup_ns"] <= SETUP_NS[lvmode]
    return {"corner": corner, "temp": temp, "lvmode": lvmode, "vdd": vdd, "clk_low_ns": round(found["clk_low_ns"], 4),
            "setup_ns": round(found["setup_ns"], 4), "bits_ok": sum(int(found[name]) for name in FULL),
            "bits": sum(FULL.values()), "pass": read and inside, "run": str(folder.relative_to(ROOT))}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=2, help="macro runs at once (about 2.7 GB each)")
    args = parser.parse_args()

    (OUT / "decks").mkdir(parents=True, exist_ok=True)
    (OUT / "decks" / f"{BENCH}.sp").write_text(deck_text())

    def run(point):
        corner, temp, lvmode, vdd = point
        out = OUT / "runs" / "input_window" / f"{corner}_{temp}_{lvmode}_{vdd}"
        params = {"lvmode": lvmode, "vdd": vdd, "temp": temp, "tlow": f"{LOW_NS[lvmode]}n", "move": 1}
        try:
            folder = sim(BENCH, corner, params, out)
            row = point_row(corner, temp, lvmode, vdd, figures((folder / "run.log").read_text()), folder)
        except (RuntimeError, ValueError) as error:
            print(f"{corner} {temp} C lvmode={lvmode}: {error}", flush=True)
            return None
        print(" ".join(f"{key}={value}" for key, value in row.items()), flush=True)
        return row

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(run, POINTS))
    found = [row for row in rows if row is not None]
    summary = OUT / "input_window.csv"
    if found:
        with open(summary, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(found[0]))
            writer.writeheader()
            writer.writerows(found)
        print(summary.read_text(), end="")
    return 0 if len(found) == len(rows) and all(row["pass"] for row in found) else 1


if __name__ == "__main__":
    sys.exit(main())
