* Bitline precharge, active while PRE_N is low
.subckt precharge BL BLB PRE_N VDD
* restores 25 fF from a full write swing well inside the precharge phase
* Each pull-up takes its bitline all the way to VDD, so no equaliser is needed.
xp1 BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends precharge
