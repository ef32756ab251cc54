#!/usr/bin/env python3
"""lv_high: low-voltage reads of a 1 and of a 0 on the row slice, at the supply the row sets."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import sense_margin as slice_tools  # noqa: E402

NUMBER = slice_tools.NUMBER
EDGE = 2e-9
PERIOD = 20e-9
# The window runs past the row's 12 ns limit, so a slow read that still meets it completes
# inside the run, and the clock stays high all through it.
WINDOW = 13e-9


def control(vdd):
    """A .control block: one read of each value from the slice's start-up state. Each prints
    'read BIT T_DOUT DOUT_END GWL0 A0_Q T_DONE', times from the clock edge, -1 when the edge
    never came."""
    stop = EDGE + WINDOW
    lines = [".control"]
    for bit in (1, 0):
        lines += ["destroy all", f"alterparam bit = {bit}", "reset",
                  f"tran 100p {stop!r} 0 1n",
                  "let t_dout = -1", "let t_done = -1",
                  f"meas tran t_dout trig v(clk) val={vdd / 2!r} rise=1 targ v(dout) val={vdd / 2!r} {'rise' if bit else 'fall'}=1",
                  f"meas tran t_done trig v(clk) val={vdd / 2!r} rise=1 targ v(rbl_done) val={vdd / 2!r} rise=1",
                  f"meas tran dout_end find v(dout) at={stop - 100e-12!r}",
                  f"meas tran gwl0 find v(gwl0) at={EDGE - 1.6e-9!r}",
                  f"meas tran a0_q find v(a0_q) at={EDGE - 1.6e-9!r}",
                  f'echo "read {bit} $&t_dout $&dout_end $&gwl0 $&a0_q $&t_done"']
    return "\n".join(lines + ["quit", ".endc", ""])


def reads(text):
    """{bit: (t_dout, dout_end, gwl0, a0_q, t_done)} from the 'read' lines of the log. Each value
    must be read exactly once."""
    found = {}
    for bit, *values in re.findall(rf"(?m)^read (\d) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text):
        if int(bit) in found:
            raise ValueError(f"the read of {bit} is in the log twice")
        found[int(bit)] = tuple(float(value) for value in values)
    if sorted(found) != [0, 1]:
        raise ValueError(f"the log holds reads of {sorted(found)}, not of 0 and 1")
    return found


def judge(found, vdd):
    """(reads right, slower access in seconds or None). A read is right when the old word was
    decoded before the edge, DOUT crossed after it and ended at the value read. The access time
    stands only when both reads are right."""
    right, worst = 0, 0.0
    for bit, (t_dout, dout_end, gwl0, a0_q, _) in found.items():
        preset = gwl0 > 0.9 * vdd and a0_q > 0.9 * vdd
        ended = dout_end > 0.8 * vdd if bit else dout_end < 0.2 * vdd
        if preset and ended and t_dout > 0:
            right += 1
            worst = max(worst, t_dout)
    return right, (worst if right == len(found) == 2 else None)


def run(deck, log):
    """ngspice on one deck. A measure that finds no edge is part of a failed read; any other
    error, a crash or a step that got too small fails the run."""
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    fatal = [line for line in text.split("\n")
             if re.search(r"Timestep too small|simulation\(s\) aborted|[Ff]atal|no such vector", line)
             or (re.match(r"\s*(Error|ERROR)\b", line) and not re.match(r"\s*Error: measure\s", line))]
    if done.returncode or fatal:
        sys.exit(f"ngspice failed on {deck.name}: {(fatal or [f'exit code {done.returncode}'])[0]}")
    return text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if os.environ.get("SIGNOFF_LVMODE") is None:
        sys.exit("lv_high needs lvmode from its row")
    cells = slice_tools.subcircuits(Path(netlist).read_text())

    # the slice's clock stays high past the window
    params = f".param per={PERIOD!r} tclk={EDGE!r} thigh={PERIOD!r} bit=1"
    deck = folder / "slice.sp"
    deck.write_text(f"* lv_high slice\n.include {header}\n{params}\n.include {netlist}\n"
                    f"{slice_tools.array_loads(cells)}{slice_tools.load_block(cells, slice_tools.SLICE_LOADS)}"
                    f".include {HERE / 'sense_margin_slice.sp'}\n"
                    ".save v(clk) v(dout) v(rbl_done) v(gwl0) v(a0_q)\n"
                    f"{control(vdd)}.end\n")
    found = reads(run(deck, folder / "slice.log"))
    right, access = judge(found, vdd)

    print(f"reads_ok = {right}")
    for bit in (1, 0):
        t_dout, dout_end, _, _, t_done = found[bit]
        print(f"dout_end_{bit}_v = {dout_end:.6g}")
        if t_dout > 0:
            print(f"t_read{bit}_ns = {t_dout * 1e9:.6g}")
        if t_done > 0:
            print(f"t_rbl_done{bit}_ns = {t_done * 1e9:.6g}")
    if access is not None:
        print(f"t_access_ns = {access * 1e9:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
