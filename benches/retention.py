#!/usr/bin/env python3
"""retention: the bitcell's data retention voltage from hold butterflies under mismatch."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import snm  # noqa: E402

SAMPLES = 30
# fine where cells lose their data, coarse up to the low-voltage mode's lowest supply
SUPPLIES = [round(0.05 + 0.025 * step, 3) for step in range(19)] + [0.60, 0.80, 1.00, 1.20, 1.40]
POINTS = 100


def mismatch_header(text):
    """The signoff header with the mismatch switch on; the switch line must be there once."""
    text, count = re.subn(r"(?mi)^\.param MC_MM_SWITCH=\S+[ \t]*$", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise ValueError(f"the header has {count} mismatch switch lines, not one")
    return text


def hold_deck(header, netlist, supplies, samples, points=POINTS):
    """One deck: `samples` cells as open-loop half pairs with the word line low, swept at each
    supply in turn. Every half is its own instance, so each gets its own mismatch draw."""
    lines = ["* retention hold butterflies", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "vwl wl 0 0", "vbit bit 0 {vdd}", "vin in 0 0"]
    for index in range(samples):
        lines += [f"xa{index} in out_a{index} bit wl vdd 0 bitcell_half",
                  f"xb{index} in out_b{index} bit wl vdd 0 bitcell_half"]
    outputs = " ".join(f"v(out_a{k}) v(out_b{k})" for k in range(samples))
    lines.append(".control")
    for index, vdd in enumerate(supplies):
        lines += ["destroy all", f"alterparam vdd = {vdd!r}", "reset",
                  f"dc vin 0 {vdd!r} {vdd / points!r}", f"wrdata hold_{index}.txt {outputs}"]
    lines += [f'echo "hold sweeps {len(supplies)}"', "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def hold_margins(path, samples):
    """Hold SNM of each sample (V) and the largest gap between two halves' curves (V), from one
    wrdata file. A butterfly whose lobe is gone counts with its negative side."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 * samples or data.shape[0] < 20 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds {data.shape[1]} columns, not {4 * samples}")
    margins = [snm.snm(data[:, 4 * k], data[:, 4 * k + 1], data[:, 4 * k + 3]) for k in range(samples)]
    spread = float(np.max(np.abs(data[:, 1] - data[:, 3])))
    return margins, spread


def lower_bound(margins):
    """Mean minus three sigmas of the samples (V)."""
    values = np.asarray(margins, float)
    if values.size < 3:
        raise ValueError("too few hold samples")
    sigma = values.std(ddof=1)
    # below a microvolt the samples differ by rounding only
    if not sigma > 1e-6:
        raise ValueError("the hold samples do not differ: mismatch is off")
    return float(values.mean() - 3 * sigma)


def retention_voltage(supplies, bounds):
    """Lowest supply above which mean - 3 sigma stays above zero, interpolated between the
    highest failing grid supply and the one above it."""
    supplies, bounds = np.asarray(supplies, float), np.asarray(bounds, float)
    if supplies.size < 2 or supplies.size != bounds.size or np.any(np.diff(supplies) <= 0):
        raise ValueError("the supplies must rise, one bound each")
    failing = np.nonzero(bounds <= 0)[0]
    if failing.size == 0:
        raise ValueError(f"the hold margin is positive down to {supplies[0]} V, so the grid bounds nothing")
    last = failing[-1]
    if last == supplies.size - 1:
        raise ValueError(f"mean - 3 sigma of the hold margin is not above zero at {supplies[-1]} V")
    low, high = supplies[last], supplies[last + 1]
    return float(low + (high - low) * (0 - bounds[last]) / (bounds[last + 1] - bounds[last]))


def sweep(folder, header_text, netlist, supplies=SUPPLIES, samples=SAMPLES):
    """Runs the deck in folder and returns (retention voltage, bounds, largest half-to-half gap)."""
    header = folder / "header_retention.spice"
    header.write_text(mismatch_header(header_text))
    deck = folder / "retention.sp"
    deck.write_text(hold_deck(header, netlist, supplies, samples))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "retention.log").write_text(text)
    if done.returncode or not re.search(rf"(?m)^hold sweeps {len(supplies)}\s*$", text) or \
            re.search(r"(?mi)^.*(error|fatal|aborted)", text):
        raise RuntimeError("ngspice failed on retention.sp; see retention.log")
    bounds, spread = [], 0.0
    for index in range(len(supplies)):
        margins, gap = hold_margins(folder / f"hold_{index}.txt", samples)
        bounds.append(lower_bound(margins))
        spread = max(spread, gap)
    # two halves of one cell see the same input, so only mismatch can part their curves
    if not spread > 1e-4:
        raise ValueError("two identical half cells gave the same curve: mismatch is off")
    return retention_voltage(supplies, bounds), bounds, spread


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    try:
        voltage, bounds, spread = sweep(folder, header.read_text(), netlist)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"error: {error}")
        return 1
    for supply, bound in zip(SUPPLIES, bounds):
        print(f"hold {supply:.3f} V: mean - 3 sigma {bound * 1e3:.1f} mV")
    print(f"mismatch_gap_mv = {spread * 1e3:.4g}")
    print(f"v_retention_v = {voltage:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
