import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import energy_split  # noqa: E402

CASES = ROOT / "tests" / "cases"
NAMES = sorted(set(energy_split.GROUPS.values()))


def statements(text):
    """Netlist statements with their continuation lines joined."""
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def instance(text, name):
    return next(line for line in statements(text) if line.split() and line.split()[0].lower() == name)


@pytest.fixture
def split():
    return energy_split.split_macro((CASES / "energy_split_macro.spice").read_text())


@pytest.fixture
def deck():
    return energy_split.split_deck((CASES / "energy_split_deck.sp").read_text())


# block groups

@pytest.mark.parametrize("name, expected", [
    ("xctl", "control"), ("xrep", "replica"), ("xff_a0", "flops"), ("xff_d7", "flops"),
    ("xdec", "decoder"), ("xarray", "array"), ("xpre_l0", "precharge"), ("xwd_r7", "write"),
    ("xsa_l0", "sense"), ("xsa_r7", "sense"), ("xlat7", "latch"),
])
def test_every_block_of_the_macro_has_its_group(name, expected):
    assert energy_split.group(name) == expected


@pytest.mark.parametrize("name", ["xbias", "xsae", "xpre", "x1"])
def test_an_instance_of_no_group_is_refused(name):
    with pytest.raises(ValueError):
        energy_split.group(name)


# the split macro

def test_each_instance_moves_to_its_group_supply(split):
    assert instance(split, "xff_a0") == "xff_a0 A0 GCLK_A A0_Q A0_QN VDD_FLOPS VSS dff"
    assert instance(split, "xsa_l0").endswith(" VDD_SENSE VSS sense_amp")
    assert instance(split, "xsa_r0").endswith(" VDD_SENSE VSS sense_amp")
    assert instance(split, "xlat0").endswith(" DOUT0 VDD_LATCH VSS dout_latch")
    assert instance(split, "xpre_l0").endswith(" PRE_N_L VDD_PRECHARGE precharge")


def test_continuation_lines_stay_with_their_instance(split):
    assert instance(split, "xctl").endswith(" SAE_L SAE_R VDD_CONTROL VSS control")
    assert instance(split, "xarray").endswith(" BLB_R0 VDD_ARRAY VSS array")


def test_upper_case_instance_names_are_split_too(split):
    assert instance(split, "xff_d0").endswith(" VDD_FLOPS VSS dff")


def test_only_whole_supply_names_move(split):
    assert instance(split, "xsa_r1").endswith(" VDDQ VSS sense_amp")
    assert "cdecap VDD VSS 10f" in split.split("\n")


def test_split_macro_takes_one_port_per_group_and_a_new_name(split):
    head = statements(split)[1].split()
    assert head[:2] == [".subckt", "sram32x8_split"]
    assert head[-len(NAMES) - 3:] == ["LVMODE", "VDD", "VSS"] + [f"VDD_{name.upper()}" for name in NAMES]
    assert ".ends sram32x8_split" in split
    assert not re.search(r"\bsram32x8\b", split)


def test_an_unknown_instance_stops_the_split():
    with pytest.raises(ValueError, match="xbias"):
        energy_split.split_macro((CASES / "energy_split_unknown.spice").read_text())


def test_no_instance_of_the_macro_is_left_on_the_shared_supply():
    split = energy_split.split_macro((ROOT / "cells" / "sram32x8.spice").read_text())
    body = statements(split)[2:]
    instances = [line.split() for line in body if line.lower().startswith("x")]
    assert len(instances) > 50
    assert not [words[0] for words in instances if "VDD" in words]
    used = {word[4:].lower() for words in instances for word in words if word.startswith("VDD_")}
    assert used == set(NAMES)


# the split deck

def test_each_group_gets_its_own_source_of_the_same_polarity(deck):
    lines = deck.split("\n")
    start = lines.index("vdd vdd 0 {vdd}")
    assert lines[start + 1:start + 1 + len(NAMES)] == [f"vdd_{name} vdd_{name} 0 {{vdd}}" for name in NAMES]


def test_the_macro_instance_takes_the_group_supplies_in_port_order(split, deck):
    ports = statements(split)[1].split()
    nodes = instance(deck, "xdut").split()
    assert nodes[-1] == "sram32x8_split"
    assert len(nodes) == len(ports)
    assert [node.lower() for node in nodes[-1 - len(NAMES):-1]] == [port.lower() for port in ports[-len(NAMES):]]


def test_the_split_deck_includes_the_split_macro_and_the_start_up_state(deck):
    assert f".include {energy_split.OUT}/sram32x8_split.spice" in deck
    assert f".include {energy_split.ROOT}/cells/sram32x8.ic" in deck
    assert ".include ../cells/sram32x8.spice" not in deck


def test_group_charges_use_the_window_of_the_read_energy(deck):
    for name in NAMES:
        assert f".meas tran q_{name} integ i(vdd_{name}) from={{2.5*per}} to={{10.5*per}}" in deck
    assert ".save i(vdd) v(dout0) " + " ".join(f"i(vdd_{name})" for name in NAMES) in deck
    assert deck.rstrip().endswith("\n.end")


def evaluate(deck, name, charges, vdd):
    expression = re.search(rf"\.meas tran {name} param='([^']*)'", deck)[1]
    expression = re.sub(r"\s*/\s*\(read_ok > 15\.5\)", "", expression)
    return eval(expression, {}, {**charges, "vdd": vdd})


def test_group_energies_scale_like_the_read_energy(deck):
    # 14.4 pC drawn from 1.8 V over eight reads is 3.24 pJ a read
    charges = {f"q_{name}": -14.4e-12 for name in NAMES + ["read"]}
    assert evaluate(deck, "e_read_pj", charges, 1.8) == pytest.approx(3.24)
    for name in NAMES:
        assert evaluate(deck, f"e_{name}_pj", charges, 1.8) == pytest.approx(3.24)
    charges["q_sense"] = 7.2e-12
    assert evaluate(deck, "e_sense_pj", charges, 1.8) == pytest.approx(-1.62)


def test_the_split_of_the_real_energy_deck_keeps_its_window():
    text = (ROOT / "benches" / "energy.sp").read_text()
    window = re.search(r"q_read integ i\(vdd\) (from=\S+ to=\S+)", text)[1]
    deck = energy_split.split_deck(text)
    assert deck.count("integ i(vdd_") == len(NAMES)
    assert all(f"integ i(vdd_{name}) {window}" in deck for name in NAMES)
    assert instance(deck, "xdut").split()[-1] == "sram32x8_split"


def test_a_deck_without_the_measured_window_stops_the_split():
    with pytest.raises((TypeError, ValueError)):
        energy_split.split_deck((CASES / "energy_split_no_window.sp").read_text())
