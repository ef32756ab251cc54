* One inverter of the 6T cell with its access device
.subckt bitcell_half IN OUT BIT WL VDD VSS
* long pull-up, weaker than the access device, for write margin at fs, cold
xpu OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down about twice the access strength for read SNM at sf
xpd OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* access 0.42/0.3: long enough for the mismatch factor, and less than half the read
* current of a 0.84/0.15 device
xpg BIT WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bitcell_half
