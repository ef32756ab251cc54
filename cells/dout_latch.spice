* Read data latch shared by both blocks, set and reset by the active-low sense outputs
.subckt dout_latch OUT_N_L OUTB_N_L OUT_N_R OUTB_N_R DOUT VDD VSS

* Q = nand3(OUT_N_L, OUT_N_R, QB), feedback input next to the output
* Nothing fights while the latch flips, so it is near minimum size, and each
* input adds only 1.3 um of gate to a sense amplifier output.
xq_p1 Q OUT_N_L VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_p2 Q OUT_N_R VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_p3 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_n1 Q QB QSTACK1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xq_n2 QSTACK1 OUT_N_R QSTACK2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=1.98 ps=1.98
xq_n3 QSTACK2 OUT_N_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26

* QB = nand3(OUTB_N_L, OUTB_N_R, Q)
xqb_p1 QB OUTB_N_L VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb_p2 QB OUTB_N_R VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb_p3 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb_n1 QB Q QBSTACK1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xqb_n2 QBSTACK1 OUTB_N_R QBSTACK2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=1.98 ps=1.98
xqb_n3 QBSTACK2 OUTB_N_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26

* output buffer
xdrive_p DRIVE Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_n DRIVE Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* buf_2 input, 10 fF and 50 um of met2
* Access has about 1 ns of slack at ss in fast mode, so this driver is sized for energy.
xdout_p DOUT DRIVE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdout_n DOUT DRIVE VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends dout_latch
