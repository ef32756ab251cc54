import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "units"))
import clock_high  # noqa: E402

CASES = ROOT / "tests" / "cases"


def logged(name):
    return clock_high.figures((CASES / name).read_text())


def test_figures_are_read_with_their_exponents():
    found = logged("access_clock_pass.log")
    assert found["t_access_ns"] == pytest.approx(6.50152)
    assert found["clk_high"] == pytest.approx(7.30012e-9)
    assert found["read_ok"] == 16
    assert "t_rise_b0" not in logged("access_clock_short.log")


def test_full_read_at_its_reference_passes():
    assert clock_high.verdict(logged("access_clock_pass.log"), 6.50152)
    # 1% late still passes, 2% late does not
    assert clock_high.verdict(logged("access_clock_pass.log"), 6.45)
    assert not clock_high.verdict(logged("access_clock_pass.log"), 6.37)


def test_wrong_data_fails_even_with_an_access_time():
    found = dict(logged("access_clock_pass.log"), read_ok=15.0)
    assert not clock_high.verdict(found, 6.50152)
    assert not clock_high.verdict(logged("access_clock_short.log"), 6.50152)


def test_a_log_without_the_check_is_refused():
    with pytest.raises(ValueError):
        clock_high.verdict(logged("access_clock_garbled.log"), 6.5)
    with pytest.raises(ValueError):
        clock_high.verdict({}, 6.5)


def fake(threshold):
    def run(high):
        return {"pass": high >= threshold, "clk_high_ns": high}
    return run


@pytest.mark.parametrize("threshold", [1.1, 3.7, 4.9])
def test_bisection_brackets_a_known_threshold(threshold):
    passing, failing, trials = clock_high.bisect(fake(threshold), 1.0, 5.0, 6)
    assert failing < threshold <= passing["clk_high_ns"]
    assert passing["clk_high_ns"] - failing == pytest.approx(4.0 / 64)
    assert len(trials) in (7, 8)


def test_bisection_tries_the_low_end_when_all_pass():
    passing, failing, trials = clock_high.bisect(fake(0.5), 1.0, 5.0, 6)
    assert failing is None and passing["clk_high_ns"] == 1.0
    assert len(trials) == 8
    passing, failing, trials = clock_high.bisect(fake(1.02), 1.0, 5.0, 6)
    assert failing == 1.0 and passing["clk_high_ns"] == pytest.approx(1.0 + 4.0 / 64)


def test_bisection_goes_below_the_low_end_only_when_asked():
    passing, failing, trials = clock_high.bisect(fake(0.5), 1.0, 5.0, 6, floor=0.25, extra=3)
    assert failing < 0.5 <= passing["clk_high_ns"] < 1.0
    assert passing["clk_high_ns"] - failing == pytest.approx(0.75 / 8)
    assert len(trials) == 11
    passing, failing, trials = clock_high.bisect(fake(0.1), 1.0, 5.0, 6, floor=0.25, extra=3)
    assert failing is None and passing["clk_high_ns"] == pytest.approx(0.25 + 0.75 / 8)


def test_bisection_refuses_a_reference_that_fails():
    with pytest.raises(RuntimeError):
        clock_high.bisect(fake(6.0), 1.0, 5.0, 6)


def test_clock_deck_keeps_the_bench_clock_by_default():
    text = clock_high.clock_deck(clock_high.access_text())
    clock = next(line for line in text.split("\n") if line.startswith("vclk "))
    assert "{2*per+thigh} {vdd} {2*per+thigh+100p} 0" in clock
    assert clock.count("thigh+100p") == 3
    assert ".param thigh={per/2}" in text
    assert text.rindex("clk_high_ns") < text.rindex("\n.end")


def test_clock_deck_refuses_an_unknown_clock():
    text = clock_high.access_text().replace("{2*per+100p} {vdd}", "{2*per+200p} {vdd}")
    with pytest.raises(ValueError):
        clock_high.clock_deck(text)
    assert math.isnan(clock_high.figures("t_access_ns = nan").get("t_access_ns", math.nan))
