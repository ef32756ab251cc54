import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lv_high  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_reads_from_a_passing_log():
    found = lv_high.reads((CASES / "lv_high_reads.log").read_text())
    assert found[1] == pytest.approx((2.33088e-9, 1.98, 1.98, 1.98, 1.61641e-9))
    assert found[0][0] == pytest.approx(2.39137e-9)
    assert found[0][1] == pytest.approx(6.08174e-9)


def test_both_reads_right_give_the_slower_one():
    found = lv_high.reads((CASES / "lv_high_reads.log").read_text())
    assert lv_high.judge(found, 1.98) == (2, pytest.approx(2.39137e-9))
    # the slower read first
    found[1] = (3.1e-9,) + found[1][1:]
    assert lv_high.judge(found, 1.98) == (2, pytest.approx(3.1e-9))


def test_reads_that_never_complete_void_the_access():
    found = lv_high.reads((CASES / "lv_high_lost.log").read_text())
    assert lv_high.judge(found, 1.98) == (0, None)


def test_a_read_that_ends_at_the_wrong_value_is_wrong():
    found = lv_high.reads((CASES / "lv_high_reads.log").read_text())
    found[0] = (found[0][0], 1.5, *found[0][2:])
    assert lv_high.judge(found, 1.98) == (1, None)
    found = lv_high.reads((CASES / "lv_high_reads.log").read_text())
    found[1] = (found[1][0], 0.3, *found[1][2:])
    assert lv_high.judge(found, 1.98) == (1, None)


def test_a_read_whose_preset_did_not_take_is_wrong():
    found = lv_high.reads((CASES / "lv_high_reads.log").read_text())
    found[1] = found[1][:2] + (0.2,) + found[1][3:]
    assert lv_high.judge(found, 1.98) == (1, None)


def test_a_missing_or_repeated_read_fails():
    text = (CASES / "lv_high_reads.log").read_text()
    with pytest.raises(ValueError):
        lv_high.reads("\n".join(line for line in text.split("\n") if not line.startswith("read 0")))
    with pytest.raises(ValueError):
        lv_high.reads(text + "\nread 1 2e-09 1.98 1.98 1.98 1e-09\n")
    with pytest.raises(ValueError):
        lv_high.reads(text.replace("read 0 2.39137E-09", "read 0 2.39137E-09x"))


def test_the_window_covers_the_limit_with_the_clock_high():
    assert lv_high.WINDOW > 12e-9
    assert lv_high.PERIOD > lv_high.WINDOW
    text = lv_high.control(1.98)
    assert text.count("alterparam bit") == 2
    assert f"at={lv_high.EDGE + lv_high.WINDOW - 100e-12!r}" in text


def test_run_takes_a_failed_measure_and_fails_on_an_error(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("* rc\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 5n\n"
                    ".meas tran t_never when v(b)=2 rise=1\n.end\n")
    assert "t_never" in lv_high.run(good, tmp_path / "good.log")
    bad = tmp_path / "bad.sp"
    bad.write_text("* rc\nv1 a 0 1\nr1 a b 1k\nx1 b 0 nothere\n.tran 10p 5n\n.end\n")
    with pytest.raises(SystemExit):
        lv_high.run(bad, tmp_path / "bad.log")
