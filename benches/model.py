#!/usr/bin/env python3
"""model: the real-number model's parameter sets of a corner from a row slice, the cell margins and
macro runs; its testbenches in Icarus; and at the typical corner its read access time against the
macro at the corner's supply and at 1.98 V."""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.stats import norm

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import sense_margin as slice_tools  # noqa: E402
import snm  # noqa: E402

MODES = {0: "FAST", 1: "LV"}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
# each mode's lowest supply, where its timing line starts and its cells are judged
VDD_LOW = {0: 1.62, 1: 1.40}
# the model's characterised supplies, the last one the top of both ranges
SUPPLIES = (1.40, 1.62, 1.80, 1.98)
VDD_TOP = SUPPLIES[-1]
# The macro runs in CI at the corner where rows compare the model with it. Elsewhere its figures
# come from the committed sets of make model-params, which sets MODEL_MACRO=every.
MACRO_CORNER = "tt"
CORNERS_FILE = ROOT / "model" / "sram32x8_corners.svh"
FIELDS = 11
# rungs of the macro's clock high ladder, as multiples of the slice's shortest high time
RUNGS = (0.9, 1.05, 1.25, 1.6, 2.0)
# a rung passes when its read ends right within this fraction of the full-clock access time
RUNG_SLACK = 0.02
# The macro's writes run with the bench's 50% clock, and no shorter write was run.
WRITE_HIGH_NS = {0: 5.0, 1: 10.0}
EDGE = 2e-9
SAMPLES = 20
# bitline step of the trip sweeps; the crossing is interpolated between steps
TRIP_STEP = 0.01
HIGH_STEPS = 6
HIGH_LOW = 0.1e-9
NUMBER = slice_tools.NUMBER


def period(mode):
    return 10e-9 * (1 + mode)


def header_variant(text, vdd=None, mismatch=None):
    """The signoff header with its supply or its mismatch switch set; each replaced line must exist once."""
    for pattern, line in ((r"^\.param vdd=\S+[ \t]*$", vdd is not None and f".param vdd={vdd!r}"),
                          (r"^\.param MC_MM_SWITCH=\S+[ \t]*$", mismatch is not None and f".param MC_MM_SWITCH={int(mismatch)}")):
        if line:
            text, count = re.subn(pattern, line, text, flags=re.M | re.I)
            if count != 1:
                raise ValueError(f"the header has {count} lines matching {pattern}")
    return text


def set_point(mode, vdd, bit, thigh):
    return [f"alterparam vdd = {vdd!r}", f"alterparam lvmode = {mode}", f"alterparam per = {period(mode)!r}",
            f"alterparam bit = {bit}", f"alterparam thigh = {thigh!r}", "reset"]


def read_once(mode, vdd, bit):
    """One slice transient; leaves t_dout (-1 when DOUT never crossed) and dout_end."""
    stop = EDGE + 0.45 * period(mode)
    return [f"tran 100p {stop!r} 0 1n", "let t_dout = -1",
            f"meas tran t_dout trig v(clk) val={vdd / 2!r} rise=1 targ v(dout) val={vdd / 2!r} {'rise' if bit else 'fall'}=1",
            f"meas tran dout_end find v(dout) at={stop - 100e-12!r}"]


def timing_control(points, searches):
    """A .control block. Each point (mode, vdd, bit) prints 'timing MODE VDD BIT T_DOUT DOUT_END'
    with the clock high to the end. Each search (mode, vdd, bit, full) bisects the clock high time
    between HIGH_LOW and half a period: a step passes when DOUT ends right and has crossed within
    2% of full, the access time with the clock held high. It prints 'high MODE K THIGH PASS' for
    each step and 'high_min MODE THIGH', the shortest high time that passed."""
    lines = [".control"]
    for mode, vdd, bit in points:
        lines += ["destroy all"] + set_point(mode, vdd, bit, period(mode)) + read_once(mode, vdd, bit)
        lines.append(f'echo "timing {mode} {vdd!r} {bit} $&t_dout $&dout_end"')
    for mode, vdd, bit, full in searches:
        right = f"(dout_end gt {0.8 * vdd!r})" if bit else f"(dout_end lt {0.2 * vdd!r})"
        lines += [f"set low = {HIGH_LOW!r}", f"set high = {0.5 * period(mode)!r}", "set k = 0",
                  f"while $k < {HIGH_STEPS}",
                  "  destroy all", "  setplot const", "  let mid = ($low + $high) / 2", '  set mid = "$&mid"']
        lines += ["  " + line for line in set_point(mode, vdd, bit, 0)[:-2]]
        lines += ["  alterparam thigh = $mid", "  reset"] + ["  " + line for line in read_once(mode, vdd, bit)]
        lines += [f"  let good = {right} * (t_dout gt 0) * (t_dout lt {1.02 * full!r})",
                  f'  echo "high {mode} $k $mid $&good"',
                  "  if good", "    set high = $mid", "  else", "    set low = $mid", "  end",
                  "  let next = $k + 1", '  set k = "$&next"', "end", f'echo "high_min {mode} $high"']
    return "\n".join(lines + ["quit", ".endc", ""])


def timings(text):
    """{(mode, vdd, bit): (t_dout, dout_end)} from the 'timing' lines of the slice log."""
    found = {}
    for mode, vdd, bit, t_dout, dout_end in re.findall(
            rf"(?m)^timing (\d) ({NUMBER}) (\d) ({NUMBER}) ({NUMBER})\s*$", text):
        found[int(mode), float(vdd), int(bit)] = (float(t_dout), float(dout_end))
    return found


def access_time(found, mode, vdd):
    """Read access of a mode at a supply: the slower of the reads of 1 and of 0, in seconds.
    Each read must have crossed and ended at its value."""
    worst = 0.0
    for bit in (0, 1):
        if (mode, vdd, bit) not in found:
            raise ValueError(f"no slice read of {bit} in mode {mode} at {vdd} V")
        t_dout, dout_end = found[mode, vdd, bit]
        if not t_dout > 0:
            raise ValueError(f"DOUT never crossed on the read of {bit} in mode {mode} at {vdd} V")
        if (dout_end > 0.8 * vdd) != bool(bit) or 0.2 * vdd <= dout_end <= 0.8 * vdd:
            raise ValueError(f"the read of {bit} in mode {mode} at {vdd} V ended at {dout_end} V")
        worst = max(worst, t_dout)
    return worst


def high_times(text, steps=HIGH_STEPS):
    """{mode: shortest passing clock high time} from the search lines. A search whose steps all
    failed has no figure, and one whose every step passed only bounds it."""
    found = {}
    for mode in sorted({int(m) for m in re.findall(r"(?m)^high_min (\d) ", text)}):
        results = [(int(k), float(t), float(ok) > 0.5) for k, t, ok in
                   re.findall(rf"(?m)^high {mode} (\d+) ({NUMBER}) ({NUMBER})\s*$", text)]
        if [k for k, _, _ in results] != list(range(steps)):
            raise ValueError(f"the clock high search of mode {mode} made {len(results)} steps, not {steps}")
        passed = [t for _, t, ok in results if ok]
        if not passed:
            raise ValueError(f"no clock high time passed in mode {mode}")
        if all(ok for _, _, ok in results):
            raise ValueError(f"every clock high time passed in mode {mode}, so the search bounds nothing")
        found[mode] = min(passed)
    return found


def margin_decks(header, netlist, supplies, samples):
    """Two decks of `samples` cells each, every instance its own mismatch draw: the read
    butterflies, and the write trips. Every write cell has its own bitline source, so that one
    sweep moves one cell: in a shared sweep the first cell to flip sent the solver back to gmin
    stepping, and the others flipped with it. They are apart so that a trip sweep does not
    solve the butterfly halves at every point."""
    head = f".include {header}\n.include {netlist}\nvdd vdd 0 {{vdd}}\nvwl wl 0 {{vdd}}"
    read = [f"* model read butterflies\n{head}", "vbit bit 0 {vdd}", "vin in 0 0"]
    write = [f"* model write trips\n{head}", "vblb blb 0 {vdd}"]
    for index in range(samples):
        read += [f"xa{index} in out_a{index} bit wl vdd 0 bitcell_half",
                 f"xb{index} in out_b{index} bit wl vdd 0 bitcell_half"]
        write += [f"vbl{index} bl{index} 0 {{vdd}}", f"xw{index} bl{index} blb wl vdd 0 bitcell",
                  f".nodeset v(xw{index}.q)={{vdd}} v(xw{index}.qb)=0"]
    read.append(".control")
    write.append(".control")
    for index, vdd in enumerate(supplies):
        outputs = " ".join(f"v(out_a{k}) v(out_b{k})" for k in range(samples))
        read += ["destroy all", f"alterparam vdd = {vdd!r}", "reset",
                 f"dc vin 0 {vdd!r} 0.002", f"wrdata butterfly_{index}.txt {outputs}"]
        write += ["destroy all", f"alterparam vdd = {vdd!r}", "reset"]
        for k in range(samples):
            write += [f"dc vbl{k} {vdd!r} 0 -{TRIP_STEP!r}", f"wrdata trip_{index}_{k}.txt v(xw{k}.q)-v(xw{k}.qb)"]
    return ["\n".join(lines + ["quit", ".endc", ".end", ""]) for lines in (read, write)]


def butterflies(path, samples):
    """Read SNM of each sample (V) from the wrdata file of the butterfly sweeps."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 * samples or data.shape[0] < 20:
        raise ValueError(f"{path} holds {data.shape[1]} columns, not {4 * samples}")
    return [snm.snm(data[:, 4 * k], data[:, 4 * k + 1], data[:, 4 * k + 3]) for k in range(samples)]


def trip(bl, difference):
    """The bitline voltage at which Q - QB first crosses zero as BL falls; None if the cell never flips."""
    bl, difference = np.asarray(bl, float), np.asarray(difference, float)
    if bl.size < 2 or np.any(np.diff(bl) >= 0):
        raise ValueError("the bitline sweep must fall")
    if difference[0] <= 0:
        raise ValueError("the cell does not start holding 1")
    below = np.nonzero(difference <= 0)[0]
    if below.size == 0:
        return None
    k = below[0]
    return float(bl[k - 1] + (bl[k] - bl[k - 1]) * difference[k - 1] / (difference[k - 1] - difference[k]))


def trips(folder, index, samples):
    """Write trip of each sample (V), from one wrdata file a cell."""
    found = []
    for k in range(samples):
        path = folder / f"trip_{index}_{k}.txt"
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 2 or data.shape[0] < 20:
            raise ValueError(f"{path} holds no bitline sweep")
        found.append(trip(data[:, 0], data[:, 1]))
    return found


def fail_probability(values):
    """Probability that a cell's margin is below zero, from the samples' mean and sigma (a cell
    that failed in the run counts as a sample at zero)."""
    values = np.array([0.0 if value is None else value for value in values], float)
    if values.size < 3:
        raise ValueError("too few margin samples")
    sigma = values.std(ddof=1)
    if not sigma > 0:
        raise ValueError("the margin samples do not differ: mismatch is off")
    return float(values.mean()), float(sigma), float(norm.cdf(-values.mean() / sigma))


def macro_deck(header, netlist, extra="", name="model_macro.sp", rungs=None):
    """A generated macro deck behind the signoff header and netlist: its own parameter and
    include lines go, since the header sets vdd and lvmode and the netlist holds the cells.
    rungs (seconds) set the clock high times of the model deck's ladder."""
    text = (HERE / name).read_text()
    if rungs is not None:
        line = ".param " + " ".join(f"high_{k}={{per/2}}" for k in range(1, len(RUNGS) + 1))
        if len(rungs) != len(RUNGS) or text.count(line + "\n") != 1:
            raise ValueError(f"benches/{name} holds no ladder of {len(RUNGS)} rungs")
        text = text.replace(line, ".param " + " ".join(f"high_{k}={value!r}" for k, value in enumerate(rungs, 1)))
    kept, dropped = [], 0
    for line in text.split("\n"):
        if re.match(r"\.param vdd=", line):
            dropped += 1
            continue
        if line.strip() == ".include ../cells/sram32x8.spice":
            line = f".include {ROOT / 'cells' / 'sram32x8.spice'}"
            dropped += 1
        kept.append(line)
    if dropped != 2:
        raise ValueError(f"benches/{name} lost its parameter or include line")
    title, rest = kept[0], "\n".join(kept[1:])
    return f"{title}\n.include {header}{extra}\n.include {netlist}\n{rest}"


def ladder(found, rungs=len(RUNGS), slack=RUNG_SLACK, full_high_ns=None):
    """Shortest passing clock high time of the macro's ladder (ns) and the longest failing one
    below it (None when every rung passed). A rung passes when all eight bits read back and its
    slowest bit is within slack of the full-clock read in the same direction (t_rise for odd
    rungs, which read word 31, t_fall for even ones). Every rung above the answer passed. When
    the longest rung fails too, the answer is the bench's own clock high time (full_high_ns),
    whose reads passed, if it is given."""
    for name in ("t_rise", "t_fall"):
        if not found.get(name, 0) > 0:
            raise ValueError(f"the macro's full-clock read has no {name}")
    results = []
    for rung in range(1, rungs + 1):
        high = found.get(f"rung_{rung}_high")
        if high is None or f"rung_{rung}_ok" not in found:
            raise ValueError(f"rung {rung} of the clock high ladder measured nothing")
        full = found["t_rise"] if rung % 2 else found["t_fall"]
        access = found.get(f"rung_{rung}_ns", math.inf) * 1e-9
        results.append((high * 1e9, found[f"rung_{rung}_ok"] > 7.5 and access <= full * (1 + slack)))
    results.sort()
    if not results[-1][1]:
        if full_high_ns is None or full_high_ns <= results[-1][0]:
            raise ValueError(f"the longest rung, {results[-1][0]:.3f} ns of clock high, lost its read")
        return full_high_ns, results[-1][0]
    shortest = len(results) - 1
    while shortest > 0 and results[shortest - 1][1]:
        shortest -= 1
    return results[shortest][0], results[shortest - 1][0] if shortest > 0 else None


def parameter_set(access_ns, read_high_ns, write_high_ns, v_measured, e_read_pj, e_write_pj, p_read, p_write):
    """One corner's set of one mode, in the model's field order. access_ns maps each characterised
    supply to its access time; the others get -1."""
    points = [access_ns.get(supply, -1.0) for supply in SUPPLIES]
    unknown = set(access_ns) - set(SUPPLIES)
    if unknown:
        raise ValueError(f"access times at supplies the model does not know: {sorted(unknown)}")
    for name, value in (("read high time", read_high_ns), ("write high time", write_high_ns), ("supply", v_measured)):
        if not value > 0:
            raise ValueError(f"the {name} is missing")
    for name, value in (("read", p_read), ("write", p_write)):
        if not 0 <= value <= 1:
            raise ValueError(f"the {name} fail probability {value} is not a probability")
    fields = points + [read_high_ns, write_high_ns, v_measured, e_read_pj, e_write_pj, p_read, p_write]
    return ",".join(f"{value:.6g}" for value in fields)


def committed_figures(text, corner, vdd):
    """{mode: macro figures} of a corner from the committed sets (make model-params): the read
    clock high time and the energies of each mode whose set holds FIELDS numbers at this supply."""
    found = {}
    for mode, name in MODES.items():
        match = re.search(rf'\.{corner.upper()}_{name}\("([^"]*)"\)', text)
        if not match:
            continue
        try:
            fields = [float(value) for value in match[1].split(",")]
        except ValueError:
            continue
        if len(fields) != FIELDS or abs(fields[6] - vdd) > 1e-6 or not fields[4] > 0:
            continue
        found[mode] = {"t_high_read_ns": fields[4], "e_read_pj": fields[7], "e_write_pj": fields[8]}
    return found


def model_sets(corner, vdd, access, macro, fails):
    """The corner's two sets, named as the model's parameters. access maps (mode, supply) to
    seconds, fails maps mode to (read, write) fail probabilities, and macro maps a mode to its
    macro figures (t_high_read_ns, e_read_pj, e_write_pj). A mode with no macro figures gets the
    bench's own 50% clock high, the only one run there, and unknown energies."""
    if corner not in CORNERS:
        raise ValueError(f"{corner} is none of {', '.join(CORNERS)}")
    for mode, figures in macro.items():
        missing = [name for name in ("t_high_read_ns", "e_read_pj", "e_write_pj") if name not in figures]
        if missing:
            raise ValueError(f"the macro figures of mode {mode} lack {', '.join(missing)}")
    sets = {}
    for mode, name in MODES.items():
        own = macro.get(mode, {})
        half = period(mode) / 2 * 1e9
        points = {supply: access[mode, supply] * 1e9 for supply in SUPPLIES if (mode, supply) in access}
        sets[f"{corner.upper()}_{name}"] = parameter_set(
            points, own.get("t_high_read_ns", half), WRITE_HIGH_NS[mode], vdd, own.get("e_read_pj", -1.0),
            own.get("e_write_pj", -1.0), fails[mode][0], fails[mode][1])
    return sets


def icarus(folder, top, sources, parameters):
    """Compile and run one testbench; returns whether it passed and its output. A testbench
    that does not compile exits."""
    binary = folder / f"{top}.vvp"
    options = [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    built = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", top, *options, "-o", str(binary),
                            *map(str, sources)],
                           capture_output=True, text=True)
    # iverilog keeps a parameter's default and exits 0 when the value given is bad, so any
    # message from it fails the run
    said = (built.stdout + built.stderr).strip()
    if built.returncode or said:
        sys.exit(f"iverilog failed on {top}: {said[:500] or f'exit code {built.returncode}'}")
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    text = done.stdout + done.stderr
    (folder / f"{top}.log").write_text(text)
    passed = done.returncode == 0 and re.search(rf"(?m)^{top}: PASS\s*$", text) is not None
    if not passed:
        print(f"{top} failed; see {top}.log", file=sys.stderr)
    return passed, text


def march_words(passed, march):
    """Words the model's march read back in both passes of both modes; 0 when a testbench failed,
    whatever the march read."""
    words = [march.get(f"march_words_ok_{name.lower()}", 0) for name in MODES.values()]
    return min(words) if passed else 0


def error_pct(model, transistors):
    """Distance of the model's access time from the transistors', in percent of the latter."""
    if not transistors > 0 or not model > 0:
        raise ValueError("an access time is missing")
    return abs(model - transistors) / transistors * 100


def run(deck, log, expected=()):
    """ngspice on one deck. A failed measure is expected in the searches; a crash, a step that
    got too small or a missing output line is not."""
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    fatal = [line for line in text.split("\n") if re.search(r"Timestep too small|simulation\(s\) aborted|Fatal|no such vector as 'v\(", line)]
    missing = [pattern for pattern in expected if not re.search(pattern, text, flags=re.M)]
    if done.returncode or fatal or missing:
        sys.exit(f"ngspice failed on {deck.name}: {(fatal or missing or [f'exit code {done.returncode}'])[0]}")
    return text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    lvmode = int(float(os.environ.get("SIGNOFF_LVMODE") or 0))
    if corner not in CORNERS:
        sys.exit(f"the model holds sets for {', '.join(CORNERS)} only, not {corner}")
    if not VDD_LOW[0] - 1e-6 <= vdd <= VDD_TOP + 1e-6:
        sys.exit(f"the corner's supply {vdd} V lies outside the fast mode's range")
    cells = slice_tools.subcircuits(netlist.read_text())
    header_text = header.read_text()
    figures = {}

    # timing slice: each mode at each characterised supply of its range, reads of 1 and of 0
    points = [(mode, supply, bit) for mode in MODES for supply in SUPPLIES if supply >= VDD_LOW[mode] for bit in (1, 0)]
    lvmode_line = "" if re.search(r"(?mi)^\.param lvmode=", header_text) else "\n.param lvmode=0"
    params = f".param per={period(0)!r} tclk={EDGE!r} thigh={period(0)!r} bit=1{lvmode_line}"
    body = (f".include {header}\n{params}\n.include {netlist}\n{slice_tools.array_loads(cells)}"
            f"{slice_tools.load_block(cells, slice_tools.SLICE_LOADS)}.include {HERE / 'sense_margin_slice.sp'}\n"
            ".save v(clk) v(dout)\n")
    deck = folder / "slice_timing.sp"
    deck.write_text(f"* model timing slice\n{body}{timing_control(points, [])}.end\n")
    found = timings(run(deck, folder / "slice_timing.log", [r"^timing "]))
    access = {(mode, supply): access_time(found, mode, supply) for mode, supply, _ in points}

    # cell margins, each mode at its lowest supply, mismatch on with the run's fixed seed
    supplies = [VDD_LOW[mode] for mode in MODES]
    margin_header = folder / "header_mismatch.spice"
    margin_header.write_text(header_variant(header_text, mismatch=True))
    for name, text in zip(("read_margins", "write_margins"), margin_decks(margin_header, netlist, supplies, SAMPLES)):
        (folder / f"{name}.sp").write_text(text)
        run(folder / f"{name}.sp", folder / f"{name}.log")
    fails = {}
    for index, mode in enumerate(MODES):
        read = fail_probability(butterflies(folder / f"butterfly_{index}.txt", SAMPLES))
        write = fail_probability(trips(folder, index, SAMPLES))
        fails[mode] = (read[2], write[2])
        name = MODES[mode].lower()
        figures.update({f"rsnm_mean_{name}_mv": read[0] * 1e3, f"rsnm_sigma_{name}_mv": read[1] * 1e3,
                        f"wm_mean_{name}_mv": write[0] * 1e3, f"wm_sigma_{name}_mv": write[1] * 1e3,
                        f"p_read_fail_{name}": read[2], f"p_write_fail_{name}": write[2]})

    # Macro figures of the modes that no macro run here covers come from the committed sets.
    # make model-params makes those sets, so its runs read none and leave the other mode unknown.
    every = os.environ.get("MODEL_MACRO") == "every"
    macro_here = every or corner == MACRO_CORNER
    macro_by_mode = {} if every else committed_figures(CORNERS_FILE.read_text(), corner, vdd)
    if macro_here:
        macro_by_mode.pop(lvmode, None)
    for mode, name in MODES.items():
        source = "macro" if macro_here and mode == lvmode else "file" if mode in macro_by_mode else "none"
        print(f"model_source {name} {source}")
        figures[f"committed_{name.lower()}"] = int(source == "file")

    if macro_here:
        # clock high time on the slice, on the slower read of the run's mode at the corner's
        # supply, which centres the macro's ladder
        slice_vdd = min(SUPPLIES, key=lambda supply: abs(supply - vdd))
        bit = max((1, 0), key=lambda value: found[lvmode, slice_vdd, value][0])
        deck = folder / "slice_high.sp"
        deck.write_text(f"* model clock high time\n{body}"
                        f"{timing_control([], [(lvmode, vdd, bit, found[lvmode, slice_vdd, bit][0])])}.end\n")
        high = high_times(run(deck, folder / "slice_high.log", [rf"^high_min {lvmode} "]))
        figures[f"slice_high_{MODES[lvmode].lower()}_ns"] = high[lvmode] * 1e9

        # the macro with the drawn array in this run's mode: access, energy and the read clock
        # high ladder
        deck = folder / "macro.sp"
        deck.write_text(macro_deck(header, netlist, lvmode_line, rungs=[high[lvmode] * factor for factor in RUNGS]))
        macro = slice_tools.measures(run(deck, folder / "macro.log"))
        missing = [name for name in ("t_access_ns", "e_read_pj", "e_write_pj") if name not in macro]
        if missing:
            sys.exit(f"the macro run measured no {', '.join(missing)}; see macro.log")
        try:
            macro["t_high_read_ns"], failing = ladder(macro, full_high_ns=period(lvmode) / 2 * 1e9)
        except ValueError as error:
            sys.exit(f"macro clock high ladder: {error}; see macro.log")
        macro_by_mode[lvmode] = macro
        figures.update({"macro_high_read_ns": macro["t_high_read_ns"], "macro_access_ns": macro["t_access_ns"],
                        "e_read_pj": macro["e_read_pj"], "e_write_pj": macro["e_write_pj"]})
        if failing is not None:
            figures["macro_high_fail_ns"] = failing

    # the model in Icarus
    sets = model_sets(corner, vdd, access, macro_by_mode, fails)
    parameters = {"CORNER": f'"{corner}"', **{name: f'"{text}"' for name, text in sets.items()}, "SEED": 1}
    sources = [ROOT / "model" / "sram32x8.sv"]
    bench = sources + [ROOT / "model" / "tb_sram32x8.sv"]
    march_passed, text = icarus(folder, "tb_sram32x8", bench, {**parameters, "VDD_V": vdd})
    march = slice_tools.measures(text)
    reset_passed, _ = icarus(folder, "tb_reset", sources + [ROOT / "model" / "tb_reset.sv"], {**parameters, "VDD_V": vdd})

    for mode, upper in MODES.items():
        for supply in SUPPLIES:
            if (mode, supply) in access:
                figures[f"slice_access_{upper.lower()}_{supply * 100:.0f}_ns"] = access[mode, supply] * 1e9
    for name in MODES.values():
        figures[f"model_march_words_{name.lower()}"] = march.get(f"march_words_ok_{name.lower()}", 0)
    figures["march_words_ok"] = march_words(march_passed and reset_passed, march)

    # the comparison with the transistors, at the corner's supply and at the top one, by the
    # model's own march in the run's mode whether or not the rest of its testbench passed
    name = MODES[lvmode].lower()
    if corner == MACRO_CORNER:
        top_header = folder / "header_top.spice"
        top_header.write_text(header_variant(header_text, vdd=VDD_TOP))
        deck = folder / "macro_top.sp"
        deck.write_text(macro_deck(top_header, netlist, lvmode_line, name="access.sp"))
        top = slice_tools.measures(run(deck, folder / "macro_top.log"))
        if "t_access_ns" not in top:
            sys.exit("the macro run at the top supply measured no t_access_ns; see macro_top.log")
        folder_top = folder / "top"
        folder_top.mkdir(exist_ok=True)
        top_passed, text = icarus(folder_top, "tb_sram32x8", bench, {**parameters, "VDD_V": VDD_TOP})
        top_march = slice_tools.measures(text)
        figures["march_words_ok"] = min(figures["march_words_ok"], march_words(top_passed, top_march))
        figures["macro_access_top_ns"] = top["t_access_ns"]
        for model_key, error_key, found, macro_ns in (
                ("model_access_ns", "access_error_pct", march, macro_by_mode[lvmode]["t_access_ns"]),
                ("model_access_top_ns", "access_error_high_pct", top_march, top["t_access_ns"])):
            if f"model_access_{name}_ns" in found:
                figures[model_key] = found[f"model_access_{name}_ns"]
                figures[error_key] = error_pct(figures[model_key], macro_ns)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    for key, text in sets.items():
        print(f"model_set {key} {text}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
