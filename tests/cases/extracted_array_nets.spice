* the nets of an extracted array that the sense_margin slice holds, each with its own load
.subckt array GWL0 GWL15 BSEL_L BSEL_R BL_L0 BLB_L0 VDD VSS
X0 BL_L0 lwl_l0 xc_L0_0_q VSS sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.76 as=0.2 ps=1.5 w=0.42 l=0.3
Cw0 BL_L0 BLB_L0 0.3f
Cw1 BL_L0 VSS 3.0f
Cw2 BLB_L0 VSS 1.5f
Cw3 lwl_l15 VSS 1.1f
Cw4 lwl_r15 VSS 1.2f
Cw5 lwl_l0 VSS 1.3f
Cw6 lwl_r0 VSS 1.4f
Cw7 GWL0 VSS 2.5f
Cw8 GWL15 VSS 2.6f
Cw9 BSEL_L VSS 4.1f
Cw10 BSEL_R VSS 4.2f
.ends array
