#!/usr/bin/env python3
"""write_pulse: the written row's word line width over the cell's flip time, on the row slice."""
import math
import os
import resource
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import lv_high  # noqa: E402
import sense_margin as slice_tools  # noqa: E402

EDGE = 2e-9

# The slice holds the WE flip-flop and the DIN0 flip-flop, so their clock loads come off the
# read slice's list.
WRITE_LOADS = [load for load in slice_tools.SLICE_LOADS if load[0] not in ("gclk_a", "gclk_d")] + [
    ("gclk_d", "dff", "CLK", 7),            # DIN1 to DIN7
    ("d0_q", "write_driver", "D", 1),       # the right block's column 0
]

PRESET = ("gwl0_v", "a0_q_v", "we_q_v", "d0_q_v", "q_start")
VALUES = ("q1", "qb1", "q2", "qb2")
CLOCK = ("clk_fall1", "clk_fall2")


def writes(found, vdd):
    """Each write as (value written, word line width, flip time, right), in the order run, and the
    smallest width over flip time, or None. A write is right when the cell started at 0 from its
    preset and holds the value at the end of its cycle. A time is None when an edge is missing,
    and the ratio stands only when both writes are right and both flipped after their word line
    rose.

    A width counts only when the word line closed before CLK fell. One that closes later was
    held open by the clock, so the write timer did not end it."""
    missing = [name for name in PRESET + VALUES + CLOCK if name not in found]
    if missing:
        raise ValueError(f"the slice measured no {', '.join(missing)}")
    preset = (found["gwl0_v"] > 0.9 * vdd and found["a0_q_v"] > 0.9 * vdd and found["we_q_v"] < 0.1 * vdd
              and found["d0_q_v"] < 0.1 * vdd and found["q_start"] < 0.1 * vdd)
    held = {1: found["q1"] > 0.8 * vdd and found["qb1"] < 0.2 * vdd,
            2: found["q2"] < 0.2 * vdd and found["qb2"] > 0.8 * vdd}
    results, ratios = [], []
    for index, value in ((1, 1), (2, 0)):
        rise, fall, flip = (found.get(f"{name}{index}") for name in ("wl_rise", "wl_fall", "flip"))
        clock_fall = found[f"clk_fall{index}"]
        closed = rise is not None and fall is not None and rise < fall < clock_fall
        width = fall - rise if closed else None
        flip_time = flip - rise if rise is not None and flip is not None and flip > rise else None
        right = preset and held[index]
        results.append((value, width, flip_time, right))
        if right and width is not None and flip_time is not None:
            ratios.append(width / flip_time)
    return results, (min(ratios) if len(ratios) == 2 else None)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    mode = os.environ.get("SIGNOFF_LVMODE")
    if mode is None:
        sys.exit("write_pulse needs lvmode from its row")
    cells = slice_tools.subcircuits(Path(netlist).read_text())

    period = 10e-9 * (1 + int(float(mode)))
    deck = folder / "slice.sp"
    deck.write_text(f"* write_pulse slice\n.include {header}\n.param per={period!r} tclk={EDGE!r}\n"
                    f".include {netlist}\n{slice_tools.array_loads(cells)}{slice_tools.load_block(cells, WRITE_LOADS)}"
                    f".include {HERE / 'write_pulse_slice.sp'}\n.end\n")
    found = slice_tools.measures(lv_high.run(deck, folder / "slice.log"))
    try:
        results, ratio = writes(found, vdd)
    except ValueError as error:
        sys.exit(f"{error}; see slice.log")

    print(f"writes_ok = {sum(right for *_, right in results)}")
    for index, (value, *_) in enumerate(results, 1):
        if f"wl_fall{index}" in found:
            lead = found[f"clk_fall{index}"] - found[f"wl_fall{index}"]
            print(f"wl_fall_before_clk{value}_ns = {lead * 1e9:.6g}")
    for value, width, flip_time, _ in results:
        if width is not None:
            print(f"wl_width{value}_ns = {width * 1e9:.6g}")
        if flip_time is not None:
            print(f"t_flip{value}_ps = {flip_time * 1e12:.6g}")
    print(f"q_after_write1_v = {found['q1']:.6g}")
    print(f"q_after_write0_v = {found['q2']:.6g}")
    print(f"lwl_l0_peak_v = {found.get('lwl_l0_max', math.nan):.6g}")
    if ratio is not None:
        print(f"wl_over_flip = {ratio:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
