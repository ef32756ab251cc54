import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flop_inputs  # noqa: E402
from gen_benches import PINS, flop_inputs_sequence  # noqa: E402

PERIOD = 10e-9
VDD = 1.62
EDGE = 100e-12


def ramp_wave(time, changes, start):
    """A 0/1 wave at VDD with 100 ps ramps: start level, then (time, level) changes."""
    wave = np.full_like(time, start * VDD)
    level = start
    for when, new in changes:
        if new == level:
            continue
        ramp = np.clip((time - when) / EDGE, 0.0, 1.0)
        wave = np.where(time >= when, (level + (new - level) * ramp) * VDD, wave)
        level = new
    return wave


def pin_waves(lag=None, dout_flip=0):
    """The bench's sequence on ideal pins. Inputs of cycle k move as CLK falls before its edge, or
    `lag` after the edge before it, as a flip-flop on the same edge moves them. DOUT takes each read's
    word 3 ns after its edge, xor dout_flip."""
    cycles = flop_inputs_sequence()
    time = np.arange(0.0, (len(cycles) + 1) * PERIOD, 20e-12)
    waves = {"CLK": ramp_wave(time, [(change, level) for index in range(len(cycles))
                                     for change, level in (((index + 1) * PERIOD, 1), ((index + 1.5) * PERIOD, 0))], 0)}
    for pin in PINS:
        changes = []
        for index in range(1, len(cycles)):
            when = (index + 0.5) * PERIOD if lag is None else index * PERIOD + lag
            changes.append((when, cycles[index].level(pin)))
        waves[pin] = ramp_wave(time, changes, cycles[0].level(pin))
    for bit in range(8):
        changes = [((index + 1) * PERIOD + 3e-9, ((cycle.data ^ dout_flip) >> bit) & 1)
                   for index, cycle in enumerate(cycles) if cycle.op == "read"]
        waves[f"DOUT{bit}"] = ramp_wave(time, changes, 0)
    return time, waves


def write_waves(path, time, waves):
    columns = []
    for name in flop_inputs.NAMES:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def run_main(tmp_path, monkeypatch, capsys, time, waves, **environment):
    write_waves(tmp_path / flop_inputs.WAVES, time, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in {"SIGNOFF_VDD": str(VDD), "SIGNOFF_LVMODE": "0.0", "SIGNOFF_CORNER": "ss", **environment}.items():
        monkeypatch.setenv(name, value)
    status = flop_inputs.main()
    output = capsys.readouterr().out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}
    return status, output, figures


# crossings and levels

def test_crossings_of_a_known_wave():
    time = np.linspace(0.0, 10e-9, 1001)
    wave = ramp_wave(time, [(2e-9, 1), (6e-9, 0)], 0)
    found = flop_inputs.crossings(time, wave, VDD / 2)
    assert [level for _, level in found] == [1, 0]
    assert found[0][0] == pytest.approx(2.05e-9, abs=1e-13)
    assert found[1][0] == pytest.approx(6.05e-9, abs=1e-13)


def test_levels_split_the_supply_as_the_deck_counts():
    assert flop_inputs.logic_level(0.81 * VDD, VDD) == 1
    assert flop_inputs.logic_level(0.19 * VDD, VDD) == 0
    assert flop_inputs.logic_level(0.5 * VDD, VDD) is None


def test_first_move_takes_the_earliest_in_either_order():
    time = np.linspace(0.0, 30e-9, 3001)
    for first, second in ((0.3e-9, 0.2e-9), (0.2e-9, 0.3e-9)):
        waves = {"CLK": ramp_wave(time, [(10e-9, 1), (15e-9, 0), (20e-9, 1), (25e-9, 0)], 0)}
        for pin in PINS:
            waves[pin] = ramp_wave(time, [(10e-9 + first, 1), (20e-9 + second, 0)], 0)
        assert flop_inputs.first_move_ns(time, waves, VDD) == pytest.approx(0.2, abs=1e-3)


def test_no_move_after_an_edge_is_an_error():
    time = np.linspace(0.0, 30e-9, 3001)
    waves = {"CLK": ramp_wave(time, [(10e-9, 1)], 0), **{pin: np.zeros_like(time) for pin in PINS}}
    with pytest.raises(ValueError):
        flop_inputs.first_move_ns(time, waves, VDD)


def test_compare_counts_a_miss_only_where_the_model_claims_a_level():
    macro = [1, 0, None, 1, 0]
    model = ["1", "1", "0", "x", "z"]
    expected = [1, 1, 0, 0, 0]
    assert flop_inputs.compare(macro, model, expected) == (2, 2, 3)


def test_compare_keeps_the_macro_and_the_expected_data_apart():
    assert flop_inputs.compare([0, 1], ["1", "0"], [1, 0]) == (2, 0, 2)
    assert flop_inputs.compare([1, 0], ["1", "0"], [0, 1]) == (0, 0, 0)


# garbled and missing inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        flop_inputs.load(tmp_path / "absent.txt")


@pytest.mark.parametrize("damage", ["columns", "nan", "time", "text"])
def test_garbled_file_fails(tmp_path, damage):
    time, waves = pin_waves()
    path = tmp_path / "waves.txt"
    write_waves(path, time, waves)
    data = np.loadtxt(path)
    if damage == "columns":
        data = data[:, :-2]
    elif damage == "nan":
        data[5, 3] = np.nan
    elif damage == "time":
        data[7, 4] += 1e-12
    if damage == "text":
        path.write_text(path.read_text().replace("e-", "x-", 1))
    else:
        np.savetxt(path, data)
    with pytest.raises(ValueError):
        flop_inputs.load(path)


def test_model_output_must_hold_every_sample():
    good = "dout 1.0 0101010x\ndout 2.0 11110000\n"
    assert flop_inputs.model_bytes(good, 2) == ["0101010x", "11110000"]
    for bad in ("dout 1.0 0101010x\n", "dout 1.0 01010\ndout 2.0 11110000\n", "dout 1.0 0101010q\ndout 2.0 11110000\n"):
        with pytest.raises(ValueError):
            flop_inputs.model_bytes(bad, 2)


# the model on ideal pins, end to end in Icarus

def test_inputs_that_move_as_clk_falls_read_clean(tmp_path, monkeypatch, capsys):
    status, output, figures = run_main(tmp_path, monkeypatch, capsys, *pin_waves())
    assert status == 0, output
    assert figures["model_bits_ok"] == 40 and figures["model_x_bits"] == 0, output
    assert figures["model_known_misses"] == 0, output
    assert figures["first_move_ns"] == pytest.approx(5.0, abs=0.01), output


def test_a_macro_that_reads_the_complement_misses_every_bit(tmp_path, monkeypatch, capsys):
    status, output, figures = run_main(tmp_path, monkeypatch, capsys, *pin_waves(dout_flip=0xFF))
    assert status == 0, output
    assert figures["model_known_misses"] == 40, output


def test_inputs_from_flip_flops_on_the_same_edge_are_x(tmp_path, monkeypatch, capsys):
    status, output, figures = run_main(tmp_path, monkeypatch, capsys, *pin_waves(lag=0.2e-9, dout_flip=0xFF))
    assert status == 0, output
    assert figures["model_x_bits"] == 40 and figures["model_known_misses"] == 0, output
    assert figures["first_move_ns"] == pytest.approx(0.2, abs=0.01), output


def test_a_run_short_of_the_last_sample_fails(tmp_path, monkeypatch, capsys):
    time, waves = pin_waves()
    keep = time < 9.5 * PERIOD
    status, output, _ = run_main(tmp_path, monkeypatch, capsys, time[keep], {name: wave[keep] for name, wave in waves.items()})
    assert status == 1 and "error" in output


def test_a_missing_corner_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    time, waves = pin_waves()
    write_waves(tmp_path / flop_inputs.WAVES, time, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_LVMODE", "0")
    assert flop_inputs.main() == 1
