`timescale 1ns / 1fs

// Real-number behavioural model of the 32 x 8 SRAM macro, for system runs and the full march.
// An access starts at the rising clock edge and is self-timed: a read puts the word on DOUT one access
// time later, the access time being a straight line in VDD through the two characterised points of the
// mode that LVMODE picks. Outside the mode's supply range, on an unknown control input, or when the clock
// falls before the access has had its minimum high time, the access gives X. Each bit of a read or write
// fails to X with the mode's cell-fail probability, and every access adds its energy to an accumulator.
module sram32x8 #(
    // supply ranges
    parameter real VDD_MIN_FAST = 1.62,
    parameter real VDD_MIN_LV = 1.40,
    parameter real VDD_MAX = 1.98,

    // characterised supplies
    parameter real VDD_LOW_FAST = -1.0,
    parameter real VDD_LOW_LV = -1.0,
    parameter real VDD_HIGH = -1.0,

    // read access, clock rise to DOUT valid
    parameter real T_ACCESS_FAST_LOW_NS = -1.0,
    parameter real T_ACCESS_FAST_HIGH_NS = -1.0,
    parameter real T_ACCESS_LV_LOW_NS = -1.0,
    parameter real T_ACCESS_LV_HIGH_NS = -1.0,

    // clock high time an access needs, at VDD_HIGH
    parameter real T_HIGH_MIN_FAST_NS = -1.0,
    parameter real T_HIGH_MIN_LV_NS = -1.0,

    // energy per access at VDD_HIGH, negative when not characterised
    parameter real E_READ_FAST_PJ = -1.0,
    parameter real E_READ_LV_PJ = -1.0,
    parameter real E_WRITE_FAST_PJ = -1.0,
    parameter real E_WRITE_LV_PJ = -1.0,

    // cell-fail probability at the mode's lowest supply
    parameter real P_READ_FAIL_FAST = -1.0,
    parameter real P_READ_FAIL_LV = -1.0,
    parameter real P_WRITE_FAIL_FAST = -1.0,
    parameter real P_WRITE_FAIL_LV = -1.0,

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

  // Two supplies closer than this are one point, and the mode's line is flat.
  localparam real SAME_SUPPLY = 1.0e-3;

  logic [7:0] memory[0:31];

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
  logic access_mode;
  logic [4:0] access_address;
  logic [7:0] access_word;
  integer seed_state = SEED;

  // equations

  function automatic real line_ns(input real vdd, input real v_low, input real t_low, input real t_high);
    if (VDD_HIGH - v_low < SAME_SUPPLY) return t_high;
    return t_high + (t_low - t_high) * (vdd - VDD_HIGH) / (v_low - VDD_HIGH);
  endfunction

  function automatic real access_ns(input logic lv, input real vdd);
    if (lv) return line_ns(vdd, VDD_LOW_LV, T_ACCESS_LV_LOW_NS, T_ACCESS_LV_HIGH_NS);
    return line_ns(vdd, VDD_LOW_FAST, T_ACCESS_FAST_LOW_NS, T_ACCESS_FAST_HIGH_NS);
  endfunction

  function automatic real high_min_ns(input logic lv, input real vdd);
    if (lv) return T_HIGH_MIN_LV_NS * access_ns(1'b1, vdd) / T_ACCESS_LV_HIGH_NS;
    return T_HIGH_MIN_FAST_NS * access_ns(1'b0, vdd) / T_ACCESS_FAST_HIGH_NS;
  endfunction

  function automatic bit in_range(input logic lv, input real vdd);
    return vdd >= (lv ? VDD_MIN_LV : VDD_MIN_FAST) && vdd <= VDD_MAX;
  endfunction

  // The fail probabilities are the mode's lowest-supply figures, applied over its whole range as a bound.
  function automatic real read_fail(input logic lv);
    return lv ? P_READ_FAIL_LV : P_READ_FAIL_FAST;
  endfunction

  function automatic real write_fail(input logic lv);
    return lv ? P_WRITE_FAIL_LV : P_WRITE_FAIL_FAST;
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

  task automatic add_energy(input real e_char, input real vdd);
    if (e_char < 0.0) energy_known = 1'b0;
    else energy_pj = energy_pj + e_char * (vdd / VDD_HIGH) * (vdd / VDD_HIGH);
  endtask

  // parameter checks

  task automatic require(input bit condition, input string message);
    if (!condition) $fatal(1, "sram32x8: %s", message);
  endtask

  initial begin
    require(VDD_MIN_LV > 0.0 && VDD_MIN_LV <= VDD_MIN_FAST && VDD_MIN_FAST < VDD_MAX,
            "supply ranges out of order");
    require(VDD_HIGH > 0.0 && VDD_HIGH <= VDD_MAX + SAME_SUPPLY, "VDD_HIGH not set inside the range");
    require(VDD_LOW_FAST >= VDD_MIN_FAST - SAME_SUPPLY && VDD_LOW_FAST <= VDD_HIGH + SAME_SUPPLY,
            "VDD_LOW_FAST not set inside the fast range and at or below VDD_HIGH");
    require(VDD_LOW_LV >= VDD_MIN_LV - SAME_SUPPLY && VDD_LOW_LV <= VDD_HIGH + SAME_SUPPLY,
            "VDD_LOW_LV not set inside the low-voltage range and at or below VDD_HIGH");
    require(T_ACCESS_FAST_LOW_NS > 0.0 && T_ACCESS_FAST_HIGH_NS > 0.0, "fast access times not set");
    require(T_ACCESS_LV_LOW_NS > 0.0 && T_ACCESS_LV_HIGH_NS > 0.0, "low-voltage access times not set");
    require(T_HIGH_MIN_FAST_NS > 0.0 && T_HIGH_MIN_LV_NS > 0.0, "minimum clock high times not set");
    require(P_READ_FAIL_FAST >= 0.0 && P_READ_FAIL_FAST <= 1.0, "P_READ_FAIL_FAST not a probability");
    require(P_READ_FAIL_LV >= 0.0 && P_READ_FAIL_LV <= 1.0, "P_READ_FAIL_LV not a probability");
    require(P_WRITE_FAIL_FAST >= 0.0 && P_WRITE_FAIL_FAST <= 1.0, "P_WRITE_FAIL_FAST not a probability");
    require(P_WRITE_FAIL_LV >= 0.0 && P_WRITE_FAIL_LV <= 1.0, "P_WRITE_FAIL_LV not a probability");
  end

  // ending an access

  task automatic finish_read(input bit failed);
    logic [7:0] word;
    word = access_word;
    if (failed) word = 8'bx;
    else fail_bits(word, read_fail(access_mode));
    DOUT = word;
    read_pending = 1'b0;
  endtask

  task automatic finish_write(input bit failed);
    logic [7:0] word;
    word = access_word;
    if (failed) word = 8'bx;
    else fail_bits(word, write_fail(access_mode));
    memory[access_address] = word;
    write_pending = 1'b0;
  endtask

  // A read whose word is already on DOUT fails too when its access is cut short.
  task automatic abort_access();
    if (read_pending || (access_open && access_read)) finish_read(1'b1);
    if (write_pending) finish_write(1'b1);
    access_open = 1'b0;
  endtask

  // unknown controls: what might have been written is lost, and what might have been read is X
  task automatic corrupt(input logic we, input logic [4:0] address);
    if (we !== 1'b0) begin
      if ($isunknown(address)) for (int word = 0; word < 32; word++) memory[word] = 8'bx;
      else memory[address] = 8'bx;
    end
    if (we !== 1'b1) DOUT = 8'bx;
  endtask

  // access start

  always @(posedge CLK) begin
    logic ce, we, lv;
    logic [4:0] address;
    logic [7:0] data;
    real vdd, t_access;

    ce = CE;
    we = WE;
    lv = LVMODE;
    address = A;
    data = DIN;
    vdd = VDD;

    // A new edge ends whatever is still open, so a read slower than the cycle gives X.
    if (access_open || read_pending || write_pending) abort_access();

    if (ce === 1'b0) begin
      // idle
    end else if (CLK !== 1'b1 || ce !== 1'b1 || $isunknown(we) || $isunknown(address)) begin
      corrupt(we, address);
    end else begin
      if (we) begin
        writes = writes + 1;
        add_energy(lv ? E_WRITE_LV_PJ : E_WRITE_FAST_PJ, vdd);
      end else begin
        reads = reads + 1;
        add_energy(lv ? E_READ_LV_PJ : E_READ_FAST_PJ, vdd);
      end

      if ($isunknown(lv) || !in_range(lv, vdd)) begin
        if (we) memory[address] = 8'bx;
        else DOUT = 8'bx;
      end else begin
        t_access = access_ns(lv, vdd);
        hold_ns = high_min_ns(lv, vdd);
        if (t_access <= 0.0 || hold_ns <= 0.0)
          $fatal(1, "sram32x8: access time %g ns at VDD = %g V", t_access, vdd);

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
    if (access_open) abort_access();
  end

endmodule
