* a few lines of an extracted array: one cell's devices and its wire capacitors
.subckt array GWL0 BSEL_L BL_L0 BLB_L0 VDD VSS
X0 BL_L0 lwl_l0 xc_l0_0_q VSS sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.76 as=0.2 ps=1.5 w=0.42 l=0.3
Cw0 BL_L0 BLB_L0 3.0e-16
Cw1 BL_L0 VSS 2.5f
Cw2 BLB_L0 VSS 1.0f
Cw3 lwl_l0 GWL0 0.5f
Cw4 GWL0 VSS 4f
.ends array
