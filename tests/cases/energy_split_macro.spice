* A few blocks of the macro, in its own style, for the energy split
.subckt sram32x8 CLK CE WE A0 DIN0
+ DOUT0 LVMODE VDD VSS

* control and self-timing
xctl CLK CE WE CE_Q WE_Q A0_Q A0_QN RBL_DONE SAE_L SAE_R
+ VDD VSS control
xrep ACC LVMODE PRE_N_REP RBL_DONE VDD VSS replica
xff_a0 A0 GCLK_A A0_Q A0_QN VDD VSS dff
XFF_D0 DIN0 GCLK_D D0_Q D0_QN VDD VSS dff
xdec A1_Q A1_QN GWL0 GWL1 VDD VSS row_decoder
xarray GWL0 GWL1 BSEL_L BSEL_R
+ BL_L0 BLB_L0 BL_R0 BLB_R0
+ VDD VSS array
xpre_l0 BL_L0 BLB_L0 PRE_N_L VDD precharge
xwd_r0 D0_Q BL_R0 BLB_R0 WEN_R VDD VSS write_driver
xsa_l0 BL_L0 BLB_L0 SAE_L OUT_N_L0 OUTB_N_L0 VDD VSS sense_amp
xsa_r0 BL_R0 BLB_R0 SAE_R OUT_N_R0 OUTB_N_R0 VDD VSS sense_amp
* a net that only begins with VDD keeps its name
xsa_r1 BL_R1 BLB_R1 SAE_R OUT_N_R1 OUTB_N_R1 VDDQ VSS sense_amp
xlat0 OUT_N_L0 OUTB_N_L0 OUT_N_R0 OUTB_N_R0 DOUT0 VDD VSS dout_latch

* a decoupling capacitor stays on the shared supply
cdecap VDD VSS 10f
.ends sram32x8
