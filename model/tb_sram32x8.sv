`timescale 1ns / 1fs

// Full march of the SRAM model in both modes, with supply, cell-fail, clock, input window, energy and hold checks
module tb_sram32x8;

  `include "tb_parameters.svh"

  // The supply checks sit at fixed points below each range, and the cell-fail check mid-range.
  localparam real VDD_BELOW_FAST = 1.50;
  localparam real VDD_BELOW_LV = 1.30;
  localparam real VDD_INSIDE_LV = 1.50;
  localparam real VDD_ABOVE = 2.10;
  localparam real VDD_BOTH = (VDD_MIN_FAST + VDD_MAX) / 2.0;
  localparam real VDD_MOVE = 0.05;
  localparam real TIME_TOLERANCE_NS = 1.0e-3;

  logic CLK = 1'b0;
  logic CE = 1'b0;
  logic WE = 1'b0;
  logic [4:0] A = 5'd0;
  logic [7:0] DIN = 8'd0;
  logic LVMODE = 1'b0;
  real VDD;
  wire [7:0] DOUT, DOUT_FAST_FAIL, DOUT_LV_FAIL;

  sram32x8 #(`SRAM32X8_SETS, .SEED(SEED)) dut (`SRAM32X8_PINS(DOUT));

  // Cell-fail instances, each failing every read bit in one mode only. Their probabilities are
  // set over the parsed sets before the first edge.
  sram32x8 #(`SRAM32X8_SETS, .SEED(SEED)) fast_fail (`SRAM32X8_PINS(DOUT_FAST_FAIL));
  sram32x8 #(`SRAM32X8_SETS, .SEED(SEED)) lv_fail (`SRAM32X8_PINS(DOUT_LV_FAIL));

  real period_ns = PERIOD_FAST_NS;
  realtime bit_change[8];

  for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : dout_bits
    always @(DOUT[bit_index]) bit_change[bit_index] = $realtime;
  end

  // Word pairs (2k, 2k + 1) hold a value and its complement, so every second read flips all bits.
  function automatic logic [7:0] pattern(input integer word);
    logic [3:0] row;
    row = word[4:1];
    return word[0] ? ~{1'b0, row, 3'b101} : {1'b0, row, 3'b101};
  endfunction

  function automatic bit all_x(input logic [7:0] value);
    return value === 8'bx;
  endfunction

  // errors and one clock cycle

  `include "tb_cycle.svh"

  task automatic idle(input integer count);
    repeat (count) cycle(1'b0, 1'b0, 5'bx, 8'bx);
  endtask

  task automatic set_mode(input logic lv, input real vdd);
    idle(1);
    LVMODE = lv;
    period_ns = cycle_period_ns(lv, vdd);
    VDD = vdd;
    idle(2);
  endtask

  // A read whose word is the complement of the word before gives an access time in delay_ns,
  // which is negative otherwise.
  task automatic read(input logic [4:0] address, output logic [7:0] value, output real delay_ns);
    logic [7:0] previous;
    previous = DOUT;
    cycle(1'b1, 1'b0, address, 8'bx);
    value = DOUT;
    delay_ns = -1.0;
    if (!$isunknown(previous) && value === ~previous) begin
      for (int bit_index = 0; bit_index < 8; bit_index++)
        if (bit_change[bit_index] - rise_time > delay_ns) delay_ns = bit_change[bit_index] - rise_time;
    end
  endtask

  // march in one mode

  task automatic march(input logic lv, input string name);
    integer words_ok, complement_reads;
    bit [31:0] word_ok;
    logic [7:0] value;
    real delay_ns, access_ns, energy_start, e_write_pj, e_read_pj;
    integer count_start;

    set_mode(lv, VDD_V);
    word_ok = '1;
    complement_reads = 0;
    access_ns = -1.0;
    e_write_pj = 0.0;
    e_read_pj = 0.0;

    for (int pass = 0; pass < 2; pass++) begin
      energy_start = dut.energy_pj;
      count_start = dut.writes;
      for (int word = 0; word < 32; word++) cycle(1'b1, 1'b1, word, pass ? ~pattern(word) : pattern(word));
      e_write_pj = e_write_pj + (dut.energy_pj - energy_start) / (dut.writes - count_start) / 2.0;

      energy_start = dut.energy_pj;
      count_start = dut.reads;
      for (int word = 0; word < 32; word++) begin
        read(word, value, delay_ns);
        if (value !== (pass ? ~pattern(word) : pattern(word))) word_ok[word] = 1'b0;
        if (delay_ns > 0.0) begin
          complement_reads = complement_reads + 1;
          if (delay_ns > access_ns) access_ns = delay_ns;
        end
      end
      e_read_pj = e_read_pj + (dut.energy_pj - energy_start) / (dut.reads - count_start) / 2.0;
    end

    words_ok = $countones(word_ok);
    $display("march_words_ok_%s = %0d", name, words_ok);
    if (words_ok != 32) fail($sformatf("%s march read %0d of 32 words back in both passes", name, words_ok));

    if (complement_reads == 0) begin
      fail($sformatf("%s march gave no read that flips every bit", name));
    end else begin
      $display("model_access_%s_ns = %.6f", name, access_ns);
      if (access_ns - expected_access_ns(lv, VDD_V) > TIME_TOLERANCE_NS ||
          expected_access_ns(lv, VDD_V) - access_ns > TIME_TOLERANCE_NS)
        fail($sformatf("%s access %.6f ns, the characterised points give %.6f ns", name, access_ns,
                       expected_access_ns(lv, VDD_V)));
    end

    if (set_table[lv][7] >= 0.0) $display("model_e_read_%s_pj = %.6f", name, e_read_pj);
    if (set_table[lv][8] >= 0.0) $display("model_e_write_%s_pj = %.6f", name, e_write_pj);
  endtask

  // the figures the model took from its set, against the testbench's own reading of it

  task automatic hand_off_check(input logic lv, input string name);
    real taken[4:10];
    taken[4] = dut.high_read[lv];
    taken[5] = dut.high_write[lv];
    taken[6] = dut.v_measured[lv];
    taken[7] = dut.e_read[lv];
    taken[8] = dut.e_write[lv];
    taken[9] = dut.p_read[lv];
    taken[10] = dut.p_write[lv];
    $display("model_p_read_fail_%s = %g", name, taken[9]);
    $display("model_p_write_fail_%s = %g", name, taken[10]);
    for (int index = 4; index < 11; index++) begin
      if (taken[index] != set_table[lv][index])
        fail($sformatf("the %s model took %g for field %0d of its set, which holds %g", name, taken[index],
                       index, set_table[lv][index]));
    end
  endtask

  // supply range

  task automatic supply_checks();
    logic [7:0] value;
    real delay_ns;
    bit low_fast_x, low_lv_x, low_write_x, high_x, inside_lv_clean;

    set_mode(1'b0, VDD_BELOW_FAST);
    read(5'd3, value, delay_ns);
    low_fast_x = all_x(value);

    set_mode(1'b1, VDD_INSIDE_LV);
    read(5'd4, value, delay_ns);
    inside_lv_clean = value === ~pattern(4);

    set_mode(1'b0, VDD_BOTH);
    read(5'd8, value, delay_ns);
    if (value !== ~pattern(8)) fail("a fast-mode read inside the range was not clean");
    set_mode(1'b0, VDD_ABOVE);
    read(5'd9, value, delay_ns);
    high_x = all_x(value);

    // below the low-voltage range every word is lost as well
    set_mode(1'b1, VDD_BELOW_LV);
    read(5'd5, value, delay_ns);
    low_lv_x = all_x(value);
    cycle(1'b1, 1'b1, 5'd6, 8'h0f);

    set_mode(1'b1, VDD_INSIDE_LV);
    cycle(1'b1, 1'b1, 5'd7, 8'h70);
    read(5'd7, value, delay_ns);
    inside_lv_clean = inside_lv_clean && value === 8'h70;
    read(5'd6, value, delay_ns);
    low_write_x = all_x(value);

    $display("supply_low_fast_x = %0d", low_fast_x);
    $display("supply_low_lv_x = %0d", low_lv_x);
    $display("supply_low_write_x = %0d", low_write_x);
    $display("supply_high_x = %0d", high_x);
    $display("supply_inside_lv_clean = %0d", inside_lv_clean);
    if (!low_fast_x) fail("a fast-mode read below the fast range was not X");
    if (!low_lv_x) fail("a low-voltage read below the low-voltage range was not X");
    if (!low_write_x) fail("a write below the low-voltage range did not store X");
    if (!high_x) fail("a read above the range was not X");
    if (!inside_lv_clean) fail("a low-voltage read inside its range was not clean");
  endtask

  // cell-fail probability

  // Each instance reads clean in one mode first, so its X in the other mode is the failure draw
  // and not the power-up state.
  task automatic fail_model_check();
    logic [7:0] value;
    real delay_ns;
    bit fast_x, lv_x, clean;

    set_mode(1'b0, VDD_BOTH);
    cycle(1'b1, 1'b1, 5'd10, 8'h3c);
    cycle(1'b1, 1'b1, 5'd11, 8'hc3);
    read(5'd10, value, delay_ns);
    clean = value === 8'h3c && DOUT_LV_FAIL === 8'h3c;
    fast_x = all_x(DOUT_FAST_FAIL);

    set_mode(1'b1, VDD_BOTH);
    read(5'd11, value, delay_ns);
    clean = clean && value === 8'hc3 && DOUT_FAST_FAIL === 8'hc3;
    lv_x = all_x(DOUT_LV_FAIL);

    set_mode(1'b0, VDD_BOTH);
    read(5'd10, value, delay_ns);
    clean = clean && value === 8'h3c && DOUT_LV_FAIL === 8'h3c;
    fast_x = fast_x && all_x(DOUT_FAST_FAIL);

    $display("fail_model_fast_x = %0d", fast_x);
    $display("fail_model_lv_x = %0d", lv_x);
    if (!fast_x) fail("a fast-mode read fail probability of 1 gave a known bit");
    if (!lv_x) fail("a low-voltage read fail probability of 1 gave a known bit");
    if (!clean) fail("a mode with no cell failure read a wrong word");
  endtask

  // unknown controls and a short clock high time

  task automatic short_cycle(input logic we, input logic [4:0] address, input logic [7:0] data,
                             input real high_ns);
    drive(1'b1, we, address, data);
    #(period_ns / 4.0);
    CLK = 1'b1;
    #(high_ns);
    CLK = 1'b0;
    #(period_ns * 0.75 - high_ns);
  endtask

  task automatic control_checks();
    logic [7:0] value;
    real delay_ns;
    bit ce_x, we_x, address_x, clean;

    set_mode(1'b0, VDD_BOTH);
    cycle(1'b1, 1'b1, 5'd12, 8'h55);
    cycle(1'b1, 1'b1, 5'd13, 8'haa);

    read(5'd12, value, delay_ns);
    clean = value === 8'h55;
    cycle(1'bx, 1'b0, 5'd13, 8'bx);
    ce_x = all_x(DOUT);

    read(5'd13, value, delay_ns);
    clean = clean && value === 8'haa;
    cycle(1'b1, 1'bx, 5'd12, 8'h0f);
    we_x = all_x(DOUT);
    read(5'd13, value, delay_ns);
    clean = clean && value === 8'haa;
    read(5'd12, value, delay_ns);
    we_x = we_x && all_x(value);

    cycle(1'b1, 1'b1, 5'bx, 8'h42);
    address_x = 1'b1;
    for (int word = 0; word < 32; word += 7) begin
      read(word, value, delay_ns);
      address_x = address_x && all_x(value);
    end

    $display("unknown_ce_x = %0d", ce_x);
    $display("unknown_we_x = %0d", we_x);
    $display("unknown_address_write_x = %0d", address_x);
    if (!ce_x) fail("an unknown CE did not give X on DOUT");
    if (!we_x) fail("an unknown WE did not give X on DOUT and in the word");
    if (!address_x) fail("a write to an unknown address did not make the memory X");
    if (!clean) fail("a read between the control checks was wrong");
  endtask

  // Clock high times 10% either side of each mode's shortest read and write: reads scale with the
  // access time at this supply, writes keep the high time they were run with.
  task automatic clock_high_checks(input logic lv, input string name);
    logic [7:0] value;
    real delay_ns, read_high_ns, write_high_ns;
    bit short_read_x, long_read_clean, short_write_x, long_write_clean;

    set_mode(lv, VDD_BOTH);
    read_high_ns = expected_read_high_ns(lv, VDD_BOTH);
    write_high_ns = set_table[lv][5];
    cycle(1'b1, 1'b1, 5'd16, 8'h5a);
    cycle(1'b1, 1'b1, 5'd17, 8'ha5);

    read(5'd16, value, delay_ns);
    short_cycle(1'b0, 5'd17, 8'bx, 0.9 * read_high_ns);
    short_read_x = all_x(DOUT);
    short_cycle(1'b0, 5'd17, 8'bx, 1.1 * read_high_ns);
    long_read_clean = DOUT === 8'ha5;

    short_cycle(1'b1, 5'd18, 8'h81, 0.9 * write_high_ns);
    short_cycle(1'b1, 5'd19, 8'h18, 1.1 * write_high_ns);
    read(5'd18, value, delay_ns);
    short_write_x = all_x(value);
    read(5'd19, value, delay_ns);
    long_write_clean = value === 8'h18;

    $display("short_high_read_x_%s = %0d", name, short_read_x);
    $display("long_high_read_clean_%s = %0d", name, long_read_clean);
    $display("short_high_write_x_%s = %0d", name, short_write_x);
    $display("long_high_write_clean_%s = %0d", name, long_write_clean);
    if (!short_read_x) fail($sformatf("a %s read 10%% short of its clock high time was not X", name));
    if (!long_read_clean) fail($sformatf("a %s read 10%% over its clock high time was wrong", name));
    if (!short_write_x) fail($sformatf("a %s write 10%% short of its clock high time did not store X", name));
    if (!long_write_clean) fail($sformatf("a %s write 10%% over its clock high time was wrong", name));
  endtask

  // Clock low times 10% either side of the mode's shortest low before an access, at every supply.
  // Each check repeats one access after the low, so that no input moves inside its window.
  task automatic access_after_low(input logic we, input logic [4:0] address, input logic [7:0] data,
                                  input real low_ns);
    drive(1'b1, we, address, data);
    #(period_ns / 4.0);
    CLK = 1'b1;
    #(period_ns / 2.0);
    CLK = 1'b0;
    #(low_ns);
    CLK = 1'b1;
    rise_time = $realtime;
    #(period_ns / 2.0);
    CLK = 1'b0;
    #(period_ns / 4.0);
  endtask

  task automatic clock_low_checks(input logic lv, input string name);
    logic [7:0] value;
    real delay_ns, low_ns;
    bit short_read_x, long_read_clean, short_write_x, long_write_clean;

    set_mode(lv, VDD_BOTH);
    low_ns = lv ? dut.low_min_lv_ns : dut.low_min_fast_ns;
    cycle(1'b1, 1'b1, 5'd22, 8'h3c);
    cycle(1'b1, 1'b1, 5'd23, 8'hc3);

    access_after_low(1'b0, 5'd23, 8'bx, 0.9 * low_ns);
    short_read_x = all_x(DOUT);
    access_after_low(1'b0, 5'd23, 8'bx, 1.1 * low_ns);
    long_read_clean = DOUT === 8'hc3;

    access_after_low(1'b1, 5'd22, 8'h42, 0.9 * low_ns);
    read(5'd22, value, delay_ns);
    short_write_x = all_x(value);
    access_after_low(1'b1, 5'd23, 8'h24, 1.1 * low_ns);
    read(5'd23, value, delay_ns);
    long_write_clean = value === 8'h24;

    $display("short_low_read_x_%s = %0d", name, short_read_x);
    $display("long_low_read_clean_%s = %0d", name, long_read_clean);
    $display("short_low_write_x_%s = %0d", name, short_write_x);
    $display("long_low_write_clean_%s = %0d", name, long_write_clean);
    if (!short_read_x) fail($sformatf("a %s read after a clock low 10%% short of its minimum was not X", name));
    if (!long_read_clean) fail($sformatf("a %s read after a clock low 10%% over its minimum was wrong", name));
    if (!short_write_x) fail($sformatf("a %s write after a clock low 10%% short of its minimum did not store X", name));
    if (!long_write_clean) fail($sformatf("a %s write after a clock low 10%% over its minimum was wrong", name));
  endtask

  // Inputs moving near the rising edge. The set-up checks take A0 or DIN to their values 10% either
  // side of the mode's set-up time before the edge; the hold checks move them while CLK is high, as a
  // flip-flop on the same edge does, or as CLK falls.
  task automatic late_inputs(input logic we, input logic [4:0] stale_address, input logic [7:0] stale_data,
                             input logic [4:0] address, input logic [7:0] data, input real lead_ns);
    drive(1'b1, we, stale_address, stale_data);
    #(period_ns / 4.0 - lead_ns);
    A = address;
    DIN = data;
    #(lead_ns);
    CLK = 1'b1;
    rise_time = $realtime;
    #(period_ns / 2.0);
    CLK = 1'b0;
    #(period_ns / 4.0);
  endtask

  // A lag of half a period or more moves the inputs as CLK falls.
  task automatic moving_inputs(input logic we, input logic [4:0] address, input logic [7:0] data,
                               input logic [4:0] next_address, input logic [7:0] next_data, input real lag_ns);
    drive(1'b1, we, address, data);
    #(period_ns / 4.0);
    CLK = 1'b1;
    rise_time = $realtime;
    if (lag_ns < period_ns / 2.0) begin
      #(lag_ns);
      A = next_address;
      DIN = next_data;
      #(period_ns / 2.0 - lag_ns);
      CLK = 1'b0;
    end else begin
      #(period_ns / 2.0);
      CLK = 1'b0;
      A = next_address;
      DIN = next_data;
    end
    #(period_ns / 4.0);
  endtask

  task automatic input_window_checks(input logic lv, input string name);
    logic [7:0] value, other;
    real delay_ns, setup_ns;
    bit setup_read_x, setup_read_clean, setup_write_x, setup_write_clean;
    bit hold_read_x, hold_write_x, hold_din_read_clean, fall_clean;

    set_mode(lv, VDD_BOTH);
    setup_ns = lv ? dut.setup_lv_ns : dut.setup_fast_ns;
    cycle(1'b1, 1'b1, 5'd24, 8'h5a);
    cycle(1'b1, 1'b1, 5'd25, 8'ha5);
    cycle(1'b1, 1'b1, 5'd29, 8'h77);
    cycle(1'b1, 1'b1, 5'd31, 8'h11);

    late_inputs(1'b0, 5'd24, 8'bx, 5'd25, 8'bx, 0.9 * setup_ns);
    setup_read_x = all_x(DOUT);
    late_inputs(1'b0, 5'd24, 8'bx, 5'd25, 8'bx, 1.1 * setup_ns);
    setup_read_clean = DOUT === 8'ha5;
    late_inputs(1'b1, 5'd26, 8'h00, 5'd26, 8'hff, 0.9 * setup_ns);
    read(5'd26, value, delay_ns);
    setup_write_x = all_x(value);
    late_inputs(1'b1, 5'd27, 8'h00, 5'd27, 8'h3c, 1.1 * setup_ns);
    read(5'd27, value, delay_ns);
    setup_write_clean = value === 8'h3c;

    // a flip-flop's clock to Q after the edge
    moving_inputs(1'b0, 5'd24, 8'bx, 5'd25, 8'bx, 0.2);
    hold_read_x = all_x(DOUT);
    moving_inputs(1'b1, 5'd28, 8'h81, 5'd29, 8'h18, 0.2);
    read(5'd28, value, delay_ns);
    read(5'd29, other, delay_ns);
    hold_write_x = all_x(value) && all_x(other);
    moving_inputs(1'b0, 5'd24, 8'h00, 5'd24, 8'hff, 0.2);
    hold_din_read_clean = DOUT === 8'h5a;

    moving_inputs(1'b1, 5'd30, 8'h99, 5'd31, 8'h66, period_ns / 2.0);
    moving_inputs(1'b0, 5'd30, 8'bx, 5'd31, 8'bx, period_ns / 2.0);
    fall_clean = DOUT === 8'h99;
    read(5'd31, value, delay_ns);
    fall_clean = fall_clean && value === 8'h11;

    $display("setup_read_x_%s = %0d", name, setup_read_x);
    $display("setup_read_clean_%s = %0d", name, setup_read_clean);
    $display("setup_write_x_%s = %0d", name, setup_write_x);
    $display("setup_write_clean_%s = %0d", name, setup_write_clean);
    $display("hold_read_x_%s = %0d", name, hold_read_x);
    $display("hold_write_x_%s = %0d", name, hold_write_x);
    $display("hold_din_read_clean_%s = %0d", name, hold_din_read_clean);
    $display("fall_clean_%s = %0d", name, fall_clean);
    if (!setup_read_x) fail($sformatf("a %s read whose address came 10%% inside the set-up time was not X", name));
    if (!setup_read_clean) fail($sformatf("a %s read whose address came 10%% before the set-up time was wrong", name));
    if (!setup_write_x) fail($sformatf("a %s write whose data came 10%% inside the set-up time did not store X", name));
    if (!setup_write_clean) fail($sformatf("a %s write whose data came 10%% before the set-up time was wrong", name));
    if (!hold_read_x) fail($sformatf("a %s read whose address moved 0.2 ns after the edge was not X", name));
    if (!hold_write_x) fail($sformatf("a %s write whose address moved 0.2 ns after the edge left a clean word", name));
    if (!hold_din_read_clean) fail($sformatf("a %s read whose DIN moved while CLK was high was wrong", name));
    if (!fall_clean) fail($sformatf("a %s access whose inputs moved as CLK fell was wrong", name));
  endtask

  // A supply move between edges: DOUT is X until a read completes, a move within a millivolt
  // keeps it, and a write does not bring it back.
  task automatic supply_move_checks();
    logic [7:0] value;
    real delay_ns;
    bit small_kept, moved_x, write_x, read_clean;

    set_mode(1'b0, VDD_BOTH);
    cycle(1'b1, 1'b1, 5'd24, 8'h81);
    read(5'd24, value, delay_ns);

    VDD = VDD_BOTH + 0.5e-3;
    #(period_ns / 2.0);
    small_kept = DOUT === 8'h81;
    VDD = VDD_BOTH + VDD_MOVE;
    #(period_ns / 2.0);
    moved_x = all_x(DOUT);
    cycle(1'b1, 1'b1, 5'd25, 8'h18);
    write_x = all_x(DOUT);
    read(5'd24, value, delay_ns);
    read_clean = value === 8'h81;
    VDD = VDD_BOTH;
    idle(1);

    $display("supply_small_move_kept = %0d", small_kept);
    $display("supply_move_dout_x = %0d", moved_x);
    $display("supply_move_write_x = %0d", write_x);
    $display("supply_move_read_clean = %0d", read_clean);
    if (!small_kept) fail("a supply move within the tolerance made DOUT X");
    if (!moved_x) fail("a supply move between edges left DOUT known");
    if (!write_x) fail("a write after a supply move made DOUT known");
    if (!read_clean) fail("a read after a supply move was wrong");
  endtask

  // energy_known stays cleared once cleared, so every case starts from a set flag.
  task automatic energy_checks();
    logic [7:0] value;
    real delay_ns;
    bit ce_x, we_x, above, below, flag_right;
    string kind_name, mode_name;

    set_mode(1'b0, VDD_BOTH);
    dut.energy_known = 1'b1;
    cycle(1'bx, 1'b0, 5'd26, 8'bx);
    ce_x = !dut.energy_known;
    dut.energy_known = 1'b1;
    cycle(1'b1, 1'bx, 5'd26, 8'bx);
    we_x = !dut.energy_known;

    set_mode(1'b0, VDD_ABOVE);
    dut.energy_known = 1'b1;
    read(5'd9, value, delay_ns);
    above = !dut.energy_known;
    set_mode(1'b0, VDD_BELOW_FAST);
    dut.energy_known = 1'b1;
    read(5'd9, value, delay_ns);
    below = !dut.energy_known;

    // inside the range the flag stays set exactly where the set holds the energy
    for (int mode = 0; mode < 2; mode++) begin
      for (int kind = 0; kind < 2; kind++) begin
        set_mode(mode, VDD_BOTH);
        dut.energy_known = 1'b1;
        if (kind) cycle(1'b1, 1'b1, 5'd26, 8'h26);
        else read(5'd9, value, delay_ns);
        flag_right = dut.energy_known === (set_table[mode][kind ? 8 : 7] >= 0.0);
        kind_name = kind ? "write" : "read";
        mode_name = mode ? "lv" : "fast";
        $display("energy_flag_%0s_%0s = %0d", kind_name, mode_name, flag_right);
        if (!flag_right) fail($sformatf("energy_known is %0d after a %0s in mode %0d, whose set holds %g pJ",
                                        dut.energy_known, kind_name, mode, set_table[mode][kind ? 8 : 7]));
      end
    end

    $display("energy_unknown_ce_x = %0d", ce_x);
    $display("energy_unknown_we_x = %0d", we_x);
    $display("energy_unknown_above = %0d", above);
    $display("energy_unknown_below = %0d", below);
    if (!ce_x) fail("a cycle with X on CE left the energy known");
    if (!we_x) fail("a cycle with X on WE left the energy known");
    if (!above) fail("a read above the range left the energy known");
    if (!below) fail("a read below the range left the energy known");
  endtask

  // Supply dips between clock edges just above and just below the lowest supply a macro run
  // held. Last, since the deep dip clears the memory.
  task automatic hold_checks();
    logic [7:0] value;
    real delay_ns;
    bit kept, lost;

    set_mode(1'b1, VDD_BOTH);
    cycle(1'b1, 1'b1, 5'd20, 8'h99);
    cycle(1'b1, 1'b1, 5'd21, 8'h66);
    read(5'd20, value, delay_ns);

    VDD = VDD_HOLD + 0.02;
    #(period_ns / 2.0);
    VDD = VDD_BOTH;
    read(5'd21, value, delay_ns);
    kept = value === 8'h66;

    VDD = VDD_HOLD - 0.02;
    #(period_ns / 20.0);
    VDD = VDD_BOTH;
    read(5'd20, value, delay_ns);
    lost = all_x(value);
    read(5'd21, value, delay_ns);
    lost = lost && all_x(value);

    $display("hold_kept = %0d", kept);
    $display("hold_lost_x = %0d", lost);
    if (!kept) fail("a dip to just above the lowest held supply lost a word");
    if (!lost) fail("a dip to just below the lowest held supply kept a word");
  endtask

  // run

  initial begin
    logic [7:0] value;
    real delay_ns;

    $timeformat(-9, 3, " ns", 0);
    read_sets();
    if (!(VDD_V >= VDD_MIN_FAST && VDD_V >= VDD_MIN_LV && VDD_V <= VDD_MAX))
      $fatal(1, "tb_sram32x8: VDD_V = %g V must lie inside both modes' ranges", VDD_V);
    VDD = VDD_V;

    #0.5;
    for (int mode = 0; mode < 2; mode++) begin
      fast_fail.p_read[mode] = mode ? 0.0 : 1.0;
      lv_fail.p_read[mode] = mode ? 1.0 : 0.0;
      fast_fail.p_write[mode] = 0.0;
      lv_fail.p_write[mode] = 0.0;
    end
    #0.5;
    if (!all_x(DOUT)) fail("DOUT did not power up unknown");
    idle(3);
    read(5'd0, value, delay_ns);
    if (!all_x(value)) fail("an unwritten word did not read X");
    $display("powerup_x = %0d", errors == 0);

    hand_off_check(1'b0, "fast");
    hand_off_check(1'b1, "lv");
    march(1'b0, "fast");
    march(1'b1, "lv");
    supply_checks();
    fail_model_check();
    control_checks();
    clock_high_checks(1'b0, "fast");
    clock_high_checks(1'b1, "lv");
    clock_low_checks(1'b0, "fast");
    clock_low_checks(1'b1, "lv");
    input_window_checks(1'b0, "fast");
    input_window_checks(1'b1, "lv");
    supply_move_checks();
    energy_checks();
    hold_checks();

    if (errors != 0) $fatal(1, "tb_sram32x8: FAIL with %0d errors", errors);
    $display("tb_sram32x8: PASS");
    $finish(0);
  end

  initial begin
    #1ms;
    $fatal(1, "tb_sram32x8: FAIL, no end of test after 1 ms");
  end

endmodule
