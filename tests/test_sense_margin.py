import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sense_margin  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def cells():
    return sense_margin.subcircuits((CASES / "sense_margin_cells.spice").read_text())


# numbers and measures

def test_numbers_with_scale_suffixes():
    assert sense_margin.number("25f") == pytest.approx(25e-15)
    assert sense_margin.number("3meg") == pytest.approx(3e6)
    assert sense_margin.number("0.42") == pytest.approx(0.42)
    assert sense_margin.number("1e-3") == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        sense_margin.number("w=1")


def test_slice_measures_are_read_and_a_failed_one_is_absent():
    found = sense_margin.measures((CASES / "sense_margin_slice.log").read_text())
    assert found["split_mv"] == pytest.approx(340.1104)
    assert found["bl_sae"] == pytest.approx(1.668774)
    assert found["sae_rise"] == pytest.approx(154.04e-12)
    assert found["mismatch"] == 1
    assert "t_extra" not in found


def test_garbled_log_gives_no_measures():
    assert sense_margin.measures("split_mv = failed\nsplit_mv=\n= 3\n") == {}


# decisions and the offset

def test_decisions_in_order_with_their_sign():
    found = sense_margin.decisions((CASES / "sense_margin_offset.log").read_text())
    assert len(found) == 9
    assert found[0] == (-0.0405, False, True)
    assert found[1] == (0.0395, True, True)
    assert all(resolved for _, _, resolved in found)


def test_decisions_out_of_order_fail():
    with pytest.raises(ValueError):
        sense_margin.decisions((CASES / "sense_margin_offset_garbled.log").read_text())


def test_offset_from_the_logged_search():
    found = sense_margin.decisions((CASES / "sense_margin_offset.log").read_text())
    offset, step = sense_margin.offset_from(found)
    # 0 at 7.0 mV, 1 at 7.625 mV
    assert offset == pytest.approx(7.3125e-3)
    assert step == pytest.approx(0.625e-3)


def test_offset_takes_the_closest_pair_in_either_order():
    ordered = [(-0.02, False, True), (-0.004, False, True), (0.001, True, True), (0.03, True, True)]
    for found in (ordered, ordered[::-1]):
        offset, step = sense_margin.offset_from(found)
        assert offset == pytest.approx(-1.5e-3)
        assert step == pytest.approx(5e-3)


def test_offset_outside_the_window_fails():
    with pytest.raises(ValueError):
        sense_margin.offset_from([(-0.04, True, True), (0.04, True, True)])
    with pytest.raises(ValueError):
        sense_margin.offset_from([(-0.04, False, True), (0.04, False, True)])


def test_inconsistent_decisions_fail():
    with pytest.raises(ValueError):
        sense_margin.offset_from([(-0.01, True, True), (0.01, False, True), (0.02, True, True)])


# the figure

def test_ratio_keeps_size_and_sign():
    assert sense_margin.ratio(2.0, 1000.0, True) == pytest.approx(0.002)
    assert sense_margin.ratio(-3.0, 1500.0, True) == pytest.approx(-0.002)


def test_ratio_is_void_for_a_failed_read_or_a_wrong_split():
    assert sense_margin.ratio(2.0, 1000.0, False) is None
    assert sense_margin.ratio(2.0, -1000.0, True) is None
    assert sense_margin.ratio(2.0, 0.0, True) is None
    assert sense_margin.ratio(2.0, float("nan"), True) is None


# gate loads

def test_gate_load_scales_each_gate_and_ties_it_to_its_rail(cells):
    lines = sense_margin.gate_load(cells, "bsel_l", "driver", "BSEL", 14, "load")
    assert len(lines) == 2
    pfet, nfet = lines
    assert pfet.startswith("xload_0 vdd bsel_l vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15")
    # source on the internal node NS, so the gate is tied to its own rail
    assert nfet.startswith("xload_1 0 bsel_l 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.15")
    assert "pd=22.12" in nfet


def test_gate_load_reaches_through_child_cells(cells):
    lines = sense_margin.gate_load(cells, "lwl", "cell", "WL", 7, "wl")
    assert len(lines) == 2
    assert all(" lwl " in line and "w=2.94 l=0.3" in line for line in lines)


def test_gate_load_of_a_missing_cell_or_port_fails(cells):
    with pytest.raises(KeyError):
        sense_margin.gate_load(cells, "sae", "sense_amp", "SAE", 7, "load")
    with pytest.raises(ValueError):
        sense_margin.gate_load(cells, "lwl", "driver", "LWL", 1, "load")


# the search in ngspice, on a comparator of known offset

COMPARATOR = """* comparator with a known offset
.param vdd=1.62
vsae sae_in 0 pwl(0 0 200p 0 300p {{vdd}})
* the search sets rsae for the SAE edge, here 2.2 x rsae x 100 fF plus the source's 80 ps
rsae sae_in sae 10
csae sae 0 100f
vbl bl 0 1.5
vblb blb 0 1.5
* undecided for {hold} s within 1 mV of its offset, both outputs high, as a latch near balance
bout out_n 0 v=(abs(v(bl,blb) - {offset}) < 1m && time < {hold}) ? {{vdd}} : (v(bl,blb) > {offset} ? 0 : {{vdd}})
boutb outb_n 0 v=(abs(v(bl,blb) - {offset}) < 1m && time < {hold}) ? {{vdd}} : (v(bl,blb) > {offset} ? {{vdd}} : 0)
rout out_n 0 1meg
routb outb_n 0 1meg
"""


def search(tmp_path, offset, hold=0.0):
    deck = tmp_path / "search.sp"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    deck.write_text(COMPARATOR.format(offset=offset, hold=hold)
                    + sense_margin.search_block(1.5, sense_margin.SEARCH_LOW, sense_margin.SEARCH_HIGH,
                                                sense_margin.BISECTIONS, 3e-9, 1.62, 150e-12) + ".end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    return sense_margin.decisions(done.stdout), sense_margin.measures(done.stdout)


needs_ngspice = pytest.mark.skipif(not shutil.which("ngspice"), reason="ngspice is not installed")


@needs_ngspice
@pytest.mark.parametrize("offset", [3.3e-3, -11.7e-3, 0.0])
def test_search_finds_a_known_offset_within_half_a_step(tmp_path, offset):
    found, measured = search(tmp_path, offset)
    assert measured["sae_rise_amp"] == pytest.approx(150e-12, rel=0.02)
    assert len(found) == sense_margin.BISECTIONS + 2
    value, step = sense_margin.offset_from(found)
    assert step == pytest.approx(0.625e-3)
    assert abs(value - offset) <= step / 2


@needs_ngspice
def test_search_waits_for_an_undecided_comparator(tmp_path):
    # undecided for 20 ns near its offset: the first 3 ns transient is run again for longer
    found, _ = search(tmp_path, 5e-3, hold=20e-9)
    assert all(resolved for _, _, resolved in found)
    value, step = sense_margin.offset_from(found)
    assert abs(value - 5e-3) <= step / 2


@needs_ngspice
def test_search_reports_a_comparator_that_never_decides(tmp_path):
    found, _ = search(tmp_path, 5e-3, hold=1.0)
    assert not all(resolved for _, _, resolved in found)


# wire loads from the extracted array

def test_net_capacitance_sums_coupling_and_ground_parts():
    cells = sense_margin.subcircuits((CASES / "extracted_array_snippet.spice").read_text())
    assert sense_margin.net_capacitance(cells, "array", "bl_l0") == pytest.approx(2.8e-15)
    assert sense_margin.net_capacitance(cells, "array", "blb_l0") == pytest.approx(1.3e-15)
    assert sense_margin.net_capacitance(cells, "array", "gwl0") == pytest.approx(4.5e-15)


def test_array_loads_refuse_an_array_without_its_wires(cells):
    # the schematic array holds no wire capacitors, and the snippet lacks most nets
    with pytest.raises((KeyError, ValueError)):
        sense_margin.array_loads(cells)
    snippet = sense_margin.subcircuits((CASES / "extracted_array_snippet.spice").read_text())
    with pytest.raises(ValueError):
        sense_margin.array_loads(snippet)
