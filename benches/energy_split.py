#!/usr/bin/env python3
"""Read energy by block group: the energy bench with each group of the macro on its own supply.

Types out a copy of the macro whose instances take one supply per block group, and a copy
of the energy deck with one source per group, then runs it at tt with signoff sim.
The copies go to build/energy_split; nothing here is part of the product.
"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "energy_split"

GROUPS = {
    "xctl": "control", "xrep": "replica", "xff_": "flops", "xdec": "decoder", "xarray": "array",
    "xpre_": "precharge", "xwd_": "write", "xsa_": "sense", "xlat": "latch",
}


def group(instance):
    for prefix, name in GROUPS.items():
        if instance.startswith(prefix):
            return name
    raise ValueError(f"instance {instance} belongs to no block group")


def split_macro(text):
    """Each instance's VDD becomes VDD_<group>; continuation lines stay with their instance."""
    lines, current = [], None
    for line in text.split("\n"):
        if line.lower().startswith("x"):
            current = group(line.split()[0].lower())
        elif not line.startswith("+"):
            current = None
        if current:
            line = re.sub(r"(?<!\S)VDD(?!\S)", f"VDD_{current.upper()}", line)
        lines.append(line)
    text = "\n".join(lines).replace(".subckt sram32x8", ".subckt sram32x8_split").replace(".ends sram32x8", ".ends sram32x8_split")
    ports = " ".join(f"VDD_{name.upper()}" for name in sorted(set(GROUPS.values())))
    return text.replace("LVMODE VDD VSS\n", f"LVMODE VDD VSS {ports}\n", 1)


def split_deck(text):
    names = sorted(set(GROUPS.values()))
    text = text.replace(".include ../cells/sram32x8.spice", f".include {OUT}/sram32x8_split.spice")
    text = text.replace(".include ../cells/sram32x8.ic", f".include {ROOT}/cells/sram32x8.ic")
    text = text.replace("lvmode vdd 0 sram32x8", "lvmode vdd 0 " + " ".join(f"vdd_{name}" for name in names) + " sram32x8_split")
    sources = "\n".join(f"vdd_{name} vdd_{name} 0 {{vdd}}" for name in names)
    text = text.replace("vdd vdd 0 {vdd}\n", "vdd vdd 0 {vdd}\n" + sources + "\n")
    window = re.search(r"integ i\(vdd\) (from=\S+ to=\S+)", text)[1]
    measures = [f".meas tran q_{name} integ i(vdd_{name}) {window}\n.meas tran e_{name}_pj param='-q_{name}*vdd/8*1e12'"
                for name in names]
    text = text.replace(".save i(vdd) v(dout0)", ".save i(vdd) v(dout0) " + " ".join(f"i(vdd_{name})" for name in names))
    return text.replace("\n.end", "\n" + "\n".join(measures) + "\n.end")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "sram32x8_split.spice").write_text(split_macro((ROOT / "cells" / "sram32x8.spice").read_text()))
    (OUT / "energy_split.sp").write_text(split_deck((ROOT / "benches" / "energy.sp").read_text()))
    config = (ROOT / "signoff" / "sram.toml").read_text()
    library = config[config.index("[library]"):config.index("[[bench]]")]
    (OUT / "split.toml").write_text('include = "signoff/sram.limits.toml"\n' + library +
                                    '[[bench]]\nname = "energy_split"\ndeck = "build/energy_split/energy_split.sp"\n')
    return subprocess.run(["signoff", "sim", str(OUT / "split.toml"), "energy_split", "--corner", "tt",
                           "--out", str(OUT / "run")] + sys.argv[1:], cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
