import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import inverters  # noqa: E402
import retention  # noqa: E402

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n.param vdd=1.8\n"


def test_mismatch_header_turns_the_switch_on_once():
    assert ".param MC_MM_SWITCH=1\n" in retention.mismatch_header(HEADER)
    with pytest.raises(ValueError):
        retention.mismatch_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""))
    with pytest.raises(ValueError):
        retention.mismatch_header(HEADER + ".param MC_MM_SWITCH=0\n")


def test_hold_deck_has_every_half_and_the_word_line_low():
    text = retention.hold_deck(Path("/h.spice"), Path("/n.spice"), [0.1, 0.2], 3, points=50)
    assert "vwl wl 0 0\n" in text and ".option gmin=1e-15\n" in text
    for index in range(3):
        assert f"xa{index} in out_a{index} bit wl vdd 0 bitcell_half" in text
        assert f"xb{index} in out_b{index} bit wl vdd 0 bitcell_half" in text
    assert "dc vin 0 0.2 0.004" in text and "wrdata hold_1.txt" in text
    assert 'echo "hold sweeps 2"' in text and "wrdata fine_" not in text
    assert "wrdata fine_0.txt" in retention.hold_deck(Path("/h.spice"), Path("/n.spice"), [0.1], 1, prefix="fine") and text.rstrip().endswith(".end")


def test_lower_bound_is_mean_less_three_sigmas():
    values = [0.10, 0.12, 0.08, 0.11, 0.09]
    assert retention.lower_bound(values) == pytest.approx(0.10 - 3 * np.std(values, ddof=1))
    with pytest.raises(ValueError):
        retention.lower_bound([0.1, 0.1, 0.1])
    with pytest.raises(ValueError):
        retention.lower_bound([0.1, 0.2])


def test_retention_voltage_interpolates_the_last_crossing():
    supplies = [0.10, 0.15, 0.20, 0.25, 0.30]
    assert retention.retention_voltage(supplies, [-0.02, -0.01, 0.01, 0.03, 0.05]) == pytest.approx(0.175)
    # a bound that dips below zero again above a passing supply moves the answer up
    assert retention.retention_voltage(supplies, [-0.02, 0.01, -0.01, 0.03, 0.05]) == pytest.approx(0.2125)


def test_retention_voltage_needs_a_grid_that_bounds_it():
    with pytest.raises(ValueError):
        retention.retention_voltage([0.1, 0.2, 0.3], [0.01, 0.02, 0.03])
    with pytest.raises(ValueError):
        retention.retention_voltage([0.1, 0.2, 0.3], [-0.03, -0.02, -0.01])
    with pytest.raises(ValueError):
        retention.retention_voltage([0.3, 0.2, 0.1], [-0.01, 0.02, 0.03])
    with pytest.raises(ValueError):
        retention.retention_voltage([0.1, 0.2], [-0.01])


def test_hold_margins_from_a_file(tmp_path):
    # step halves: (0.40, 0.50) holds 0.40, (0.50, 0.55) holds 0.45, (0.70, 0.45) holds 0.30
    columns = []
    for threshold_a, threshold_b in ((0.40, 0.50), (0.50, 0.55), (0.70, 0.45)):
        vin, out_a, out_b = inverters.butterfly(threshold_a, threshold_b)
        columns += [vin, out_a, vin, out_b]
    path = tmp_path / "hold_0.txt"
    np.savetxt(path, np.column_stack(columns))
    margins, gap = retention.hold_margins(path, 3)
    assert margins == [pytest.approx(0.40, abs=2e-3), pytest.approx(0.45, abs=2e-3), pytest.approx(0.30, abs=2e-3)]
    assert gap == pytest.approx(1.0)
    with pytest.raises(ValueError):
        retention.hold_margins(path, 2)

    # a half that rises somewhere holds nothing at this supply
    out_a = inverters.step(vin, 0.40)
    out_a[100] += 0.2
    np.savetxt(path, np.column_stack(columns[:4] + [vin, out_a, vin, inverters.step(vin, 0.5)]))
    margins, _ = retention.hold_margins(path, 2)
    assert margins == [pytest.approx(0.40, abs=2e-3), None]
    assert retention.supply_bound(margins, 0.3) == -0.3
    assert retention.supply_bound([0.10, 0.12, 0.08], 0.3) == pytest.approx(0.10 - 3 * 0.02)

    path.write_text("0.1 0.2 garbled\n")
    with pytest.raises(ValueError):
        retention.hold_margins(path, 1)
    with pytest.raises(OSError):
        retention.hold_margins(tmp_path / "absent.txt", 1)


def test_fine_supplies_split_the_step_where_cells_start_to_hold():
    coarse = [0.05, 0.10, 0.20, 0.30, 0.40]
    assert retention.fine_supplies(coarse, [-0.1, -0.05, -0.01, 0.02, 0.05]) == \
        [pytest.approx(0.225), pytest.approx(0.25), pytest.approx(0.275)]
    assert retention.fine_supplies(coarse, [-0.1, 0.01, -0.01, 0.02, 0.05]) == \
        [pytest.approx(0.225), pytest.approx(0.25), pytest.approx(0.275)]
    assert retention.fine_supplies(coarse, [0.01, 0.02, 0.03, 0.04, 0.05]) == []
    assert retention.fine_supplies(coarse, [-0.01] * 5) == []
