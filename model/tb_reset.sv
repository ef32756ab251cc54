`timescale 1ns / 1fs

// Reset test of the SRAM model: no unknown DOUT bit after the first read
module tb_reset;

  `include "tb_parameters.svh"

  logic CLK = 1'b0;
  logic CE = 1'b0;
  logic WE = 1'bx;
  logic [4:0] A = 5'bx;
  logic [7:0] DIN = 8'bx;
  logic LVMODE = 1'b0;
  real VDD;
  wire [7:0] DOUT;

  sram32x8 #(`SRAM32X8_SETS, .SEED(SEED)) dut (`SRAM32X8_PINS(DOUT));

  real period_ns = PERIOD_FAST_NS;
  integer checks = 0;
  bit first_read_started = 1'b0;
  bit armed = 1'b0;

  `include "tb_cycle.svh"

  // unknown-output checks

  // The first DOUT change after the first read's edge is that read completing.
  always @(DOUT) begin
    if (first_read_started && !armed) begin
      armed = 1'b1;
      if (DOUT !== 8'h5a) fail($sformatf("first read gave %b, not 01011010", DOUT));
    end
    if (armed) begin
      checks = checks + 1;
      if ($isunknown(DOUT)) fail($sformatf("DOUT changed to %b", DOUT));
    end
  end

  always @(CLK) begin
    if (armed) begin
      checks = checks + 1;
      if ($isunknown(DOUT)) fail($sformatf("DOUT is %b at a clock edge", DOUT));
    end
  end

  // cycles

  task automatic idle(input integer count);
    repeat (count) cycle(1'b0, 1'bx, 5'bx, 8'bx);
  endtask

  task automatic write(input logic [4:0] address, input logic [7:0] data);
    logic [7:0] held;
    held = DOUT;
    cycle(1'b1, 1'b1, address, data);
    if (DOUT !== held) fail($sformatf("a write moved DOUT from %b to %b", held, DOUT));
  endtask

  task automatic read(input logic [4:0] address, input logic [7:0] expected);
    cycle(1'b1, 1'b0, address, 8'bx);
    if (DOUT !== expected) fail($sformatf("word %0d read %b, not %b", address, DOUT, expected));
  endtask

  task automatic set_mode(input logic lv);
    idle(1);
    LVMODE = lv;
    period_ns = cycle_period_ns(lv, VDD_V);
    idle(2);
  endtask

  // run

  initial begin
    $timeformat(-9, 3, " ns", 0);
    read_sets();
    if (!(VDD_V >= VDD_MIN_FAST && VDD_V >= VDD_MIN_LV && VDD_V <= VDD_MAX))
      $fatal(1, "tb_reset: VDD_V = %g V must lie inside both modes' ranges", VDD_V);
    VDD = VDD_V;
    period_ns = cycle_period_ns(1'b0, VDD_V);

    // reset sequence
    idle(4);
    cycle(1'b1, 1'b1, 5'd0, 8'h5a);
    first_read_started = 1'b1;
    cycle(1'b1, 1'b0, 5'd0, 8'bx);
    if (!armed) fail("the first read did not complete within its cycle");

    // idle, writes, reads
    idle(3);
    write(5'd31, 8'ha5);
    write(5'd17, 8'h00);
    write(5'd6, 8'hff);
    idle(2);
    read(5'd31, 8'ha5);
    read(5'd17, 8'h00);
    write(5'd17, 8'h3c);
    read(5'd6, 8'hff);
    read(5'd0, 8'h5a);
    idle(2);

    // mode change, then both modes again
    set_mode(1'b1);
    read(5'd17, 8'h3c);
    write(5'd9, 8'h96);
    idle(1);
    read(5'd9, 8'h96);
    set_mode(1'b0);
    read(5'd31, 8'ha5);
    read(5'd9, 8'h96);
    idle(3);

    $display("reset_output_checks = %0d", checks);
    if (!armed) fail("no read completed");
    if (errors != 0) $fatal(1, "tb_reset: FAIL with %0d errors", errors);
    $display("tb_reset: PASS");
    $finish(0);
  end

  initial begin
    #1ms;
    $fatal(1, "tb_reset: FAIL, no end of test after 1 ms");
  end

endmodule
