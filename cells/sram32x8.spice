* 32 x 8 SRAM macro with a divided word line
.subckt sram32x8 CLK CE WE A0 A1 A2 A3 A4 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 LVMODE VDD VSS

* control and self-timing
xctl CLK CE WE CE_Q WE_Q A0_Q A0_QN RBL_DONE CLK_CE GCLK_A GCLK_D ACC BSEL_L BSEL_R
+ PRE_N_L PRE_N_R PRE_N_REP WEN_L WEN_R OUT_N_L0 OUTB_N_L0 OUT_N_R0 OUTB_N_R0 SAE_L SAE_R VDD VSS control
xrep ACC LVMODE PRE_N_REP RBL_DONE VDD VSS replica

* input flip-flops
xff_ce CE CLK_CE CE_Q CE_QN VDD VSS dff
xff_we WE GCLK_A WE_Q WE_QN VDD VSS dff
xff_a0 A0 GCLK_A A0_Q A0_QN VDD VSS dff
xff_a1 A1 GCLK_A A1_Q A1_QN VDD VSS dff
xff_a2 A2 GCLK_A A2_Q A2_QN VDD VSS dff
xff_a3 A3 GCLK_A A3_Q A3_QN VDD VSS dff
xff_a4 A4 GCLK_A A4_Q A4_QN VDD VSS dff
xff_d0 DIN0 GCLK_D D0_Q D0_QN VDD VSS dff
xff_d1 DIN1 GCLK_D D1_Q D1_QN VDD VSS dff
xff_d2 DIN2 GCLK_D D2_Q D2_QN VDD VSS dff
xff_d3 DIN3 GCLK_D D3_Q D3_QN VDD VSS dff
xff_d4 DIN4 GCLK_D D4_Q D4_QN VDD VSS dff
xff_d5 DIN5 GCLK_D D5_Q D5_QN VDD VSS dff
xff_d6 DIN6 GCLK_D D6_Q D6_QN VDD VSS dff
xff_d7 DIN7 GCLK_D D7_Q D7_QN VDD VSS dff

* row decoder and array
xdec A1_Q A2_Q A3_Q A4_Q A1_QN A2_QN A3_QN A4_QN GWL0 GWL1 GWL2 GWL3 GWL4 GWL5 GWL6 GWL7
+ GWL8 GWL9 GWL10 GWL11 GWL12 GWL13 GWL14 GWL15 VDD VSS row_decoder
xarray GWL0 GWL1 GWL2 GWL3 GWL4 GWL5 GWL6 GWL7 GWL8 GWL9 GWL10 GWL11 GWL12 GWL13 GWL14 GWL15
+ BSEL_L BSEL_R
+ BL_L0 BL_L1 BL_L2 BL_L3 BL_L4 BL_L5 BL_L6 BL_L7 BLB_L0 BLB_L1 BLB_L2 BLB_L3 BLB_L4 BLB_L5 BLB_L6 BLB_L7
+ BL_R0 BL_R1 BL_R2 BL_R3 BL_R4 BL_R5 BL_R6 BL_R7 BLB_R0 BLB_R1 BLB_R2 BLB_R3 BLB_R4 BLB_R5 BLB_R6 BLB_R7
+ VDD VSS array

* left block columns
xpre_l0 BL_L0 BLB_L0 PRE_N_L VDD precharge
xpre_l1 BL_L1 BLB_L1 PRE_N_L VDD precharge
xpre_l2 BL_L2 BLB_L2 PRE_N_L VDD precharge
xpre_l3 BL_L3 BLB_L3 PRE_N_L VDD precharge
xpre_l4 BL_L4 BLB_L4 PRE_N_L VDD precharge
xpre_l5 BL_L5 BLB_L5 PRE_N_L VDD precharge
xpre_l6 BL_L6 BLB_L6 PRE_N_L VDD precharge
xpre_l7 BL_L7 BLB_L7 PRE_N_L VDD precharge
xwd_l0 D0_Q BL_L0 BLB_L0 WEN_L VDD VSS write_driver
xwd_l1 D1_Q BL_L1 BLB_L1 WEN_L VDD VSS write_driver
xwd_l2 D2_Q BL_L2 BLB_L2 WEN_L VDD VSS write_driver
xwd_l3 D3_Q BL_L3 BLB_L3 WEN_L VDD VSS write_driver
xwd_l4 D4_Q BL_L4 BLB_L4 WEN_L VDD VSS write_driver
xwd_l5 D5_Q BL_L5 BLB_L5 WEN_L VDD VSS write_driver
xwd_l6 D6_Q BL_L6 BLB_L6 WEN_L VDD VSS write_driver
xwd_l7 D7_Q BL_L7 BLB_L7 WEN_L VDD VSS write_driver
xsa_l0 BL_L0 BLB_L0 SAE_L OUT_N_L0 OUTB_N_L0 VDD VSS sense_amp
xsa_l1 BL_L1 BLB_L1 SAE_L OUT_N_L1 OUTB_N_L1 VDD VSS sense_amp
xsa_l2 BL_L2 BLB_L2 SAE_L OUT_N_L2 OUTB_N_L2 VDD VSS sense_amp
xsa_l3 BL_L3 BLB_L3 SAE_L OUT_N_L3 OUTB_N_L3 VDD VSS sense_amp
xsa_l4 BL_L4 BLB_L4 SAE_L OUT_N_L4 OUTB_N_L4 VDD VSS sense_amp
xsa_l5 BL_L5 BLB_L5 SAE_L OUT_N_L5 OUTB_N_L5 VDD VSS sense_amp
xsa_l6 BL_L6 BLB_L6 SAE_L OUT_N_L6 OUTB_N_L6 VDD VSS sense_amp
xsa_l7 BL_L7 BLB_L7 SAE_L OUT_N_L7 OUTB_N_L7 VDD VSS sense_amp

* right block columns
xpre_r0 BL_R0 BLB_R0 PRE_N_R VDD precharge
xpre_r1 BL_R1 BLB_R1 PRE_N_R VDD precharge
xpre_r2 BL_R2 BLB_R2 PRE_N_R VDD precharge
xpre_r3 BL_R3 BLB_R3 PRE_N_R VDD precharge
xpre_r4 BL_R4 BLB_R4 PRE_N_R VDD precharge
xpre_r5 BL_R5 BLB_R5 PRE_N_R VDD precharge
xpre_r6 BL_R6 BLB_R6 PRE_N_R VDD precharge
xpre_r7 BL_R7 BLB_R7 PRE_N_R VDD precharge
xwd_r0 D0_Q BL_R0 BLB_R0 WEN_R VDD VSS write_driver
xwd_r1 D1_Q BL_R1 BLB_R1 WEN_R VDD VSS write_driver
xwd_r2 D2_Q BL_R2 BLB_R2 WEN_R VDD VSS write_driver
xwd_r3 D3_Q BL_R3 BLB_R3 WEN_R VDD VSS write_driver
xwd_r4 D4_Q BL_R4 BLB_R4 WEN_R VDD VSS write_driver
xwd_r5 D5_Q BL_R5 BLB_R5 WEN_R VDD VSS write_driver
xwd_r6 D6_Q BL_R6 BLB_R6 WEN_R VDD VSS write_driver
xwd_r7 D7_Q BL_R7 BLB_R7 WEN_R VDD VSS write_driver
xsa_r0 BL_R0 BLB_R0 SAE_R OUT_N_R0 OUTB_N_R0 VDD VSS sense_amp
xsa_r1 BL_R1 BLB_R1 SAE_R OUT_N_R1 OUTB_N_R1 VDD VSS sense_amp
xsa_r2 BL_R2 BLB_R2 SAE_R OUT_N_R2 OUTB_N_R2 VDD VSS sense_amp
xsa_r3 BL_R3 BLB_R3 SAE_R OUT_N_R3 OUTB_N_R3 VDD VSS sense_amp
xsa_r4 BL_R4 BLB_R4 SAE_R OUT_N_R4 OUTB_N_R4 VDD VSS sense_amp
xsa_r5 BL_R5 BLB_R5 SAE_R OUT_N_R5 OUTB_N_R5 VDD VSS sense_amp
xsa_r6 BL_R6 BLB_R6 SAE_R OUT_N_R6 OUTB_N_R6 VDD VSS sense_amp
xsa_r7 BL_R7 BLB_R7 SAE_R OUT_N_R7 OUTB_N_R7 VDD VSS sense_amp

* output latches
xlat0 OUT_N_L0 OUTB_N_L0 OUT_N_R0 OUTB_N_R0 DOUT0 VDD VSS dout_latch
xlat1 OUT_N_L1 OUTB_N_L1 OUT_N_R1 OUTB_N_R1 DOUT1 VDD VSS dout_latch
xlat2 OUT_N_L2 OUTB_N_L2 OUT_N_R2 OUTB_N_R2 DOUT2 VDD VSS dout_latch
xlat3 OUT_N_L3 OUTB_N_L3 OUT_N_R3 OUTB_N_R3 DOUT3 VDD VSS dout_latch
xlat4 OUT_N_L4 OUTB_N_L4 OUT_N_R4 OUTB_N_R4 DOUT4 VDD VSS dout_latch
xlat5 OUT_N_L5 OUTB_N_L5 OUT_N_R5 OUTB_N_R5 DOUT5 VDD VSS dout_latch
xlat6 OUT_N_L6 OUTB_N_L6 OUT_N_R6 OUTB_N_R6 DOUT6 VDD VSS dout_latch
xlat7 OUT_N_L7 OUTB_N_L7 OUT_N_R7 OUTB_N_R7 DOUT7 VDD VSS dout_latch

* estimated wire loads outside the array, 0.1 fF/um scaled by the kit's cap corner
.param cw=0.1e-15
cclk CLK VSS {40*cw*sw_fox_cap}  $ 40 um of met2, pin to clock buffer
cclk_ce CLK_CE VSS {20*cw*sw_fox_cap}  $ 20 um of met2
cgclk_a GCLK_A VSS {100*cw*sw_fox_cap}  $ 100 um of met2 along six flip-flops
cgclk_d GCLK_D VSS {150*cw*sw_fox_cap}  $ 150 um of met2 along eight flip-flops
cce_q CE_Q VSS {30*cw*sw_fox_cap}  $ 30 um of met1
cwe_q WE_Q VSS {30*cw*sw_fox_cap}  $ 30 um of met1
ca0_q A0_Q VSS {30*cw*sw_fox_cap}  $ 30 um of met1
ca0_qn A0_QN VSS {30*cw*sw_fox_cap}  $ 30 um of met1
ca1_q A1_Q VSS {30*cw*sw_fox_cap}  $ 30 um of met1 into the predecoder
ca1_qn A1_QN VSS {30*cw*sw_fox_cap}  $ 30 um of met1
ca2_q A2_Q VSS {30*cw*sw_fox_cap}  $ 30 um of met1
ca2_qn A2_QN VSS {30*cw*sw_fox_cap}  $ 30 um of met1
ca3_q A3_Q VSS {30*cw*sw_fox_cap}  $ 30 um of met1
ca3_qn A3_QN VSS {30*cw*sw_fox_cap}  $ 30 um of met1
ca4_q A4_Q VSS {30*cw*sw_fox_cap}  $ 30 um of met1
ca4_qn A4_QN VSS {30*cw*sw_fox_cap}  $ 30 um of met1
cbsel_l BSEL_L VSS {60*cw*sw_fox_cap}  $ 60 um of met2, control to the left LWL drivers
cbsel_r BSEL_R VSS {60*cw*sw_fox_cap}  $ 60 um of met2
cacc ACC VSS {60*cw*sw_fox_cap}  $ 60 um of met2 to the replica
crbl_done RBL_DONE VSS {30*cw*sw_fox_cap}  $ 30 um of met2
cpre_n_l PRE_N_L VSS {50*cw*sw_fox_cap}  $ 50 um of met2 along eight precharges
cpre_n_r PRE_N_R VSS {50*cw*sw_fox_cap}  $ 50 um of met2
cpre_n_rep PRE_N_REP VSS {30*cw*sw_fox_cap}  $ 30 um of met2
cwen_l WEN_L VSS {50*cw*sw_fox_cap}  $ 50 um of met2 along eight write drivers
cwen_r WEN_R VSS {50*cw*sw_fox_cap}  $ 50 um of met2
csae_l SAE_L VSS {50*cw*sw_fox_cap}  $ 50 um of met2 along eight sense amplifiers
csae_r SAE_R VSS {50*cw*sw_fox_cap}  $ 50 um of met2
cd0 D0_Q VSS {100*cw*sw_fox_cap}  $ 100 um of met2 to both blocks' write drivers
cd1 D1_Q VSS {100*cw*sw_fox_cap}  $ 100 um of met2
cd2 D2_Q VSS {100*cw*sw_fox_cap}  $ 100 um of met2
cd3 D3_Q VSS {100*cw*sw_fox_cap}  $ 100 um of met2
cd4 D4_Q VSS {100*cw*sw_fox_cap}  $ 100 um of met2
cd5 D5_Q VSS {100*cw*sw_fox_cap}  $ 100 um of met2
cd6 D6_Q VSS {100*cw*sw_fox_cap}  $ 100 um of met2
cd7 D7_Q VSS {100*cw*sw_fox_cap}  $ 100 um of met2
cout_l0 OUT_N_L0 VSS {50*cw*sw_fox_cap}  $ 50 um of met2, sense amplifier to latch
coutb_l0 OUTB_N_L0 VSS {50*cw*sw_fox_cap}  $ 50 um of met2
cout_l1 OUT_N_L1 VSS {50*cw*sw_fox_cap}
coutb_l1 OUTB_N_L1 VSS {50*cw*sw_fox_cap}
cout_l2 OUT_N_L2 VSS {50*cw*sw_fox_cap}
coutb_l2 OUTB_N_L2 VSS {50*cw*sw_fox_cap}
cout_l3 OUT_N_L3 VSS {50*cw*sw_fox_cap}
coutb_l3 OUTB_N_L3 VSS {50*cw*sw_fox_cap}
cout_l4 OUT_N_L4 VSS {50*cw*sw_fox_cap}
coutb_l4 OUTB_N_L4 VSS {50*cw*sw_fox_cap}
cout_l5 OUT_N_L5 VSS {50*cw*sw_fox_cap}
coutb_l5 OUTB_N_L5 VSS {50*cw*sw_fox_cap}
cout_l6 OUT_N_L6 VSS {50*cw*sw_fox_cap}
coutb_l6 OUTB_N_L6 VSS {50*cw*sw_fox_cap}
cout_l7 OUT_N_L7 VSS {50*cw*sw_fox_cap}
coutb_l7 OUTB_N_L7 VSS {50*cw*sw_fox_cap}
cout_r0 OUT_N_R0 VSS {50*cw*sw_fox_cap}
coutb_r0 OUTB_N_R0 VSS {50*cw*sw_fox_cap}
cout_r1 OUT_N_R1 VSS {50*cw*sw_fox_cap}
coutb_r1 OUTB_N_R1 VSS {50*cw*sw_fox_cap}
cout_r2 OUT_N_R2 VSS {50*cw*sw_fox_cap}
coutb_r2 OUTB_N_R2 VSS {50*cw*sw_fox_cap}
cout_r3 OUT_N_R3 VSS {50*cw*sw_fox_cap}
coutb_r3 OUTB_N_R3 VSS {50*cw*sw_fox_cap}
cout_r4 OUT_N_R4 VSS {50*cw*sw_fox_cap}
coutb_r4 OUTB_N_R4 VSS {50*cw*sw_fox_cap}
cout_r5 OUT_N_R5 VSS {50*cw*sw_fox_cap}
coutb_r5 OUTB_N_R5 VSS {50*cw*sw_fox_cap}
cout_r6 OUT_N_R6 VSS {50*cw*sw_fox_cap}
coutb_r6 OUTB_N_R6 VSS {50*cw*sw_fox_cap}
cout_r7 OUT_N_R7 VSS {50*cw*sw_fox_cap}
coutb_r7 OUTB_N_R7 VSS {50*cw*sw_fox_cap}
cdone_l0 OUT_N_L0 VSS {30*cw*sw_fox_cap}  $ 30 um of met2, column 0 outputs to the control
cdoneb_l0 OUTB_N_L0 VSS {30*cw*sw_fox_cap}
cdone_r0 OUT_N_R0 VSS {30*cw*sw_fox_cap}
cdoneb_r0 OUTB_N_R0 VSS {30*cw*sw_fox_cap}
cdout0 DOUT0 VSS {50*cw*sw_fox_cap}  $ 50 um of met2, latch to pin
cdout1 DOUT1 VSS {50*cw*sw_fox_cap}
cdout2 DOUT2 VSS {50*cw*sw_fox_cap}
cdout3 DOUT3 VSS {50*cw*sw_fox_cap}
cdout4 DOUT4 VSS {50*cw*sw_fox_cap}
cdout5 DOUT5 VSS {50*cw*sw_fox_cap}
cdout6 DOUT6 VSS {50*cw*sw_fox_cap}
cdout7 DOUT7 VSS {50*cw*sw_fox_cap}
.ends sram32x8
