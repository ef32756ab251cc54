`timescale 1ns / 1fs

// Pin events of a macro run replayed on the SRAM model, with DOUT printed at each sample
module tb_replay;

  parameter CORNER = "";
  // one event a line, in time order: time (ns), pin (CLK, CE, WE, A0 to A4, DIN0 to DIN7) and level,
  // or time and SAMPLE with any level
  parameter EVENTS = "";
  parameter real VDD_V = -1.0;
  parameter integer LV = -1;

  `include "sram32x8_corners.svh"

  logic CLK = 1'b0;
  logic CE = 1'b0;
  logic WE = 1'b0;
  logic [4:0] A = 5'd0;
  logic [7:0] DIN = 8'd0;
  logic LVMODE;
  real VDD;
  wire [7:0] DOUT;

  sram32x8 #(`SRAM32X8_CORNERS, .CORNER(CORNER)) dut (
      .CLK(CLK), .CE(CE), .WE(WE), .A(A), .DIN(DIN), .DOUT(DOUT), .LVMODE(LVMODE), .VDD(VDD), .VSS(1'b0));

  task automatic apply(input string pin, input integer level, input real when);
    if (level != 0 && level != 1) $fatal(1, "tb_replay: level %0d of %0s at %g ns is not 0 or 1", level, pin, when);
    if (pin == "CLK") CLK = level;
    else if (pin == "CE") CE = level;
    else if (pin == "WE") WE = level;
    else begin
      for (int index = 0; index < 8; index++) begin
        if (index < 5 && pin == $sformatf("A%0d", index)) begin
          A[index] = level;
          return;
        end
        if (pin == $sformatf("DIN%0d", index)) begin
          DIN[index] = level;
          return;
        end
      end
      $fatal(1, "tb_replay: no pin %0s", pin);
    end
  endtask

  initial begin
    integer file, count, level, events;
    real when;
    string pin;

    if (!(VDD_V > 0.0) || (LV != 0 && LV != 1)) $fatal(1, "tb_replay: VDD_V and LV (0 or 1) must be given");
    VDD = VDD_V;
    LVMODE = LV;
    file = $fopen(EVENTS, "r");
    if (file == 0) $fatal(1, "tb_replay: cannot open %0s", EVENTS);
    events = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %s %d\n", when, pin, level);
      if (count != 3) $fatal(1, "tb_replay: event %0d is not a time, a pin and a level", events + 1);
      if (when < $realtime) $fatal(1, "tb_replay: event at %g ns comes after one at %g ns", when, $realtime);
      #(when - $realtime);
      if (pin == "SAMPLE") $display("dout %.6f %b", when, DOUT);
      else apply(pin, level, when);
      events = events + 1;
    end
    $fclose(file);
    $display("events = %0d", events);
    $display("tb_replay: PASS");
    $finish(0);
  end

endmodule
