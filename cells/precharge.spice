* Bitline precharge and equaliser, active while PRE_N is low
.subckt precharge BL BLB PRE_N VDD
* The precharge starts inside the clock high, once a read has been sensed or a write's word
* line has closed, so minimum pull-ups have the rest of the cycle to restore a full swing.
xp1 BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* equaliser, shares the charge of a full swing before the pull-ups finish the restore
xeq BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends precharge
