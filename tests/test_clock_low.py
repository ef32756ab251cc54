import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "units"))
import clock_low  # noqa: E402

CASES = ROOT / "tests" / "cases"
CASE_NAMES = ("after_read", "after_write", "period")


def logged(name):
    return clock_low.figures((CASES / name).read_text())


def test_a_clean_run_passes_every_case():
    found = logged("short_low_pass.log")
    assert found["bits_ok"] == 48
    assert all(clock_low.verdict(found, case) for case in CASE_NAMES)


def test_lost_reads_fail_the_case_that_counts_them():
    lost = logged("short_low_lost.log")
    assert lost["bits_after_read"] == 22 and lost["bits_after_write"] == 0
    assert not any(clock_low.verdict(lost, case) for case in CASE_NAMES)
    found = logged("short_low_pass.log")
    after_write_lost = dict(found, bits_after_write=8)
    assert [clock_low.verdict(after_write_lost, case) for case in CASE_NAMES] == [True, False, False]
    after_read_lost = dict(found, bits_after_read=16)
    assert [clock_low.verdict(after_read_lost, case) for case in CASE_NAMES] == [False, True, False]
    first_lost = dict(found, bits_first=7)
    assert not any(clock_low.verdict(first_lost, case) for case in CASE_NAMES)


def test_a_garbled_or_missing_log_is_refused():
    with pytest.raises(ValueError):
        clock_low.verdict(logged("short_low_garbled.log"), "after_read")
    with pytest.raises(ValueError):
        clock_low.verdict({}, "period")
    with pytest.raises(ValueError):
        clock_low.verdict(dict(logged("short_low_pass.log"), bits_after_read=25), "after_read")


def test_the_figure_is_the_pin_low_time_or_the_period():
    found = logged("short_low_lost.log")
    assert clock_low.value("after_read", found) == pytest.approx(0.91572)
    assert clock_low.value("after_write", found) == pytest.approx(0.91572)
    assert clock_low.value("period", found) == pytest.approx(0.91572 + 10.0843)


def trial(figure, passed):
    return {"figure_ns": figure, "pass": passed}


def test_worst_failing_is_the_longest_failure_below_the_pass():
    passing = trial(1.2, True)
    trials = [trial(3.0, True), trial(0.9, False), trial(1.1, False), passing]
    assert clock_low.worst_failing(trials, passing) == 1.1
    assert clock_low.worst_failing(list(reversed(trials)), passing) == 1.1
    # a failure above the shortest pass is not a bound
    assert clock_low.worst_failing(trials + [trial(2.0, False)], passing) == 1.1
    assert clock_low.worst_failing([trial(3.0, True), passing], passing) is None


def test_deck_includes_the_macro_by_its_full_path():
    text = clock_low.deck_text()
    assert f".include {ROOT}/cells/sram32x8.spice" in text
    assert ".include ../cells/" not in text
    assert text.count(".param tlow=1n thigh={per/2}") == 1


def test_deck_without_its_clock_parameters_is_refused(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    text = (ROOT / "benches" / "short_low.sp").read_text()
    (tmp_path / "benches" / "short_low.sp").write_text(text.replace(".param tlow=1n thigh={per/2}", ".param tlow=1n"))
    monkeypatch.setattr(clock_low, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        clock_low.deck_text()


def test_a_setting_asked_twice_is_simulated_once(monkeypatch, tmp_path):
    calls, gate = [], threading.Event()

    def fake_sim(bench, corner, params, out):
        calls.append(params["tlow"])
        gate.wait(5)
        folder = out / "spec" / bench / "point"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("clk_low_ns = 1.5\n")
        return folder

    monkeypatch.setattr(clock_low, "sim", fake_sim)
    monkeypatch.setattr(clock_low, "OUT", tmp_path)
    runs = clock_low.Runs(reuse=False)
    results = []
    threads = [threading.Thread(target=lambda: results.append(runs.get("sf", 1, 1.4, 1.5, None))) for _ in range(2)]
    for thread in threads:
        thread.start()
    gate.set()
    for thread in threads:
        thread.join()
    assert calls == ["1.5000n"]
    assert len(results) == 2 and all(found == {"clk_low_ns": 1.5} for found, _ in results)
    runs.get("sf", 1, 1.4, 0.75, 0.75)
    assert calls == ["1.5000n", "0.7500n"]
