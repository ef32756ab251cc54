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
# A coarse grid up to the low-voltage mode's lowest supply, then a second run splits the step
# where the cells start to hold into FINE parts.
COARSE = [0.05, 0.10, 0.20, 0.30, 0.40, 0.50, 0.60, 0.80, 1.00, 1.40]
FINE = 4
POINTS = 100
# Below a volt the cold corners' off currents come near ngspice's default gmin (1e-12 S), which
# then holds a stored 1 at a fraction of VDD and moves the retention voltage up by 0.1 V or more.
GMIN = 1e-15


def mismatch_header(text):
    """The signoff header with the mismatch switch on; the switch line must be there once."""
    text, count = re.subn(r"(?mi)^\.param MC_MM_SWITCH=\S+[ \t]*$", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise ValueError(f"the header has {count} mismatch switch lines, not one")
    return text


def hold_deck(header, netlist, supplies, samples, points=POINTS, prefix="hold"):
    """One deck: `samples` cells as open-loop half pairs with the word line low, swept at each
    supply in turn. Every half is its own instance, so each gets its own mismatch draw."""
    lines = ["* retention hold butterflies", f".include {header}", f".option gmin={GMIN!r}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "vwl wl 0 0", "vbit bit 0 {vdd}", "vin in 0 0"]
    for index in range(samples):
        lines += [f"xa{index} in out_a{index} bit wl vdd 0 bitcell_half",
                  f"xb{index} in out_b{index} bit wl vdd 0 bitcell_half"]
    outputs = " ".join(f"v(out_a{k}) v(out_b{k})" for k in range(samples))
    lines.append(".control")
    for index, vdd in enumerate(supplies):
        lines += ["destroy all", f"alterparam vdd = {vdd!r}", "reset",
                  f"dc vin 0 {vdd!r} {vdd / points!r}", f"wrdata {prefix}_{index}.txt {outputs}"]
    lines += [f'echo "{prefix} sweeps {len(supplies)}"', "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def hold_margins(path, samples):
    """Hold SNM of each sample (V) and the largest gap between two halves' curves (V), from one
    wrdata file. A butterfly whose lobe is gone counts with its negative side. A sample with a half
    whose curve does not fall has no butterfly, and its margin is None."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 * samples or data.shape[0] < 20 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds {data.shape[1]} columns, not {4 * samples}")
    margins = []
    for k in range(samples):
        vin, out_a, out_b = data[:, 4 * k], data[:, 4 * k + 1], data[:, 4 * k + 3]
        falls = all(np.all(np.diff(out) <= 1e-3 * np.ptp(vin)) for out in (out_a, out_b))
        margins.append(snm.snm(vin, out_a, out_b) if falls else None)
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


def supply_bound(margins, vdd):
    """Mean minus three sigmas at one supply; minus VDD when a sample has no butterfly, since
    that cell holds nothing there."""
    if any(margin is None for margin in margins):
        return -vdd
    return lower_bound(margins)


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


def fine_supplies(supplies, bounds, parts=FINE):
    """The supplies that split the coarse step above the highest failing one."""
    failing = [index for index, bound in enumerate(bounds) if bound <= 0]
    if not failing or failing[-1] == len(supplies) - 1:
        return []
    low, high = supplies[failing[-1]], supplies[failing[-1] + 1]
    return [round(low + (high - low) * part / parts, 4) for part in range(1, parts)]


def simulate(folder, header, netlist, supplies, samples, prefix):
    """One ngspice run over the supplies; returns (bounds, largest half-to-half gap)."""
    deck = folder / f"{prefix}.sp"
    deck.write_text(hold_deck(header, netlist, supplies, samples, prefix=prefix))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{prefix}.log").write_text(text)
    if done.returncode or not re.search(rf"(?m)^{prefix} sweeps {len(supplies)}\s*$", text) or \
            re.search(r"(?mi)^.*(error|fatal|aborted)", text):
        raise RuntimeError(f"ngspice failed on {prefix}.sp; see {prefix}.log")
    bounds, spread = [], 0.0
    for index, vdd in enumerate(supplies):
        margins, gap = hold_margins(folder / f"{prefix}_{index}.txt", samples)
        bounds.append(supply_bound(margins, vdd))
        spread = max(spread, gap)
    return bounds, spread


def sweep(folder, header_text, netlist, coarse=COARSE, samples=SAMPLES):
    """Runs both grids in folder; returns (retention voltage, {supply: bound}, largest half-to-half gap)."""
    header = folder / "header_retention.spice"
    header.write_text(mismatch_header(header_text))
    bounds, spread = simulate(folder, header, netlist, coarse, samples, "hold")
    found = dict(zip(coarse, bounds))
    fine = fine_supplies(coarse, bounds)
    if fine:
        fine_bounds, fine_spread = simulate(folder, header, netlist, fine, samples, "fine")
        found.update(zip(fine, fine_bounds))
        spread = max(spread, fine_spread)
    # two halves of one cell see the same input, so only mismatch can part their curves
    if not spread > 1e-4:
        raise ValueError("two identical half cells gave the same curve: mismatch is off")
    supplies = sorted(found)
    return retention_voltage(supplies, [found[supply] for supply in supplies]), found, spread


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    try:
        voltage, bounds, spread = sweep(folder, header.read_text(), netlist)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"error: {error}")
        return 1
    for supply in sorted(bounds):
        print(f"hold {supply:.3f} V: mean - 3 sigma {bounds[supply] * 1e3:.1f} mV")
    print(f"mismatch_gap_mv = {spread * 1e3:.4g}")
    print(f"v_retention_v = {voltage:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
