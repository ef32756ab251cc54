// Testbench parameters of the SRAM model, set with -P from the model bench or tests/cases

parameter real VDD_MIN_FAST = 1.62;
parameter real VDD_MIN_LV = 1.40;
parameter real VDD_MAX = 1.98;
parameter real VDD_LOW_FAST = -1.0;
parameter real VDD_LOW_LV = -1.0;
parameter real VDD_HIGH = -1.0;
parameter real T_ACCESS_FAST_LOW_NS = -1.0;
parameter real T_ACCESS_FAST_HIGH_NS = -1.0;
parameter real T_ACCESS_LV_LOW_NS = -1.0;
parameter real T_ACCESS_LV_HIGH_NS = -1.0;
parameter real T_HIGH_MIN_FAST_NS = -1.0;
parameter real T_HIGH_MIN_LV_NS = -1.0;
parameter real E_READ_FAST_PJ = -1.0;
parameter real E_READ_LV_PJ = -1.0;
parameter real E_WRITE_FAST_PJ = -1.0;
parameter real E_WRITE_LV_PJ = -1.0;
parameter real P_READ_FAIL_FAST = -1.0;
parameter real P_READ_FAIL_LV = -1.0;
parameter real P_WRITE_FAIL_FAST = -1.0;
parameter real P_WRITE_FAIL_LV = -1.0;
parameter integer SEED = 1;
parameter real VDD_V = -1.0;

// timing and supply parameters handed to a model instance
`define SRAM32X8_TIMING \
    .VDD_MIN_FAST(VDD_MIN_FAST), .VDD_MIN_LV(VDD_MIN_LV), .VDD_MAX(VDD_MAX), \
    .VDD_LOW_FAST(VDD_LOW_FAST), .VDD_LOW_LV(VDD_LOW_LV), .VDD_HIGH(VDD_HIGH), \
    .T_ACCESS_FAST_LOW_NS(T_ACCESS_FAST_LOW_NS), .T_ACCESS_FAST_HIGH_NS(T_ACCESS_FAST_HIGH_NS), \
    .T_ACCESS_LV_LOW_NS(T_ACCESS_LV_LOW_NS), .T_ACCESS_LV_HIGH_NS(T_ACCESS_LV_HIGH_NS), \
    .T_HIGH_MIN_FAST_NS(T_HIGH_MIN_FAST_NS), .T_HIGH_MIN_LV_NS(T_HIGH_MIN_LV_NS),

// every measured figure handed to a model instance
`define SRAM32X8_MEASURED \
    `SRAM32X8_TIMING \
    .E_READ_FAST_PJ(E_READ_FAST_PJ), .E_READ_LV_PJ(E_READ_LV_PJ), \
    .E_WRITE_FAST_PJ(E_WRITE_FAST_PJ), .E_WRITE_LV_PJ(E_WRITE_LV_PJ), \
    .P_READ_FAIL_FAST(P_READ_FAIL_FAST), .P_READ_FAIL_LV(P_READ_FAIL_LV), \
    .P_WRITE_FAIL_FAST(P_WRITE_FAIL_FAST), .P_WRITE_FAIL_LV(P_WRITE_FAIL_LV), \
    .SEED(SEED)

// the testbench's pins on a model instance, with its own data output
`define SRAM32X8_PINS(dout) \
    .CLK(CLK), .CE(CE), .WE(WE), .A(A), .DIN(DIN), .DOUT(dout), .LVMODE(LVMODE), \
    .VDD(VDD), .VSS(1'b0)
