import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sense_margin  # noqa: E402

CASES = ROOT / "tests" / "cases"
SLICE = (CASES / "sense_margin_slice.log").read_text()


def search_log(offset, swing=1.62, unresolved=()):
    """The decision lines that the bisection prints for an amplifier of the given offset."""
    low, high = sense_margin.SEARCH_LOW, sense_margin.SEARCH_HIGH
    lines = []
    for index in range(sense_margin.BISECTIONS + 2):
        vd = low if index == 0 else high if index == 1 else (low + high) / 2
        diff = swing if vd > offset else -swing
        if index in unresolved:
            diff *= 0.1
        lines.append(f"decision {index} {vd!r} {diff!r} {swing!r}")
        if index > 1:
            if diff > 0:
                high = vd
            else:
                low = vd
    return "\n".join(lines) + "\n"


@pytest.fixture
def post(tmp_path, monkeypatch, capsys):
    """Runs main() on canned ngspice logs in place of the two simulations."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "sense_margin_cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.delenv("SIGNOFF_LVMODE", raising=False)
    monkeypatch.setattr(sense_margin, "array_loads", lambda cells: "")
    monkeypatch.setattr(sense_margin, "load_block", lambda cells, loads: "")

    def start(slice_log=SLICE, offset_log=None):
        logs = {"slice.sp": slice_log, "offset.sp": offset_log if offset_log is not None else search_log(4e-3)}
        monkeypatch.setattr(sense_margin, "run", lambda deck, log: logs[deck.name])
        code = sense_margin.main()
        out = capsys.readouterr().out
        return code, dict(line.split(" = ") for line in out.strip().split("\n"))

    return start


@pytest.mark.parametrize("offset", [4e-3, -12.3e-3])
def test_offset_over_split_has_the_size_and_sign_of_the_search(post, offset):
    code, figures = post(offset_log=search_log(offset))
    assert code == 0
    value = float(figures["offset_mv"])
    assert abs(value - offset * 1e3) <= 0.625 / 2
    assert float(figures["step_mv"]) == pytest.approx(0.625)
    assert float(figures["split_mv"]) == pytest.approx(340.11, abs=0.01)
    assert float(figures["offset_over_split"]) == pytest.approx(value / 340.1104, rel=1e-4)
    assert figures["read_ok"] == "1" and figures["unresolved"] == "0"


def test_sae_time_is_taken_from_the_clock_edge(post):
    _, figures = post()
    # SAE at 4.466 ns, the clock edge at 2 ns
    assert float(figures["t_sae_ns"]) == pytest.approx(2.466247, abs=1e-5)
    assert float(figures["sae_rise_ps"]) == pytest.approx(154.04, abs=0.01)


def test_a_failed_read_voids_the_ratio(post):
    code, figures = post(slice_log=SLICE.replace("dout_v              =  1.620000e+00", "dout_v = 0.2"))
    assert code == 0
    assert figures["read_ok"] == "0"
    assert "offset_over_split" not in figures


def test_a_preset_that_did_not_take_voids_the_ratio(post):
    code, figures = post(slice_log=SLICE.replace("gwl0_v              =  1.619987e+00", "gwl0_v = 0.01"))
    assert figures["preset_ok"] == "0" and figures["read_ok"] == "0"
    assert "offset_over_split" not in figures


@pytest.mark.parametrize("name", ["split_mv", "dout_v", "sae_rise", "gwl0_v", "a0_q_v"])
def test_a_missing_slice_measure_stops_the_bench(post, name):
    lines = [line for line in SLICE.split("\n") if not line.startswith(name)]
    with pytest.raises(SystemExit) as stop:
        post(slice_log="\n".join(lines))
    assert name in str(stop.value)


def test_a_short_search_stops_the_bench(post):
    log = search_log(4e-3).split("\n")
    with pytest.raises(SystemExit):
        post(offset_log="\n".join(log[:-2]))


def test_an_unresolved_decision_leaves_no_offset(post):
    code, figures = post(offset_log=search_log(4e-3, unresolved=(5,)))
    assert code == 0
    assert figures["unresolved"] == "1"
    assert "offset_mv" not in figures and "offset_over_split" not in figures


def test_an_offset_outside_the_window_leaves_no_offset(post):
    code, figures = post(offset_log=search_log(0.2))
    assert code == 0
    assert "offset_mv" not in figures and "offset_over_split" not in figures


# wire loads of the drawn array

def test_array_loads_give_each_slice_parameter_its_own_net():
    cells = sense_margin.subcircuits((CASES / "extracted_array_nets.spice").read_text())
    line = sense_margin.array_loads(cells)
    assert line.startswith(".param ")
    values = {name: float(value) for name, value in (word.split("=") for word in line.split()[1:])}
    assert values == pytest.approx({
        "c_bl": 3.3e-15, "c_blb": 1.8e-15, "c_lwl_l15": 1.1e-15, "c_lwl_r15": 1.2e-15, "c_lwl_l0": 1.3e-15,
        "c_lwl_r0": 1.4e-15, "c_gwl0": 2.5e-15, "c_gwl15": 2.6e-15, "c_bsel_l": 4.1e-15, "c_bsel_r": 4.2e-15})
