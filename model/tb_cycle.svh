// Shared by the SRAM model's testbenches, included after their pins and period_ns are declared:
// the error count, the input drive and one clock cycle (a quarter period of set-up, half a period
// high, a quarter low).

integer errors = 0;
realtime rise_time;  // the last rising clock edge

task automatic fail(input string message);
  errors = errors + 1;
  $display("error at %0t: %s", $realtime, message);
endtask

task automatic drive(input logic ce, input logic we, input logic [4:0] address, input logic [7:0] data);
  CE = ce;
  WE = we;
  A = address;
  DIN = data;
endtask

task automatic cycle(input logic ce, input logic we, input logic [4:0] address, input logic [7:0] data);
  drive(ce, we, address, data);
  #(period_ns / 4.0);
  CLK = 1'b1;
  rise_time = $realtime;
  #(period_ns / 2.0);
  CLK = 1'b0;
  #(period_ns / 4.0);
endtask
