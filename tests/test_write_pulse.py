import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sense_margin  # noqa: E402
import write_pulse  # noqa: E402

CASES = ROOT / "tests" / "cases"


def log(name):
    return sense_margin.measures((CASES / name).read_text())


@pytest.fixture
def found():
    return log("write_pulse_slice.log")


def test_widths_flips_and_the_smaller_ratio(found):
    results, ratio = write_pulse.writes(found, 1.4)
    (value1, width1, flip1, right1), (value0, width0, flip0, right0) = results
    assert (value1, value0, right1, right0) == (1, 0, True, True)
    assert width1 == pytest.approx(1.36907e-9)
    assert flip1 == pytest.approx(242.14e-12)
    assert width0 == pytest.approx(1.3952e-9)
    assert flip0 == pytest.approx(236.4e-12)
    assert ratio == pytest.approx(1.36907 / 0.24214)


def test_the_smaller_ratio_in_either_write(found):
    found["flip2"] = found["wl_rise2"] + 400e-12
    assert write_pulse.writes(found, 1.4)[1] == pytest.approx(1.3952 / 0.4)


def test_a_word_line_that_outlives_the_clock_gives_no_ratio():
    results, ratio = write_pulse.writes(log("write_pulse_wl_outlives_clk_fs.log"), 1.4)
    assert [right for *_, right in results] == [True, True]
    assert [width for _, width, *_ in results] == [None, None]
    assert results[0][2] == pytest.approx(236.02e-12)
    assert ratio is None


# The older log predates the slice's CLK measure, so it fails as it stands. Given the CLK falls
# of the fs run, which had the same stimulus, it gives no ratio either.
def test_the_older_log_whose_word_line_outlives_the_clock():
    found = log("write_pulse_wl_outlives_clk_tt.log")
    with pytest.raises(ValueError):
        write_pulse.writes(found, 1.4)
    found["clk_fall1"], found["clk_fall2"] = 12.2364e-9, 32.2364e-9
    results, ratio = write_pulse.writes(found, 1.4)
    assert [right for *_, right in results] == [True, True]
    assert [width for _, width, *_ in results] == [None, None]
    assert ratio is None


def test_a_width_counts_only_before_its_own_clock_fall(found):
    found["clk_fall1"] = found["wl_fall1"] - 1e-12
    results, ratio = write_pulse.writes(found, 1.4)
    assert results[0][1] is None
    assert results[1][1] == pytest.approx(1.3952e-9)
    assert ratio is None

    found = log("write_pulse_slice.log")
    found["wl_fall2"] = found["clk_fall2"] + 1e-12
    results, ratio = write_pulse.writes(found, 1.4)
    assert results[0][1] == pytest.approx(1.36907e-9)
    assert results[1][1] is None
    assert ratio is None

    found = log("write_pulse_slice.log")
    found["clk_fall1"] = found["wl_fall1"] + 1e-12
    assert write_pulse.writes(found, 1.4)[1] == pytest.approx(1.36907 / 0.24214)


def test_a_write_that_did_not_take_voids_the_ratio(found):
    found["q1"], found["qb1"] = 0.0, 1.4
    results, ratio = write_pulse.writes(found, 1.4)
    assert [right for *_, right in results] == [False, True]
    assert ratio is None


def test_a_flip_before_the_word_line_voids_the_ratio(found):
    found["flip2"] = found["wl_rise2"] - 50e-12
    results, ratio = write_pulse.writes(found, 1.4)
    assert results[1][2] is None
    assert ratio is None


def test_a_word_line_that_never_closes_voids_the_ratio(found):
    del found["wl_fall1"]
    results, ratio = write_pulse.writes(found, 1.4)
    assert results[0][1] is None
    assert ratio is None


def test_a_preset_that_did_not_take_voids_both_writes(found):
    found["we_q_v"] = 1.4
    results, ratio = write_pulse.writes(found, 1.4)
    assert not any(right for *_, right in results)
    assert ratio is None


def test_a_missing_or_garbled_log_fails(found):
    del found["q2"]
    with pytest.raises(ValueError):
        write_pulse.writes(found, 1.4)
    found = log("write_pulse_slice.log")
    del found["clk_fall2"]
    with pytest.raises(ValueError):
        write_pulse.writes(found, 1.4)
    with pytest.raises(ValueError):
        write_pulse.writes(sense_margin.measures("q1 = failed\nq2 =\n"), 1.4)


def test_the_loads_count_each_flip_flop_once():
    clocks = {net: copies for net, cell, _, copies in write_pulse.WRITE_LOADS if cell == "dff"}
    assert clocks == {"gclk_d": 7}
