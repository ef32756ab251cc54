* Replica word line and bitline that time the read
.subckt replica ACC LVMODE PRE_N_REP RBL_DONE VDD VSS

* replica word lines, LWL drivers on a selected row
* RWL_FAST carries the fast-mode taps and rises in fast mode only, so that no idle tap
* fights the low-voltage tap. Each line carries 16 access gates and the drawn LWL's
* extracted wire, so both track the far LWL.
xrwl VDD ACC RWL VDD VSS lwl_driver
xrwlf LVMODE_N ACC RWL_FAST VDD VSS lwl_driver
crwl RWL VSS {15.8e-15*sw_fox_cap}
crwlf RWL_FAST VSS {15.8e-15*sw_fox_cap}

* mode select, minimum, it drives the tap inputs and one nand input
xlvmp LVMODE_N LVMODE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlvmn LVMODE_N LVMODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap in both modes
* One tap sets the low-voltage delay, at least 1.5 times the fast one at the
* same supply.
xtap0 VDD TAP0 RBL RWL VDD VSS bitcell_half
* fast-mode taps
* With LVMODE = 1 their word line stays low and their storage side sits high.
xtap1 LVMODE_N TAP1 RBL RWL_FAST VDD VSS bitcell_half
xtap2 LVMODE_N TAP2 RBL RWL_FAST VDD VSS bitcell_half
xtap3 LVMODE_N TAP3 RBL RWL_FAST VDD VSS bitcell_half
xtap4 LVMODE_N TAP4 RBL RWL_FAST VDD VSS bitcell_half
xtap5 LVMODE_N TAP5 RBL RWL_FAST VDD VSS bitcell_half
xtap6 LVMODE_N TAP6 RBL RWL_FAST VDD VSS bitcell_half
xtap7 LVMODE_N TAP7 RBL RWL_FAST VDD VSS bitcell_half
* rest of the row, RWL load only
* Their bit side is tied to VDD and their storage side held high, so they
* draw no current.
xgate0 VSS GATE0 VDD RWL VDD VSS bitcell_half
xgate1 VSS GATE1 VDD RWL VDD VSS bitcell_half
xgate2 VSS GATE2 VDD RWL VDD VSS bitcell_half
xgate3 VSS GATE3 VDD RWL VDD VSS bitcell_half
xgate4 VSS GATE4 VDD RWL VDD VSS bitcell_half
xgate5 VSS GATE5 VDD RWL VDD VSS bitcell_half
xgate6 VSS GATE6 VDD RWL VDD VSS bitcell_half
xgate7 VSS GATE7 VDD RWL VDD VSS bitcell_half
xgate8 VSS GATE8 VDD RWL VDD VSS bitcell_half
xgate9 VSS GATE9 VDD RWL VDD VSS bitcell_half
xgate10 VSS GATE10 VDD RWL VDD VSS bitcell_half
xgate11 VSS GATE11 VDD RWL VDD VSS bitcell_half
xgate12 VSS GATE12 VDD RWL VDD VSS bitcell_half
xgate13 VSS GATE13 VDD RWL VDD VSS bitcell_half
xgate14 VSS GATE14 VDD RWL VDD VSS bitcell_half
* RWL_FAST's other access gates
xfgate0 VSS FGATE0 VDD RWL_FAST VDD VSS bitcell_half
xfgate1 VSS FGATE1 VDD RWL_FAST VDD VSS bitcell_half
xfgate2 VSS FGATE2 VDD RWL_FAST VDD VSS bitcell_half
xfgate3 VSS FGATE3 VDD RWL_FAST VDD VSS bitcell_half
xfgate4 VSS FGATE4 VDD RWL_FAST VDD VSS bitcell_half
xfgate5 VSS FGATE5 VDD RWL_FAST VDD VSS bitcell_half
xfgate6 VSS FGATE6 VDD RWL_FAST VDD VSS bitcell_half
xfgate7 VSS FGATE7 VDD RWL_FAST VDD VSS bitcell_half
xfgate8 VSS FGATE8 VDD RWL_FAST VDD VSS bitcell_half

* unselected cells completing the column
xpos0 VSS POS0 RBL VSS VDD VSS bitcell_half
xpos1 VSS POS1 RBL VSS VDD VSS bitcell_half
xpos2 VSS POS2 RBL VSS VDD VSS bitcell_half
xpos3 VSS POS3 RBL VSS VDD VSS bitcell_half
xpos4 VSS POS4 RBL VSS VDD VSS bitcell_half
xpos5 VSS POS5 RBL VSS VDD VSS bitcell_half
xpos6 VSS POS6 RBL VSS VDD VSS bitcell_half
xpos7 VSS POS7 RBL VSS VDD VSS bitcell_half
* RBL wire, 120 um of met1
* RBL is loaded beyond a real bitline so that the replica's own delay is
* comparable to the detector and SAE chain and the tap count has authority.
* RBL swings fully on every read, so its load is kept small and the tap count
* is scaled with it to hold the delay.
crbl RBL VSS {120*0.1e-15*sw_fox_cap}

* precharge, two pull-ups of twice a column's width
xprea RBL PRE_N_REP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpreb RBL PRE_N_REP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* detector
* The pull-up is four times the pull-down to lift the trip point to VDD/2.
xdetp RBL_LOW RBL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdetn RBL_LOW RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper
* Holds RBL at ground once the detector has tripped, so a long clock high never lets RBL
* leak back through the detector. It is cut off while PRE_N_REP is low, because it would
* otherwise fight the precharge until RBL crosses the detector, about 0.7 ns of a short
* clock low at sf, -40 C, 1.40 V.
xkeep RBL RBL_LOW KEEP_MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xkeepen KEEP_MID PRE_N_REP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xdetb1p RBL_HIGH RBL_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdetb1n RBL_HIGH RBL_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* RBL_DONE buffer into the pulse gate and both sense enable gates
xdetb2p RBL_DONE RBL_HIGH VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetb2n RBL_DONE RBL_HIGH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends replica
