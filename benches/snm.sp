* Read butterfly of the bitcell at {vdd}: both halves swept open loop
.param vdd=1.4

vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbit bit 0 {vdd}
vin in 0 0

* BL, BLB and WL at VDD, as during a read
xhalf_a in out_a bit wl vdd 0 bitcell_half
xhalf_b in out_b bit wl vdd 0 bitcell_half

.dc vin 0 {vdd} 0.002
.control
run
wrdata butterfly.txt v(out_a) v(out_b)
quit
.endc
.end
