import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import snm  # noqa: E402
from inverters import butterfly, step  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_step_inverters_give_the_known_squares():
    # half A switches at x = 0.6 and half B at y = 0.5: lobes of 0.5 and 0.4
    upper, lower = snm.lobes(*butterfly(0.6, 0.5))
    assert upper == pytest.approx(0.5, abs=2e-3)
    assert lower == pytest.approx(0.4, abs=2e-3)
    assert snm.snm(*butterfly(0.6, 0.5)) == pytest.approx(0.4, abs=2e-3)


def test_smaller_lobe_is_taken_in_either_order():
    upper, lower = snm.lobes(*butterfly(0.4, 0.5))
    assert upper == pytest.approx(0.4, abs=2e-3)
    assert lower == pytest.approx(0.5, abs=2e-3)
    assert snm.snm(*butterfly(0.4, 0.5)) == pytest.approx(0.4, abs=2e-3)


def test_symmetric_cell_has_equal_lobes_of_half_the_supply():
    upper, lower = snm.lobes(*butterfly(0.5, 0.5))
    assert upper == pytest.approx(lower, abs=1e-3)
    assert upper == pytest.approx(0.5, abs=2e-3)


def test_square_side_scales_with_supply():
    vin, out_a, out_b = butterfly(0.6, 0.5)
    assert snm.snm(vin * 1.4, out_a * 1.4, out_b * 1.4) == pytest.approx(0.56, abs=3e-3)


def test_linear_halves_leave_no_lobe():
    vin = np.linspace(0.0, 1.0, 201)
    assert snm.snm(vin, 1.0 - vin, 1.0 - vin) == pytest.approx(0.0, abs=1e-9)


def test_rising_curve_is_refused():
    vin = np.linspace(0.0, 1.0, 201)
    with pytest.raises(ValueError):
        snm.lobes(vin, vin, 1.0 - vin)


def test_short_or_unequal_curves_are_refused():
    vin = np.linspace(0.0, 1.0, 10)
    with pytest.raises(ValueError):
        snm.lobes(vin, 1.0 - vin, 1.0 - vin)
    with pytest.raises(ValueError):
        snm.lobes(np.linspace(0, 1, 50), np.linspace(1, 0, 50), np.linspace(1, 0, 49))


def run_post(folder, name):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "snm.py"), name], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def test_post_script_reads_a_wrdata_file():
    done = run_post(CASES, "butterfly_steps.txt")
    assert done.returncode == 0, done.stdout
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["rsnm_mv"]) == pytest.approx(400, abs=3)
    assert float(figures["snm_upper_mv"]) == pytest.approx(500, abs=3)


@pytest.mark.parametrize("name", ["butterfly_garbled.txt", "butterfly_missing.txt"])
def test_post_script_fails_on_bad_input(name):
    done = run_post(CASES, name)
    assert done.returncode != 0
    assert "rsnm_mv" not in done.stdout
    assert done.stdout.startswith("error:")
