import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sense_margin  # noqa: E402
import write_pulse  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def found():
    return sense_margin.measures((CASES / "write_pulse_slice.log").read_text())


def test_widths_flips_and_the_smaller_ratio(found):
    results, ratio = write_pulse.writes(found, 1.4)
    (value1, width1, flip1, right1), (value0, width0, flip0, right0) = results
    assert (value1, value0, right1, right0) == (1, 0, True, True)
    assert width1 == pytest.approx(10.02067e-9)
    assert flip1 == pytest.approx(214.87e-12)
    assert width0 == pytest.approx(10.0236e-9)
    assert flip0 == pytest.approx(211.0e-12)
    assert ratio == pytest.approx(10.02067 / 0.21487)


def test_the_smaller_ratio_in_either_write(found):
    found["flip2"] = found["wl_rise2"] + 400e-12
    assert write_pulse.writes(found, 1.4)[1] == pytest.approx(10.0236 / 0.4)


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
    with pytest.raises(ValueError):
        write_pulse.writes(sense_margin.measures("q1 = failed\nq2 =\n"), 1.4)


def test_the_loads_count_each_flip_flop_once():
    clocks = {net: copies for net, cell, _, copies in write_pulse.WRITE_LOADS if cell == "dff"}
    assert clocks == {"gclk_d": 7}
