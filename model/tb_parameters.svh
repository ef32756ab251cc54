// Testbench parameters of the SRAM model, set with -P from the model bench or tests/cases

parameter CORNER = "";
parameter TT_FAST = "";
parameter TT_LV = "";
parameter SS_FAST = "";
parameter SS_LV = "";
parameter FF_FAST = "";
parameter FF_LV = "";
parameter SF_FAST = "";
parameter SF_LV = "";
parameter FS_FAST = "";
parameter FS_LV = "";
parameter real VDD_MIN_FAST = 1.62;
parameter real VDD_MIN_LV = 1.40;
parameter real VDD_MAX = 1.98;
parameter real VDD_HOLD = 1.40;
parameter integer SEED = 1;
parameter real VDD_V = -1.0;

// every corner's sets handed to a model instance
`define SRAM32X8_SETS \
    .CORNER(CORNER), .TT_FAST(TT_FAST), .TT_LV(TT_LV), .SS_FAST(SS_FAST), .SS_LV(SS_LV), \
    .FF_FAST(FF_FAST), .FF_LV(FF_LV), .SF_FAST(SF_FAST), .SF_LV(SF_LV), .FS_FAST(FS_FAST), .FS_LV(FS_LV), \
    .VDD_MIN_FAST(VDD_MIN_FAST), .VDD_MIN_LV(VDD_MIN_LV), .VDD_MAX(VDD_MAX), .VDD_HOLD(VDD_HOLD)

// the testbench's pins on a model instance, with its own data output
`define SRAM32X8_PINS(dout) \
    .CLK(CLK), .CE(CE), .WE(WE), .A(A), .DIN(DIN), .DOUT(dout), .LVMODE(LVMODE), \
    .VDD(VDD), .VSS(1'b0)

// The testbench's own copy of the corner's figures, read from the same strings independently of the model.
real set_table[0:1][0:10];

task automatic read_sets();
  logic [8*1024-1:0] text;
  real field[0:10];
  integer count;
  for (int mode = 0; mode < 2; mode++) begin
    if (CORNER == "tt") text = mode ? TT_LV : TT_FAST;
    else if (CORNER == "ss") text = mode ? SS_LV : SS_FAST;
    else if (CORNER == "ff") text = mode ? FF_LV : FF_FAST;
    else if (CORNER == "sf") text = mode ? SF_LV : SF_FAST;
    else if (CORNER == "fs") text = mode ? FS_LV : FS_FAST;
    else $fatal(1, "testbench: CORNER %0s is none of tt, ss, ff, sf and fs", CORNER);
    count = $sscanf(text, "%f,%f,%f,%f,%f,%f,%f,%f,%f,%f,%f", field[0], field[1], field[2], field[3],
                    field[4], field[5], field[6], field[7], field[8], field[9], field[10]);
    if (count != 11) $fatal(1, "testbench: the set of mode %0d holds %0d numbers, not 11", mode, count);
    for (int index = 0; index < 11; index++) set_table[mode][index] = field[index];
  end
endtask

// access time by the characterised points: 1.40, 1.62, 1.80 and 1.98 V
function automatic real expected_access_ns(input logic lv, input real vdd);
  real supplies[0:3];
  supplies[0] = 1.40;
  supplies[1] = 1.62;
  supplies[2] = 1.80;
  supplies[3] = 1.98;
  for (int point = 0; point < 3; point++)
    if (set_table[lv][point] > 0.0 && vdd >= supplies[point] - 1.0e-3 && vdd <= supplies[point + 1] + 1.0e-3)
      return set_table[lv][point] + (set_table[lv][point + 1] - set_table[lv][point]) *
             (vdd - supplies[point]) / (supplies[point + 1] - supplies[point]);
  return -1.0;
endfunction

function automatic real expected_read_high_ns(input logic lv, input real vdd);
  return set_table[lv][4] * expected_access_ns(lv, vdd) / expected_access_ns(lv, set_table[lv][6]);
endfunction

// Each mode's clock period at a supply: the testbench's own, or longer wherever the set's read
// high time at that supply needs it, with 10% to spare, so that a slow set cuts no read.
localparam real PERIOD_FAST_NS = 10.0;
localparam real PERIOD_LV_NS = 20.0;

function automatic real cycle_period_ns(input logic lv, input real vdd);
  real period;
  period = lv ? PERIOD_LV_NS : PERIOD_FAST_NS;
  if (expected_access_ns(lv, vdd) > 0.0) begin
    if (2.2 * expected_read_high_ns(lv, vdd) > period) period = 2.2 * expected_read_high_ns(lv, vdd);
  end
  return period;
endfunction
