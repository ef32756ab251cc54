* energy: eight reads, for the energy split
.param vdd=1.8 lvmode=0
.param per={10n*(1+lvmode)}
.include ../cells/sram32x8.spice
.include ../cells/sram32x8.ic

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

xdut clk ce we a0 din0
+ dout0 lvmode vdd 0 sram32x8

.tran 100p {11*per} 0 1n
.save i(vdd) v(dout0)
.meas tran e_read_pj param='-q_read*vdd/8*1e12 / (read_ok > 15.5)'
.end
