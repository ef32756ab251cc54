#!/usr/bin/env python3
"""sense_margin: split at sense enable from a row slice, offset from the amplifier alone.

Both decks simulate the same mismatch sample. The slice reads word 30 after word 1 and gives
the bitline split at SAE; the amplifier deck finds the input offset by bisection, one fresh
transient from reset for each decision, so no decision can inherit the one before.
"""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# Bisection window (V). Its ends are off the grid of 0, so no decision sits exactly on the
# balance point of a symmetric amplifier.
SEARCH_LOW = -0.0805
SEARCH_HIGH = 0.0795
BISECTIONS = 8

# Loads of the blocks that the slice leaves out, as (net, cell, port, copies). Each stands
# for the gates of that many cells of the macro on the net.
SLICE_LOADS = [
    ("bsel_l", "lwl_driver", "BSEL", 14),   # left rows 1 to 14
    ("bsel_r", "lwl_driver", "BSEL", 14),   # right rows 1 to 14
    ("lwl_l15", "bitcell", "WL", 7),        # left columns 1 to 7
    ("lwl_l0", "bitcell", "WL", 7),
    ("lwl_r15", "bitcell", "WL", 8),        # the right block's columns
    ("lwl_r0", "bitcell", "WL", 8),
    ("sae_l", "sense_amp", "SAE", 7),
    ("sae_r", "sense_amp", "SAE", 8),
    ("pre_n_l", "precharge", "PRE_N", 7),
    ("pre_n_r", "precharge", "PRE_N", 8),
    ("wen_l", "write_driver", "WEN", 7),
    ("wen_r", "write_driver", "WEN", 8),
    ("gclk_a", "dff", "CLK", 1),            # the WE flip-flop
    ("gclk_d", "dff", "CLK", 8),            # the data flip-flops
]
OFFSET_LOADS = [("sae", "sense_amp", "SAE", 7)]

SUPPLIES = {"vdd": "vdd", "vss": "0", "gnd": "0", "0": "0"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number with an optional scale suffix (0.42, 1e-3, 25f, 3meg)."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def subcircuits(text):
    """{name: (ports, [instance lines])} of a netlist, continuation lines joined, lower case."""
    lines = []
    for line in text.lower().split("\n"):
        line = re.sub(r"\s+\$.*", "", line).strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            # ngspice keeps the first definition of a subcircuit and ignores the others
            ports = [word for word in words[2:] if "=" not in word]
            current = None if words[1] in found else found.setdefault(words[1], (ports, []))
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] in "xmc":
            current[1].append(line)
    return found


def transistors(cells, cell, nets=None, path=""):
    """Every kit MOSFET inside cell, flattened, as dicts with name, d, g, s, b, model and its
    parameters. A net is the cell's port name where a port reaches the device, and otherwise
    its inner name with the path of instances above it (xa.n1)."""
    ports, lines = cells[cell]
    nets = nets or {port: port for port in ports}
    for line in (line for line in lines if line[0] != "c"):
        words = line.split()
        values = {key: value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        nodes = [word for word in words if "=" not in word]
        instance, name = nodes.pop(0), nodes.pop()
        where = [nets.get(node, f"{path}{node}") for node in nodes]
        if re.fullmatch(r"sky130_fd_pr__[np]fet\w*", name) and len(where) == 4:
            yield {"name": path + instance, "model": name, **dict(zip("dgsb", where)), **values}
        elif name in cells:
            yield from transistors(cells, name, dict(zip(cells[name][0], where)), f"{path}{instance}.")


# Nets of the drawn array that the slice holds, as (slice parameter, array net). Their wire
# loads come from the extracted array, so the slice's split follows the layout.
ARRAY_NETS = [("c_bl", "bl_l0"), ("c_blb", "blb_l0"), ("c_lwl_l15", "lwl_l15"), ("c_lwl_r15", "lwl_r15"),
              ("c_lwl_l0", "lwl_l0"), ("c_lwl_r0", "lwl_r0"), ("c_gwl0", "gwl0"), ("c_gwl15", "gwl15"),
              ("c_bsel_l", "bsel_l"), ("c_bsel_r", "bsel_r")]


def net_capacitance(cells, cell, net):
    """Sum of the capacitors of cell that touch net, to the supplies and to other nets."""
    ports, lines = cells[cell]
    total = 0.0
    for line in lines:
        words = line.split()
        if words[0][0] == "c" and net in words[1:3]:
            total += number(words[3])
    return total


def array_loads(cells):
    """.param line of the slice's array wire loads, from the extracted array in the netlist."""
    if "array" not in cells:
        raise KeyError("the netlist holds no array")
    values = {name: net_capacitance(cells, "array", net) for name, net in ARRAY_NETS}
    empty = [net for (name, net) in ARRAY_NETS if values[name] <= 0]
    if empty:
        raise ValueError(f"the array has no capacitance on {', '.join(empty)}: it is not the extracted one")
    return ".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items()) + "\n"


def gate_load(cells, net, cell, port, copies, tag):
    """Kit devices that put the gates of `copies` instances of cell's port on net. Each gate
    becomes one device of the same length and copies times the width, with drain and source
    on the rail it works from, so it shows its gate and overlap capacitance and no current."""
    if cell not in cells:
        raise KeyError(f"cell {cell} is not in the netlist")
    port = port.lower()
    gates = [device for device in transistors(cells, cell) if device["g"] == port]
    if not gates:
        raise ValueError(f"no gate of {cell} is on its port {port}")
    lines = []
    for index, device in enumerate(gates):
        rail = "0" if "nfet" in device["model"] else "vdd"
        tie = next((SUPPLIES[end] for end in (device["s"], device["d"]) if end in SUPPLIES), rail)
        size = {key: number(device[key]) * copies for key in ("w", "ad", "as", "pd", "ps")}
        lines.append(f"x{tag}_{index} {tie} {net} {tie} {rail} {device['model']} w={size['w']:.6g} l={device['l']} "
                     f"ad={size['ad']:.6g} as={size['as']:.6g} pd={size['pd']:.6g} ps={size['ps']:.6g}")
    return lines


def load_block(cells, loads):
    lines = []
    for net, cell, port, copies in loads:
        lines.append(f"* {copies} x {cell} {port} on {net}")
        lines += gate_load(cells, net, cell, port, copies, f"load_{net}")
    return "\n".join(lines) + "\n"


def measures(text):
    """{name: value} of the lines 'name = number' in an ngspice log; a failed measure is absent."""
    found = {}
    for line in text.split("\n"):
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def decisions(text):
    """[(vd, reads_one, resolved)] from the 'decision K VD DIFF' lines of the search, in order.
    DIFF is OUTB_N minus OUT_N at the end of the transient; a read of 1 pulls OUT_N low."""
    found = []
    for index, vd, diff, swing in re.findall(rf"(?m)^decision (\d+) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text):
        if int(index) != len(found):
            raise ValueError(f"decision {index} is out of order")
        found.append((float(vd), float(diff) > 0, abs(float(diff)) > 0.5 * float(swing)))
    return found


def offset_from(found):
    """(offset, step): the middle of the closest pair of inputs that read 0 and 1, and their
    distance. Every input that reads 1 must lie above every input that reads 0."""
    zeros = [vd for vd, one, _ in found if not one]
    ones = [vd for vd, one, _ in found if one]
    if not zeros or not ones:
        raise ValueError("the offset lies outside the search window")
    if max(zeros) >= min(ones):
        raise ValueError(f"read 0 at {max(zeros)} V but 1 at {min(ones)} V")
    return 0.5 * (max(zeros) + min(ones)), min(ones) - max(zeros)


def ratio(offset_mv, split_mv, read_ok):
    """Offset over split, or None when the read failed or the split has the wrong sign."""
    if not read_ok or not split_mv > 0:
        return None
    return offset_mv / split_mv


def search_block(vcm, low, high, bisections, stop, swing, rise):
    """An ngspice .control block. It first sets the resistor between the SAE buffer and SAE so
    that SAE rises (10 to 90%) in the given time, by secant steps on short transients. Then
    it makes a decision at each end of the window, and bisections. A decision whose outputs
    are not half a supply apart at the end is run again from reset for twice as long, up to
    16 times the first length. Loop state lives in shell variables and in the const plot,
    since every other vector goes with the plot of its analysis."""
    return f"""
.control
set ohms = 10
set tries = 0
while $tries < 4
  destroy all
  setplot const
  alter rsae = $ohms
  tran 50p {0.5e-9 + 4 * rise!r}
  meas tran rise trig v(sae) val={0.1 * swing!r} rise=1 targ v(sae) val={0.9 * swing!r} rise=1
  if $tries = 0
    let next = 200
  else
    let next = $ohms
    if abs(rise - $risen) gt 1e-13
      let next = $ohms + ({rise!r} - rise) * ($ohms - $before) / (rise - $risen)
    end
  end
  if next lt 1
    let next = 1
  end
  set before = $ohms
  set risen = "$&rise"
  set ohms = "$&next"
  let more = $tries + 1
  set tries = "$&more"
end
destroy all
setplot const
alter rsae = $ohms
echo "sae_ohms = $ohms"
set low = {low!r}
set high = {high!r}
set k = 0
while $k < {bisections + 2}
  destroy all
  setplot const
  if $k = 0
    let vd = $low
  else
    if $k = 1
      let vd = $high
    else
      let vd = ($low + $high) / 2
    end
  end
  alter vbl dc = {vcm!r} + vd / 2
  alter vblb dc = {vcm!r} - vd / 2
  set stop = {stop!r}
  set done = 0
  while $done = 0
    destroy all
    tran 50p $stop
    let diff = v(outb_n) - v(out_n)
    let last = diff[length(diff) - 1]
    let resolved = abs(last) gt {0.5 * swing!r}
    set done = "$&resolved"
    if $done = 0
      let longer = $stop * 2
      set stop = "$&longer"
      if $stop > {16.5 * stop!r}
        set done = 1
      end
    end
  end
  echo "decision $k $&vd $&last {swing!r}"
  if $k > 1
    if last > 0
      set high = "$&vd"
    else
      set low = "$&vd"
    end
  end
  if $k = 0
    meas tran sae_rise trig v(sae) val={0.1 * swing!r} rise=1 targ v(sae) val={0.9 * swing!r} rise=1
    echo "sae_rise_amp = $&sae_rise"
  end
  let next = $k + 1
  set k = "$&next"
end
.endc
"""


def run(deck, log):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    errors = [line for line in text.split("\n") if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode or errors:
        sys.exit(f"ngspice failed on {deck.name}: {(errors or [f'exit code {done.returncode}'])[0]}")
    return text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    mode = os.environ.get("SIGNOFF_LVMODE")
    lvmode = int(float(mode or 0))
    period = 10e-9 * (1 + lvmode)
    edge = 2e-9
    cells = subcircuits(Path(netlist).read_text())
    # The header sets lvmode where the row does; a second .param would confuse ngspice.
    # word 30 holds a 1, and the clock stays high past the end of the slice
    params = f".param per={period!r} tclk={edge!r} thigh={period!r} bit=1" + ("" if mode else "\n.param lvmode=0")

    slice_deck = folder / "slice.sp"
    slice_deck.write_text(f"* sense_margin slice\n.include {header}\n{params}\n.include {netlist}\n"
                          f"{array_loads(cells)}{load_block(cells, SLICE_LOADS)}"
                          f".include {HERE / 'sense_margin_slice.sp'}\n.end\n")
    found = measures(run(slice_deck, folder / "slice.log"))
    missing = [name for name in ("split_mv", "dout_v", "sae_rise", "gwl0_v", "a0_q_v") if name not in found]
    if missing:
        sys.exit(f"the slice measured no {', '.join(missing)}; see slice.log")
    split_mv = found["split_mv"]

    vcm = vdd - 0.1
    offset_deck = folder / "offset.sp"
    offset_deck.write_text(f"* sense_margin offset\n.include {header}\n.param vcm={vcm!r}\n"
                           f".include {netlist}\n{load_block(cells, OFFSET_LOADS)}"
                           f".include {HERE / 'sense_margin_offset.sp'}\n"
                           f"{search_block(vcm, SEARCH_LOW, SEARCH_HIGH, BISECTIONS, 3e-9 + 1e-9 * lvmode, vdd, found['sae_rise'])}.end\n")
    text = run(offset_deck, folder / "offset.log")
    steps = decisions(text)
    if len(steps) != BISECTIONS + 2:
        sys.exit(f"the search made {len(steps)} decisions, not {BISECTIONS + 2}; see offset.log")
    amp = measures(text)

    preset_ok = found["gwl0_v"] > 0.9 * vdd and found["a0_q_v"] > 0.9 * vdd
    read_ok = preset_ok and found["dout_v"] > 0.8 * vdd
    print(f"split_mv = {split_mv:.6g}")
    print(f"read_ok = {int(read_ok)}")
    print(f"mismatch = {found.get('mismatch', math.nan):g}")
    print(f"preset_ok = {int(preset_ok)}")
    print(f"t_sae_ns = {(found.get('t_sae', math.nan) - edge) * 1e9:.6g}")
    print(f"lwl_l0_peak_v = {found.get('lwl_l0_max', math.nan):.6g}")
    print(f"sae_rise_ps = {found['sae_rise'] * 1e12:.6g}")
    print(f"sae_rise_amp_ps = {amp.get('sae_rise_amp', math.nan) * 1e12:.6g}")
    print(f"unresolved = {sum(not resolved for _, _, resolved in steps)}")
    try:
        if not all(resolved for _, _, resolved in steps):
            raise ValueError("a decision did not resolve")
        offset, step = offset_from(steps)
    except ValueError as error:
        print(f"offset search: {error}", file=sys.stderr)
        return 0
    print(f"offset_mv = {offset * 1e3:.6g}")
    print(f"step_mv = {step * 1e3:.6g}")
    value = ratio(offset * 1e3, split_mv, read_ok)
    if value is not None:
        print(f"offset_over_split = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
