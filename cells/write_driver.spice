* Write driver: pulls BL (D = 0) or BLB (D = 1) low while WEN is high
.subckt write_driver D BL BLB WEN VDD VSS
xpi DN D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni DN D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 2 um stacks against 25 fF of bitline and the cell's long pull-up
xn1 BL WEN NB VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
xn2 NB DN VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
xn3 BLB WEN NBB VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
xn4 NBB D VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
.ends write_driver
