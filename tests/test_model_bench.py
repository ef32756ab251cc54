import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

CASES = ROOT / "tests" / "cases"


# header variants

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n.param vdd=1.8\n.param lvmode=0\n"


def test_header_variant_sets_supply_and_mismatch():
    text = model.header_variant(HEADER, vdd=1.4, mismatch=True)
    assert ".param vdd=1.4\n" in text and ".param vdd=1.8" not in text
    assert ".param MC_MM_SWITCH=1\n" in text and "MC_MM_SWITCH=0" not in text
    assert model.header_variant(HEADER) == HEADER


def test_header_variant_needs_each_line_once():
    with pytest.raises(ValueError):
        model.header_variant(HEADER.replace(".param vdd=1.8\n", ""), vdd=1.4)
    with pytest.raises(ValueError):
        model.header_variant(HEADER + ".param MC_MM_SWITCH=0\n", mismatch=True)


# slice timing

LOG = """timing 0 1.62 1 2.5e-09 1.62
timing 0 1.62 0 2.6e-09 1e-05
timing 0 1.8 1 2.06E-09 1.8
timing 0 1.8 0 2.14E-09 6e-07
"""


def test_timings_and_the_slower_read():
    found = model.timings(LOG)
    assert found[0, 1.8, 1] == (pytest.approx(2.06e-9), pytest.approx(1.8))
    assert model.access_time(found, 0, 1.62) == pytest.approx(2.6e-9)
    assert model.access_time(found, 0, 1.8) == pytest.approx(2.14e-9)


def test_access_time_takes_the_slower_read_in_either_order():
    for rise, fall in ((2e-9, 3e-9), (3e-9, 2e-9)):
        found = {(1, 1.4, 1): (rise, 1.4), (1, 1.4, 0): (fall, 0.0)}
        assert model.access_time(found, 1, 1.4) == pytest.approx(3e-9)


def test_access_time_rejects_a_read_that_ended_wrong_or_never_crossed():
    swapped = {(0, 1.8, 1): (2e-9, 0.0), (0, 1.8, 0): (2e-9, 1.8)}
    with pytest.raises(ValueError):
        model.access_time(swapped, 0, 1.8)
    halfway = {(0, 1.8, 1): (2e-9, 0.9), (0, 1.8, 0): (2e-9, 0.0)}
    with pytest.raises(ValueError):
        model.access_time(halfway, 0, 1.8)
    never = {(0, 1.8, 1): (-1.0, 1.8), (0, 1.8, 0): (2e-9, 0.0)}
    with pytest.raises(ValueError):
        model.access_time(never, 0, 1.8)
    with pytest.raises(ValueError):
        model.access_time({(0, 1.8, 1): (2e-9, 1.8)}, 0, 1.8)


def test_garbled_timing_lines_are_not_read():
    assert model.timings("timing 0 1.8 1 nan 1.8\ntiming zero 1.8 1 2e-9 1.8\n") == {}


# clock high search

def search(mode, steps):
    lines = [f"high {mode} {k} {t!r} {int(ok)}" for k, (t, ok) in enumerate(steps)]
    return "\n".join(lines + [f"high_min {mode} 0"]) + "\n"


def test_high_time_is_the_shortest_that_passed():
    steps = [(2.5e-9, True), (1.3e-9, True), (0.7e-9, False), (1.0e-9, True), (0.85e-9, False), (0.92e-9, True)]
    assert model.high_times(search(0, steps))[0] == pytest.approx(0.92e-9)
    reordered = [steps[0], steps[3], steps[2], steps[1], steps[4], steps[5]]
    assert model.high_times(search(0, reordered))[0] == pytest.approx(0.92e-9)


def test_high_time_search_that_bounds_nothing_fails():
    with pytest.raises(ValueError):
        model.high_times(search(1, [(1e-9 / (k + 1), True) for k in range(6)]))
    with pytest.raises(ValueError):
        model.high_times(search(1, [(1e-9 / (k + 1), False) for k in range(6)]))
    with pytest.raises(ValueError):
        model.high_times(search(1, [(2e-9, True), (1e-9, False)]))


def test_search_block_prints_what_the_parser_reads():
    control = model.timing_control([(0, 1.8, 1)], [(1, 1.8, 0, 2.4e-9)])
    assert 'echo "timing 0 1.8 1 $&t_dout $&dout_end"' in control
    assert f"while $k < {model.HIGH_STEPS}" in control and 'echo "high_min 1 $high"' in control
    assert "targ v(dout) val=0.9 fall=1" in control and "(dout_end lt 0.36" in control
    assert control.rstrip().endswith(".endc")


# cell margins

def test_trip_interpolates_the_crossing():
    bl = np.linspace(1.4, 0.0, 281)
    difference = np.where(bl > 0.6123, 1.4, -1.4)
    assert model.trip(bl, difference) == pytest.approx(0.6123, abs=0.005)
    smooth = bl - 0.5
    assert model.trip(bl, smooth) == pytest.approx(0.5, abs=1e-9)


def test_trip_of_a_cell_that_never_flips_or_starts_wrong():
    bl = np.linspace(1.4, 0.0, 100)
    assert model.trip(bl, np.ones_like(bl)) is None
    with pytest.raises(ValueError):
        model.trip(bl, -np.ones_like(bl))
    with pytest.raises(ValueError):
        model.trip(bl[::-1], bl[::-1] - 0.5)


def test_fail_probability_from_mean_and_sigma():
    values = [0.29, 0.31, 0.30, 0.28, 0.32]
    mean, sigma, probability = model.fail_probability(values)
    assert mean == pytest.approx(0.30)
    assert sigma == pytest.approx(np.std(values, ddof=1))
    # 0.30 V over a sigma of 15.8 mV is 19 sigmas
    assert probability == pytest.approx(1.2e-80, rel=0.5)
    assert model.fail_probability([0.1, -0.1, 0.0])[2] == pytest.approx(0.5)
    assert model.fail_probability([-0.3, -0.31, -0.29])[2] > 0.99


def test_a_cell_that_failed_counts_as_zero_margin():
    assert model.fail_probability([0.2, 0.21, None])[0] == pytest.approx(0.41 / 3)


def test_fail_probability_needs_spread_and_samples():
    with pytest.raises(ValueError):
        model.fail_probability([0.3, 0.3, 0.3])
    with pytest.raises(ValueError):
        model.fail_probability([0.3, 0.31])


def test_butterflies_and_trips_from_files(tmp_path):
    vin = np.linspace(0, 1.4, 201)
    curve = 1.4 / (1 + np.exp((vin - 0.7) / 0.05))
    columns = []
    for _ in range(3):
        columns += [vin, curve, vin, curve]
    np.savetxt(tmp_path / "butterfly.txt", np.column_stack(columns))
    found = model.butterflies(tmp_path / "butterfly.txt", 3)
    assert len(found) == 3 and all(value == pytest.approx(found[0]) and 0.2 < value < 0.7 for value in found)
    with pytest.raises(ValueError):
        model.butterflies(tmp_path / "butterfly.txt", 4)

    bl = np.linspace(1.4, 0.0, 281)
    for k, level in enumerate((0.5, 0.6)):
        np.savetxt(tmp_path / f"trip_0_{k}.txt", np.column_stack([bl, bl - level]))
    assert model.trips(tmp_path, 0, 2) == [pytest.approx(0.5), pytest.approx(0.6)]
    with pytest.raises(OSError):
        model.trips(tmp_path, 0, 3)
    (tmp_path / "trip_1_0.txt").write_text("1.4 garbled\n")
    with pytest.raises(ValueError):
        model.trips(tmp_path, 1, 1)


# the comparison

def test_error_pct_is_the_distance_from_the_transistors():
    assert model.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert model.error_pct(4.0, 2.0) == pytest.approx(100.0)
    for missing in (float("nan"), 0.0, -1.0):
        with pytest.raises(ValueError):
            model.error_pct(missing, 2.0)
        with pytest.raises(ValueError):
            model.error_pct(2.0, missing)


def test_macro_deck_drops_its_own_parameters_and_cells():
    text = model.macro_deck(Path("/run/header.spice"), Path("/run/cells.spice"), "\n.param lvmode=0")
    lines = text.split("\n")
    assert lines[0].startswith("* model_macro")
    assert lines[1:4] == [".include /run/header.spice", ".param lvmode=0", ".include /run/cells.spice"]
    assert not any(line.startswith(".param vdd=") for line in lines)
    assert f".include {ROOT / 'cells' / 'sram32x8.spice'}" in lines
    assert "t_access_ns" in text and "e_write_pj" in text
