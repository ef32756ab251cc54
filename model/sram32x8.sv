`timescale 1ns / 1fs

// Real-number behavioural model of the 32 x 8 SRAM macro, for system runs and the full march.
// An access starts at the rising clock edge and is self-timed: a read puts the word on DOUT one access
// time later, the access time following VDD piecewise linearly through the supplies at which the corner
// was characterised. Each corner and mode has its own parameter set, picked by CORNER. Wherever no
// transistor run backs the case the model gives X: VDD outside the mode's range at the edge, a supply
// move (DOUT until the next read), VDD below the lowest supply a macro run held (every word), a clock
// high time shorter than any that passed, a clock low shorter than the mode's CLOCK_LOW_MIN before an access,
// CE, WE, A or DIN moving inside its window (from the mode's INPUT_SETUP before a rising edge until CLK
// falls), an unknown control input, or a failed cell draw.
// Every access adds its energy to an accumulator, and energy_known drops for good where none is backed.
module sram32x8 #(
    // tt, ss, ff, sf or fs
    parameter CORNER = "",

    // One string a corner and mode, eleven comma-separated numbers in this order:
    //   access at 1.40, 1.62, 1.80 and 1.98 V (ns, negative where not characterised),
    //   shortest passing read clock high time (ns), shortest write clock high time run (ns),
    //   supply of the two times and the energies (V), read and write energy (pJ, negative when
    //   not characterised), read and write cell-fail probability.
    // model/sram32x8_corners.svh holds the characterised sets.
    parameter TT_FAST = "",
    parameter TT_LV = "",
    parameter SS_FAST = "",
    parameter SS_LV = "",
    parameter FF_FAST = "",
    parameter FF_LV = "",
    parameter SF_FAST = "",
    parameter SF_LV = "",
    parameter FS_FAST = "",
    parameter FS_LV = "",

    // supply ranges
    parameter real VDD_MIN_FAST = 1.62,
    parameter real VDD_MIN_LV = 1.40,
    parameter real VDD_MAX = 1.98,
    // The power-up and idle bench lowers the idle macro to 1.40 V and reads it back, and no
    // macro run went lower, so every word is lost below this supply.
    parameter real VDD_HOLD = 1.40,
    // Shortest clock low at the CLK pin before an access, by mode, at every corner and supply:
    // the datasheet's minimum, from the clock-low search (make clock-low) at ss and sf, -40 C,
    // plus 25%. An access after a shorter low gives X.
    parameter real CLOCK_LOW_MIN_FAST_NS = 0.4,
    parameter real CLOCK_LOW_MIN_LV_NS = 0.6,
    // CE, WE, A and DIN must stand still from this set-up time before a rising edge at the CLK pin
    // until CLK falls, by mode. The macro's flip-flops take them through the clock gate, after the
    // pin's edge, so an input that moves soon after the edge can replace the value it held there.
    // The set-up times are the datasheet's, run on the macro with the inputs moving as CLK fell
    // after the minimum clock low (make input-window).
    parameter real INPUT_SETUP_FAST_NS = 0.4,
    parameter real INPUT_SETUP_LV_NS = 0.6,

    parameter integer SEED = 1
) (
    input logic CLK,
    input logic CE,
    input logic WE,
    input logic [4:0] A,
    input logic [7:0] DIN,
    output logic [7:0] DOUT,
    input logic LVMODE,
    input real VDD,
    input wire VSS
);

  localparam integer FIELDS = 11;
  // {CE, WE, A, DIN}
  localparam integer INPUTS = 15;
  // Two supplies closer than this are one point.
  localparam real SAME_SUPPLY = 1.0e-3;
  // A clock high time this much short of the minimum still passes, so a clock of exactly the
  // characterised high time does not race the access end.
  localparam real TIME_SLACK_NS = 1.0e-3;

  logic [7:0] memory[0:31];

  // the corner's figures, index mode * 4 + supply point for the access times
  real access_table[0:7];
  real high_read[0:1];
  real high_write[0:1];
  real v_measured[0:1];
  real e_read[0:1];
  real e_write[0:1];
  real p_read[0:1];
  real p_write[0:1];
  bit ready = 1'b0;

  // energy and access counts, read hierarchically by testbenches
  real energy_pj = 0.0;
  integer reads = 0;
  integer writes = 0;
  bit energy_known = 1'b1;

  // state of the open access
  integer tag = 0;
  integer hold_due = 0;
  integer read_due = 0;
  bit access_open = 1'b0;
  bit read_pending = 1'b0;
  bit write_pending = 1'b0;
  bit access_read = 1'b0;
  real hold_ns;
  real low_min_fast_ns = CLOCK_LOW_MIN_FAST_NS;
  real low_min_lv_ns = CLOCK_LOW_MIN_LV_NS;
  real setup_fast_ns = INPUT_SETUP_FAST_NS;
  real setup_lv_ns = INPUT_SETUP_LV_NS;
  real vdd_edge = 0.0;
  realtime fall_time = 0.0;
  logic access_mode;
  logic [4:0] access_address;
  logic [7:0] access_word;
  integer seed_state = SEED;

  // input window: when each input bit last moved, the pins at the last rising edge and what the
  // access took from them (X where a bit moved within the set-up time)
  realtime input_moved[0:INPUTS-1];
  logic [INPUTS-1:0] inputs_last = 'x;
  logic [INPUTS-1:0] inputs_at_edge;
  logic [INPUTS-1:0] inputs_taken;
  bit window_open = 1'b0;
  realtime move_due = -1.0;

  // equations

  function automatic real supply_point(input integer point);
    case (point)
      0: return 1.40;
      1: return 1.62;
      2: return 1.80;
      default: return 1.98;
    endcase
  endfunction

  // negative where the mode has no characterised segment around vdd
  function automatic real access_ns(input logic lv, input real vdd);
    real t_low, t_high, v_low, v_high;
    for (int point = 0; point < 3; point++) begin
      t_low = access_table[lv * 4 + point];
      t_high = access_table[lv * 4 + point + 1];
      v_low = supply_point(point);
      v_high = supply_point(point + 1);
      if (t_low > 0.0 && t_high > 0.0 && vdd >= v_low - SAME_SUPPLY && vdd <= v_high + SAME_SUPPLY)
        return t_low + (t_high - t_low) * (vdd - v_low) / (v_high - v_low);
    end
    return -1.0;
  endfunction

  // a read's clock times follow the access time from the supply they were run at
  function automatic real read_high_ns(input logic lv, input real vdd);
    return high_read[lv] * access_ns(lv, vdd) / access_ns(lv, v_measured[lv]);
  endfunction

  function automatic bit in_range(input logic lv, input real vdd);
    return vdd >= (lv ? VDD_MIN_LV : VDD_MIN_FAST) && vdd <= VDD_MAX && access_ns(lv, vdd) > 0.0;
  endfunction

  // One draw a bit, so the failed bits follow from SEED alone.
  task automatic fail_bits(inout logic [7:0] word, input real probability);
    logic [31:0] draw;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      if (probability > 0.0) begin
        draw = $urandom(seed_state);
        if (draw / 4294967296.0 < probability) word[bit_index] = 1'bx;
      end
    end
  endtask

  task automatic add_energy(input real e_char, input real vdd, input logic lv);
    if (e_char < 0.0) energy_known = 1'b0;
    else energy_pj = energy_pj + e_char * (vdd / v_measured[lv]) * (vdd / v_measured[lv]);
  endtask

  // parameter set of the corner

  task automatic require(input bit condition, input string message);
    if (!condition) $fatal(1, "sram32x8: %s", message);
  endtask

  task automatic load_set(input logic lv, input logic [8*1024-1:0] text, input string name);
    real field[0:FIELDS-1];
    integer count;
    count = $sscanf(text, "%f,%f,%f,%f,%f,%f,%f,%f,%f,%f,%f", field[0], field[1], field[2], field[3],
                    field[4], field[5], field[6], field[7], field[8], field[9], field[10]);
    require(count == FIELDS, $sformatf("%s holds %0d numbers, not %0d", name, count, FIELDS));
    for (int point = 0; point < 4; point++) access_table[lv * 4 + point] = field[point];
    high_read[lv] = field[4];
    high_write[lv] = field[5];
    v_measured[lv] = field[6];
    e_read[lv] = field[7];
    e_write[lv] = field[8];
    p_read[lv] = field[9];
    p_write[lv] = field[10];
    require(high_read[lv] > 0.0 && high_write[lv] > 0.0, $sformatf("%s has no clock high times", name));
    require(v_measured[lv] >= (lv ? VDD_MIN_LV : VDD_MIN_FAST) - SAME_SUPPLY && v_measured[lv] <= VDD_MAX + SAME_SUPPLY,
            $sformatf("%s has its measured supply outside the mode's range", name));
    require(p_read[lv] >= 0.0 && p_read[lv] <= 1.0 && p_write[lv] >= 0.0 && p_write[lv] <= 1.0,
            $sformatf("%s has a fail probability that is not a probability", name));
  endtask

  initial begin
    logic [8*1024-1:0] fast, lv;
    require(VDD_HOLD > 0.0 && VDD_HOLD <= VDD_MIN_LV && VDD_MIN_LV <= VDD_MIN_FAST && VDD_MIN_FAST < VDD_MAX,
            "supply ranges out of order");
    require(CLOCK_LOW_MIN_FAST_NS > 0.0 && CLOCK_LOW_MIN_LV_NS > 0.0, "no shortest clock low");
    require(INPUT_SETUP_FAST_NS > 0.0 && INPUT_SETUP_LV_NS > 0.0, "no input set-up time");
    if (CORNER == "tt") begin fast = TT_FAST; lv = TT_LV; end
    else if (CORNER == "ss") begin fast = SS_FAST; lv = SS_LV; end
    else if (CORNER == "ff") begin fast = FF_FAST; lv = FF_LV; end
    else if (CORNER == "sf") begin fast = SF_FAST; lv = SF_LV; end
    else if (CORNER == "fs") begin fast = FS_FAST; lv = FS_LV; end
    else $fatal(1, "sram32x8: CORNER %0s is none of tt, ss, ff, sf and fs", CORNER);
    load_set(1'b0, fast, "the fast-mode set");
    load_set(1'b1, lv, "the low-voltage set");
    require(access_ns(1'b0, VDD_MIN_FAST) > 0.0 && access_ns(1'b0, VDD_MAX) > 0.0,
            "the fast-mode access times do not cover its range");
    require(access_ns(1'b1, VDD_MIN_LV) > 0.0 && access_ns(1'b1, VDD_MAX) > 0.0,
            "the low-voltage access times do not cover its range");
    ready = 1'b1;
  end

  // ending an access

  task automatic finish_read(input bit failed);
    logic [7:0] word;
    word = access_word;
    if (failed) word = 8'bx;
    else fail_bits(word, p_read[access_mode]);
    DOUT = word;
    read_pending = 1'b0;
  endtask

  task automatic finish_write(input bit failed);
    logic [7:0] word;
    word = access_word;
    if (failed) word = 8'bx;
    else fail_bits(word, p_write[access_mode]);
    memory[access_address] = word;
    write_pending = 1'b0;
  endtask

  // A read whose word is already on DOUT fails too when its access is cut short.
  task automatic abort_access();
    if (read_pending || (access_open && access_read)) finish_read(1'b1);
    if (write_pending) finish_write(1'b1);
    access_open = 1'b0;
  endtask

  // unknown controls: every word that the address may name and a write may have reached is lost,
  // and what might have been read is X
  task automatic corrupt(input logic we, input logic [4:0] address);
    if (we !== 1'b0)
      for (int word = 0; word < 32; word++) if (5'(word) ==? address) memory[word] = 8'bx;
    if (we !== 1'b1) DOUT = 8'bx;
  endtask

  // An input moved while CLK was still high after the edge, so the flip-flops may hold either value.
  // A read takes no DIN, and an edge with CE low that stays low starts nothing.
  task automatic disturb(input logic [INPUTS-1:0] merged);
    logic ce, we;
    logic [4:0] address;
    {ce, we, address} = merged[INPUTS-1:8];
    if (ce === 1'b0) return;
    if ($isunknown(ce) || $isunknown(we)) energy_known = 1'b0;
    if (ce === 1'b1 && we === 1'b0 && merged[INPUTS-1:8] === inputs_taken[INPUTS-1:8]) return;
    abort_access();
    corrupt(we, address);
  endtask

  function automatic real setup_ns(input logic lv);
    if (lv === 1'b0) return setup_fast_ns;
    if (lv === 1'b1) return setup_lv_ns;
    return setup_fast_ns > setup_lv_ns ? setup_fast_ns : setup_lv_ns;
  endfunction

  // below VDD_HOLD every cell and the output latch lose their state
  task automatic lose_data();
    abort_access();
    for (int word = 0; word < 32; word++) memory[word] = 8'bx;
    DOUT = 8'bx;
  endtask

  // Any other supply move ends the open access, and DOUT stays X until a read completes.
  always @(VDD) begin
    if (ready && !(VDD >= VDD_HOLD)) begin
      lose_data();
    end else if (ready && !(VDD >= vdd_edge - SAME_SUPPLY && VDD <= vdd_edge + SAME_SUPPLY)) begin
      abort_access();
      DOUT = 8'bx;
    end
  end

  // input moves

  initial for (int index = 0; index < INPUTS; index++) input_moved[index] = 0.0;

  always @(CE, WE, A, DIN) begin
    logic [INPUTS-1:0] inputs;
    inputs = {CE, WE, A, DIN};
    for (int index = 0; index < INPUTS; index++)
      if (inputs[index] !== inputs_last[index]) input_moved[index] = $realtime;
    inputs_last = inputs;
    if (ready && window_open && CLK === 1'b1) move_due <= #(TIME_SLACK_NS) $realtime;
  end

  // A move while CLK is high is judged TIME_SLACK_NS later, so that one in the same time step as
  // CLK's fall counts as after it, whichever the simulator takes first.
  always @(move_due) begin
    logic [INPUTS-1:0] merged;
    if (fall_time < move_due) begin
      merged = inputs_taken;
      for (int index = 0; index < INPUTS; index++)
        if (inputs_last[index] !== inputs_at_edge[index]) merged[index] = 1'bx;
      if (merged !== inputs_taken) disturb(merged);
    end
  end

  // access start

  always @(posedge CLK) begin
    logic ce, we, lv;
    logic [4:0] address;
    logic [7:0] data;
    real vdd, t_access;

    lv = LVMODE;
    inputs_at_edge = {CE, WE, A, DIN};
    inputs_taken = inputs_at_edge;
    for (int index = 0; index < INPUTS; index++)
      if ($realtime - input_moved[index] < setup_ns(lv) - TIME_SLACK_NS) inputs_taken[index] = 1'bx;
    {ce, we, address, data} = inputs_taken;
    window_open = 1'b1;
    vdd = VDD;
    vdd_edge = vdd;

    // A new edge ends whatever is still open, so a read slower than the cycle gives X.
    if (access_open || read_pending || write_pending) abort_access();
    if ($isunknown(ce) || $isunknown(we)) energy_known = 1'b0;

    if (!ready || !(vdd >= VDD_HOLD)) begin
      lose_data();
      if (ce !== 1'b0) energy_known = 1'b0;
    end else if (ce === 1'b0) begin
      // idle
    end else if (CLK !== 1'b1 || ce !== 1'b1 || $isunknown(we) || $isunknown(address)) begin
      corrupt(we, address);
    end else begin
      if (we) writes = writes + 1;
      else reads = reads + 1;

      if ($isunknown(lv) || !in_range(lv, vdd)) begin
        energy_known = 1'b0;
        if (we) memory[address] = 8'bx;
        else DOUT = 8'bx;
      end else if ($realtime - fall_time < (lv ? low_min_lv_ns : low_min_fast_ns) - TIME_SLACK_NS) begin
        // bitlines and replica not yet restored from the access before
        add_energy(we ? e_write[lv] : e_read[lv], vdd, lv);
        if (we) memory[address] = 8'bx;
        else DOUT = 8'bx;
      end else begin
        add_energy(we ? e_write[lv] : e_read[lv], vdd, lv);
        t_access = access_ns(lv, vdd);
        hold_ns = (we ? high_write[lv] : read_high_ns(lv, vdd)) - TIME_SLACK_NS;
        if (t_access <= 0.0 || hold_ns <= 0.0)
          $fatal(1, "sram32x8: access time %g ns, high time %g ns at VDD = %g V", t_access, hold_ns, vdd);

        tag = tag + 1;
        access_open = 1'b1;
        access_mode = lv;
        access_address = address;
        access_read = !we;
        hold_due <= #(hold_ns) tag;
        if (we) begin
          access_word = data;
          write_pending = 1'b1;
        end else begin
          access_word = memory[address];
          read_pending = 1'b1;
          read_due <= #(t_access) tag;
        end
      end
    end
  end

  // self-timed ends

  always @(hold_due) begin
    if (hold_due == tag && access_open) begin
      access_open = 1'b0;
      if (write_pending) finish_write(1'b0);
    end
  end

  always @(read_due) begin
    if (read_due == tag && read_pending) finish_read(1'b0);
  end

  // The control returns to precharge on the falling edge, so an access still open there fails.
  always @(negedge CLK) begin
    fall_time = $realtime;
    window_open = 1'b0;
    if (access_open) abort_access();
  end

endmodule
