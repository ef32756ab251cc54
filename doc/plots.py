#!/usr/bin/env python3
"""Plots of the datasheet, each drawn from runs that this script starts through benches/units/plots.toml.

The measured points behind each plot are written to build/plots/*.csv and printed. With --reuse,
runs already under build/plots/runs are read again instead of being repeated.
"""
import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "units"))
import snm  # noqa: E402
from clock_high import OUT, access_text, figures, sim  # noqa: E402

DOC = ROOT / "doc"

# worst corner of read_snm in the CI run (sf, -40 C), 1.40 V, mismatch off
BUTTERFLY = ("sf", {"vdd": 1.4, "temp": -40})

# (corner, lvmode, vdd); the first two also give the waveforms
ACCESS = [("tt", 0, 1.62), ("tt", 1, 1.40)]
ACCESS += [("tt", 1, vdd) for vdd in (1.50, 1.62, 1.80, 1.98)]
ACCESS += [("tt", 0, vdd) for vdd in (1.40, 1.50, 1.80, 1.98)]
ACCESS += [("ss", 0, 1.62), ("ss", 1, 1.40)]
FAST_MIN_V = 1.62

WAVES = ["v(clk)", "v(xdut.xarray.lwl_r15)", "v(xdut.bl_r0)", "v(xdut.blb_r0)", "v(xdut.sae_r)", "v(dout0)"]


def wave_deck(text):
    """The access deck, writing the vectors of the word-31 read (row 15, right block, column 0)."""
    # ngspice -b runs the circuit again after a .control section unless it quits there
    control = (".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
               f"wrdata waves.txt {' '.join(WAVES)}\nquit\n.endc")
    if ".control" in text:
        raise ValueError("the access deck already has a .control section")
    end = text.rindex("\n.end")
    return text[:end] + "\n" + control + text[end:]


def load_waves(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames: time, then each vector."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if header[1:] != list(names) or data.shape[1] != len(names) + 1 or data.shape[0] < 50:
        raise ValueError(f"{path} does not hold the vectors {names}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path} holds a garbled time axis or values")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def squares(vin, out_a, out_b):
    """Lower-left corner and side of the largest square in each lobe (upper-left lobe first).

    Same construction as benches/snm.py: along v = y - x both curves are single-valued in
    u = x + y, and the square's diagonal joins them at equal v.
    """
    vin, out_a, out_b = (np.asarray(value, float) for value in (vin, out_a, out_b))
    upper_side, lower_side = snm.lobes(vin, out_a, out_b)
    v_a, u_a = out_a - vin, out_a + vin
    v_b, u_b = vin - out_b, vin + out_b
    grid = np.linspace(max(v_a.min(), v_b.min()), min(v_a.max(), v_b.max()), 4001)
    u_on_a = np.interp(grid, v_a[::-1], u_a[::-1])
    u_on_b = np.interp(grid, v_b, u_b)
    gap = (u_on_a - u_on_b) / 2
    result = []
    for mask, pick, side in ((grid > 0, np.argmax, upper_side), (grid < 0, np.argmin, lower_side)):
        index = np.flatnonzero(mask)[pick(gap[mask])]
        u = min(u_on_a[index], u_on_b[index])
        result.append(((u - grid[index]) / 2, (u + grid[index]) / 2, side))
    return result


def crossing(time, values, level, rising, after):
    """First time after `after` at which values cross level in the given direction (linear)."""
    sign = 1 if rising else -1
    above = sign * (values - level) > 0
    for index in range(1, len(time)):
        if time[index] > after and above[index] and not above[index - 1]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise ValueError("no crossing found")


def access_run(point, reuse):
    corner, lvmode, vdd = point
    out = OUT / "runs" / "access_wave" / f"{corner}_lv{lvmode}_{vdd:.2f}"
    logs = sorted((out / "spec" / "access_wave").glob("*/run.log"))
    if reuse and len(logs) == 1:
        return logs[0].parent
    return sim("access_wave", corner, {"lvmode": lvmode, "vdd": vdd}, out)


def write_csv(name, header, rows):
    path = OUT / name
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"== {path.relative_to(ROOT)}")
    print(path.read_text(), end="")


def plot_butterfly(plt, folder):
    vin, out_a, out_b = snm.load(folder / "butterfly.txt")
    found = figures((folder / "post.log").read_text())
    (ux, uy, upper), (lx, ly, lower) = squares(vin, out_a, out_b)
    if abs(min(upper, lower) * 1e3 - found["rsnm_mv"]) > 0.05:
        raise RuntimeError("the squares disagree with benches/snm.py")
    write_csv("butterfly.csv", ["lobe", "x0_v", "y0_v", "side_mv", "run"],
              [["upper-left", f"{ux:.4f}", f"{uy:.4f}", f"{upper * 1e3:.1f}", folder.relative_to(ROOT)],
               ["lower-right", f"{lx:.4f}", f"{ly:.4f}", f"{lower * 1e3:.1f}", folder.relative_to(ROOT)]])

    figure, axes = plt.subplots(figsize=(4.8, 4.8))
    axes.plot(vin, out_a, color="tab:blue", label="half A: Q from QB")
    axes.plot(out_b, vin, color="tab:red", label="half B: QB from Q")
    for x0, y0, side in ((ux, uy, upper), (lx, ly, lower)):
        axes.add_patch(plt.Rectangle((x0, y0), side, side, fill=False, color="black", lw=1))
        axes.annotate(f"{side * 1e3:.0f} mV", (x0 + side / 2, y0 + side / 2), ha="center", va="center", fontsize=9)
    axes.set_xlabel("QB (V)")
    axes.set_ylabel("Q (V)")
    axes.set_title("Read butterfly, sf, -40 C, 1.40 V, nominal cell", fontsize=10)
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(DOC / "butterfly.png", dpi=100)
    plt.close(figure)


def plot_waves(plt, folders):
    figure, grid = plt.subplots(4, 2, figsize=(9, 7), sharex="col")
    rows = []
    for column, (point, folder) in enumerate(folders.items()):
        corner, lvmode, vdd = point
        period = 10e-9 * (1 + lvmode)
        time, waves = load_waves(folder / "waves.txt", WAVES)
        edge = crossing(time, waves["v(clk)"], vdd / 2, True, 2 * period - 1e-9)
        found = figures((folder / "run.log").read_text())
        events = {
            "lwl_rise": crossing(time, waves["v(xdut.xarray.lwl_r15)"], vdd / 2, True, edge),
            "sae_rise": crossing(time, waves["v(xdut.sae_r)"], vdd / 2, True, edge),
            "dout_rise": crossing(time, waves["v(dout0)"], vdd / 2, True, edge),
        }
        for name, when in events.items():
            rows.append([corner, lvmode, vdd, name, f"{(when - edge) * 1e9:.3f}", folder.relative_to(ROOT)])
        rows.append([corner, lvmode, vdd, "t_access_ns (bench)", f"{found['t_access_ns']:.3f}", folder.relative_to(ROOT)])

        window = (time > edge - 0.5e-9) & (time < edge + 0.5 * period + 1.5e-9)
        t = (time[window] - edge) * 1e9
        traces = [[("CLK", "v(clk)", "black")],
                  [("LWL_R15", "v(xdut.xarray.lwl_r15)", "tab:blue"), ("SAE_R", "v(xdut.sae_r)", "tab:orange")],
                  [("BL_R0", "v(xdut.bl_r0)", "tab:green"), ("BLB_R0", "v(xdut.blb_r0)", "tab:red")],
                  [("DOUT0", "v(dout0)", "tab:purple")]]
        for row, group in enumerate(traces):
            axes = grid[row, column]
            for label, name, color in group:
                axes.plot(t, waves[name][window], color=color, label=label)
            axes.set_ylim(-0.1, 2.05)
            axes.grid(alpha=0.3)
            axes.legend(fontsize=7, loc="center right")
            if column == 0:
                axes.set_ylabel("V")
        mode = "low-voltage" if lvmode else "fast"
        grid[0, column].set_title(f"{mode} mode, {vdd:.2f} V, {corner}, 27 C", fontsize=10)
        grid[-1, column].set_xlabel("time after CLK rises (ns)")
    figure.suptitle("Read of word 31 after word 0 (macro, extracted array)", fontsize=10)
    figure.tight_layout()
    figure.savefig(DOC / "read_waveforms.png", dpi=90)
    plt.close(figure)
    write_csv("waveforms.csv", ["corner", "lvmode", "vdd", "event", "ns_after_clk", "run"], rows)


def plot_access(plt, folders):
    rows, points = [], {}
    for (corner, lvmode, vdd), folder in folders.items():
        found = figures((folder / "run.log").read_text())
        access = found.get("t_access_ns", math.nan)
        if not math.isfinite(access) or found.get("read_ok", 0) < 15.5:
            raise RuntimeError(f"{folder}: no access time")
        points[corner, lvmode, vdd] = access
        rows.append([corner, lvmode, vdd, f"{access:.3f}", f"{found['t_sae_ns']:.3f}", f"{found['split_mv']:.0f}",
                     folder.relative_to(ROOT)])
    write_csv("access.csv", ["corner", "lvmode", "vdd", "t_access_ns", "t_sae_ns", "split_mv", "run"], rows)

    def series(corner, lvmode, low=0.0, high=9.0):
        chosen = sorted((vdd, value) for (c, m, vdd), value in points.items() if c == corner and m == lvmode
                        and low - 1e-6 <= vdd <= high + 1e-6)
        return [vdd for vdd, _ in chosen], [value for _, value in chosen]

    figure, axes = plt.subplots(figsize=(6, 4.2))
    axes.plot(*series("tt", 1), "o-", color="tab:blue", label="low-voltage mode, tt, 27 C")
    axes.plot(*series("tt", 0, low=FAST_MIN_V), "s-", color="tab:red", label="fast mode, tt, 27 C")
    axes.plot(*series("tt", 0, high=FAST_MIN_V), "s--", color="tab:red", mfc="white",
              label="fast mode below its range, tt, 27 C")
    for lvmode, marker, color in ((1, "o", "tab:blue"), (0, "s", "tab:red")):
        vdd, value = series("ss", lvmode)
        if vdd:
            mode = "low-voltage" if lvmode else "fast"
            axes.plot(vdd, value, marker, color=color, mfc="white", ms=8, label=f"{mode} mode, ss, -40 C")
    axes.axhline(5, color="tab:red", lw=0.8, ls=":")
    axes.axhline(12, color="tab:blue", lw=0.8, ls=":")
    axes.text(1.97, 5.15, "fast mode limit, 5 ns at 1.62 V", ha="right", fontsize=8, color="tab:red")
    axes.text(1.97, 11.4, "low-voltage mode limit, 12 ns at 1.40 V", ha="right", fontsize=8, color="tab:blue")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access, CLK to last DOUT bit (ns)")
    axes.set_ylim(0, 12.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right", bbox_to_anchor=(0.99, 0.88))
    figure.tight_layout()
    figure.savefig(DOC / "access_vs_supply.png", dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--reuse", action="store_true", help="read runs already in build/plots")
    args = parser.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    (OUT / "decks").mkdir(parents=True, exist_ok=True)
    (OUT / "decks" / "access_wave.sp").write_text(wave_deck(access_text()))

    corner, params = BUTTERFLY
    out = OUT / "runs" / "butterfly"
    logs = sorted((out / "spec" / "butterfly").glob("*/post.log"))
    butterfly = logs[0].parent if args.reuse and len(logs) == 1 else sim("butterfly", corner, params, out)

    # two macro runs at once at most
    with ThreadPoolExecutor(max_workers=2) as pool:
        folders = dict(zip(ACCESS, pool.map(lambda point: access_run(point, args.reuse), ACCESS)))

    plot_butterfly(plt, butterfly)
    plot_waves(plt, {point: folders[point] for point in ACCESS[:2]})
    plot_access(plt, folders)
    return 0


if __name__ == "__main__":
    sys.exit(main())
