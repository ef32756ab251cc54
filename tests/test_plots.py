import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402
from inverters import butterfly, step  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_squares_sit_in_their_lobes():
    # half A switches at x = 0.6, half B at y = 0.5: lobes 0.6 x 0.5 (upper left) and 0.4 x 0.5
    (ux, uy, upper), (lx, ly, lower) = plots.squares(*butterfly(0.6, 0.5))
    assert upper == pytest.approx(0.5, abs=2e-3)
    assert lower == pytest.approx(0.4, abs=2e-3)
    assert uy == pytest.approx(0.5, abs=3e-3) and -3e-3 <= ux <= 0.1 + 3e-3
    assert lx == pytest.approx(0.6, abs=3e-3) and -3e-3 <= ly <= 0.1 + 3e-3


def test_squares_follow_the_swapped_cell():
    (ux, uy, upper), (lx, ly, lower) = plots.squares(*butterfly(0.4, 0.5))
    assert upper == pytest.approx(0.4, abs=2e-3)
    assert lower == pytest.approx(0.5, abs=2e-3)
    assert ux == pytest.approx(0.0, abs=3e-3) and 0.5 - 3e-3 <= uy <= 0.6 + 3e-3
    assert ly == pytest.approx(0.0, abs=3e-3) and 0.4 - 3e-3 <= lx <= 0.5 + 3e-3


def test_waves_load_by_name():
    time, waves = plots.load_waves(CASES / "access_waves.txt", plots.WAVES)
    assert len(time) == 61
    assert waves["v(xdut.blb_r0)"][-1] == pytest.approx(0.36)
    assert waves["v(xdut.bl_r0)"][-1] == pytest.approx(1.8)


@pytest.mark.parametrize("case", ["access_waves_garbled.txt", "missing.txt"])
def test_garbled_or_missing_waves_fail(case):
    with pytest.raises(ValueError):
        plots.load_waves(CASES / case, plots.WAVES)


def test_waves_with_other_vectors_fail():
    with pytest.raises(ValueError):
        plots.load_waves(CASES / "access_waves.txt", plots.WAVES[::-1])


def test_crossing_finds_the_edge_in_its_direction():
    time, waves = plots.load_waves(CASES / "access_waves.txt", plots.WAVES)
    # SAE ramps 0 to 1.8 V from 2.5 ns over 0.2 ns: 50% at 2.6 ns
    assert plots.crossing(time, waves["v(xdut.sae_r)"], 0.9, True, 0) == pytest.approx(2.6e-9, abs=1e-12)
    # BLB falls from 1.8 to 0.36 V from 1.6 ns over 0.2 ns: 1.08 V at 1.7 ns
    assert plots.crossing(time, waves["v(xdut.blb_r0)"], 1.08, False, 0) == pytest.approx(1.7e-9, abs=1e-12)
    with pytest.raises(ValueError):
        plots.crossing(time, waves["v(xdut.blb_r0)"], 1.08, True, 0)
    with pytest.raises(ValueError):
        plots.crossing(time, waves["v(xdut.sae_r)"], 0.9, True, 3e-9)


def test_wave_deck_writes_before_the_end():
    text = plots.wave_deck("* title\nv1 a 0 1\n.tran 1n 10n\n.end\n")
    assert text.index("wrdata waves.txt") < text.rindex("\n.end")
    with pytest.raises(ValueError):
        plots.wave_deck(text)
