import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gen_benches  # noqa: E402


def reads(cycles):
    return [cycle for cycle in cycles if cycle.op == "read"]


def score(cycles, counted, dead_block):
    """Bits a march scores when one block never reads: DOUT keeps the last word read."""
    dout, bits = None, 0
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        if cycle.word % 2 != dead_block:
            dout = cycle.data
        if index in counted:
            bits += 8 - bin((dout if dout is not None else ~cycle.data & 0xFF) ^ cycle.data).count("1")
    return bits


def test_march_reads_and_a_dead_block():
    cycles, counted = gen_benches.march_sequence()
    data = [cycle.data for cycle in reads(cycles)]
    assert len(data) == 17
    assert len(counted) == 16 and all(cycles[index].op == "read" for index in counted)
    # the first read is the uncounted complement read
    assert cycles.index(reads(cycles)[0]) not in counted
    assert data[1] == data[0] ^ 0xFF
    # every right-block read follows a left-block read of the complement
    pairs = list(zip(reads(cycles), reads(cycles)[1:]))
    right = [(before, after) for before, after in pairs if after.word % 2]
    assert len(right) == 8 and all(before.word % 2 == 0 and after.data == before.data ^ 0xFF for before, after in right)
    # both phases read every word, once holding its byte and once the complement
    for word in (0, 1, 2, 3, 28, 29, 30, 31):
        values = {cycles[index].data for index in counted if cycles[index].word == word}
        assert len(values) == 2 and values.pop() ^ values.pop() == 0xFF
    assert score(cycles, counted, dead_block=1) == 64
    assert score(cycles, counted, dead_block=0) == 80
    assert score(cycles, counted, dead_block=2) == 128


def test_march_deck_counts_128_bits_of_both_blocks():
    deck = gen_benches.march()
    assert deck.count(".meas tran v_c") == 128
    assert "bits_ok param=" in deck
    # both blocks: A0 switches while reading
    assert "va0 a0_in 0 pwl(" in deck and deck.split("va0 a0_in 0 pwl(")[1].split(")")[0].count("{1*vdd}") > 4


def test_march_step_control_is_its_own():
    march = gen_benches.march().splitlines()
    assert march[march.index(".tran 100p {34*per} 0 1n") - 1] == ".options trtol=10"
    # the access bench's figures move with the tolerance, so it keeps ngspice's default
    assert "trtol" not in gen_benches.access()


def test_read_data_follows_the_last_write():
    cycles = gen_benches.with_data([gen_benches.write(5, 0x12), gen_benches.write(5, 0x34), gen_benches.read(5)])
    assert cycles[-1].data == 0x34


def test_address_data_is_distinct_for_all_32_words():
    assert len(set(gen_benches.ADDRESS_DATA.values())) == 32
    deck = gen_benches.address()
    assert "words_ok param=" in deck
    assert deck.count(".meas tran v_c") == 256


def test_presets_set_each_bit_of_a_word_in_its_block_and_row():
    deck = gen_benches.address()
    # word 5 is row 2 of the right block; 0x9D * 5 ^ 0x5A = 0x5B has bit 0 set and bit 2 clear
    assert "v(xdut.xarray.xc_R2_0_q)={vdd}" in deck
    assert "v(xdut.xarray.xc_R2_2_q)=0" in deck
    assert ".include ../cells/sram32x8.ic" not in deck


def test_input_levels_change_half_a_period_before_the_edge():
    levels = [0, 1, 1, 0]
    text = gen_benches.pwl(levels)
    assert "{1.5*per}" in text and "{3.5*per}" in text
    assert "{2.5*per}" not in text


def test_access_reads_change_row_and_block():
    deck = gen_benches.access()
    # word 31 after word 0 and word 0 after word 31: A0 to A4 all change on both measured reads
    assert "t_rise_b7" in deck and "t_fall_b7" in deck
    assert "lwl_r15" in deck and "lwl_l0" in deck
    assert "v(xdut.xarray.xc_R15_7_q)={vdd}" in deck and "v(xdut.xarray.xc_L0_7_q)=0" in deck
    # every figure is void unless both words read back as preset
    assert "t_access_ns param='max(t_rise, t_fall)*1e9 / (read_ok > 15.5)'" in deck


def test_energy_checks_idle_current_and_the_read_data():
    deck = gen_benches.energy()
    assert "/ (i_idle_ua < 10) / (read_ok > 15.5)" in deck
    assert deck.count(".meas tran v_c") == 16


def test_start_up_state_names_cells_in_either_form():
    sys.path.insert(0, str(ROOT / "cells"))
    import gen_array
    assert gen_array.cell_node("xdut", "L", 3, 5, extracted=True) == "xdut.xarray.xc_L3_5_q"
    assert gen_array.cell_node("xdut", "R", 0, 7, extracted=False) == "xdut.xarray.xc_R0_7.q"


LEVELS = {"0": 0.0, "{vdd}": 1.8, "{vlow}": 1.4}


def source_wave(deck, name):
    """(time in ns, volts) corners of a typed-out PWL source at vdd = 1.8 V and vlow = 1.4 V."""
    line = next(line for line in deck.splitlines() if line.startswith(f"v{name} "))
    if "pwl(" not in line:
        return [(0.0, float(line.split()[-1]))]
    fields = line.split("pwl(")[1].rstrip(")").split()
    return [(float(time.rstrip("n") or 0), LEVELS[level]) for time, level in zip(fields[::2], fields[1::2])]


def value_at(wave, time):
    """Linear interpolation between the corners of a PWL."""
    for (start, low), (end, high) in zip(wave, wave[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start) if end > start else high
    return wave[-1][1]


def test_power_up_has_no_preset_and_ramps_from_zero():
    deck = gen_benches.power_up()
    assert not any(line.lower().startswith((".ic", ".nodeset")) for line in deck.splitlines())
    assert "sram32x8.ic" not in deck and "uic" not in deck
    supply = source_wave(deck, "dd")
    assert supply[0] == (0.0, 0.0) and supply[1] == (gen_benches.RAMP_UP, 1.8)
    assert source_wave(deck, "drv") == supply
    assert "rsupply supply vdd" in deck and "vdd supply 0 pwl(" in deck


def test_power_up_keeps_clock_and_enable_low_while_the_supply_moves():
    deck = gen_benches.power_up()
    supply = source_wave(deck, "dd")
    clock, enable = source_wave(deck, "clk"), source_wave(deck, "ce")
    moving = [(start, end) for (start, low), (end, high) in zip(supply, supply[1:]) if low != high]
    assert len(moving) == 3
    for start, end in moving:
        for step in range(21):
            time = start + (end - start) * step / 20
            assert value_at(clock, time) == 0 and value_at(enable, time) == 0


def test_power_up_reads_both_modes_at_their_supplies():
    supply, (on, off), cycles, stop = gen_benches.power_up_timeline()
    deck = gen_benches.power_up()
    wave, lvmode = source_wave(deck, "dd"), source_wave(deck, "lvmode")
    reads = [(start + period / 2, period, cycle) for start, period, level, cycle in cycles if cycle.op == "read"]
    assert len(reads) == 12 and deck.count(".meas tran v_c") == 96
    modes = [(value_at(wave, edge), value_at(lvmode, edge) > 0.7, period) for edge, period, _ in reads]
    assert modes == [(1.8, False, 10)] * 4 + [(1.4, True, 20)] * 4 + [(1.8, False, 10)] * 4
    # every read expects the complement of the one before it
    data = [cycle.data for _, _, cycle in reads]
    assert all(after == before ^ 0xFF for before, after in zip(data, data[1:]))
    assert {cycle.word for _, _, cycle in reads[4:8]} == {0, 1, 2} == {cycle.word for _, _, cycle in reads[8:]}
    assert "bits_ok param='bits_read / (vdd_low_max < vlow + 0.02)" in deck


def test_power_up_writes_opposite_data_in_one_block():
    (_, fast), _, _ = gen_benches.power_up_sequence()
    ops = [(cycle.op, cycle.word, cycle.data) for cycle in fast]
    assert ops[:3] == [("write", 0, 0x55), ("write", 2, 0xAA), ("read", 0, 0x55)]
    assert ops[3:5] == [("write", 1, 0xAA), ("read", 1, 0xAA)]
    # words 0 and 2 share the left block and its columns
    assert 0 % 2 == 2 % 2 and 0x55 ^ 0xAA == 0xFF


def test_leakage_measures_both_patterns_and_takes_the_worse():
    deck = gen_benches.leakage()
    assert "i_standby_ua param='max(i_checker_ua, i_inverse_ua)'" in deck
    assert ".meas tran i_checker avg i(vdd) from={23*per} to={25*per}" in deck
    assert ".meas tran i_inverse avg i(vdd) from={47*per} to={49*per}" in deck
    clock = deck.split("vclk clk_in 0 ")[1].split("\n")[0]
    # four writes each time, then the clock stops
    assert clock.count("+100p} {vdd}") == 8 and "{26*per+100p} {vdd}" in clock and "{6*per}" not in clock
    din0 = deck.split("vdin0 din0_in 0 ")[1].split("\n")[0]
    assert din0.count("{1*vdd}") > 2


def test_short_low_reads_alternate_and_lose_bits_with_a_dead_block():
    cycles = gen_benches.short_low_sequence()
    counted = (0,) + gen_benches.AFTER_READ + gen_benches.AFTER_WRITE
    read_cycles = [index for index, cycle in enumerate(cycles) if cycle.op == "read"]
    assert sorted(counted) == read_cycles and 6 <= len(cycles) <= 8
    for before, after in zip(read_cycles, read_cycles[1:]):
        assert cycles[after].data == cycles[before].data ^ 0xFF
    for index in gen_benches.AFTER_READ:
        assert cycles[index - 1].op == "read" and cycles[index - 1].word % 2 != cycles[index].word % 2
    for index in gen_benches.AFTER_WRITE:
        written = cycles[index - 1]
        assert written.op == "write" and written.word % 2 == cycles[index].word % 2
        assert cycles[index].data == written.data ^ 0xFF
        # the write flips its word
        assert gen_benches.SHORT_LOW_PRESETS[written.word] == written.data ^ 0xFF
    # the last read returns a written word
    assert cycles[-1].word in [cycle.word for cycle in cycles if cycle.op == "write"]
    assert {cycles[index].word % 2 for index in counted} == {0, 1}
    assert score(cycles, counted, dead_block=1) == 32
    assert score(cycles, counted, dead_block=0) == 32
    assert score(cycles, counted, dead_block=2) == 48


def test_short_low_deck_times_the_edges_from_tlow_and_thigh():
    deck = gen_benches.short_low()
    assert deck.count(".meas tran v_c") == 48
    assert ".param tlow=1n thigh={per/2}" in deck
    clock = next(line for line in deck.split("\n") if line.startswith("vclk "))
    assert clock.count("+100p} {vdd}") == 8
    assert "{per+7*(thigh+tlow)+100p} {vdd}" in clock and "{per+8*(thigh+tlow)" not in clock
    # the last read is sampled just before the edge that would follow it
    assert ".meas tran v_c7_b0 find v(dout0) at={per+8*(thigh+tlow)-200p}" in deck
    assert ".tran 100p {per+8*(thigh+tlow)} 0 1n" in deck
    # inputs change halfway through the high phase before their cycle unless move is set
    assert "{per+1*(thigh+tlow)+move*thigh+100p} {1*vdd}" in deck.split("vwe ")[1].split("\n")[0]
    assert ".param move=0.5" in deck
    # set-up at the pins, before the second and third edges, whose cycles move A0 up and A1 down
    cycles = gen_benches.short_low_sequence()
    assert (cycles[0].word ^ cycles[1].word) & 1 and cycles[1].word & 1
    assert (cycles[1].word ^ cycles[2].word) & 2 and not cycles[2].word & 2
    assert ".meas tran setup_rise trig v(a0) val={vdd/2} rise=1 targ v(clk) val={vdd/2} rise=2" in deck
    assert ".meas tran setup_fall trig v(a1) val={vdd/2} fall=1 targ v(clk) val={vdd/2} rise=3" in deck


def test_short_low_deck_times_sense_enable_from_the_same_reads_block_select():
    deck = gen_benches.short_low()
    cycles = gen_benches.short_low_sequence()
    reads = gen_benches.AFTER_READ + gen_benches.AFTER_WRITE
    for index in reads:
        block = "r" if cycles[index].word & 1 else "l"
        window = f"td={{per+{index}*(thigh+tlow)-tlow/2}}"
        assert f".meas tran t_bsel_c{index} when v(xdut.bsel_{block})={{vdd/2}} rise=1 {window}" in deck
        assert f".meas tran t_sae_c{index} when v(xdut.sae_{block})={{vdd/2}} rise=1 {window}" in deck
        assert f".meas tran sae_wait_c{index} param='t_sae_c{index}-t_bsel_c{index}'" in deck
    final = next(line for line in deck.split("\n") if line.startswith(".meas tran sae_wait_ns "))
    assert all(f"sae_wait_c{index}" in final for index in reads) and final.count("min(") == len(reads) - 1
    # both blocks are watched
    assert "xdut.sae_l" in deck and "xdut.sae_r" in deck


def test_flop_inputs_deck_drives_every_pin_from_a_flip_flop_one_cycle_ahead():
    deck = gen_benches.flop_inputs()
    cycles = gen_benches.flop_inputs_sequence()
    lines = deck.split("\n")
    for pin in gen_benches.PINS:
        name = pin.lower()
        assert f"xf{name} clk {name}_d 0 0 vdrv vdrv {name} sky130_fd_sc_hd__dfxtp_1" in lines
        assert f"xb{name} {name}_in 0 0 vdrv vdrv {name}_d sky130_fd_sc_hd__buf_2" in lines
        # the flip-flop starts holding the first cycle, and its D already carries the second
        assert f"v(xf{name}.a_891_413#)={{{cycles[0].level(pin)}*vdd}}" in deck
        source = next(line for line in lines if line.startswith(f"v{name} {name}_in 0 "))
        assert source.startswith(f"v{name} {name}_in 0 pwl(0 {{{cycles[1].level(pin)}*vdd}}")
    # A0 of cycle 2 (word 1) reaches D at 1.5 periods, and the flip-flops take it at the edge of
    # cycle 1 (2 periods), so that it reaches the pin as the macro takes cycle 1
    assert cycles[2].word == 1 and cycles[1].word & 1 == 0
    assert "{1.5*per} {0*vdd} {1.5*per+100p} {1*vdd}" in next(line for line in lines if line.startswith("va0 "))
    # reads sampled before the edge after their own, as in the other decks
    assert ".meas tran v_c8_b0 find v(dout0) at={(10)*per-200p}" in deck
    assert deck.count(".meas tran v_c") == 40
    # CLK high 50 ps past half the period at the source, and one quit after the waveforms
    assert "{1.5*per+50p} {vdd} {1.5*per+50p+100p} 0" in next(line for line in lines if line.startswith("vclk "))
    assert lines.count("quit") == 1 and lines.index("quit") > lines.index("run")
    # the macro's flip-flop clocks, timed from the pin at a write's edge
    for clock in ("clk_ce", "gclk_a", "gclk_d"):
        assert f".meas tran {clock}_delay trig v(clk) val={{vdd/2}} rise=2 targ v(xdut.{clock}) val={{vdd/2}} rise=2" in lines
    assert cycles[1].op == "write"
