import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import snm  # noqa: E402
from inverters import step  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_swapped_halves_swap_the_lobes():
    vin = np.linspace(0.0, 1.0, 2001)
    a, b = step(vin, 0.7), step(vin, 0.45)
    upper, lower = snm.lobes(vin, a, b)
    swapped_upper, swapped_lower = snm.lobes(vin, b, a)
    # A at 0.7 and B at 0.45: 0.55 up and 0.3 down, and the other way round when swapped
    assert (upper, lower) == pytest.approx((0.55, 0.3), abs=2e-3)
    assert (swapped_upper, swapped_lower) == pytest.approx((0.3, 0.55), abs=2e-3)
    assert snm.snm(vin, a, b) == snm.snm(vin, b, a) == pytest.approx(0.3, abs=2e-3)


def test_sloped_halves_give_the_square_of_their_corners():
    # halves falling linearly from 1 to 0 between 0.3 and 0.7 meet the diagonal's normal at
    # x + y = 1 and give a square of side 0.3 in each lobe
    vin = np.linspace(0.0, 1.0, 4001)
    half = np.clip((0.7 - vin) / 0.4, 0.0, 1.0)
    upper, lower = snm.lobes(vin, half, half)
    assert upper == pytest.approx(lower, abs=1e-3)
    assert upper == pytest.approx(0.3, abs=2e-3)


def test_a_falling_sweep_is_refused():
    vin = np.linspace(1.0, 0.0, 201)
    with pytest.raises(ValueError, match="rise"):
        snm.lobes(vin, vin, vin)


def test_a_sweep_cut_short_is_refused():
    # the sweep stops at 0.4 V, so neither curve reaches the diagonal
    vin = np.linspace(0.0, 0.4, 101)
    with pytest.raises(ValueError):
        snm.lobes(vin, 1.0 - 0.5 * vin, 1.0 - 0.5 * vin)


def test_a_dead_half_is_refused():
    vin = np.linspace(0.0, 1.0, 2001)
    with pytest.raises(ValueError):
        snm.lobes(vin, np.ones_like(vin), step(vin, 0.5))


@pytest.mark.parametrize("column", [0, 1, 2])
def test_a_point_that_is_not_a_number_is_refused(column):
    vin = np.linspace(0.0, 1.0, 2001)
    curves = [vin.copy(), step(vin, 0.6), step(vin, 0.5)]
    curves[column][300] = np.nan
    with pytest.raises(ValueError):
        snm.lobes(*curves)


def test_a_file_with_one_curve_is_refused():
    with pytest.raises(ValueError, match="no usable pair"):
        snm.load(CASES / "butterfly_one_curve.txt")


def test_post_script_takes_the_file_named_on_its_command_line():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "snm.py"), "butterfly_one_curve.txt"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(CASES), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "rsnm_mv" not in done.stdout
