import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gen_array_march as march  # noqa: E402


def level_at(wave, time_ns):
    """The level (0 or 1) of a typed-out PWL at a time between its edges."""
    points = re.findall(r"(\S+) \{(\d)\*vdd\}", wave)
    level = int(points[0][1])
    for time, value in points[1:]:
        if float(time.rstrip("n")) <= time_ns:
            level = int(value)
    return level


def source(deck, name):
    return next(line for line in deck.splitlines() if line.startswith(f"v{name} "))


def test_checkerboard_words_by_row():
    word = lambda row, phase: sum(march.bit(column, row, phase) << column for column in range(8))  # noqa: E731
    assert word(0, 0) == 0x55 and word(1, 0) == 0xAA
    assert word(0, 1) == 0xAA and word(1, 1) == 0x55


def test_every_cell_is_written_before_it_is_read_in_each_phase():
    ops = march.operations()
    assert len(ops) == 64
    for phase in (0, 1):
        mine = [op for op in ops if op[2] == phase]
        assert [op for op, _, _ in mine] == ["write"] * 16 + ["read"] * 16
        assert sorted(row for op, row, _ in mine if op == "read") == list(range(16))


def test_deck_measures_each_of_512_bits_with_the_expected_sign():
    deck = march.deck()
    assert deck.count(".meas tran bl_p") == 512 and deck.count(".meas tran blb_p") == 512
    assert "(bl_p0_r0_L0-blb_p0_r0_L0>0.05)" in deck and "(bl_p0_r0_L1-blb_p0_r0_L1<-0.05)" in deck
    assert "(bl_p0_r1_R0-blb_p0_r1_R0<-0.05)" in deck and "(bl_p1_r0_R0-blb_p1_r0_R0<-0.05)" in deck
    assert "bits_ok param='phase0_ok+phase1_ok'" in deck


def test_data_holds_each_write_while_wen_is_high():
    deck = march.deck()
    ops = march.operations()
    wen, data = source(deck, "wen"), [source(deck, "d0"), source(deck, "d1")]
    for index, (op, row, phase) in enumerate(ops):
        middle = march.PERIOD * (index + 0.5) + march.BSEL_ON
        assert level_at(wen, middle) == int(op == "write")
        if op == "write":
            assert [level_at(wave, middle) for wave in data] == [march.bit(0, row, phase), march.bit(1, row, phase)]


def test_one_row_and_both_blocks_open_at_each_read():
    deck = march.deck()
    ops = march.operations()
    index = ops.index(("read", 5, 1))
    middle = march.PERIOD * (index + 0.5) + march.BSEL_ON + march.SENSE
    rows = [level_at(source(deck, f"gwl{row}"), middle) for row in range(16)]
    assert rows == [int(row == 5) for row in range(16)]
    assert level_at(source(deck, "bsel"), middle) == 1
    assert "xbbsel_l bsel_in" in deck and "xbbsel_r bsel_in" in deck


def cell_copies(folder, leave_out=None, array_text=None):
    """The three netlists the deck wires, copied to a new folder, one left out or the array's replaced."""
    folder.mkdir()
    for name in ("array", "precharge", "write_driver"):
        if name != leave_out:
            (folder / f"{name}.spice").write_text((ROOT / "cells" / f"{name}.spice").read_text())
    if array_text is not None:
        (folder / "array.spice").write_text(array_text)
    return folder


def test_copied_cells_give_the_committed_deck(tmp_path):
    assert march.deck(cell_copies(tmp_path / "cells")) == (ROOT / "benches" / "array_march.sp").read_text()


def test_missing_netlist_is_an_error(tmp_path):
    for name in ("array", "precharge", "write_driver"):
        with pytest.raises(FileNotFoundError):
            march.deck(cell_copies(tmp_path / name, leave_out=name))


def test_garbled_or_reordered_array_is_an_error(tmp_path):
    with pytest.raises(ValueError, match="no .subckt array"):
        march.deck(cell_copies(tmp_path / "garbled", array_text="* array\n.subckt arr GWL0\n.ends\n"))
    netlist = (ROOT / "cells" / "array.spice").read_text()
    swapped = netlist.replace("BSEL_L BSEL_R", "BSEL_R BSEL_L", 1)
    assert swapped != netlist
    with pytest.raises(ValueError, match="array: ports"):
        march.deck(cell_copies(tmp_path / "swapped", array_text=swapped))
