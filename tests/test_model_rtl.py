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
    """NAME=VALUE lines: a number, or a double-quoted string without spaces (a corner name or a set)."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        if not equals or not re.fullmatch(r"[A-Z][A-Z_]*", name):
            raise ValueError(f"{path}:{number}: not NAME=VALUE: {line!r}")
        if value.startswith('"'):
            if not re.fullmatch(r'"[^"\s]+"', value):
                raise ValueError(f"{path}:{number}: not a quoted string without spaces: {value!r}")
        else:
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

SUPPLIES = (1.40, 1.62, 1.80, 1.98)


def corner_set(parameters, mode):
    corner = parameters["CORNER"].strip('"')
    return [float(field) for field in parameters[f"{corner.upper()}_{mode}"].strip('"').split(",")]


def access_line_ns(parameters, mode, vdd):
    fields = corner_set(parameters, mode)
    for point in range(3):
        low, high = SUPPLIES[point], SUPPLIES[point + 1]
        if fields[point] > 0 and low - 1e-3 <= vdd <= high + 1e-3:
            return fields[point] + (fields[point + 1] - fields[point]) * (vdd - low) / (high - low)
    raise ValueError(f"no access time for {mode} at {vdd} V")


def expected_figures(parameters):
    vdd = float(parameters["VDD_V"])
    expected = {}
    for mode in ("FAST", "LV"):
        name = mode.lower()
        fields = corner_set(parameters, mode)
        expected[f"march_words_ok_{name}"] = 32
        expected[f"model_access_{name}_ns"] = access_line_ns(parameters, mode, vdd)
        for kind, index in (("read", 7), ("write", 8)):
            if fields[index] >= 0:
                expected[f"model_e_{kind}_{name}_pj"] = fields[index] * (vdd / fields[6]) ** 2
    for name in ("supply_low_fast_x", "supply_low_lv_x", "fail_model_fast_x", "fail_model_lv_x", "powerup_x",
                 "supply_small_move_kept", "supply_move_dout_x", "supply_move_write_x", "supply_move_read_clean",
                 "energy_unknown_ce_x", "energy_unknown_we_x", "energy_unknown_above", "energy_unknown_below",
                 "hold_kept", "hold_lost_x"):
        expected[name] = 1
    for mode in ("fast", "lv"):
        for name in ("short_high_read_x", "long_high_read_clean", "short_high_write_x", "long_high_write_clean",
                     "short_low_read_x", "long_low_read_clean", "short_low_write_x", "long_low_write_clean",
                     "setup_read_x", "setup_read_clean", "setup_write_x", "setup_write_clean", "hold_read_x",
                     "hold_write_x", "hold_din_read_clean", "fall_clean", "energy_flag_read", "energy_flag_write"):
            expected[f"{name}_{mode}"] = 1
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


def with_field(parameters, mode, index, value):
    fields = parameters[f"TT_{mode}"].strip('"').split(",")
    fields[index] = str(value)
    return with_changes(parameters, **{f"TT_{mode}": '"' + ",".join(fields) + '"'})


# the stand-in parameters themselves

def test_stand_in_parameters_make_a_swap_or_factor_of_two_visible(parameters):
    vdd = float(parameters["VDD_V"])
    assert all(abs(vdd - supply) > 0.05 for supply in SUPPLIES)
    fast = access_line_ns(parameters, "FAST", vdd)
    lv = access_line_ns(parameters, "LV", vdd)
    assert abs(fast - lv) > 1.0
    assert 2 * fast != pytest.approx(lv, abs=0.1)
    assert corner_set(parameters, "LV")[8] < 0
    fast_set, lv_set = corner_set(parameters, "FAST"), corner_set(parameters, "LV")
    for index in (4, 5, 7):
        assert fast_set[index] != pytest.approx(lv_set[index])


def test_expected_access_line_by_hand():
    line = {"CORNER": '"tt"', "TT_FAST": '"-1,4,3,2,1,5,1.8,1,1,0,0"'}
    assert access_line_ns(line, "FAST", 1.71) == pytest.approx(3.5)
    assert access_line_ns(line, "FAST", 1.89) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        access_line_ns(line, "FAST", 1.5)


# march and reset with the stand-in parameters

@pytest.mark.parametrize("vdd", ["1.70", "1.90"])
def test_march_passes_and_figures_follow_the_parameters(parameters, tmp_path, vdd):
    parameters = with_changes(parameters, VDD_V=vdd)
    passed, output, figures = run_bench("tb_sram32x8", parameters, tmp_path)
    assert passed, output
    assert disagreements(figures, parameters) == [], output
    for name in ("supply_low_write_x", "supply_high_x", "supply_inside_lv_clean", "unknown_ce_x",
                 "unknown_we_x", "unknown_address_write_x"):
        assert figures[name] == 1, output


def test_reset_passes(parameters, tmp_path):
    passed, output, figures = run_bench("tb_reset", parameters, tmp_path)
    assert passed, output
    assert figures["reset_output_checks"] > 50


# conditions the benches must reject

@pytest.mark.parametrize("mode, index, value", [
    ("FAST", 9, 0.5),
    ("LV", 10, 1),
    ("FAST", 5, 6.0),
    ("LV", 5, 30.0),
    ("FAST", 4, 0),
    ("LV", 6, 1.3),
], ids=["read_fails", "write_fails", "fast_write_high_over_clock", "lv_write_high_over_clock", "no_read_high",
        "supply_below_range"])
def test_march_fails_on_a_set(parameters, tmp_path, mode, index, value):
    passed, output, _ = run_bench("tb_sram32x8", with_field(parameters, mode, index, value), tmp_path)
    assert not passed, output


# A slow but valid set: a read clock high time of 10 ns at 1.80 V, 15 to 18 ns at the low-voltage
# reads at 1.50 V. The testbench's clock follows the set, so no read is cut.
@pytest.mark.parametrize("mode", ["FAST", "LV"])
def test_march_passes_on_slow_read_clock_times(parameters, tmp_path, mode):
    changed = with_field(parameters, mode, 4, 10.0)
    passed, output, figures = run_bench("tb_sram32x8", changed, tmp_path)
    assert passed, output
    assert disagreements(figures, changed) == [], output
    assert figures["supply_inside_lv_clean"] == 1


def test_march_fails_on_a_read_longer_than_its_cycle(parameters, tmp_path):
    changed = parameters
    for index, value in ((0, 25.0), (1, 25.0), (2, 25.0), (3, 25.0), (4, 2.0)):
        changed = with_field(changed, "LV", index, value)
    passed, output, _ = run_bench("tb_sram32x8", changed, tmp_path)
    assert not passed, output


def test_march_fails_outside_the_fast_range(parameters, tmp_path):
    passed, output, _ = run_bench("tb_sram32x8", with_changes(parameters, VDD_V=1.50), tmp_path)
    assert not passed, output


def test_cell_failures_are_reproducible(parameters, tmp_path):
    parameters = with_field(parameters, "FAST", 9, 0.01)
    first = run_bench("tb_sram32x8", parameters, tmp_path)
    second = run_bench("tb_sram32x8", parameters, tmp_path)
    assert not first[0]
    assert first[2] == second[2]
    assert 0 < first[2]["march_words_ok_fast"] < 32
    assert first[2]["march_words_ok_lv"] == 32


@pytest.mark.parametrize("top", BENCHES)
@pytest.mark.parametrize("missing", ["CORNER", "TT_FAST", "TT_LV", "VDD_V"])
def test_missing_parameter_fails(parameters, tmp_path, top, missing):
    del parameters[missing]
    passed, output, _ = run_bench(top, parameters, tmp_path)
    assert not passed, output


@pytest.mark.parametrize("top", BENCHES)
@pytest.mark.parametrize("name, value", [("VDD_MIN_FAST", "fast"), ("TT_LV", '"12,9,6,5,5,10,1.8,1,-1,0"'),
                                         ("TT_FAST", '"-1,4,3,x,2.5,5,1.8,1.5,2,0,0,0.3"'), ("CORNER", '"xx"'),
                                         ("CORNER", "tt"), ("NO_SUCH_PARAMETER", "1.0")])
def test_garbled_parameter_value_fails(parameters, tmp_path, top, name, value):
    passed, output, _ = run_bench(top, with_changes(parameters, **{name: value}), tmp_path)
    assert not passed, output


# X cases: each figure is 1 when the model gave X (or kept the word) as it must

def test_dout_is_x_after_a_supply_move_until_a_read(parameters, tmp_path):
    passed, output, figures = run_bench("tb_sram32x8", parameters, tmp_path)
    assert passed, output
    for name in ("supply_small_move_kept", "supply_move_dout_x", "supply_move_write_x", "supply_move_read_clean"):
        assert figures[name] == 1, output


@pytest.mark.parametrize("hold, passes", [("1.40", True), ("1.30", True), ("1.45", False)])
def test_words_are_lost_below_the_lowest_held_supply(parameters, tmp_path, hold, passes):
    """The testbench dips 20 mV either side of VDD_HOLD; a hold above the low-voltage range is refused."""
    passed, output, figures = run_bench("tb_sram32x8", with_changes(parameters, VDD_HOLD=hold), tmp_path)
    assert passed == passes, output
    if passes:
        assert figures["hold_kept"] == 1 and figures["hold_lost_x"] == 1, output


LOW_DEFAULTS = {"FAST": "    parameter real CLOCK_LOW_MIN_FAST_NS = 0.4,",
                "LV": "    parameter real CLOCK_LOW_MIN_LV_NS = 0.6,"}
SETUP_DEFAULTS = {"FAST": "    parameter real INPUT_SETUP_FAST_NS = 0.4,",
                  "LV": "    parameter real INPUT_SETUP_LV_NS = 0.6,"}


@pytest.mark.parametrize("defaults, name", [(LOW_DEFAULTS, "CLOCK_LOW_MIN"), (SETUP_DEFAULTS, "INPUT_SETUP")])
def test_the_clock_low_and_input_setup_are_one_parameter_a_mode(defaults, name):
    text = (MODEL / "sram32x8.sv").read_text()
    for line in defaults.values():
        assert text.count(line + "\n") == 1
    # the testbenches read the instance's figures and keep no copy of their own
    for path in MODEL.glob("tb_*"):
        assert name not in path.read_text(), path


def model_with(tmp_path, defaults, values):
    """A copy of the model with the given default of each mode."""
    shutil.copytree(MODEL, tmp_path / "model")
    source = tmp_path / "model" / "sram32x8.sv"
    text = source.read_text()
    for mode, value in values.items():
        text = text.replace(defaults[mode], defaults[mode].rsplit("=", 1)[0] + f"= {value},")
    source.write_text(text)
    return tmp_path / "model"


@pytest.mark.parametrize("fast, lv", [("0.4", "0.6"), ("0.7", "2.0"), ("4.5", "0.3")])
def test_an_access_after_a_short_clock_low_is_x(parameters, tmp_path, fast, lv):
    """The model's shortest clock lows moved in a copy: reads and writes 10% either side of each."""
    model = model_with(tmp_path, LOW_DEFAULTS, {"FAST": fast, "LV": lv})
    passed, output, figures = run_bench("tb_sram32x8", parameters, tmp_path, model=model)
    assert passed, output
    for mode in ("fast", "lv"):
        for name in ("short_low_read_x", "long_low_read_clean", "short_low_write_x", "long_low_write_clean"):
            assert figures[f"{name}_{mode}"] == 1, output


@pytest.mark.parametrize("fast, lv", [("0.4", "0.6"), ("1.5", "0.2"), ("0.1", "2.0")])
def test_an_input_inside_its_window_is_x(parameters, tmp_path, fast, lv):
    """The model's set-up times moved in a copy: inputs 10% either side of each before the edge,
    0.2 ns after it and as CLK falls."""
    model = model_with(tmp_path, SETUP_DEFAULTS, {"FAST": fast, "LV": lv})
    passed, output, figures = run_bench("tb_sram32x8", parameters, tmp_path, model=model)
    assert passed, output
    for mode in ("fast", "lv"):
        for name in ("setup_read_x", "setup_read_clean", "setup_write_x", "setup_write_clean", "hold_read_x",
                     "hold_write_x", "hold_din_read_clean", "fall_clean"):
            assert figures[f"{name}_{mode}"] == 1, output


@pytest.mark.parametrize("lv_write", ["-1", "3.0"])
def test_energy_unknown_where_no_run_backs_it(parameters, tmp_path, lv_write):
    """X on CE or WE, reads outside the range and a mode whose set has no energy clear the flag;
    a mode whose set holds both energies keeps it."""
    changed = with_field(parameters, "LV", 8, lv_write)
    passed, output, figures = run_bench("tb_sram32x8", changed, tmp_path)
    assert passed, output
    for name in ("energy_unknown_ce_x", "energy_unknown_we_x", "energy_unknown_above", "energy_unknown_below",
                 "energy_flag_read_fast", "energy_flag_write_fast", "energy_flag_read_lv", "energy_flag_write_lv"):
        assert figures[name] == 1, output


@pytest.mark.parametrize("text", [
    "VDD_V 1.7\n",
    "VDD_V=four\n",
    "vdd_v=1.7\n",
    "VDD_V=1.7\nVDD_V=1.8\n",
    'TT_FAST="-1, 4.0"\n',
    'TT_FAST="-1,4.0\n',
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
