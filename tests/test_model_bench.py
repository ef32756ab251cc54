import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
import inverters  # noqa: E402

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
    # step halves switching at the thresholds: a lobe's square is the smaller of its two sides,
    # so (0.40, 0.50) gives 0.40, (0.50, 0.55) gives 0.45 and (0.70, 0.45) gives 0.30
    columns = []
    for threshold_a, threshold_b in ((0.40, 0.50), (0.50, 0.55), (0.70, 0.45)):
        vin, out_a, out_b = inverters.butterfly(threshold_a, threshold_b)
        columns += [vin, out_a, vin, out_b]
    np.savetxt(tmp_path / "butterfly.txt", np.column_stack(columns))
    found = model.butterflies(tmp_path / "butterfly.txt", 3)
    assert found == [pytest.approx(0.40, abs=2e-3), pytest.approx(0.45, abs=2e-3), pytest.approx(0.30, abs=2e-3)]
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


# the hand-off to the model

ACCESS = {(0, 1.62): 2.62e-9, (0, 1.80): 2.14e-9, (0, 1.98): 1.93e-9,
          (1, 1.40): 4.19e-9, (1, 1.62): 3.05e-9, (1, 1.80): 2.37e-9, (1, 1.98): 2.02e-9}
FAILS = {0: (1e-5, 3e-7), 1: (2e-4, 7e-9)}
MACRO = {"t_high_read_ns": 0.65, "e_read_pj": 4.08, "e_write_pj": 3.55}


def fields(text):
    return [float(value) for value in text.split(",")]


def test_model_sets_put_each_figure_in_its_field():
    sets = model.model_sets("ss", 1.62, ACCESS, {1: MACRO}, FAILS)
    assert sorted(sets) == ["SS_FAST", "SS_LV"]
    fast, lv = fields(sets["SS_FAST"]), fields(sets["SS_LV"])
    # no macro figures in fast mode: the bench's own 5 ns high, energies unknown
    assert fast == pytest.approx([-1, 2.62, 2.14, 1.93, 5.0, 5.0, 1.62, -1, -1, 1e-5, 3e-7])
    assert lv == pytest.approx([4.19, 3.05, 2.37, 2.02, 0.65, 10.0, 1.62, 4.08, 3.55, 2e-4, 7e-9])
    fast_run = model.model_sets("tt", 1.8, ACCESS, {0: MACRO}, FAILS)
    assert fields(fast_run["TT_FAST"])[4:9] == pytest.approx([0.65, 5.0, 1.8, 4.08, 3.55])
    assert fields(fast_run["TT_LV"])[4:9] == pytest.approx([10.0, 10.0, 1.8, -1, -1])
    both = model.model_sets("tt", 1.8, ACCESS, {0: MACRO, 1: dict(MACRO, t_high_read_ns=0.9)}, FAILS)
    assert fields(both["TT_LV"])[4:9] == pytest.approx([0.9, 10.0, 1.8, 4.08, 3.55])
    assert len(fields(both["TT_FAST"])) == model.FIELDS


def test_model_sets_refuse_what_the_model_cannot_hold():
    with pytest.raises(ValueError):
        model.model_sets("xx", 1.8, ACCESS, {0: MACRO}, FAILS)
    with pytest.raises(ValueError):
        model.model_sets("tt", 1.8, ACCESS, {0: MACRO}, {0: (1.5, 0.0), 1: (0.0, 0.0)})
    with pytest.raises(ValueError):
        model.parameter_set({1.7: 2.0}, 0.5, 5.0, 1.8, -1, -1, 0, 0)
    with pytest.raises(ValueError):
        model.parameter_set({1.8: 2.0}, float("nan"), 5.0, 1.8, -1, -1, 0, 0)
    for name in MACRO:
        with pytest.raises(ValueError):
            model.model_sets("tt", 1.8, ACCESS, {0: {key: value for key, value in MACRO.items() if key != name}},
                             FAILS)


# the committed sets of make model-params

COMMITTED = """`define SRAM32X8_CORNERS \\
    .TT_FAST("-1,3.16,2.59,2.22,1.2,5,1.8,4.75,2.12,0,0"), \\
    .SS_FAST("-1,3.9,3.03,2.49,1.4,5,1.62,5.1,2.4,0,0"), \\
    .SS_LV("6.77,4.2,3.28,2.7,10,10,1.62,-1,-1,0,0"), \\
    .FF_FAST("-1,2.53,2.12,1.87,0.71,5,1.98,-1,-1,1e-228,0,0.15"), \\
    .FF_LV("3.56,2.69,2.26,1.99,0.87,10,1.8,5.0,5.5,0,0")
"""


def test_committed_figures_of_a_corner():
    found = model.committed_figures(COMMITTED, "ss", 1.62)
    assert found[0] == {"t_high_read_ns": pytest.approx(1.4), "e_read_pj": pytest.approx(5.1),
                        "e_write_pj": pytest.approx(2.4)}
    assert found[1] == {"t_high_read_ns": pytest.approx(10.0), "e_read_pj": -1, "e_write_pj": -1}
    assert sorted(model.committed_figures(COMMITTED, "tt", 1.8)) == [0]


def test_committed_sets_that_do_not_fit_give_nothing():
    # an old set of twelve fields, and one made at another supply
    assert model.committed_figures(COMMITTED, "ff", 1.98) == {}
    assert model.committed_figures(COMMITTED, "sf", 1.62) == {}
    assert model.committed_figures(COMMITTED, "ss", 1.80) == {}
    assert model.committed_figures(COMMITTED.replace("1.4,5,1.62", "x,5,1.62"), "ss", 1.62) == {
        1: {"t_high_read_ns": pytest.approx(10.0), "e_read_pj": -1, "e_write_pj": -1}}


def test_the_committed_file_backs_every_corner_and_mode():
    text = model.CORNERS_FILE.read_text()
    assert "Generated by model/gen_corners.py" in text
    for corner, vdd in (("tt", 1.8), ("ss", 1.62), ("ff", 1.98), ("sf", 1.62), ("fs", 1.62)):
        found = model.committed_figures(text, corner, vdd)
        assert sorted(found) == [0, 1], corner
        for figures in found.values():
            assert figures["t_high_read_ns"] > 0 and figures["e_read_pj"] > 0 and figures["e_write_pj"] > 0


def test_energies_and_fail_probabilities_reach_the_model(tmp_path):
    """The sets from model_sets through Icarus: each mode's energies come back scaled by the
    square of the supply, and a read fail probability of 1 in one mode fails that mode only."""
    sources = [ROOT / "model" / "sram32x8.sv", ROOT / "model" / "tb_sram32x8.sv"]
    sets = model.model_sets("tt", 1.8, ACCESS, {1: MACRO}, FAILS)
    parameters = {"CORNER": '"tt"', **{name: f'"{text}"' for name, text in sets.items()}, "SEED": 1, "VDD_V": 1.62}
    passed, text = model.icarus(tmp_path, "tb_sram32x8", sources, parameters)
    assert passed, text
    figures = model.slice_tools.measures(text)
    scale = (1.62 / 1.8) ** 2
    assert figures["model_e_read_lv_pj"] == pytest.approx(4.08 * scale, rel=1e-4)
    assert figures["model_e_write_lv_pj"] == pytest.approx(3.55 * scale, rel=1e-4)
    assert "model_e_read_fast_pj" not in figures and "model_e_write_fast_pj" not in figures
    assert [figures[f"model_p_{kind}_fail_{mode}"] for mode in ("fast", "lv") for kind in ("read", "write")] == \
        [pytest.approx(value, rel=1e-4) for value in (1e-5, 3e-7, 2e-4, 7e-9)]
    assert model.march_words(passed, figures) == 32

    failing = model.model_sets("tt", 1.8, ACCESS, {1: MACRO}, {0: (0.0, 0.0), 1: (1.0, 0.0)})
    parameters.update({name: f'"{text}"' for name, text in failing.items()})
    passed, text = model.icarus(tmp_path, "tb_sram32x8", sources, parameters)
    assert not passed
    assert "march_words_ok_fast = 32" in text and "march_words_ok_lv = 0" in text
    assert model.march_words(passed, model.slice_tools.measures(text)) == 0


def test_slow_read_clock_times_from_the_macro_cut_no_read(tmp_path):
    """The macro's fallback clock high (the bench's own 10 ns) with a low-voltage set: the
    testbench stretches its clock at each supply, so the march and the supply checks pass."""
    sources = [ROOT / "model" / "sram32x8.sv", ROOT / "model" / "tb_sram32x8.sv"]
    slow = dict(MACRO, t_high_read_ns=10.0)
    sets = model.model_sets("tt", 1.8, ACCESS, {1: slow}, FAILS)
    parameters = {"CORNER": '"tt"', **{name: f'"{text}"' for name, text in sets.items()}, "SEED": 1, "VDD_V": 1.8}
    passed, text = model.icarus(tmp_path, "tb_sram32x8", sources, parameters)
    assert passed, text
    assert "supply_inside_lv_clean = 1" in text


def test_march_words_of_a_failed_or_missing_march():
    assert model.march_words(True, {"march_words_ok_fast": 32, "march_words_ok_lv": 32}) == 32
    assert model.march_words(True, {"march_words_ok_fast": 32, "march_words_ok_lv": 27}) == 27
    assert model.march_words(True, {"march_words_ok_fast": 30, "march_words_ok_lv": 32}) == 30
    # a missing low-voltage march is no march, not min(32, nan) = 32
    assert model.march_words(True, {"march_words_ok_fast": 32}) == 0
    assert model.march_words(True, {}) == 0
    assert model.march_words(False, {"march_words_ok_fast": 32, "march_words_ok_lv": 32}) == 0


# the macro's clock high ladder

def rungs(*steps, t_rise=2.0e-9, t_fall=2.1e-9):
    found = {"t_rise": t_rise, "t_fall": t_fall}
    for rung, (high, ok, access) in enumerate(steps, 1):
        found.update({f"rung_{rung}_high": high * 1e-9, f"rung_{rung}_ok": 8 if ok else 5})
        if access is not None:
            found[f"rung_{rung}_ns"] = access
    return found


def test_ladder_takes_the_shortest_rung_above_every_failure():
    found = rungs((0.56, False, 2.0), (0.64, True, 2.1), (0.73, True, 2.0), (0.90, True, 2.1), (1.12, True, 2.0))
    assert model.ladder(found) == (pytest.approx(0.64), pytest.approx(0.56))
    # a late read fails its rung: odd rungs compare with t_rise, even ones with t_fall
    late = rungs((0.56, True, 2.0), (0.64, True, 2.2), (0.73, True, 2.0), (0.90, True, 2.1), (1.12, True, 2.0))
    assert model.ladder(late) == (pytest.approx(0.73), pytest.approx(0.64))
    swapped = rungs((0.56, True, 2.1), (0.64, True, 2.1), (0.73, True, 2.0), (0.90, True, 2.1), (1.12, True, 2.0))
    assert model.ladder(swapped) == (pytest.approx(0.64), pytest.approx(0.56))


def test_ladder_order_and_its_ends():
    found = rungs((1.12, True, 2.0), (0.90, True, 2.1), (0.56, False, None), (0.73, True, 2.1), (0.64, False, 2.0))
    assert model.ladder(found) == (pytest.approx(0.73), pytest.approx(0.64))
    every = rungs(*[(high, True, 2.0) for high in (0.56, 0.64, 0.73, 0.90, 1.12)])
    assert model.ladder(every) == (pytest.approx(0.56), None)
    with pytest.raises(ValueError):
        model.ladder(rungs(*[(high, high < 1.0, 2.0) for high in (0.56, 0.64, 0.73, 0.90, 1.12)]))
    # every rung lost its read: the bench's own clock high is the shortest that passed
    none = rungs(*[(high, False, 2.0) for high in (0.56, 0.64, 0.73, 0.90, 1.12)])
    assert model.ladder(none, full_high_ns=5.0) == (pytest.approx(5.0), pytest.approx(1.12))
    with pytest.raises(ValueError):
        model.ladder(none)
    with pytest.raises(ValueError):
        model.ladder(none, full_high_ns=1.0)
    incomplete = rungs((0.56, False, 2.0), (0.64, True, 2.0))
    with pytest.raises(ValueError):
        model.ladder(incomplete)
    with pytest.raises(ValueError):
        model.ladder({key: value for key, value in found.items() if key != "t_fall"})


def test_macro_deck_sets_the_ladder():
    rungs_s = [0.5e-9, 0.6e-9, 0.7e-9, 0.8e-9, 0.9e-9]
    text = model.macro_deck(Path("/run/header.spice"), Path("/run/cells.spice"), rungs=rungs_s)
    assert ".param high_1=5e-10 high_2=6e-10 high_3=7e-10 high_4=8e-10 high_5=9e-10" in text
    assert "high_1={per/2}" not in text and "rung_5_ok" in text
    assert "low_short" not in text
    with pytest.raises(ValueError):
        model.macro_deck(Path("/run/header.spice"), Path("/run/cells.spice"), rungs=rungs_s[:4])
    with pytest.raises(ValueError):
        model.macro_deck(Path("/run/header.spice"), Path("/run/cells.spice"), name="access.sp", rungs=rungs_s)
