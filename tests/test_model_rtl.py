import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
PARAMETERS = ROOT / "tests" / "cases" / "model_params.txt"
FAULTS = ROOT / "tests" / "faults"
BENCHES = ("tb_sram32x8", "tb_reset")
FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        if not equals or not re.fullmatch(r"[A-Z][A-Z_]*", name):
            raise ValueError(f"{path}:{number}: not NAME=VALUE: {line!r}")
        float(value)
        if name in parameters:
            raise ValueError(f"{path}:{number}: {name} given twice")
        parameters[name] = value
    return parameters


def run_bench(top, parameters, workdir, model=MODEL):
    """Compile and run one testbench; returns (passed, output, figures)."""
    image = Path(workdir) / f"{top}.vvp"
    options = [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", str(model), "-s", top, *options, "-o", str(image),
         str(model / "sram32x8.sv"), str(model / f"{top}.sv")],
        capture_output=True, text=True)
    # iverilog reports a bad -P value but still exits 0 with the default in place, so any message fails.
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        return False, compiled.stdout + compiled.stderr, {}
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    lines = run.stdout.strip().splitlines()
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    passed = run.returncode == 0 and bool(lines) and lines[-1] == f"{top}: PASS"
    return passed, run.stdout + run.stderr, figures


# expected figures, computed here from the parameters alone

def access_line_ns(parameters, mode, vdd):
    value = {name: float(text) for name, text in parameters.items()}
    v_low, v_high = value[f"VDD_LOW_{mode}"], value["VDD_HIGH"]
    t_low = value[f"T_ACCESS_{mode}_LOW_NS"]
    t_high = value[f"T_ACCESS_{mode}_HIGH_NS"]
    return t_high + (t_low - t_high) * (vdd - v_high) / (v_low - v_high)


def expected_figures(parameters):
    value = {name: float(text) for name, text in parameters.items()}
    vdd, v_high = value["VDD_V"], value["VDD_HIGH"]
    expected = {}
    for mode in ("FAST", "LV"):
        name = mode.lower()
        expected[f"march_words_ok_{name}"] = 64
        expected[f"model_access_{name}_ns"] = access_line_ns(parameters, mode, vdd)
        for kind in ("READ", "WRITE"):
            energy = value[f"E_{kind}_{mode}_PJ"]
            if energy >= 0:
                expected[f"model_e_{kind.lower()}_{name}_pj"] = energy * (vdd / v_high) ** 2
    for name in ("supply_low_fast_x", "supply_low_lv_x", "fail_model_fast_x", "fail_model_lv_x",
                 "powerup_x"):
        expected[name] = 1
    return expected


def disagreements(figures, parameters):
    wrong = []
    for name, want in expected_figures(parameters).items():
        tolerance = 1e-3 if name.endswith("_ns") else 1e-5
        if name not in figures or abs(figures[name] - want) > tolerance:
            wrong.append(f"{name}: {figures.get(name)} against {want}")
    absent = {f"model_e_{kind}_{mode}_pj" for kind in ("read", "write") for mode in ("fast", "lv")}
    for name in absent - set(expected_figures(parameters)):
        if name in figures:
            wrong.append(f"{name} printed for a mode that is not characterised")
    return wrong


@pytest.fixture
def parameters():
    return read_parameters(PARAMETERS)


def with_changes(parameters, **changes):
    changed = dict(parameters)
    changed.update({name: str(value) for name, value in changes.items()})
    return changed


# the stand-in parameters themselves

def test_stand_in_parameters_make_a_swap_or_factor_of_two_visible(parameters):
    vdd = float(parameters["VDD_V"])
    assert vdd != pytest.approx(float(parameters["VDD_HIGH"]))
    fast = access_line_ns(parameters, "FAST", vdd)
    lv = access_line_ns(parameters, "LV", vdd)
    assert abs(fast - lv) > 1.0
    assert 2 * fast != pytest.approx(lv, abs=0.1)
    assert float(parameters["E_WRITE_LV_PJ"]) < 0


def test_expected_access_line_by_hand():
    line = {"VDD_LOW_FAST": "1.6", "VDD_HIGH": "1.8", "T_ACCESS_FAST_LOW_NS": "4",
            "T_ACCESS_FAST_HIGH_NS": "3"}
    assert access_line_ns(line, "FAST", 1.7) == pytest.approx(3.5)
    assert access_line_ns(line, "FAST", 1.9) == pytest.approx(2.5)


# march and reset with the stand-in parameters

@pytest.mark.parametrize("vdd", ["1.70", "1.90"])
def test_march_passes_and_figures_follow_the_parameters(parameters, tmp_path, vdd):
    parameters = with_changes(parameters, VDD_V=vdd)
    passed, output, figures = run_bench("tb_sram32x8", parameters, tmp_path)
    assert passed, output
    assert disagreements(figures, parameters) == [], output
    for name in ("supply_low_write_x", "supply_high_x", "supply_inside_lv_clean", "unknown_ce_x",
                 "unknown_we_x", "unknown_address_write_x", "short_high_read_x", "short_high_write_x"):
        assert figures[name] == 1, output


def test_reset_passes(parameters, tmp_path):
    passed, output, figures = run_bench("tb_reset", parameters, tmp_path)
    assert passed, output
    assert figures["reset_output_checks"] > 50


# conditions the benches must reject

@pytest.mark.parametrize("changes", [
    {"P_READ_FAIL_FAST": 0.5},
    {"P_WRITE_FAIL_LV": 1},
    {"T_HIGH_MIN_FAST_NS": 6.0},
    {"T_ACCESS_LV_LOW_NS": 25.0, "T_ACCESS_LV_HIGH_NS": 25.0, "T_HIGH_MIN_LV_NS": 2.0},
    {"VDD_V": 1.50},
], ids=["read_fails", "write_fails", "short_clock_high", "access_longer_than_cycle", "supply_outside_fast"])
def test_march_fails(parameters, tmp_path, changes):
    passed, output, _ = run_bench("tb_sram32x8", with_changes(parameters, **changes), tmp_path)
    assert not passed, output


def test_cell_failures_are_reproducible(parameters, tmp_path):
    parameters = with_changes(parameters, P_READ_FAIL_FAST=0.01)
    first = run_bench("tb_sram32x8", parameters, tmp_path)
    second = run_bench("tb_sram32x8", parameters, tmp_path)
    assert not first[0]
    assert first[2] == second[2]
    assert 0 < first[2]["march_words_ok_fast"] < 64
    assert first[2]["march_words_ok_lv"] == 64


@pytest.mark.parametrize("top", BENCHES)
@pytest.mark.parametrize("missing", ["VDD_HIGH", "T_ACCESS_FAST_LOW_NS", "T_HIGH_MIN_LV_NS",
                                     "P_READ_FAIL_LV", "VDD_V"])
def test_missing_parameter_fails(parameters, tmp_path, top, missing):
    del parameters[missing]
    passed, output, _ = run_bench(top, parameters, tmp_path)
    assert not passed, output


@pytest.mark.parametrize("top", BENCHES)
@pytest.mark.parametrize("name, value", [("VDD_MIN_FAST", "fast"), ("T_ACCESS_LV_HIGH_NS", "6 ns"),
                                         ("NO_SUCH_PARAMETER", "1.0")])
def test_garbled_parameter_value_fails(parameters, tmp_path, top, name, value):
    passed, output, _ = run_bench(top, with_changes(parameters, **{name: value}), tmp_path)
    assert not passed, output


@pytest.mark.parametrize("text", [
    "T_ACCESS_FAST_LOW_NS 4.0\n",
    "T_ACCESS_FAST_LOW_NS=four\n",
    "t_access_fast_low_ns=4.0\n",
    "VDD_HIGH=1.8\nVDD_HIGH=1.9\n",
])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text("# stand-in\n" + text)
    with pytest.raises(ValueError):
        read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_parameters(tmp_path / "absent.txt")


# planted bugs

PATCHES = sorted(FAULTS.glob("model_*.patch"))


def test_planted_bugs_exist():
    assert len(PATCHES) >= 2


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_planted_bug_is_caught(parameters, tmp_path, patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    shutil.copytree(MODEL, tmp_path / "model")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    march = run_bench("tb_sram32x8", parameters, tmp_path, model=tmp_path / "model")
    reset = run_bench("tb_reset", parameters, tmp_path, model=tmp_path / "model")
    clean = march[0] and reset[0] and not disagreements(march[2], parameters)
    assert not clean, march[1] + reset[1]
