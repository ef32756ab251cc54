* Bitline precharge and equaliser, active while PRE_N is low
.subckt precharge BL BLB PRE_N VDD
* restores 25 fF from a full write swing inside half a 10 ns cycle
xp1 BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeq BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends precharge
