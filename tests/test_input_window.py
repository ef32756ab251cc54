import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "units"))
import clock_low  # noqa: E402
import input_window  # noqa: E402

CASES = ROOT / "tests" / "cases"
FOLDER = ROOT / "build" / "plots" / "runs" / "point"


def logged(name, **changes):
    return dict(clock_low.figures((CASES / name).read_text()), **changes)


def row(found, lvmode=1):
    return input_window.point_row("sf", -40, lvmode, 1.40, found, FOLDER)


def test_a_clean_run_inside_the_window_passes():
    found = row(logged("short_low_pass.log", setup_ns=0.55))
    assert found["pass"] and found["bits_ok"] == 48 and found["bits"] == 48
    assert found["setup_ns"] == 0.55 and found["clk_low_ns"] == pytest.approx(2.9129, abs=1e-4)
    assert found["run"] == "build/plots/runs/point"


def test_a_lost_read_fails_whichever_read_it_is():
    for name in ("bits_first", "bits_after_read", "bits_after_write"):
        found = logged("short_low_pass.log", setup_ns=0.55)
        found[name] -= 1
        result = row(found)
        assert not result["pass"] and result["bits_ok"] == 47


def test_inputs_earlier_than_the_set_up_time_back_nothing():
    # the set-up limits by mode, each side of each
    for lvmode, limit in input_window.SETUP_NS.items():
        assert row(logged("short_low_pass.log", setup_ns=limit - 0.01), lvmode)["pass"]
        assert not row(logged("short_low_pass.log", setup_ns=limit + 0.01), lvmode)["pass"]
    assert input_window.SETUP_NS[0] < input_window.SETUP_NS[1]


def test_the_source_low_lies_below_the_set_up_time():
    assert all(input_window.LOW_NS[mode] < input_window.SETUP_NS[mode] for mode in (0, 1))


@pytest.mark.parametrize("missing", ["setup_ns", "clk_low_ns", "bits_after_read"])
def test_a_run_without_a_figure_is_refused(missing):
    found = logged("short_low_pass.log", setup_ns=0.55)
    del found[missing]
    with pytest.raises(ValueError):
        row(found)


def test_a_garbled_log_is_refused():
    with pytest.raises(ValueError):
        row(logged("short_low_garbled.log", setup_ns=0.55))
