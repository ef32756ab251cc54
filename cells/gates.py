"""Device and gate lines for the netlist scripts, with junction areas from the diffusion rules."""

def num(x):
    s = f"{x:.4f}".rstrip("0").rstrip(".")
    return s if s else "0"

def geom(w, end):
    if end == "c":
        return w * 0.29, 2 * (w + 0.29)
    return w * 0.15, 2 * (w + 0.15)

def fet(name, kind, d, g, s, w, l=0.15, dend="c", send="c", b=None):
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    if b is None:
        b = "VSS" if kind == "n" else "VDD"
    ad, pd = geom(w, dend)
    as_, ps = geom(w, send)
    return (f"x{name} {d} {g} {s} {b} {model} w={num(w)} l={num(l)} "
            f"ad={num(ad)} as={num(as_)} pd={num(pd)} ps={num(ps)}")

def inv(name, a, y, wn, wp, l=0.15):
    return [fet(name + "p", "p", y, a, "VDD", wp, l), fet(name + "n", "n", y, a, "VSS", wn, l)]

def nand2(name, a, b, y, wn, wp, mid=None):
    mid = mid or name.upper() + "_MID"
    return [fet(name + "pa", "p", y, a, "VDD", wp),
            fet(name + "pb", "p", y, b, "VDD", wp),
            fet(name + "na", "n", y, a, mid, wn, send="s"),
            fet(name + "nb", "n", mid, b, "VSS", wn, dend="s")]

def nand3(name, a, b, c, y, wn, wp):
    m1, m2 = name.upper() + "_MID1", name.upper() + "_MID2"
    return [fet(name + "pa", "p", y, a, "VDD", wp),
            fet(name + "pb", "p", y, b, "VDD", wp),
            fet(name + "pc", "p", y, c, "VDD", wp),
            fet(name + "na", "n", y, a, m1, wn, send="s"),
            fet(name + "nb", "n", m1, b, m2, wn, dend="s", send="s"),
            fet(name + "nc", "n", m2, c, "VSS", wn, dend="s")]

def aoi21(name, a1, a2, b, y, wn_stack, wn_b, wp):
    """y = not(a1 a2 + b); a1 nearest the output."""
    mn, mp = name.upper() + "_MIDN", name.upper() + "_MIDP"
    return [fet(name + "pb", "p", mp, b, "VDD", wp, dend="s"),
            fet(name + "pa1", "p", y, a1, mp, wp, send="s"),
            fet(name + "pa2", "p", y, a2, mp, wp, send="s"),
            fet(name + "na1", "n", y, a1, mn, wn_stack, send="s"),
            fet(name + "na2", "n", mn, a2, "VSS", wn_stack, dend="s"),
            fet(name + "nb", "n", y, b, "VSS", wn_b)]

def cinv(name, a, y, en, en_n, wn, wp):
    """inverter a -> y, driving only while en = 1"""
    mp, mn = name.upper() + "_MIDP", name.upper() + "_MIDN"
    return [fet(name + "pa", "p", mp, a, "VDD", wp, dend="s"),
            fet(name + "pe", "p", y, en_n, mp, wp, send="s"),
            fet(name + "ne", "n", y, en, mn, wn, send="s"),
            fet(name + "na", "n", mn, a, "VSS", wn, dend="s")]

def gate_load(name, g, wn, wp):
    return [fet(name + "p", "p", "VDD", g, "VDD", wp), fet(name + "n", "n", "VSS", g, "VSS", wn)]

def wire(name, net, length, layer):
    return [f"c{name} {net} VSS {{{num(length)}*0.1e-15*sw_fox_cap}}", ]


class Lines(list):
    """A netlist being typed out: add takes lines or lists of lines."""

    def add(self, *items):
        for item in items:
            if isinstance(item, list):
                self.extend(item)
            else:
                self.append(item)
